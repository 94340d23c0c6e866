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
- Bad input is an error naming file and line, raised before the first
  ngspice run (::clash::char::Check reads, flattens and writes the cell
  first): a folder, an empty or missing file, a missing cell, a subckt
  with no .ends (truncated) or a second .subckt before it, a subckt
  defined twice, an unknown device, a model that is not one of
  7nm_TT.pm's, a device parameter that is not a number or not above 0, a
  negative resistor or capacitor, a cell not in the kit's Liberty.  The
  options are checked against the command table the same way (flavour,
  corner, grids that are numbers above 0 and increase, -jobs, -tables,
  no extra argument), and -out and -sim by writing a probe file there.
  Nothing is written where a check fails (tests/robust.test).
- Files are written whole or not at all (::clash::writeFile: a temporary
  file in the same folder, then a rename); a write that fails (a full or
  read-only disk) is an error naming the file, and the old file stays.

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
- Arcs come from the function's behavioural model (stim.tcl: a flop
  stores next_state at its clock's active edge, a latch while its enable
  is at the active level), the same rules for both kinds:
  - each output's clock arc: the edge that changes it (a flop's active
    edge, a latch's opening edge; `rising_edge` / `falling_edge`,
    `non_unate`) with its internal power;
  - a latch's data pin -> output while transparent (`combinational`, its
    sense from next_state: `positive_unate` for Q = D) with its internal
    power;
  - setup and hold of each data pin to the clock edge that decides what
    is stored (a flop's active edge, a latch's closing edge:
    `setup_rising` / `hold_rising` on DFFHQNx1, `setup_falling` /
    `hold_falling` on DHLx1, `_rising` on DLLx1);
  - `min_pulse_width` of the clock per level of the data (`when` D, !D):
    `rise_constraint` for the high pulse, `fall_constraint` for the low
    one, each where a pulse of that level can store a new value (both on
    a flop; a latch's active level only);
  - hidden power of the clock per state of data and output (`when`) and of
    each data pin with the clock held high and low.  An edge is hidden
    where some walk reaches that state and the edge leaves the output as it
    is; an edge that changes the output (its energy is the output arc's)
    or that never happens in that state (an open latch always shows its
    data) is written 0, and a group with no hidden edge is not written.
  The discovered set equals the kit's for DFFHQNx1, DHLx1 and DLLx1
  (`bin/clash arcs`).

## Stimulus (stim.tcl)
Every deck's input waveforms come from the function, not from a deck
shape per cell kind: the state an arc needs (the related pin before its
edge, the stored bit that the edge changes, the other pins at levels that
let it through, the arc's `when`) is reached by the shortest walk of
single-pin moves from a start the walk may choose (breadth first, the
clock's moves tried first, so the same walk on every run).  The moves are
25 ps ramps from 100 ps, one every 300 ps; the measured event follows at
least 400 ps after the last (at 1100 ps for three moves or fewer).  For
DFFHQNx1's edge decks the walk is the stimulus CLASH has used since the
first release (data at the old value, a clock pulse, data to the new
value): its timing, constraint and clock -> output internal-power tables
are unchanged within 1e-5.  Its hidden tables moved with the hidden walk
(below): by up to 3.6% on the clock's and 15% on D's fall_power under a
high clock (0.0430 against 0.0508 fJ before at 10 ps, the kit's 0.0451), where the
edge before a data edge changes its energy (the unmet list's row finding-hidden-history
measures that on two other when-groups: the CLK fall with D=1, QN=0 and
the D fall under a low clock).  Each deck in the
run folder holds its PWL sources (V<pin> on node <pin>).

## Thresholds and waveforms
From the kit's Liberty header: delay at 50% of Vdd in and out, slew 10%-90%,
`slew_derate_from_library` 1. An input slew s ps is a linear ramp of
s/0.8 ps from rail to rail.

## The grid (char.tcl KitGrid)
By default (`-slews kit -loads kit`) a cell is characterised on the kit's
own plan for it: the input transitions and loads of its output pins'
delay tables in the kit's Liberty for the flavour and corner (only the
index is read, no table value): input transitions 5, 10, 20, 40, 80,
160, 320 ps; loads 0.72 to 46.08 fF for the x1 cells, 1.44 to 92.16 fF
for x2 and x3.  The constraint tables (both indexes) and the
min_pulse_width tables use the same input transitions, as in the kit; a
kit cell whose tables of one kind sit on more than one index is an error.
Each input pin's `max_transition` is the greatest input transition, each
output's `max_capacitance` the greatest load, and the library's
`default_max_transition` the greatest input transition, as the kit writes
its grid's ends.  `-slews` and `-loads` give another grid (CI's sample
runs the latches on the 3x3 sub-grid 10, 40, 160 ps x 1.44, 5.76,
23.04 fF); a merged library keeps each grid's templates and takes the
least `default_max_transition`.

## Accuracy settings (deck.tcl)
Every product deck runs gear integration with ngspice's truncation-error
control made to act on this kit's femtocoulomb charges (CHGTOL 1e-19 C,
TRTOL 1, or 0.1 for the edge and hidden decks), and a largest time step
per deck class: edge 0.625 ps, constraint 2.5 ps, hidden, min_pulse_width,
proof and pin capacitance 10 ps. One table (::clash::deck's accuracy)
holds them and deck::fill writes them into the six templates; each is
the largest step at which every figure of a fixed sample moves by less
than a tenth of its bound when the step is halved (docs/step-study.md,
tools/stepstudy.tcl, tests/steps.test).

## Edge tables (measure.tcl, templates/deck/edge.sp)
One deck per (arc, slew, load, output edge): the walk stores the value the
measured edge changes, the related pin's edge (the clock's, or a latch's
data pin's with the enable held open) has the table's slew and the output
drives the table's load.  Delay is the related pin's 50% to the output's
50%; transition is the output's 10-90% (rise) or 90-10% (fall) time. The
run checks that the output did change.

## Setup and hold (measure.tcl, templates/deck/constraint.sp)
The function says where the output changes in a trial (stim.tcl
constraintPlan), which picks the criterion:
- pushout, where the output changes (a flop's setup and hold at its
  active edge; a latch's setup to its closing edge, where the output
  follows the data while the latch is open): a trial passes when the
  output ends at the expected value and the delay from the event that
  changes it (the clock edge; a latch's data change) is at most 1.10
  times the delay with the data change 300 ps away from the edge;
- hold still, where the output must keep its value (a latch's hold to its
  closing edge): a trial passes when the output stays within 10% of the
  supply of its rail from the first event to the read time.
The setup (hold) time is the smallest offset that passes, within the
window -200 to 300 ps, to a resolution of 0.5 ps: the passing end of a
bracket no wider than 0.5 ps whose two ends were both simulated.  The
search (search.tcl) is a root finder on the criterion's measured quantity:
- each trial reports, besides pass or fail, a score continuous in the
  offset: the log of the pushout (delay / reference - 1) over its 10%
  limit, or the log of the output's excursion from its rail over the
  hold-still 10% of the supply; above 0 the trial fails, at most 0 it
  passes; a trial whose output did not end at the expected rail has no
  score;
- warm start: a table's points are searched from its middle outwards; a
  point starts once the points one step nearer the middle are found, at
  a guess extrapolated from them (bilinear from the three nearer ones,
  linear along the middle row and column), with the slope of the score
  found there; the middle point starts at 0 ps;
- with scores on both sides of the bracket the next estimate is their
  linear interpolation (regula falsi), with scores on one side the secant
  through the two nearest or the neighbour's slope (a jump of at most a
  step that doubles from 2 ps); without a score, bisection of a known
  bracket or steps that double from 2 ps away from the known side;
- an estimate next to a known end is closed by one trial 0.49 ps from
  that end, else by two trials 0.225 ps either side of it; a round that
  does not halve a known bracket is followed by a bisection;
- the pushout criterion's reference run (the data change at the window's
  upper end) is the point's known passing trial there.
A window whose upper end does not pass or whose lower end passes is an
error, as is a point that needs more than 30 trials; no value is
defaulted.  All tables of a cell are searched together, one ngspice batch
a round.  reports/<cell>.search.tsv gives each point's value, its final
bracket and its runs (a reference run included).  The table's index_1 is
the data slew, index_2 the clock slew; the output load is the grid's
smallest.
Against the kit, the hold-still criterion gives hold times 1 to 9 ps
below the kit's on DHLx1 and DLLx1 (runs of `bin/clash characterise`;
the tables whose median misses 10% or 2 ps are listed and left out): on
DHLx1 at 10/10 ps the output's excursion falls from 16% of the supply at
2 ps to 1.1% at 4 ps and 0.6% from 5 ps on, while the kit's value is
7.0 ps, so no glitch threshold on the output reproduces it.

## min_pulse_width (measure.tcl, templates/deck/pulse.sp)
From a state where a pulse of the clock must store a new value (the data
at the levels of the arc's `when`, the stored bit the other value), a
pulse of width w between its 50% points, both ramps of the clock's slew.
A trial passes when the output, read 300 ps (plus 20 ps a fF of load)
after the pulse, is past 90% (below 10%) of the supply at the new value.
The narrowest pulse tried is the slew itself, the narrowest whose ramps
cross the 10% and 90% thresholds (a narrower one is a triangle that peaks
short of 90%); where it passes, the slew is the value.  Otherwise the
search above (search.tcl) over slew .. slew + 250 ps to 0.5 ps, without a
score (the output settles on one rail or the other), warm-started from
the neighbouring slew's width.  The load is the grid's smallest; compared
with the kit in ps (class `pulse`, 10% of the kit's value or 2 ps).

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
  `bin/clash characterise -cell DFFHQNx1_ASAP7_75t_R` in `make JOBS=8
  test` at commit 48b8c43 (the decks' accuracy settings of
  docs/step-study.md; Ps in fJ at clock slews 10 / 40 / 160 ps): QN rise
  0.0183 / 0.0191 / 0.0450, QN fall 0.0014 / 0.0023 / 0.0225 (before those
  settings, at 7f91a75: 0.0183 / 0.0193 / 0.0450 and the same fall).  At the rising-QN edge about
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
- Hidden power (templates/deck/hidden.sp): one deck per slew, one walk
  (stim.tcl hiddenWalk) with a warm-up clock pulse, then every hidden
  clock and data edge of the arcs, each reached by the shortest walk from
  where the last left off and measured over its own window.  A data pin's
  `when` leaves the stored bit free; its edges are measured with the
  stored bit at 1 (the state once the cell has taken the pin at 1): with
  the stored bit at 0 the D rise under a holding clock was 41% (DFFHQNx1)
  and 44% (DHLx1) off the kit's tables, with it at 1 within 13%.  Each
  measured edge follows the same pin's opposite edge with the other pins
  and the stored bit as they are, where a walk can do so (stim::PairWalk):
  on DFFHQNx1 the D fall under a low clock measured right after a clock
  fall was 0.02 fJ (9%) above the playback's, measured after a D rise it
  agrees.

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
specification's; internal and hidden power 25% / 50%; constraints and
min_pulse_width in ps, 10% of the kit's value or 2 ps, whichever is larger. A table whose median
misses its bound is left out of the written library (its whole timing or
internal_power group) and listed as a measured miss.
