* pulse.sp -- CLASH deck: one trial of a min_pulse_width search of a
* flip-flop's or latch's clock pin.  Filled by
* ::clash::measure::pulseDeck; every placeholder is filled.
*
* Stimulus (::clash::stim, from the cell's discovered function): each
* input pin is driven by a PWL source V<pin> from node <pin>.  The walk's
* moves (25 ps ramps from 100 ps, one every 300 ps) bring the cell into a
* state where a pulse of the clock must store a new value: the clock at
* the level opposite to the pulse, the data at the levels of the arc's
* when, the stored bit the other value.  At T_EDGE the clock ramps to the
* pulse's level and at T_BACK back (ramps of the clock slew / 0.8, the
* pulse's width measured between the two 50% points).  The stimulus of
* each deck is written out below.
*   T_EDGE            the output is read (out_before) as the pulse starts
*   T_READ            the output is read (out_after), long after the pulse
*   T_STOP            end of the run
* The caller decides the trial: the output must start at the old value
* and end at the new one (see ::clash::measure's header).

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

.meas tran out_before FIND v(@OUT@) AT=@T_EDGE@
.meas tran out_after FIND v(@OUT@) AT=@T_READ@

.tran @T_STEP@ @T_STOP@
.end
