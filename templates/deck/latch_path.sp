* latch_path.sp -- CLASH accuracy check (gate e, timed path through a
* latch): a direct transistor-level run of a flip-flop, a latch and a
* second flip-flop on one clock (tests/cases/latch_path.v): the first
* flop's output (node mid) on the latch's data pin, the latch's output
* (node mid2) on the second flop's data pin.  Filled by
* ::clash::check::latchPathDeck; every placeholder is replaced.  This deck
* is the check's own: it shares no template with the characterisation.
*
* The clock has the SDC's period and input transition (a linear ramp whose
* 10-90% time is that transition, so the full ramp is it over 0.8).  The
* latch is transparent while the clock is at the level its enable opens
* at, from the flop's active edge for half a period.  The first active
* edge sets the first flop so that mid is low; data then changes between
* edges, while the latch is closed:
*   second active edge: mid rises and, through the open latch, mid2 rises
*     (the timed path, rising)
*   third active edge: mid and mid2 fall (the timed path, falling); the
*     second flop takes the high level that mid2 reached after the second
*     edge, so its output q2 changes (capture shows that the path works
*     at this period)
* Arrival: the clock's 50% crossing to mid2's 50% crossing (at_latch: to
* mid's, the arrival at the latch's data pin).  Transitions of mid2:
* 10%-90% (rise), 90%-10% (fall).

.include "@MODEL@"
.temp @TEMP@
.option temp=@TEMP@
* Gear integration and a 1 fs breakpoint floor, as in path.sp.
.option method=gear
.option minbreak=1e-15

@SUBCKT@

@LATCH_SUBCKT@

VVDD vdd 0 @VDD@
VVSS vss 0 0
VCLK clk 0 PWL(@CLK_PWL@)
VD d 0 PWL(@D_PWL@)
Xff1 @PINS1@ @CELL_NAME@
Xlat @PINSL@ @LATCH_NAME@
Xff2 @PINS2@ @CELL_NAME@
Cload q2 0 @LOAD@

.meas tran arrival_rise TRIG v(clk) VAL=@V50@ TD=@T_E2@ @CLK_DIR@=1 TARG v(mid2) VAL=@V50@ TD=@T_E2@ RISE=1
.meas tran tran_rise TRIG v(mid2) VAL=@V10@ TD=@T_E2@ RISE=1 TARG v(mid2) VAL=@V90@ TD=@T_E2@ RISE=1
.meas tran arrival_fall TRIG v(clk) VAL=@V50@ TD=@T_E3@ @CLK_DIR@=1 TARG v(mid2) VAL=@V50@ TD=@T_E3@ FALL=1
.meas tran tran_fall TRIG v(mid2) VAL=@V90@ TD=@T_E3@ FALL=1 TARG v(mid2) VAL=@V10@ TD=@T_E3@ FALL=1
.meas tran at_latch_rise TRIG v(clk) VAL=@V50@ TD=@T_E2@ @CLK_DIR@=1 TARG v(mid) VAL=@V50@ TD=@T_E2@ RISE=1
.meas tran at_latch_fall TRIG v(clk) VAL=@V50@ TD=@T_E3@ @CLK_DIR@=1 TARG v(mid) VAL=@V50@ TD=@T_E3@ FALL=1
.meas tran capture TRIG v(clk) VAL=@V50@ TD=@T_E3@ @CLK_DIR@=1 TARG v(q2) VAL=@V50@ TD=@T_E3@ @CAP_DIR@=1

.tran @T_STEP@ @T_STOP@ 0 @T_MAX@
.end
