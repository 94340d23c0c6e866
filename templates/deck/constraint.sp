* constraint.sp -- CLASH deck: one trial of a setup or hold search of a
* data pin against a clock edge, of a flip-flop or latch.  Filled by
* ::clash::measure::constraintDeck; every placeholder is filled.
*
* Stimulus (::clash::stim, from the cell's discovered function and the
* arc): each input pin is driven by a PWL source V<pin> from node <pin>.
* The walk's moves (25 ps ramps from 100 ps, one every 300 ps) bring the
* cell into the trial's state: the data pin at its old level, the other
* data pins at levels under which the next state depends on it, the
* stored bit as the trial needs it.  Then the two events under test: the
* data pin's change (ramp = data slew / 0.8) and the clock edge at T_EDGE
* (ramp = clock slew / 0.8), the data change's 50% point at the trial
* offset before (setup) or after (hold) the clock's 50% point.  The
* stimulus of each deck is written out below.
*   T_BEFORE          the output is read (out_before) before either event
*   T_CUT             the output is read (out_after); from here on the node
*                     qx is forced to the expected level, so a delay
*                     measurement always finds a crossing: a cell that did
*                     not switch reads as a delay of about T_CUT - T_TRIG
*                     and out_after at the wrong rail, never as a failed run
*   T_STOP            end of the run
* Where the output changes in the trial (at the clock edge of a flop, at
* the data change of a latch's setup), delay runs from that event's 50%
* crossing (TRIG, after T_TRIG) to qx's 50% crossing in the expected
* direction OUT_DIR.  out_max and out_min are the output's extremes from
* the first event to T_CUT (a latch's hold trial, where the output must
* hold, is judged on them).  The caller decides the trial (see
* ::clash::measure's header).

.include "@MODEL@"
.temp @TEMP@
.option temp=@TEMP@
* Gear integration: the trapezoidal default rings on capacitor currents at
* the nA level, which the crowbar's max(0, min()) turns into a false quiet
* crowbar current (DFFHQNx1 at TT: 10 nA with trap, 0.09 nA with gear, for a quiet
* supply current of about 1 nA; delays moved by 0.01 ps).  Every deck uses it.
* The option line below (gear and the truncation-error tolerances) and the
* transient's step are the deck class's, from ::clash::deck's accuracy
* table (docs/step-study.md).
@ACCURACY@

@CELL@

VVDD vdd 0 @VDD@
VVSS vss 0 0
@STIMULUS@
Xdut @PINS@ @CELL_NAME@
Cload @OUT@ 0 @LOAD@
Bqx qx 0 V = time < @T_CUT@ ? v(@OUT@) : @V_EXPECT@

@DELAY@
.meas tran out_before FIND v(@OUT@) AT=@T_BEFORE@
.meas tran out_after FIND v(@OUT@) AT=@T_CUT@
.meas tran out_max MAX v(@OUT@) FROM=@T_FIRST@ TO=@T_CUT@
.meas tran out_min MIN v(@OUT@) FROM=@T_FIRST@ TO=@T_CUT@

.tran @T_STEP@ @T_STOP@
.end
