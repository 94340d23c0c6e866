* pb_ldelay.sp -- CLASH playback deck (::clash::playback::latchDelays): a
* latch's data -> output delay and transition at one input transition and
* load.  This deck is the playback's own; it shares no template or
* timeline with the characterisation's decks.
*
* The cell is written at the top level (its ports are the nodes below).
* The enable sits at its active level for the whole run (the latch is
* transparent); the data rises and later falls, each edge a linear ramp
* whose 0-100% time is the 10-90% transition / 0.8.  The .meas lines give
* the times of the data's 50% crossings (d_r, d_f), of the output's 50%,
* 10% and 90% crossings each way (q_r, q_f, q_r10, q_r90, q_f90, q_f10),
* and the output's level before each data edge and at the end (q_0, q_1,
* q_2).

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
