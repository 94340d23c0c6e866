* point.sp -- CLASH accuracy check (gate d, unseen points): one direct
* transistor-level run of a flip-flop at one (input slew, load) point that
* measures the clock -> output delay and transition for both output edges.
* Filled by ::clash::check::pointDeck; every placeholder is replaced.  This deck
* is the check's own: it shares no template with the characterisation.
*
* Timeline (times in s as filled in; a ramp is linear 0-100%, the clock's
* full ramp is the 10-90% slew over 0.8):
*   first active clock edge: the flop stores the data level that leaves
*     the output low (sets the state)
*   data changes halfway between the clock's return and the next edge
*   @T_E2@  second active edge: the output rises
*   then data changes back
*   @T_E3@  third active edge: the output falls
* Between edges the clock returns to its inactive level halfway; the
* clock and data waveforms are the PWL lists filled in below.
* Delays run from the clock's 50% crossing to the output's 50% crossing;
* transitions are the output's 10%-90% (rise) or 90%-10% (fall) times.
* Each measurement starts at its edge (TD), so the first edge's settling
* is never measured.

.include "@MODEL@"
.temp @TEMP@
.option temp=@TEMP@
* Gear integration: the trapezoidal default rings on capacitor currents at
* the nA level, which the crowbar's max(0, min()) turns into a false quiet
* crowbar current (DFFHQNx1 at TT: 10 nA with trap, 0.09 nA with gear, for a quiet
* supply current of about 1 nA; delays moved by 0.01 ps).  Every deck uses it.
.option method=gear
* Breakpoints closer than 1 fs count as one: without this, ngspice 45 can
* land within 1e-24 s of a waveform corner and stop with "timestep too
* small" (seen on a clock corner at 130 ps / 18 fF).
.option minbreak=1e-15

@SUBCKT@

VVDD vdd 0 @VDD@
VVSS vss 0 0
VCLK clk 0 PWL(@CLK_PWL@)
VD d 0 PWL(@D_PWL@)
Xdut @PINS@ @CELL_NAME@
Cload out 0 @LOAD@

.meas tran delay_rise TRIG v(clk) VAL=@V50@ TD=@T_E2@ @CLK_DIR@=1 TARG v(out) VAL=@V50@ TD=@T_E2@ RISE=1
.meas tran tran_rise TRIG v(out) VAL=@V10@ TD=@T_E2@ RISE=1 TARG v(out) VAL=@V90@ TD=@T_E2@ RISE=1
.meas tran delay_fall TRIG v(clk) VAL=@V50@ TD=@T_E3@ @CLK_DIR@=1 TARG v(out) VAL=@V50@ TD=@T_E3@ FALL=1
.meas tran tran_fall TRIG v(out) VAL=@V90@ TD=@T_E3@ FALL=1 TARG v(out) VAL=@V10@ TD=@T_E3@ FALL=1

.tran @T_STEP@ @T_STOP@ 0 @T_MAX@
.end
