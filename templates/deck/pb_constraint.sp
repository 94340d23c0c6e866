* pb_constraint.sp -- CLASH playback deck (::clash::playback::constraints):
* trials of one setup or hold arc of a flip-flop's data pin, each in three
* clock cycles of one run.  This deck is the playback's own; it shares no
* template or timeline with the characterisation's decks.
*
* The cell is written at the top level (its ports are the nodes below).
* Each trial j: a setting rise stores the level the trial must change
* (setup: the old data level; hold: the new one, after which the data
* goes back to the old level in the low phase); the trial rise T_j with
* the data edge under test at the trial's offset from the clock's 50%
* point (setup: before it, hold: after it); a forcing rise that takes the
* level the trial expects, so that the output always makes the expected
* edge by then and the delay is always measured (a late edge reads as a
* long delay).  The first trial is the reference, its data edge far from
* the clock (the far-from-edge delay of the pushout criterion).
* Per trial: d_<j> clock 50% to output 50% in the expected direction,
* b_<j> the output just before T_j, f_<j> just before the forcing rise.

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
