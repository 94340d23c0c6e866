* pincap.sp -- CLASH deck: input pin capacitance of one pin in one state.
* Filled by ::clash::char::PinCaps; every placeholder is filled.
*
* The pin is driven by an ideal ramp source VPIN (no series resistance):
* it rises at T_RISE and falls at T_FALL, each ramp T_RAMP long (0-100%).
* The other inputs are held by the sources below (which may give
* the clock a settling pulse before T_RISE so that the stored state is
* the one named).  The charge the source delivers into the pin from the
* start of a ramp to WINDOW after it, over the supply swing, is the pin's
* capacitance for that edge (C = Q / VDD).  The output is left unloaded.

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
@SOURCES@
Xdut @PINS@ @CELL_NAME@

.meas tran q_rise INTEG i(VPIN) FROM=@T_RISE@ TO=@T_RISE_END@
.meas tran q_fall INTEG i(VPIN) FROM=@T_FALL@ TO=@T_FALL_END@
.meas tran v_out FIND v(@OUT@) AT=@T_RISE@

.tran @T_STEP@ @T_STOP@
.end
