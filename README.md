# CLASH

CLASH characterises an ASAP7 sequential cell (this release: the flop
DFFHQNx1 and the latches DHLx1 and DLLx1) from its transistor netlist and
nothing else: it finds the cell's function, state and arcs itself, runs
ngspice 45 (bsimcmg.osdi with the kit's 7nm_TT.pm), and writes Liberty that
OpenSTA and Yosys read. Its point is per-arc supply energy with the
short-circuit (crowbar) part split out, and hidden clock energy, for
supply-current and EM budgets, following *An Investigation of the Impact of
Technology Scaling on Power Wasted as Short-Circuit Current in Low Voltage
Static CMOS Circuits*, section 2.

## Set-up: two commands

On a fresh machine of this workplace's `chip` kind (Tcl 8.6, ngspice 45,
OpenSTA 3.1, Yosys 0.69, the asap7 kit in `$PDK_ROOT` and the flow's asap7
platform in `$FLOW_HOME`):

```
make          # the main job: DFFHQNx1, DHLx1 and DLLx1 (_ASAP7_75t_R), R flavour, TT, extracted
              # netlist, on the kit's 7x7 grid -> build/clash_R_TT.lib
make test     # CI's fixed sample into build/sample (below), then every test and gate;
              # ends with "N passed, N failed"
```

CI's fixed sample (`make test`; the same on every run, stated in the
Makefile): DFFHQNx1 whole (timing, setup/hold, min_pulse_width, hidden
power) on the kit's 7x7 grid, the 7x7 path end to end; DHLx1 and DLLx1
whole on the 3x3 sub-grid of the kit's index (input slews 10, 40, 160 ps;
loads 1.44, 5.76, 23.04 fF); DFFHQNx1's plain netlist and its L and SL
flavours' clock-to-output tables on the 3x3 sub-grid; the Ps/Pa study.
The latches' 7x7 libraries are written by `make` and judged by no CI
gate; on them DLLx1's setup/hold kit median, as measured, is past the
kit gate's bound (unmet row ci-latches-7x7, and the Speed section's
figures of the default job).

Both run `tools/setup.sh` first, which installs `tcl8.6 tcl-dev tcllib make`
from Debian's packages where they are missing (as root) and stops with a
clear message where ngspice 45, sta 3.1, yosys 0.69 or a kit file is missing
or of another version. `.ci/run` installs the same packages after
`apt-get update`, runs `make test` on a fresh `build/`, and prints the list of
unmet figures (`make unmet`).

Other cells, flavours and netlists:

```
bin/clash characterise -cell DFFHQNx1_ASAP7_75t_R -flavour R -corner TT -netlist plain -out build/plain
bin/clash characterise -cell DFFHQNx1_ASAP7_75t_L -flavour L -tables edge -out build/L
bin/clash characterise -cell DHLx1_ASAP7_75t_R -out build   # one cell, on the kit's grid
bin/clash characterise -cell DHLx1_ASAP7_75t_R -slews "10 40 160" -loads "1.44 5.76 23.04"   # another grid
bin/clash arcs -cell DHLx1_ASAP7_75t_R           # function, arcs, and the set difference with the kit's Liberty
bin/clash pspa -cell DFFHQNx1 -flavours "R L SL"  # Ps/Pa against input slew (make pspa)
make bench                                        # the search's cost against 7f91a75's (tools/bench.sh)
bin/clash help
```

## Outputs

`make` writes `build/clash_R_TT.lib` (merged) from `build/lib/<cell>_TT.lib`
(one file a cell), and short reports in `build/reports/`:
`<cell>.arcs.txt` (function, proof, arcs against the kit's Liberty, every
difference), `<cell>.power.tsv` (Pa, Ps, Ps/Pa with the leakage term
included and removed, and the second Ps figure, per point of each timing
arc (clock_to_output, and a latch's D_to_output) and per hidden edge),
`<cell>.check2.tsv` (the second Ps check per table class: its bound, its
worst difference, and whether it can tell a factor of 2),
`<cell>.search.tsv` (every setup, hold and min_pulse_width point: its
value, its final bracket and its ngspice runs; the last line the runs a
point), `<cell>.kit.tsv` (every table entry against the kit's),
`<cell>_TT.measured.lib` (the library as measured, before arcs that miss
are left out: a report, not for use) and `<cell>.misses.tsv` (the cell's
measured misses; `misses.tsv` is the union of the folder's cells). `make
test` writes the same for its sample into `build/sample/` (lib/, reports/,
clash_R_TT.lib), with `build/sample/plain/` (the plain netlist's
clock-to-output tables), `build/sample/L/` and `build/sample/SL/` (the
other flavours' clock-to-output tables, through the kit gate), the Ps/Pa
study in `build/sample/reports/` (`pspa.tsv` every point,
`pspa_crossings.tsv` the input slew where Ps/Pa reaches the paper's 10% per
flavour and arc, `pspa.svg` the curves; a sample is in `samples/`) and the
gates' misses. The ngspice cache and run folders are in `build/sim/`,
shared by `make` and `make test`; every deck stays there and reruns with
ngspice in its run folder. Progress goes to stderr; each `characterise`
ends on stdout with the library and reports it wrote and the groups it
left out.

## What it does

netlist -> channel-connected components -> function and state -> arcs ->
decks -> ngspice -> measurements -> Liberty -> checks. `docs/architecture.md`
lists the modules and their data; `docs/method.md` states every measurement
definition (thresholds, the stimulus, the constraint and pulse-width
criteria, power window, the crowbar current, the internal-power
convention).  Every deck's input waveforms come from the discovered
function (lib/clash/stim.tcl: the shortest walk of pin moves into the state
an arc needs), so a flop and a latch use the same deck templates.

## Gates (tests/, each fails CI when missed)

| gate | test file | what |
|---|---|---|
| a | gates-lib.test, gates-tools.test | OpenSTA reads every Liberty written, no error, no warning |
| b | gates-lib.test, gates-tools.test | Yosys maps a four-flop design, every flop onto the written flop, and a design with latches of both enable polarities onto the written latches |
| c | gates-lib.test | median error against the kit's tables per cell and class, on each cell's library as measured (the arcs left out of the written library included); for L and SL on their clock-to-output tables |
| d | gates-lib.test, gates-accuracy.test | four (slew, load) points drawn inside the arc's own grid in the Liberty judged (its tables' index_1 and index_2), off its lines: one in the first interval of both axes, two in the last interval of both, one mixed; OpenSTA against ngspice, worst error at most 5% or 2 ps: the flop's CLK -> QN, each latch's CLK -> Q and D -> Q |
| e | gates-lib.test, gates-accuracy.test | a flop -> flop path, and a flop -> transparent latch -> flop path through the latch's D -> Q arc, in OpenSTA against ngspice, within 10% |
| f | faults.test | nine planted faults (patches applied to a copy of the code; the specification's latch enable polarity among them) and a control; hidden_fall is also caught by the committed lists (m) |
| g | spec.test | limits, corner conditions and SDC against the specification and the kit header |
| h | char.test, liberty.test, playback.test, gates-accuracy.test, search.test | worst/least/greatest on unequal inputs in both orders (the search's answer, the least passing offset, found from either side); interpolation off the grid |
| i | gates-lib.test, playback.test | sense, constraints, internal and hidden power, pin capacitance, and Pa/Ps/Ps-ratio of clock-to-output and hidden edges (leakage term included and removed) of the flop; the latches' sense, D -> Q tables and setup/hold to the closing edge; min_pulse_width of every cell: played back in independent ngspice runs with their own decks, measurement and windows |
| k | crowbar.test | Ps on known-answer circuits (the kit's INVx1 and NAND2xp33, a transmission gate fighting a feedback inverter) against the crowbar derived from first principles of each circuit |
| l | gates-lib.test | the flop's internal_power tables against the sample in samples/ (a change of stimulus or measurement that moves one shows there) |
| m | gates-lib.test, unmet.test, faults.test, `make unmet` | the run against the committed lists: every measured miss on MISSES.tsv with its error, every written arc on tests/cases/written-arcs.tsv, nothing more, nothing less |
| n | robust.test, package.test, runner.test | bad input refused before any ngspice run; a full or read-only disk, damaged cache entries, a stuck run folder, a killed ngspice and two runs at once survived with no result lost; a missing module or a crashing test file named as a failure |
| o | steps.test | each deck class's accuracy settings (docs/step-study.md): a sample of its decks at the table's largest time step against that step halved, every figure moving by less than a tenth of its bound; a coarse case planted at the settings before the table fails |
| p | gates-lib.test | the searches' cost: at most 6 ngspice runs a point on average over every setup, hold and min_pulse_width table of the run (reports/<cell>.search.tsv, read strictly; a run count, never a time) |

Figures of the run `make JOBS=8 test` (CI's sample), its libraries
written at commit 48b8c43 and its tests run on them at 731de66
(`CLASH_OUT`; no measurement changed between the two), DFFHQNx1 (on the
kit's 7x7 grid) unless a latch (on the 3x3 sub-grid) is named, TT,
extracted netlist, R unless named; printed by the tests and written to
`build/sample/reports/`. The kit medians are of each cell's library as
measured:

| figure | measured | limit |
|---|---|---|
| kit median, delay (98 entries) | 4.8% | 10% |
| kit median, transition (98) | 3.3% | 10% |
| kit median, internal power (196) | 1.2% | 25% |
| kit median, hidden power (140) | 2.1% | 25% |
| kit median, setup/hold (196) | 1.75 ps (0.84 of the bound); over the 36 entries at the 3x3 sub-grid's points 1.64 ps (0.73) | 10% or 2 ps |
| kit median, min_pulse_width (28) | 1.05 ps | 10% or 2 ps |
| kit median DHLx1: delay (36), transition (36), internal power (72), hidden power (36), setup/hold (36), min_pulse_width (6) | 4.0%, 2.3%, 1.2%, 2.1%, 1.59 ps (0.78 of the bound), 1.13 ps | 10%, 10%, 25%, 25%, 10% or 2 ps, 10% or 2 ps |
| kit median DLLx1: the same classes | 3.5%, 2.3%, 1.2%, 1.8%, 1.90 ps (0.88 of the bound), 1.13 ps | the same |
| hold to the closing edge (hold-still criterion) against the kit | DHLx1 hold_falling rise_constraint median 4.15 ps; DLLx1 hold_rising rise 4.63 ps, fall 2.45 ps: listed misses, left out of the written library | 10% or 2 ps |
| kit median L: delay, transition, internal power (3x3 sub-grid) | 4.4%, 2.5%, 2.4% | 10%, 10%, 25% |
| kit median SL: delay, transition, internal power (3x3 sub-grid) | 3.9%, 1.5%, 5.3% | 10%, 10%, 25% |
| unseen points, worst of 16 values | 0.13 of the bound (cell_rise 49.25 ps / 0.8864 fF, -0.65%); at the last interval of both axes (269.1 ps / 38.75 fF) 0.06 | 5% or 2 ps |
| unseen points, latches' CLK -> Q and D -> Q, worst of 16 values each | 0.58 to 0.65 of the bound (DLLx1 CLK -> Q cell_rise 60.63 ps / 2.183 fF) | 5% or 2 ps |
| timed path, arrival at the second flop | +2.6% rise, +2.4% fall | 10% |
| timed path through a transparent DHLx1 (its D -> Q arc), arrival at the second flop | +4.5% rise, +4.6% fall | 10% |
| plain netlist, delay medians (3x3 sub-grid) | 36.8% (cell_rise), 35.2% (cell_fall): listed misses | 25% |
| plain netlist, internal power medians | 65.0 to 68.7% low: listed misses | 50% |
| Ps (channel currents), clock-to-output, 5.76 fF, 10 / 40 / 160 ps | QN rise 0.0183 / 0.0191 / 0.0450 fJ, QN fall 0.0014 / 0.0023 / 0.0225 fJ | (reported) |
| Ps/Pa, clock-to-output, leakage term removed, 10 / 40 / 160 ps | R rise 0.48 / 0.50 / 1.17%, fall 0.14 / 0.23 / 2.3%; L rise 0.74 / 1.2 / 4.9%, fall 1.8 / 3.3 / 15.2%; SL rise 2.0 / 3.9 / 13.9%, fall 7.5 / 13.2 / 37.8% | (reported) |
| input slew where Ps/Pa reaches 10%, clock-to-output (rise, fall) | R not reached up to 320 ps; L 315, 104 ps; SL 106, 24 ps | (reported) |
| Ps against the playback (independent deck, ideff, own windows) | within 2.2% where above the floor | 5% or 0.00003 fJ |
| Ps against first principles (INVx1, NAND2xp33, gate fight) | +0.8% to +2.5% | 10% |
| second Ps check, worst difference (edges, hidden) | 0.138 fJ, 0.141 fJ: can't tell a factor of 2 in Ps (listed) | 0.25 fJ, 0.3 fJ |
| setup, hold and min_pulse_width searches, ngspice runs a point (a reference run included) | DFFHQNx1 4.01 (224 points, 7x7); DHLx1 5.48, DLLx1 5.81 (42 points each, 3x3); 4.46 over the sample | 6 (the issue's) |

The timed path's load on the first flop is the second flop's D pin
(0.56 fF), below the grid's smallest load (0.72 fF), so OpenSTA
extrapolates a little.

## Speed

The ngspice decks run with the accuracy settings of docs/step-study.md
(one table in lib/clash/deck.tcl), chosen by a convergence study (the
largest step at which every figure moves by less than a tenth of its
bound when the step is halved): next to the settings before, a
constraint trial costs about half the CPU, a hidden deck a third, an edge
deck twice (its Ps did not converge before).  The setup, hold and
min_pulse_width points are found by a root search on the measured
criterion (lib/clash/search.tcl) instead of a 12-run bisection.

`make bench` (tools/bench.sh) runs the default job cold for DFFHQNx1 on
the 3x3 grid with the tree at 7f91a75 (the search and settings before)
and with this tree, in turns, on the same cores.  Run at 731de66 with
`tools/bench.sh 7f91a75 DFFHQNx1_ASAP7_75t_R 8 DIR 2` on 8 cores, medians
of 2 rounds:

| | ngspice runs | core-seconds | wall (8 jobs) | share of core time in ngspice |
|---|---|---|---|---|
| 7f91a75 | 520 | 539 | 155 s | 0.97 |
| 731de66 | 297 | 275 | 54 s | 0.97 |
| ratio | 1.75 | 1.96 | 2.90 | |

The default job, `make JOBS=8` on a clean clone at 731de66 with an empty
cache (DFFHQNx1, DHLx1 and DLLx1, each on the kit's 7x7 grid, TT, on 8
cores): 627 s wall, 1972 s user time, 3060 ngspice runs; the searches
took 3.93 runs a point (644 points: DFFHQNx1 4.01, DHLx1 3.95, DLLx1
3.83).  Its libraries as measured against the kit:

| cell | delay | transition | internal power | hidden | setup/hold | min_pulse_width | unseen worst |
|---|---|---|---|---|---|---|---|
| DFFHQNx1 | 4.8% | 3.3% | 1.2% | 2.1% | 1.75 ps (0.84) | 1.05 ps | 0.13 |
| DHLx1 | 4.2% | 2.3% | 1.4% | 2.1% | 1.67 ps (0.78) | 1.05 ps | 0.17 |
| DLLx1 | 3.7% | 2.3% | 1.3% | 2.0% | 2.20 ps (1.07: past the bound, unmet row ci-latches-7x7) | 0.89 ps | 0.19 |

## The kit's netlists

- Default input: the extracted netlist `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_<flavour>.sp`.
  The plain netlist (`.cdl`) carries no parasitics; CLASH reads it too
  (`-netlist plain`) and its misses are reported.
- Both are read where they lie and written, flattened, into the run folder in
  the form ngspice 45 with bsimcmg.osdi takes: transistor names start with
  `N`, `w=` is dropped (the model takes `nfin`), the extractor's
  `$`-annotations are stripped, `+` lines joined, and resistors below 1e-3 ohm
  (the extracted netlist holds 1e-05 ohm shorts, which make the operating
  point fail) are raised to 1e-3 ohm. 1e-3 ohm is more than an order below the
  smallest real wire resistance in the cell, so it moves no delay; raising
  keeps the extracted node structure, where merging the two nodes would not.
- The kit's 7nm_TT.pm makes ngspice warn of four parameters it does not
  know (version, coremod, capmod, nseg); they are the kit's and are left as
  they are.

## Cell names

The request names eight cells. Checked against the kit's netlists
(`grep -i '^.subckt' $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_*.sp`): DFFHQNx1,
DFFHQNx3, DFFLQNx1, DHLx1, DLLx1, ICGx2 and SDFHx1 exist in R, L and SL.
**ASYNC_DFFHx1 is in none of them**; the kit's asynchronous set/reset flop is
DFFASRHQNx1, which the unmet list carries in its place
(rows `cell-DFFASRHQNx1-*`) until it is characterised.

## Reliability

Every option and input is checked before the first ngspice run, and a
bad one ends in `clash: <message>` naming it (file and line where there is
one), exit 1, with nothing written. Files are written whole or not at all
(a temporary file, then a rename). The ngspice cache is keyed by the deck,
the content of every file it includes, the OSDI library and ngspice's
version line; each entry carries a SHA-256 of its content, and a damaged
one is named on stderr, discarded and run again. Run folders are taken by
a lock file, so two runs can share one `-sim` or output folder. Long runs
print their progress on stderr (decks done of the batch, from the cache,
failed), and `characterise` ends by saying what it wrote and each group it
left out with its measured error.

Figures of tests/robust.test in the `make JOBS=8 test` run named above
(the tests at 731de66): 70 tests, 70 passed.

| | count | outcome |
|---|---|---|
| bad inputs tried through `bin/clash` (16 option cases, 16 netlist cases, 3 output-folder cases) | 35 | each exit 1 with a CLASH message naming the input, no ngspice run, no file written |
| faults survived: full output, `-sim` and merge folders; read-only folders; cache entries with a value x10, truncated (2 ways), empty, garbled (5 ways), a changed or unlisted raw file; an empty or garbled `.spiceinit`; ngspice killed, exiting 0 with no log, writing a garbled log, exiting 3, its version unreadable (3 ways); two runs of one cell into one folder; stale locks (2 ways) | 31 | each a CLASH error naming the file, or a rerun to the right value |
| results lost (a partial file left, a wrong value used) | 0 | checked in each test: no partial or temporary file, the old file whole, the value after a rerun the one before the damage |

## The unmet list

`UNMET.md` holds every row of the request that is not built or not met yet,
with its reason; a characterisation run adds what it measured as a miss to
`<out>/reports/<cell>.misses.tsv`, one file a cell, and the gates add theirs
(`gates-misses.tsv`, `faults-misses.tsv`). CI prints them as one list
(`make unmet`).

Two lists are committed and every run is judged against them:
`MISSES.tsv`, every miss that `make test` measures, with its error, and
`tests/cases/written-arcs.tsv`, every arc (timing and internal_power
group, per pg pin) that each written library carries. `make unmet` (the
last step of CI) and gates-lib-1.6 and 1.7 fail when a run measures a miss
that is not listed, leaves out an arc that is listed, writes an arc that
is not, no longer measures a listed miss (it passes now), or measures a
listed miss with another error. The kit median and the playback judge each
cell's library as measured (`reports/<cell>_TT.measured.lib`, before the
arcs that miss are left out), so a bug that makes an arc miss can't pass
by being left out. After a mend, or a new miss accepted with its reason,
`make lists` writes both lists from the sample run in `build/sample/`; read the
difference (`git diff`) and commit it.
