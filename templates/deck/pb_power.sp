* pb_power.sp -- CLASH playback deck (::clash::playback power, figures):
* a long sequence of clock and data edges; the supply charge of each edge
* is read off charge meters at the ends of its own window.  This deck is
* the playback's own; it shares no template, timeline or probe with the
* characterisation's decks.
*
* The cell is written at the top level (its ports are the nodes below),
* with a 0-V source between each stage branch's output-side device and the
* output net (vop_<device>) and between each branch's rail-side device and
* the rail (vrp_<device>), both positive for current towards the output
* net on a pull-up branch and away from it on a pull-down branch.
* Charge meters (1 fF, so a node's volts are femtocoulombs; 1e15-ohm
* leak, started at 0 V by .ic):
*   pbqvdd  charge drawn from VDD (fpbqvdd copies the supply current)
*   pbqvss  charge sunk into VSS
*   pbqcr   crowbar charge probed at the rail side: per stage output net
*           max(0, min(current from its pull-ups, current into its
*           pull-downs)), each branch's current read at its rail-side
*           device (vrp_<device>), summed over the nets
*   pbqco   the same with each branch's current read at its output-side
*           device (vop_<device>)
* The .meas lines read each meter and the output at the sample times
* (q<meter>_<i>, o_<i>); the caller takes the differences.

.include "@MODEL@"
.temp @TEMP@
.option temp=@TEMP@
* Gear integration: the trapezoidal default rings on capacitor currents at
* the nA level, which the crowbar's max(0, min()) turns into a false quiet
* crowbar current (DFFHQNx1 at TT: 10 nA with trap, 0.09 nA with gear, for a quiet
* supply current of about 1 nA; delays moved by 0.01 ps).  Every deck uses it.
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
@CROWBAR@
cpbqcr pbqcr 0 1e-15
rpbqcr pbqcr 0 1e15
cpbqco pbqco 0 1e-15
rpbqco pbqco 0 1e15
.ic v(pbqvdd)=0 v(pbqvss)=0 v(pbqcr)=0 v(pbqco)=0

@MEAS@

.tran @T_STEP@ @T_STOP@ 0 @T_MAX@
.end
