* edge.sp -- CLASH deck: one point (input slew, load) of an edge-triggered
* arc, clock edge -> output, of a flip-flop.  Filled by
* ::clash::measure::edgeDeck; every placeholder is filled.
*
* Timeline (::clash::measure::config gives the fixed times in ps; every
* "ramp" is linear, its 0-100% time being the 10-90% slew over 0.8):
*   0 .. T_INIT       clock at its inactive level C0, data at D0; the master
*                     side of the flop follows the data
*   T_INIT            setting edge: the clock ramps to its active level C1
*                     (ramp T_R0); the flop stores D0, so the output
*                     settles at the level opposite to the measured one
*   T_BACK            the clock ramps back to C0 (ramp T_R0)
*   T_D               data ramps from D0 to D1 (ramp T_R0), far from both
*                     clock edges (T_D - T_BACK and T_EDGE - T_D are
*                     several times any setup or hold time)
*   T_EDGE            measured edge: the clock ramps from C0 to C1 in
*                     T_RAMP (= the input slew / 0.8), ending at T_EDGE_END;
*                     the flop takes D1 and the output makes the measured
*                     OUT_DIR transition into the load Cload
*   T_READ            the output is read (out_after), long after it settled
*   T_STOP            end of the run, T_READ + 10 ps
* delay: the clock's 50% crossing after T_EDGE to the output's 50% crossing.
* transition: the output's 10%-90% time (rise) or 90%-10% time (fall).
* out_before and out_after read the output at T_EDGE and at T_READ so
* the caller can tell that the flop did change state.
*
* Names the power lines (placed after the .meas lines) may use: supply
* source VVDD (node vdd), ground source VVSS (node vss), cell instance
* Xdut, output node out, clock node clk, data node d.  The input drivers
* are ideal sources off the supply, so VVDD carries the cell's current only.
* The run is started from the .control section: it saves every vector
* and the power lines' own (operating-point variables such as a device's
* ids must be named before the run), runs the transient, and then the
* power lines compute and measure vectors of the run (the crowbar
* current).  The .meas lines are measured after the transient, before
* the .control section's own measurements.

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
VD d 0 PWL(0 @D0@ @T_D@ @D0@ @T_D_END@ @D1@)
@TIES@
Xdut @PINS@ @CELL_NAME@
Cload out 0 @LOAD@

.meas tran delay TRIG v(clk) VAL=@V50@ TD=@T_EDGE@ @CLK_DIR@=1 TARG v(out) VAL=@V50@ TD=@T_EDGE@ @OUT_DIR@=1
.meas tran transition TRIG v(out) VAL=@V_TR_FROM@ TD=@T_EDGE@ @OUT_DIR@=1 TARG v(out) VAL=@V_TR_TO@ TD=@T_EDGE@ @OUT_DIR@=1
.meas tran out_before FIND v(out) AT=@T_EDGE@
.meas tran out_after FIND v(out) AT=@T_READ@

@POWER@

.control
save all @SAVE@
tran @T_STEP@ @T_STOP@
@CONTROL@
.endc
.end
