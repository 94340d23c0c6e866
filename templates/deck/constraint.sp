* constraint.sp -- CLASH deck: one trial of a setup or hold search of a
* flip-flop's data pin against its clock edge.  Filled by
* ::clash::measure::constraintDeck; every placeholder is filled.
*
* Timeline (::clash::measure::config gives the fixed times in ps; every
* "ramp" is linear, its 0-100% time being the 10-90% slew over 0.8):
*   0 .. T_INIT       clock at its inactive level C0, data at D_INIT
*   T_INIT            setting edge: the clock ramps to C1 (ramp T_R0); the
*                     flop stores D_INIT, so the output settles at the
*                     level opposite to the one the trial expects
*   T_BACK            the clock ramps back to C0
*   T_PRE             data ramps from D_INIT to D_PRE (ramp T_R0); for a
*                     setup trial D_PRE = D_INIT (no change), for a hold
*                     trial D_PRE is the value the measured edge must take
*   T_D .. T_D_END    the data change under test, D_PRE to D_FINAL (ramp
*                     = data slew / 0.8); its 50% point sits at the trial
*                     offset before (setup) or after (hold) the clock's 50%
*   T_EDGE            measured edge: the clock ramps from C0 to C1 in the
*                     clock slew / 0.8, ending at T_EDGE_END
*   T_CUT             the output is read (out_after); from here on the
*                     node qx is forced to the expected level, so the delay
*                     measurement always finds a crossing: a flop that did
*                     not switch reads as a delay of about T_CUT - T_EDGE
*                     and out_after at the wrong rail, never as a failed run
*   T_STOP            end of the run
* delay: the clock's 50% crossing after T_EDGE to qx's 50% crossing in the
* expected direction OUT_DIR.  The trial passes (decided by the caller)
* when out_after is at the expected rail and delay is within the pushout
* limit of the delay with the data change far from the edge.

.include "@MODEL@"
.temp @TEMP@
.option temp=@TEMP@
* Gear integration: the trapezoidal default rings on capacitor currents at
* the nA level, which the crowbar's max(0, min()) turns into a false quiet
* crowbar current (DFFHQNx1 at TT: 10 nA with trap, 0.09 nA with gear, for a quiet
* supply current of about 1 nA; delays moved by 0.01 ps).  Every deck uses it.
.option method=gear

@CELL@

VVDD vdd 0 @VDD@
VVSS vss 0 0
VCLK clk 0 PWL(0 @C0@ @T_INIT@ @C0@ @T_INIT_END@ @C1@ @T_BACK@ @C1@ @T_BACK_END@ @C0@ @T_EDGE@ @C0@ @T_EDGE_END@ @C1@)
VD d 0 PWL(0 @D_INIT@ @T_PRE@ @D_INIT@ @T_PRE_END@ @D_PRE@ @T_D@ @D_PRE@ @T_D_END@ @D_FINAL@)
@TIES@
Xdut @PINS@ @CELL_NAME@
Cload out 0 @LOAD@
Bqx qx 0 V = time < @T_CUT@ ? v(out) : @V_EXPECT@

.meas tran delay TRIG v(clk) VAL=@V50@ TD=@T_EDGE@ @CLK_DIR@=1 TARG v(qx) VAL=@V50@ TD=@T_EDGE@ @OUT_DIR@=1
.meas tran out_before FIND v(out) AT=@T_EDGE@
.meas tran out_after FIND v(out) AT=@T_CUT@

.tran @T_STEP@ @T_STOP@
.end
