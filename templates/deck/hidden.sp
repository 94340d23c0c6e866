* CLASH power deck: @TITLE@
* Hidden-power stimulus (an input toggles, the output holds) for
* ::clash::power.  The cell is instance x1 of the probed subckt below;
* the supplies are vvdd (node vdd to 0) and vvss (node vss to 0), each input
* is driven by a PWL source v<pin> (pin to 0), the output carries @LOAD@.
* Windows and quiet windows of each measured edge are in the .meas lines.
* The run is started from the .control section, which saves each device's
* BSIM-CMG channel current (named before the run so that the transient
* values are written) and afterwards computes the crowbar vectors and
* integrates them over each window (::clash::power).
.include "@MODEL@"
.temp @TEMP@
* Gear integration: the trapezoidal default rings on capacitor currents at
* the nA level, which the crowbar's max(0, min()) turns into a false quiet
* crowbar current (DFFHQNx1 at TT: 10 nA with trap, 0.09 nA with gear, for a quiet
* supply current of about 1 nA; delays moved by 0.01 ps).  Every deck uses it.
* The option line below (gear and the truncation-error tolerances) and the
* transient's step are the deck class's, from ::clash::deck's accuracy
* table (docs/step-study.md).
@ACCURACY@
@SUBCKT@
vvdd vdd 0 @VDD@
vvss vss 0 0
@STIMULUS@
x1 @PINS@ @CELL@
@LOAD@
@POWER@
.control
save all @SAVE@
tran @STEP@ @STOP@
@CONTROL@
.endc
.end
