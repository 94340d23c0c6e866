# CLASH

CLASH characterises an ASAP7 sequential cell from its transistor netlist and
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
make          # the main job: DFFHQNx1_ASAP7_75t_R, R flavour, TT, extracted netlist -> build/clash_R_TT.lib
make test     # the same, then every test and gate; ends with "N passed, N failed"
```

Both run `tools/setup.sh` first, which installs `tcl8.6 tcl-dev tcllib make`
from Debian's packages where they are missing (as root) and stops with a
clear message where ngspice 45, sta 3.1, yosys 0.69 or a kit file is missing
or of another version. `.ci/run` installs the same packages after
`apt-get update`, runs `make test` on a fresh `build/`, and prints the list of
unmet figures (`make unmet`).

Other cells, flavours and netlists:

```
bin/clash characterise -cell DFFHQNx1_ASAP7_75t_R -flavour R -corner TT -netlist plain -out build/plain
bin/clash arcs -cell DFFHQNx1_ASAP7_75t_R        # function, arcs, and the set difference with the kit's Liberty
bin/clash help
```

## What it does

netlist -> channel-connected components -> function and state -> arcs ->
decks -> ngspice -> measurements -> Liberty -> checks. `docs/architecture.md`
lists the modules and their data; `docs/method.md` states every measurement
definition (thresholds, pushout criterion, power window, the crowbar current,
the internal-power convention).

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

## The unmet list

`UNMET.md` holds every row of the request that is not built or not met yet,
with its reason; a characterisation run adds what it measured as a miss to
`build/reports/misses.tsv`. CI prints both as one list.
