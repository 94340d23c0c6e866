# How CLASH measures

Every number CLASH writes comes from its own ngspice 45 runs of the kit's
transistor netlist with bsimcmg.osdi and the kit's 7nm_TT.pm, one model
load per deck, one thread per run. The code that does each step is named;
its header holds the same definition in full.

## Netlist (netlist.tcl)
- Read where it lies: `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_<flavour>.sp`
  (extracted, the default) or `.cdl` (plain). Continuation lines are
  joined, `$`-annotations stripped, the extracted netlist's repeated
  `.subckt` header line taken once.
- Flattened; resistor networks are merged into nets for the graph
  (collapse), and kept for simulation. Written for ngspice with transistor
  names prefixed `N`, `w=` dropped, resistors below 1e-3 ohm raised to
  1e-3 ohm (README gives the reason).
- Bad input (a truncated file, a missing subckt, an unknown device or
  model) is an error naming file and line; nothing is written.

## Function and arcs (ccc.tcl, func.tcl, arcs.tcl)
- Channel-connected components over source/drain, transmission gates,
  clocked inverters, storage loops and clock phases are found on the graph.
- The function is found by switch-level simulation (0/1/X, charge kept
  on undriven nets): the clock is the input at which outputs follow data
  only at one edge (flop) or one level (latch); the next state comes from
  the truth table.
- Proof: one ngspice deck per cell steps through every stored state, every
  data value, the active edge, the inactive edge and data changing with the
  clock held; each sample is compared with the switch-level prediction
  (above 0.9 Vdd is 1, below 0.1 Vdd is 0, anything between fails).
- Arcs of a flop: the clock -> output edge arc (`rising_edge`,
  `non_unate`) with its internal power; `setup_rising` and `hold_rising`
  on each data pin; hidden power of the clock per state of data and output
  (`when`), the active edge written 0 where it changes the output, and of
  each data pin with the clock held high and low.

## Thresholds and waveforms
From the kit's Liberty header: delay at 50% of Vdd in and out, slew 10%-90%,
`slew_derate_from_library` 1. An input slew s ps is a linear ramp of
s/0.8 ps from rail to rail.

## Clock -> output tables (measure.tcl, templates/deck/edge.sp)
One deck per (slew, load, output edge): a setting clock edge stores the
opposite value, data changes 400 ps before the measured edge, the measured
clock edge has the table's slew and the output drives the table's load.
Delay is clock 50% to output 50%; transition is the output's 10-90% (rise)
or 90-10% (fall) time. The run checks that the output did change.

## Setup and hold (measure.tcl, templates/deck/constraint.sp)
Pushout criterion: a trial passes when the flop stores the intended value
and its clock-to-output delay is at most 1.10 times the delay with the data
change 300 ps away from the edge. The setup (hold) time is the smallest
offset that passes, found by bisection over -200 to 300 ps to 0.5 ps in at
most 12 steps; a window that does not bracket, or a bracket wider than the
resolution after the steps, is an error, never a default. The table's
index_1 is the data slew, index_2 the clock slew; the output load is the
grid's smallest.

## Power (power.tcl)
Following *An Investigation of the Impact of Technology Scaling on Power
Wasted as Short-Circuit Current in Low Voltage Static CMOS Circuits*,
section 2:
- Pa: Vdd times the VDD supply current integrated over the transition
  window tau, which runs from the start of the input ramp to the end of the
  run (the output and every internal node have settled).
- Ps: the direct current through the device that should be off,
  integrated over the same tau, times Vdd.  It is a channel current, not a
  terminal current: a device's rail terminal also carries the
  gate-coupling charge (Cgs dVg/dt), several times the through-current at
  the overlap of a fast edge.
  - Each device's channel current is BSIM-CMG's operating-point variable
    `ids`, saved by name in the deck's .control section before the run
    (ngspice 45 otherwise writes its operating-point value for the whole
    run).  `ids` has no direction (its sign follows the device type once
    the model has swapped source and drain), so the current is
    |ids| * sign(V(d) - V(s)) at the device's own terminals, positive from
    drain to source.
  - Devices are grouped into channel-connected components
    (`ccc::channelGroups`: joined through source and drain over nets other
    than the supplies and the input ports, transmission gates kept in).
  - The crowbar current of a component at each instant is the greatest
    flow from VDD to VSS that its channel currents allow, each device an
    edge the way its current flows with that current as capacity: the
    least VDD-VSS cut over every set of the component's nets.  For an
    inverter that is min(pull-up, pull-down), as section 2 has it; through
    a stack it is the least device current on the path; a path from a
    feedback pull-up through a transmission gate into the next stage's
    pull-down counts once; a device conducting backwards adds nothing.
  - The currents, the cuts and their sum are ngspice vectors (`let`) in
    the deck's .control section after the run, integrated there (`meas`):
    the deck holds its whole measurement and the cache key covers it.
- Leakage term: Vdd·Ileak·tau, with Ileak the supply current (for Pa) and
  the crowbar current (for Ps) averaged over a quiet window before the
  edge (150 to 5 ps before it on clock-to-output edges, 90 to 5 ps on
  hidden edges); both figures are reported with it included and removed,
  for every clock-to-output point and hidden edge.  Where the state after
  the edge leaks less than the state before it, Ps with the term removed
  can come out slightly negative (a few 1e-5 fJ on hidden edges).  The
  quiet window's current is not always leakage alone: before the kit's
  NAND2xp33's input rises, its stack node was still charging in
  subthreshold, 2.7 nA of supply current against 0.018 nA of crowbar
  current (tests/crowbar.test); the term then takes that charging off Pa
  as if it were leakage (about 0.5% of Pa there).
- Ps/Pa can exceed 1 where the switching input's coupling charge returns
  to VDD through the pull-up, which lowers Pa while Ps counts channel
  current only: the kit's INVx1 with a 4000 ps rising input and 0.72 fF
  gave Ps/Pa = 1.025 (tests/crowbar.test).
- Second check of Ps (check2), the specification's second way: total
  supply energy minus the capacitive switching energy of the same run,
  with no min or max of currents:
  Ps2 = E(VDD) + Vdd·Qin − Vdd·Σ max(Q(net), 0), Q(net) the charge the
  channels leave on a net, Qin the charge rising inputs push into the cell.
  Its bound per table class (power.tcl `check2Bound`: 0.25 fJ on
  clock-to-output edges, 0.3 fJ on hidden edges, about twice the largest
  difference measured) is wider than Ps at every point of DFFHQNx1, so it
  can't tell a factor of 2 in Ps; `reports/<cell>.check2.tsv` says so per
  class, and the playback of the figures (an independent ngspice run with
  its own deck, current measurement and window) is the check that does.
- Measured on DFFHQNx1_ASAP7_75t_R, TT, extracted netlist, 5.76 fF, by
  `bin/clash characterise -cell DFFHQNx1_ASAP7_75t_R -tables 'edge hidden'`
  (Ps in fJ at clock slews 10 / 40 / 160 ps): QN rise 0.0183 / 0.0193 /
  0.0450, QN fall 0.0014 / 0.0023 / 0.0225.  At the rising-QN edge about
  0.018 fJ of it, nearly all of Ps at 10 to 40 ps, runs through the slave
  component that holds the transmission gate (tests/power.test power-2.4).
  The rail-terminal probes used before gave 0.0015 / 0.0012 / 0.0179 and
  0.0021 / 0.0019 / 0.0171: 10 to 50 times below the channel-current
  figure per stage at fast slews, and 18 times above it on a hidden clock
  edge at 10 ps.
- Liberty internal energy, the kit's convention found by runs (power.tcl's
  header has the numbers): for each pg pin, half of that pin's net energy,
  the load energy C·Vdd² taken off the pin that charges (VDD, output rising)
  or discharges (VSS, output falling) the load; two `internal_power` groups
  per arc (`related_pg_pin` VDD and VSS). Energies in fJ.  They come from
  the supply charges only, never from Ps.
- Hidden power (templates/deck/hidden.sp): one deck per slew with a warm-up
  clock pulse, then the sequence of hidden clock and data edges, each edge's
  energy over its own window.

## Known-answer cases (tests/crowbar.test)
Ps is checked on circuits whose crowbar follows from first principles:
while a static stage's output only rises, all current through its
pull-down runs from VDD to VSS, so the charge through that stage's VSS
terminal over the window is its crowbar charge (and through the VDD
terminal while the output only falls), less the extracted wiring
capacitance's charge to that rail, which is taken off exactly.  The
gate-coupling charge on that terminal stays as the reference's error,
kept small by slow ramps (1000 to 8000 ps) and measured alongside.  The
cases: the kit's INVx1_ASAP7_75t_R, the kit's NAND2xp33_ASAP7_75t_R with
the ramped device at the rail end and at the output end of its stack, and
a transmission gate fighting a feedback inverter (tests/cases/
crowbar_tgfight.sp, each stage's rails through its own 1e-3 ohm
resistor).  CLASH's Ps lay 0.2% to 5.2% above the reference; the bound
is 10%, which a factor of 2, the other edge's value and the greatest cut
taken for the least all miss.

## Ps/Pa against input slew (study.tcl, `bin/clash pspa`)
For DFFHQNx1 in R, L and SL at TT (extracted netlist): the clock ->
output arc at 5.76 fF, both output edges, and the hidden clock edges, at
the seven slews 5 to 320 ps, each point from the same decks and
measurements as the characterisation.  The slew at which Ps/Pa (leakage
term removed, as the paper's Fig. 11 plots it; included beside it)
reaches the paper's 10% (section 2) is found by linear interpolation in
log slew between the two runs that bracket it, or stated as "not
crossed up to 320 ps".  Outputs: reports/pspa.tsv, pspa_crossings.tsv,
pspa.svg; a sample in samples/.

## Pin capacitance (char.tcl, templates/deck/pincap.sp)
The charge an ideal ramp source puts into the pin over its rise (fall),
divided by Vdd, for each value of the other inputs; the greatest over those
states is written.

## Against the kit's tables (char.tcl)
Each written table entry is compared with the kit's shipped table read at
the same index values. Class bounds (median over a table, and over a class
in the kit gate): delay and transition 10% (extracted) / 25% (plain), the
specification's; internal and hidden power 25% / 50%; constraints in ps,
10% of the kit's value or 2 ps, whichever is larger. A table whose median
misses its bound is left out of the written library (its whole timing or
internal_power group) and listed as a measured miss.
