* CLASH crowbar known-answer deck, template of tests/crowbar.test.
* The cell is instance x1 of the subckt below; the supplies are vvdd
* (node vdd to 0) and vvss (node vss to 0), each input is driven by a
* source v<pin> (pin to 0) and the load capacitor goes to node 0, so
* that its charge passes through no rail of the cell.  The measurement
* lines before the control section are CLASH's supply measures; the
* control section saves the vectors named before the run (BSIM-CMG
* operating-point variables, resistor currents), runs the transient,
* then holds CLASH's crowbar lines (power::probes and power::measLines),
* the test's copies of them with a planted fault, and the test's own
* reference lines (supply and rail charges, wiring capacitor charge,
* device terminal charges).
.include "@MODEL@"
.temp @TEMP@
.option temp=@TEMP@
* Gear integration and reltol 1e-4: the hidden-power decks' settings when
* these known answers were measured (the product's decks now take theirs
* from ::clash::deck's accuracy table).
.option method=gear
.option reltol=1e-4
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
@FAULTS@
@REFERENCE@
.endc
.end
