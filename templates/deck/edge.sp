* edge.sp -- CLASH deck: one point (input slew, load) of a timing arc of a
* flip-flop or latch, the related pin's edge -> the output.  Filled by
* ::clash::measure::edgeDeck; every placeholder is filled.
*
* Stimulus (::clash::stim, from the cell's discovered function and the
* arc): each input pin is driven by a PWL source V<pin> from node <pin>.
* The sources start at the levels of the walk's first state; the walk's
* moves (25 ps ramps, the first at 100 ps, one every 300 ps) bring the cell
* into the state the arc needs: the stored bit that the measured edge
* changes, the other pins at the levels that let the related pin's edge
* reach the output.  At T_EDGE, at least 400 ps after the last move, the
* related pin REL ramps in the input slew / 0.8 (its 0-100% time; the slew
* is the 10-90% time) and the output OUT makes the measured transition
* into the load Cload.  The stimulus of each deck is written out below.
*   T_READ            the output is read (out_after), long after it settled
*   T_STOP            end of the run, T_READ + 10 ps
* delay: the related pin's 50% crossing after T_EDGE to the output's 50%
* crossing.  transition: the output's 10%-90% time (rise) or 90%-10% time
* (fall).  out_before and out_after read the output at T_EDGE and at
* T_READ so the caller can tell that the output did make the edge.
*
* Names the power lines (placed after the .meas lines) may use: supply
* source VVDD (node vdd), ground source VVSS (node vss), cell instance
* Xdut, the input sources V<pin>.  The input drivers are ideal sources off
* the supply, so VVDD carries the cell's current only.  The run is started
* from the .control section: it saves every vector and the power lines'
* own (operating-point variables such as a device's ids must be named
* before the run), runs the transient, and then the power lines compute
* and measure vectors of the run (the crowbar current).  The .meas lines
* are measured after the transient, before the .control section's own
* measurements.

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

.meas tran delay TRIG v(@REL@) VAL=@V50@ TD=@T_EDGE@ @REL_DIR@=1 TARG v(@OUT@) VAL=@V50@ TD=@T_EDGE@ @OUT_DIR@=1
.meas tran transition TRIG v(@OUT@) VAL=@V_TR_FROM@ TD=@T_EDGE@ @OUT_DIR@=1 TARG v(@OUT@) VAL=@V_TR_TO@ TD=@T_EDGE@ @OUT_DIR@=1
.meas tran out_before FIND v(@OUT@) AT=@T_EDGE@
.meas tran out_after FIND v(@OUT@) AT=@T_READ@

@POWER@

.control
save all @SAVE@
tran @T_STEP@ @T_STOP@
@CONTROL@
.endc
.end
