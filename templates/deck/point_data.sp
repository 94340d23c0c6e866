* point_data.sp -- CLASH accuracy check (gate d, unseen points): one direct
* transistor-level run of a latch held transparent at one (input slew,
* load) point, measuring the data -> output delay and transition for both
* output edges.  Filled by ::clash::check::pointDeck (DataPointDeck); every
* placeholder is replaced.  This deck is the check's own: it shares no
* template with the characterisation.
*
* The enable pin (node hold) is held at the level that makes the latch
* transparent through the whole run; the data pin (node in) starts low,
* rises at the first time below and falls at the second, each a linear
* ramp whose 10-90% time is the point's slew (the full ramp is it over
* 0.8); the output (node out, loaded) follows.  Delays run from the data
* pin's 50% crossing to the output's 50% crossing; transitions are the
* output's 10%-90% (rise) or 90%-10% (fall) times.  Each measurement
* starts at the data edge that makes the output switch its way: the rising
* data edge for the rising output where the output is not inverted, the
* falling one where it is.

.include "@MODEL@"
.temp @TEMP@
.option temp=@TEMP@
* Gear integration and a 1 fs breakpoint floor, as in point.sp.
.option method=gear
.option minbreak=1e-15

@SUBCKT@

VVDD vdd 0 @VDD@
VVSS vss 0 0
VHOLD hold 0 @HOLD_V@
VIN in 0 PWL(@IN_PWL@)
Xdut @PINS@ @CELL_NAME@
Cload out 0 @LOAD@

.meas tran delay_rise TRIG v(in) VAL=@V50@ TD=@T_R@ @IN_DIR_R@=1 TARG v(out) VAL=@V50@ TD=@T_R@ RISE=1
.meas tran tran_rise TRIG v(out) VAL=@V10@ TD=@T_R@ RISE=1 TARG v(out) VAL=@V90@ TD=@T_R@ RISE=1
.meas tran delay_fall TRIG v(in) VAL=@V50@ TD=@T_F@ @IN_DIR_F@=1 TARG v(out) VAL=@V50@ TD=@T_F@ FALL=1
.meas tran tran_fall TRIG v(out) VAL=@V90@ TD=@T_F@ FALL=1 TARG v(out) VAL=@V10@ TD=@T_F@ FALL=1

.tran @T_STEP@ @T_STOP@ 0 @T_MAX@
.end
