# Unmet figures

The one list of what the specification asks for and CLASH does not build or
does not meet yet. CI prints it at the end of every run (`make unmet`),
together with the misses that the run itself measured (every
build/.../reports/<cell>.misses.tsv, written by `bin/clash characterise`, and
the gates' gates-misses.tsv and faults-misses.tsv). Those measured misses are
committed, each with its error, in MISSES.tsv; a run that measures one more,
one fewer or one with another error fails CI (README, "The unmet list").
No release is cut while either holds a row.
An accuracy gate (kit median, unseen points, timed paths) is never on this
list: it fails CI when missed.

Each row: id, what is not built or not met, why, and its measured error
where one was measured.

| id | item | reason | measured error |
|---|---|---|---|
| cell-DFFHQNx1-L | cell DFFHQNx1_ASAP7_75t_L, TT: setup/hold, hidden power and pin-level tables | the L flavour's clock-to-output tables (timing and internal power) and its Ps/Pa study are built and pass the kit gate (make test, build/L); its constraints and hidden-power tables are not characterised yet | not measured |
| cell-DFFHQNx1-SL | cell DFFHQNx1_ASAP7_75t_SL, TT: setup/hold, hidden power and pin-level tables | the SL flavour's clock-to-output tables (timing and internal power) and its Ps/Pa study are built and pass the kit gate (make test, build/SL); its constraints and hidden-power tables are not characterised yet | not measured |
| cell-DFFHQNx3-R | cell DFFHQNx3_ASAP7_75t_R, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-DFFHQNx3-L | cell DFFHQNx3_ASAP7_75t_L, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-DFFHQNx3-SL | cell DFFHQNx3_ASAP7_75t_SL, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-DFFLQNx1-R | cell DFFLQNx1_ASAP7_75t_R, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-DFFLQNx1-L | cell DFFLQNx1_ASAP7_75t_L, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-DFFLQNx1-SL | cell DFFLQNx1_ASAP7_75t_SL, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-DHLx1-L | cell DHLx1_ASAP7_75t_L, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-DHLx1-SL | cell DHLx1_ASAP7_75t_SL, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-DLLx1-L | cell DLLx1_ASAP7_75t_L, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-DLLx1-SL | cell DLLx1_ASAP7_75t_SL, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-ICGx2-R | cell ICGx2_ASAP7_75t_R, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-ICGx2-L | cell ICGx2_ASAP7_75t_L, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-ICGx2-SL | cell ICGx2_ASAP7_75t_SL, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-SDFHx1-R | cell SDFHx1_ASAP7_75t_R, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-SDFHx1-L | cell SDFHx1_ASAP7_75t_L, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-SDFHx1-SL | cell SDFHx1_ASAP7_75t_SL, TT | not characterised yet: this release takes DFFHQNx1, DHLx1 and DLLx1 (R flavour) through the whole flow | not measured |
| cell-DFFASRHQNx1-R | cell DFFASRHQNx1_ASAP7_75t_R, TT | requested as ASYNC_DFFHx1, a name in none of the kit's netlists; the kit's asynchronous set/reset flop is DFFASRHQNx1 (README); not characterised yet | not measured |
| cell-DFFASRHQNx1-L | cell DFFASRHQNx1_ASAP7_75t_L, TT | requested as ASYNC_DFFHx1, a name in none of the kit's netlists; the kit's asynchronous set/reset flop is DFFASRHQNx1 (README); not characterised yet | not measured |
| cell-DFFASRHQNx1-SL | cell DFFASRHQNx1_ASAP7_75t_SL, TT | requested as ASYNC_DFFHx1, a name in none of the kit's netlists; the kit's asynchronous set/reset flop is DFFASRHQNx1 (README); not characterised yet | not measured |
| corner-FF | FF corner (7nm_FF.pm) decks and library | corner not built: this release is TT only (deck::corner refuses other names) | not measured |
| corner-SS | SS corner (7nm_SS.pm) decks and library | corner not built: this release is TT only | not measured |
| arc-recovery-removal | recovery_rising / removal_rising on asynchronous set and reset pins | no cell with asynchronous pins is characterised yet; arc discovery for them is not built | not measured |
| func-clear-preset | clear and preset in the ff group | discovery of asynchronous set/reset is not built | not measured |
| arc-scan | scan arcs of SDFHx1 (SE, SI setup/hold, scan path) | not built | not measured |
| arc-icg | ICG gated-clock arc (CLK->GCLK, ENA/SE setup and hold to the clock) | not built | not measured |
| power-leakage | leakage_power per state (cell_leakage_power and when-groups) | not built: the leakage current is measured inside each power run for the Vcc*Ileak*tau term, but no leakage table is written | not measured |
| proof-charlib | arc-set comparison with CharLib run on the same cells | not run: CharLib is not installed here and no run of it is part of CI yet | not measured |
| report-histograms | internal-power error histograms per flavour | not built: R, L and SL clock-to-output internal power are compared with the kit entry by entry (reports/<cell>.kit.tsv), but no histogram is written | not measured |
| report-misses-flavour | misses report by cell, arc and flavour | built for the R flavour's cells (build/reports/<cell>.misses.tsv) and DFFHQNx1's L and SL clock-to-output tables; the other flavours' cells are not characterised | not measured |
| playback-latch-power | Pa, Ps and Ps/Pa of the latches' timing arcs and hidden edges (reports/<cell>.power.tsv), and their internal_power and hidden power tables, played back in an independent run | the playback of figures and of power (lib/clash/playback/figures.tcl, power.tcl, sequence.tcl) is built on the flop's sequence only; the latches' new entry types (D -> Q tables, setup/hold to the closing edge, min_pulse_width) and their sense are played back | not measured |
| next-excess-cv2f | the paper's excess-over-a*CV^2*f check with a = 1.1 | next release | not measured |
| next-gate-rc-bench | inverter-chain bench: the paper's gate-RC short-circuit model (alpha = 1/6) against a distributed gate-resistance ladder | next release | not measured |
| next-ff-ss-decks | FF and SS decks (next release item) | next release; see corner-FF and corner-SS | not measured |
| plain-netlist-partial | plain-netlist (.cdl) figures for setup/hold and hidden power | CI characterises the plain netlist's clock-to-output timing and power only (-tables edge); its constraints and hidden power are not run | not measured |
| outputs-spef-sdf | OpenSTA reads every SPEF and SDF file written | CLASH writes no SPEF or SDF yet; the OpenSTA gate reads every Liberty written and its SPEF/SDF reading is tested on files the tests write | not measured |
| finding-ps-check2 | Ps checked a second way (total supply energy minus the capacitive switching energy of the same run) tightly enough to catch a factor of 2 | with Ps measured from channel currents, the two ways differ by up to 0.127 fJ on clock-to-output edges and 0.140 fJ on hidden edges, while Ps itself is 0.0008 to 0.046 fJ on the grid: the supply terminals carry the inputs' and nets' gate-coupling charge (the clock's alone is 0.23 fJ) and a transmission gate moves charge from a falling net to a rising one, which the second way counts as waste; its bounds (0.25 and 0.3 fJ, ::clash::power::check2Bound) catch the crowbar taken as the larger current (about 3.9 fJ) but resolve a factor of 2 in Ps at no point (reports/<cell>.check2.tsv says so per class); the playback of the figures does (tests/gates-lib.test) | worst 0.127 fJ on edges, 0.140 fJ on hidden edges (bin/clash characterise, tests/power.test) |
| finding-constraint-margin | setup/hold played back tightly enough to catch a factor of 2 at every point | the playback's 1.5 ps margin can't tell a factor of 2 apart for setup fall_constraint and hold rise_constraint at 10/10 ps, whose values are 2.1 and -4.2 ps | values within twice the margin of zero, measured by tests/playback.test |
| finding-hidden-history | hidden power of a when-group independent of the sequence before it | the energy of one when-group depends on the edge before it (CLK fall with D=1, QN=0: 0.351 fJ on VDD after a hidden clock rise, 0.367 fJ after a capturing one; D fall under a low clock: 0.257 fJ on VDD right after a clock fall, 0.235 fJ right after a D rise); a when-condition can't say which, so the written value is the characterisation walk's, in which each measured edge follows the same pin's opposite edge where a walk can do so (docs/method.md) | 4.6% and 9% between histories, measured by tests/playback.test and the playback's power check on DFFHQNx1 |
| finding-clk-cap-swap | rise and fall capacitance of CLK played back tightly enough to catch them swapped | the two are equal within 0.2% (0.469 and 0.468 fF), below the 1.5% agreement of the playback's step-through-a-resistor measurement with the characterisation's ramp; a swap there changes nothing a tool computes | 0.2% between the edges, measured by tests/gates-lib.test (gates-lib-6.6) |
| ci-latches-7x7 | the latches DHLx1 and DLLx1 on the kit's 7x7 grid (make's default) judged by CI's gates | CI's fixed sample (Makefile) judges the latches on the 3x3 sub-grid and the flop on 7x7, to end within 60 minutes on 2 cores; the 7x7 latch libraries that `make` writes go through no CI gate.  Measured on them (make JOBS=8 at 731de66, libraries as measured): DHLx1 kit medians delay 4.2%, transition 2.3%, internal power 1.4%, hidden 2.1%, setup/hold 1.67 ps (0.78 of the bound), min_pulse_width 1.05 ps, unseen worst 0.17 of the bound; DLLx1 delay 3.7%, transition 2.3%, internal power 1.3%, hidden 2.0%, min_pulse_width 0.89 ps, unseen worst 0.19, and setup/hold 2.20 ps, 1.07 of the bound: past the kit gate's bound, which CI would fail on this library as measured.  Its setup tables alone lie at 0.70 of the bound; its two hold_rising tables (the hold-still criterion, rows of MISSES.tsv on the 3x3 grid, here 3.71 and 2.56 ps) are left out of the written library and carry the median past it (docs/method.md: the hold-still criterion gives hold times 1 to 9 ps below the kit's) | DLLx1 7x7 setup/hold median 2.20 ps (1.07 of the bound), measured by make JOBS=8 and the kit comparison of ::clash::char::ClassVerdicts |
| finding-mpw-5ps | min_pulse_width of DFFHQNx1_ASAP7_75t_R (TT, extracted netlist) within 10% of the kit's or 2 ps at every value: the low pulse (fall_constraint) when D at a 5 ps clock slew | on the kit's 7x7 grid CLASH finds 18.5 ps at 5 ps and 20.0 ps at 10 ps (a faster clock stores a narrower pulse), the kit writes 21.9727 ps at both (its value at 5 ps equals its value at 10 ps, as its high pulse's 35.4004 ps does at 5, 10 and 20 ps); the table's median and the class's are within the bound, so the arc is written; tests/faults.test judges each min_pulse_width entry on its own, where this one stands outside (faults-2.7), and a fault is caught there by entries it moves past the bound | -3.47 ps (18.5 ps against the kit's 21.9727 ps; bound 2.20 ps), measured by bin/clash characterise (make test) |
| finding-hidden-d-fall-320 | hidden power of DFFHQNx1_ASAP7_75t_R (TT, extracted netlist) within 10% of the kit's at every value: D when !CLK, VSS, fall_power at 320 ps | tests/power.test (power-4.1) compares each of 80 hidden values (CLK and D pins, VDD and VSS groups, input transitions 5, 20, 80 and 320 ps) with the kit's table at 10% of the kit's value or 0.1 fJ; at 320 ps the values lie below the kit's (CLK's by 0.6% to 5.8%, D's under a low clock by 6.1% to 10.8%, with the decks' accuracy settings of docs/step-study.md) and this one is past the bound; the written library, on the kit's 7x7 grid, holds the same value (0.1457 fJ at 320 ps), and the table's median (-3.9%, its values from -3.6% at 20 ps to -10.8% at 320 ps) is within the hidden class's 25%, so the kit comparison keeps it; the cause is not established | -10.8% (0.1457 fJ against the kit's 0.1632 fJ), measured by tests/power.test power-4.1 |
