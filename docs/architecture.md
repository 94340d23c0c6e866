# CLASH architecture and module interfaces

The data flows one way:
netlist -> channel-connected components -> function and state -> arcs -> decks -> ngspice -> measurements -> Liberty -> checks.

| file | namespace | what it does |
|---|---|---|
| bin/clash | | launcher: `auto_path`, `package require clash`, `exit [clash::main $argv]` |
| lib/clash/clash.tcl | ::clash | loads the modules, `::clash::error`, `::clash::root` |
| lib/clash/netlist.tcl | ::clash::netlist | SPICE/CDL -> dicts; flatten; collapse R networks; write for ngspice |
| lib/clash/ccc.tcl | ::clash::ccc | channel-connected components, inverters, TGs, clocked inverters, storage loops, clocks |
| lib/clash/func.tcl | ::clash::func | ff/latch recognition by switch-level simulation; function strings; ngspice proof |
| lib/clash/stim.tcl | ::clash::stim | the function's behavioural model; the shortest walk into the state an arc needs; the stimulus of edge, constraint, pulse and hidden decks as PWL sources |
| lib/clash/arcs.tcl | ::clash::arcs | timing and power arcs with `when` (rules from the behavioural model) -> list of arc dicts |
| lib/clash/deck.tcl | ::clash::deck | fill templates/deck/*.sp (`@NAME@` placeholders) |
| lib/clash/sim.tcl | ::clash::sim | run ngspice (one thread each, run folder per worker, taken by a lock file so processes can share a -sim folder), cache by a key of the deck, its included files, the OSDI library and ngspice's version (a deck's raw file too, where it writes one); each entry carries its checksum and is checked on reading; progress lines on stderr; process pool |
| lib/clash/search.tcl | ::clash::search | the root finder of every setup, hold and min_pulse_width point: bracket bookkeeping, warm start from a table's neighbouring points, regula falsi / secant on a trial's measured score, all tables advancing together one ngspice batch a round |
| lib/clash/measure.tcl | ::clash::measure | delay/transition tables of any timing arc; the setup/hold trials (pushout or hold-still criterion, each with its score) and min_pulse_width trials that ::clash::search steers |
| lib/clash/power.tcl | ::clash::power | Pa, Ps (channel currents, least cut per channel-connected component), leakage term, hidden power, the second Ps check |
| lib/clash/liberty.tcl | ::clash::liberty | Liberty tree, writer, reader, kit header, table interpolation |
| lib/clash/check.tcl | ::clash::check | gates d and e: unseen points and a timed path, OpenSTA against ngspice |
| lib/clash/playback/*.tcl | ::clash::playback | gate i: every entry type and reported figure against independent ngspice runs, one file per thing played back (sense, constraints, power, pincap, figures) and their shared parts (common, sequence decks, the playback's own crowbar measurement) |
| lib/clash/unmet.tcl | ::clash::unmet | the list of unmet figures: UNMET.md and the runs' measured misses; a run judged against the committed lists (MISSES.tsv, tests/cases/written-arcs.tsv) |
| lib/clash/char.tcl | ::clash::char | plan -> run -> assemble for one cell; the kit comparison; the command line's main job |
| lib/clash/study.tcl | ::clash::study | Ps/Pa against input slew per flavour, the slew where it crosses 10% (command `pspa`) |
| tools/setup.sh, tools/unmet.tcl, tools/lists.tcl | | set-up checks; printing the unmet list and judging the run against the committed lists (exit 1 on a difference); writing those lists from a run |
| tests/faults/*.patch, tests/faults.tcl | | planted faults: patches applied to a copy of the code |

## Errors
`::clash::error {MODULE KIND ...} message` raises `-errorcode {CLASH MODULE KIND ...}`.
`clash::main` traps `CLASH` errors and exits 1 with the message; anything else shows errorInfo.

## Data shapes
Node and net names are lower case (SPICE is case-insensitive; the kit writes VSS and vss).

- `netlist::read file` -> dict `subckt(lower) -> {name ports elements file line}`.
- `netlist::flatten lib cell` -> dict `{name ports devices res caps file line}` (devices = M element dicts).
- `netlist::collapse flat` -> dict `{name ports devices netOf file}`; each device
  `{name type(n|p) model d g s b l nfin line}` with nets after merging resistor networks.
- `netlist::writeNgspice flat ?name?` -> subckt text: devices renamed `N<name>`, no `w=`,
  resistors below 1e-3 ohm raised to 1e-3 ohm. Port order is the kit's (`VSS VDD CLK D QN` in the .sp).
- `ccc::partition cell` (cell = collapse result) -> list of component dicts
  `{id devices {names} inputs {nets} outputs {nets} nets {nets} kind inverter|tg|clocked_inverter|nand|nor|complex}`.
- `ccc::stages cell` -> list of `{name out pu {device names to vdd} pd {device names to vss}}`: the switching
  stages (non-TG components with devices on both supplies).
- `ccc::channelGroups cell` -> list of `{id devices nets}`: channel-connected components in the classic sense
  (transmission gates kept in), the grouping of the crowbar measurement.
- `ccc::classify cell` -> dict `{components loops clocks tgs inverters clocked_inverters}`.
- `func::discover cell` -> dict
  `{kind ff|latch clock CLK edge rising|falling (ff) / enable_level high|low (latch) next_state "D" state {IQ IQN} inputs {D} outputs {QN {function IQN}} clear {} preset {}}` (pin names in the kit's case, read from the netlist's .subckt line).
- `func::prove cell func flat ?-corner TT ...?` -> `{checks N samples {...}}`; a mismatch is `CLASH FUNC PROOF`.
- `arcs::discover func` -> list of arc dicts `{group pin related_pin timing_type timing_sense when measure ...}`;
  `arcs::fromLiberty cellNode` gives the same keys from a Liberty cell, `arcs::compare` the set difference.
- `deck::fill template map` -> text; an unfilled `@NAME@` or an unused key is an error. The templates edge, constraint,
  pulse, hidden, prove and pincap take their step and `.option` line from `deck::accuracy` (one table; the callers give
  neither; docs/step-study.md).
- `sim::run deck ?-label L?` -> dict of `.meas` results (SI units). Failed run -> `CLASH SIM FAIL` error with deck and log paths (`CLASH SIM KILLED` with the signal where ngspice was killed); not cached.
- `sim::runMany decks` -> list of result dicts, in parallel (`sim::configure -jobs N`).
- `liberty::` tree node = `{name args attrs children}`; `attrs` is a list of `{key value}` pairs
  (simple attributes) and complex attributes (`index_1`, `values`, `voltage_map`) as `{key {v1 v2 ...} complex}`.
- `stim::model func` -> `{kind clock active data pins next outputs}`; a state is `{levels {pin 0|1 ..} iq 0|1|X}`;
  `stim::step`, `stim::goto model from target` -> `{start moves state}`, `stim::edgePlan`, `stim::constraintPlan`,
  `stim::pulsePlan`, `stim::hiddenWalk`, `stim::schedule`, `stim::pwl pins start edges vdd` -> the PWL sources.
- `measure::edgeRun spec` (spec `arc` the timing arc) -> points `{outputRise slew load delay transition meas}` (ps);
  `measure::searchTables spec arcs` -> `{constraint {{pin timing_type} {rise_constraint T fall_constraint T}}
  pulse {when {rise_constraint|fall_constraint {index_1 slews values {row}}}} points {rows}}` (ps; a row
  `{pin timing_type when table index_1 index_2 value lo hi runs}` a searched point); `measure::constraint spec arc`
  and `measure::pulse spec arc` the same for one arc.
- `search::run problems ?-resolution R -probes N -label L -run cmd?` -> one list a problem of `{value lo hi runs}`
  a point; a problem `{name points decks judge}`, a point `{at {i j} window {lo hi} ?guess g? ?samples {{t pass
  score} ..}? ?floor 0|1?}`, `decks` called with jobs `{point offset}` -> deck texts, `judge` with the jobs and
  their results -> `{pass score}` a job.
- `power::plan flat` -> `{name ports devices comps}`; `power::probes plan inst portMap` -> `{save lets}` (the ids vectors
  to save, the .control `let` lines of channel currents, least cuts and their sum); `power::measLines plan window quiet vdd`
  -> `{body control}` (.meas lines of the supplies, .control `meas` lines of the crowbar); `power::edgeLines plan pt` (the
  edge deck's `@POWER@`, `@SAVE@`, `@CONTROL@`), `power::results`, `power::check2`, `power::check2Summary`,
  `power::internalEnergy` (the kit's convention), `power::hiddenTables spec`.
- A deck with power measurements runs its transient from a `.control` section: `save all` and the ids vectors, `tran`,
  then the `let` and `meas` lines; the body's `.meas` lines are measured right after the transient.
- `char::KitGrid kit cell` -> `{slews loads}`, the kit's index for the cell (the default grid);
  `char::readSearch file` -> `{points runs rows}` of reports/<cell>.search.tsv.
- `char::characterise opts` -> the library tree; `char::Compare lib kit cell` -> rows `{key class i1 i2 ours kit err}`;
  `char::Misses`, `char::LeaveOut`, `char::ClassVerdicts` (the kit gate).
- `check::unseen lib cell ?opts?`, `check::path lib ?opts?` -> verdict dicts `{pass worst items ...}`;
  `check::libGrid lib cell out pin` -> the arc's grid `{slews loads}` from its four tables in the Liberty,
  `check::gridPoints grid` -> the four unseen points (the rule `check::pointRule`), `check::offGrid points grid`.
- `playback::sense|constraints|power|pinCaps lib ?opts?`, `playback::figures figs`, `playback::readFigures file ?arcs?` -> verdict dicts;
  `playback::crowbar` (its own crowbar: `ideff` from the run's raw file, `maxFlow` per component); `sim::rawFile deck`, `sim::readRaw path`.
- `unmet::read file`, `unmet::readMisses file`, `unmet::writeMisses file rows` -> rows `{id item reason error}`.
- `unmet::runMisses out`, `unmet::runArcs out` -> a run's measured misses and written arcs (rows `{scope cell pin group related_pin timing_type timing_sense when related_pg_pin}`); `unmet::againstMisses listed run ?scope?` -> `{new gone changed}`, `unmet::againstArcs listed run` -> `{missing extra}`.
