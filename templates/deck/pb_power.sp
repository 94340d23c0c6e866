* pb_power.sp -- CLASH playback deck (::clash::playback power, figures):
* a long sequence of clock and data edges; the supply charge of each edge
* is read off charge meters at the ends of its own windows, and every
* transistor's drain-terminal current is written to a raw file for the
* playback's own crowbar measurement.  This deck is the playback's own;
* it shares no template, timeline, probe or measurement with the
* characterisation's decks.
*
* The cell is written at the top level (its ports are the nodes below),
* with no probe in it.
* Charge meters (1 fF, so a node's volts are femtocoulombs; 1e15-ohm
* leak, started at 0 V by .ic):
*   pbqvdd  charge drawn from VDD (fpbqvdd copies the supply current)
*   pbqvss  charge sunk into VSS
* The .meas lines read each meter and the output at the sample times
* (q<meter>_<i>_<sample>, o_<i>_<sample>); the caller takes the
* differences.  The .control section saves each transistor's BSIM-CMG
* operating-point variable ideff (the DC current into its drain, signed
* by its direction; named before the run, else ngspice writes the
* operating-point value for the whole run), runs the transient and
* writes time and those currents to clash.raw in the run folder, which
* ::clash::sim keeps in its cache next to the .meas results.  The .meas
* lines are measured after the run.

.include "@MODEL@"
.temp @TEMP@
.option temp=@TEMP@
* Gear integration, as in every playback and characterisation deck.
.option method=gear
.option minbreak=1e-15

@CELL@

vpbvdd vdd 0 @VDD@
vpbvss vss 0 0
vpbclk @CLK@ 0 PWL(@CLK_PWL@)
vpbd @D@ 0 PWL(@D_PWL@)
cpbload @OUT@ 0 @LOAD@

fpbqvdd pbqvdd 0 vpbvdd 1
cpbqvdd pbqvdd 0 1e-15
rpbqvdd pbqvdd 0 1e15
fpbqvss 0 pbqvss vpbvss 1
cpbqvss pbqvss 0 1e-15
rpbqvss pbqvss 0 1e15
.ic v(pbqvdd)=0 v(pbqvss)=0

@MEAS@

* The analysis is the .control section's tran (in batch mode a .tran
* line beside a .control section runs the whole transient a second time
* after the section ends).
.control
set filetype=binary
save all @SAVE@
tran @T_STEP@ @T_STOP@ 0 @T_MAX@
write clash.raw time @SAVE@
.endc
.end
