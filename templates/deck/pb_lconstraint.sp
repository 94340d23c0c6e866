* pb_lconstraint.sp -- CLASH playback deck
* (::clash::playback::latchConstraints): trials of one setup or hold arc
* of a latch's data pin to the closing edge of its enable, each in a
* window of its own in one run.  This deck is the playback's own; it
* shares no template or timeline with the characterisation's decks.
*
* The cell is written at the top level (its ports are the nodes below).
* Each trial j: the latch opens with the data at the old level (the
* output takes the old level, read by b_<j> just before the data edge);
* the data changes to the new level at the trial's offset from the
* closing edge's 50% point (setup: before it, hold: after it); the latch
* closes.  Setup: dq_<j> is the data 50% -> output 50% delay in the new
* level's direction and f_<j> the output read late, before a forcing
* opening that takes the new level (so the output's edge is always
* found); the first trial is the reference, its data change 300 ps
* before the closing edge.  Hold: hx_<j> and hn_<j> are the greatest and
* least output from the closing edge's 50% point to the late read.  The
* data goes back to the old level while the latch is closed, before the
* next trial.

.include "@MODEL@"
.temp @TEMP@
.option temp=@TEMP@
* Gear integration, as in every playback and characterisation deck.
.option method=gear
.option minbreak=1e-15

@CELL@

vpbvdd vdd 0 @VDD@
vpbvss vss 0 0
vpbclk @CLK@ 0 PWL(@CLK_PWL@)
vpbd @D@ 0 PWL(@D_PWL@)
cpbload @OUT@ 0 @LOAD@

@MEAS@

.tran @T_STEP@ @T_STOP@ 0 @T_MAX@
.end
