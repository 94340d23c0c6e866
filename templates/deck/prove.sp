* prove.sp -- CLASH deck: the function proof of one flip-flop or latch.
* Filled by ::clash::func::prove; every placeholder is replaced.
*
* The cell's inputs step through the sequence prove builds from the
* discovered function (each stored state, each data value, the active and
* the inactive clock edge or level, data changing while the clock holds).
* One step lasts @T_PERIOD@ s; an input that changes at a step's start ramps
* linearly over @T_RAMP@ s, and only one input changes at a time.  Each
* output is read near the end of every step by a FIND .meas named
* s<step>_<pin>; prove compares the reading with the switch-level model.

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
* Breakpoints closer than 1 fs count as one (see point.sp).
.option minbreak=1e-15

@CELL@

VVDD vdd 0 @VDD@
VVSS vss 0 0
@SOURCES@
Xdut @PINS@ @CELL_NAME@
@LOADS@

@MEAS@

.tran @T_STEP@ @T_STOP@
.end
