* pb_pincap.sp -- CLASH playback deck (::clash::playback::pinCaps): the
* capacitance of one input pin, measured through a resistor.  This deck is
* the playback's own; the characterisation drives the pin from an ideal
* ramp (templates/deck/pincap.sp), this one from a step through @RES@ ohm
* (RC about 22 ps, so the charging current is resolved by the time steps).
*
* The cell is written at the top level.  The other inputs are held
* (@HOLD@), the clock pin first given one pulse so that the flop holds the
* held data.  The step source rises at @T_UP@ and falls at @T_DOWN@; the
* charge through the resistor from each step to 600 ps after it, over
* the supply, is the pin's capacitance for that edge.

.include "@MODEL@"
.temp @TEMP@
.option temp=@TEMP@
* Gear integration: the trapezoidal default rings on capacitor currents at
* the nA level, which the crowbar's max(0, min()) turns into a false quiet
* crowbar current (DFFHQNx1 at TT: 10 nA with trap, 0.09 nA with gear, for a quiet
* supply current of about 1 nA; delays moved by 0.01 ps).  Every deck uses it.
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
