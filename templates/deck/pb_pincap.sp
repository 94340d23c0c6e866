* pb_pincap.sp -- CLASH playback deck (::clash::playback::pinCaps): the
* capacitance of one input pin, measured through a resistor.  This deck is
* the playback's own; the characterisation drives the pin from an ideal
* ramp (templates/deck/pincap.sp), this one from a step through a
* resistor (50 kohm from ::clash::playback::pinCapDeck: RC about 22 ps,
* so the charging current is resolved by the time steps).
*
* The cell is written at the top level.  The other inputs are held by the
* vpbhold sources, the clock pin first given one pulse so that the flop
* holds the held data.  The step source rises and falls at the times of
* the two .meas lines; the charge through the resistor from each step to
* 600 ps after it, over the supply, is the pin's capacitance for that
* edge.

.include "@MODEL@"
.temp @TEMP@
.option temp=@TEMP@
* Gear integration, as in every playback and characterisation deck.
.option method=gear
.option minbreak=1e-15

@CELL@

vpbvdd vdd 0 @VDD@
vpbvss vss 0 0
vpbstep pbstep 0 PWL(@STEP_PWL@)
rpbin pbstep @PIN@ @RES@
@HOLD@

.meas tran q_up integ par('(v(pbstep)-v(@PIN@))/@RES@') from=@T_UP@ to=@T_UP_END@
.meas tran q_down integ par('(v(pbstep)-v(@PIN@))/@RES@') from=@T_DOWN@ to=@T_DOWN_END@

.tran @T_STEP@ @T_STOP@ 0 @T_MAX@
.end
