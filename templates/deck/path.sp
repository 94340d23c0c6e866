* path.sp -- CLASH accuracy check (gate e, timed path): a direct
* transistor-level run of two flip-flops on one clock, the first one's
* output driving the second one's data input (tests/cases/path.v).
* Filled by ::clash::check::pathDeck; every placeholder is replaced.  This deck
* is the check's own: it shares no template with the characterisation.
*
* The clock has the SDC's period and input transition (a linear ramp whose
* 10-90% time is that transition, so the full ramp is it over 0.8).  The
* first active edge sets the first flop so that its output (node mid, the
* second flop's data pin) is low; data then changes between edges:
*   @T_E2@  second active edge: mid rises (the timed path, rising)
*   @T_E3@  third active edge: mid falls (the timed path, falling); the
*           second flop takes the high level that mid reached after the
*           second edge, so its output q2 changes (capture shows that the
*           path works at this period; @CAP_DIR@ is q2's direction)
* Arrival: the clock's 50% crossing to mid's 50% crossing.  Transitions
* of mid: 10%-90% (rise), 90%-10% (fall).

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
Xff1 @PINS1@ @CELL_NAME@
Xff2 @PINS2@ @CELL_NAME@
Cload q2 0 @LOAD@

.meas tran arrival_rise TRIG v(clk) VAL=@V50@ TD=@T_E2@ @CLK_DIR@=1 TARG v(mid) VAL=@V50@ TD=@T_E2@ RISE=1
.meas tran tran_rise TRIG v(mid) VAL=@V10@ TD=@T_E2@ RISE=1 TARG v(mid) VAL=@V90@ TD=@T_E2@ RISE=1
.meas tran arrival_fall TRIG v(clk) VAL=@V50@ TD=@T_E3@ @CLK_DIR@=1 TARG v(mid) VAL=@V50@ TD=@T_E3@ FALL=1
.meas tran tran_fall TRIG v(mid) VAL=@V90@ TD=@T_E3@ FALL=1 TARG v(mid) VAL=@V10@ TD=@T_E3@ FALL=1
.meas tran capture TRIG v(clk) VAL=@V50@ TD=@T_E3@ @CLK_DIR@=1 TARG v(q2) VAL=@V50@ TD=@T_E3@ @CAP_DIR@=1

.tran @T_STEP@ @T_STOP@ 0 @T_MAX@
.end
