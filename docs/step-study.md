# The deck classes' accuracy settings: a convergence study

The largest time step (TMAX) and the ngspice `.option` settings of every
product deck class, as `::clash::deck`'s accuracy table holds them, and the
study that chose them.

## What was run

    tclsh tools/stepstudy.tcl -jobs 3 -sim SIM -out OUT

at commit d08a49a (ngspice-45, the kit's bsimcmg.osdi and 7nm_TT.pm; TT, R
flavour, extracted netlist). It prints the summary below and writes every
figure's row (value, move, bound, ratio) to OUT/<class>.tsv; those tables
are bulk results and are not committed. Some of its decks came from the
ngspice cache of earlier runs of the same deck text (the cache key covers
the deck, its includes, the OSDI library and ngspice's version).

For each class the study builds a fixed sample of decks through the
product (char::load, char::Discover, char::Spec and the class's own deck
builder, as characterise does), then runs each deck again with its
`.option` line and its transient step replaced (`retune`), at T = 10, 5,
2.5, 1.25 and 0.625 ps and at 0.3125 ps for the last halving. Each T is
judged against T/2: every figure must move by less than a tenth of its
bound (`judge`). A class's step is the largest T that passes together
with every smaller candidate (at 5 ps one setting passed against 2.5 ps
while 2.5 failed against 1.25: a pass by chance) and whose figures also
move by less than a tenth when CHGTOL is tightened tenfold at T. Two
option sets were run, both gear: CHGTOL 1e-19 C with TRTOL 1, and with
TRTOL 0.1; per class the cheaper of the two steps found is the choice.
The settings the decks had before the table (gear with ngspice's default
tolerances at 1 ps; the hidden decks reltol 1e-4 at 0.5 ps) were judged
and timed the same way, against their own step halved.

Cost is ngspice's CPU seconds of the analysis per deck ("Total analysis
time" in each run's log; the log of every run was found), on a machine
shared with other ngspice runs: a figure for this report, never a test.

## Bounds

A figure's bound is max(rel x |value at T/2|, abs); the limit is a tenth
of it; a figure that moves by the limit or more fails.

| figure | bound | stated in |
|---|---|---|
| delay, transition; a pushout trial's delay | 5% or 2 ps | the specification's bound over unseen points (`::clash::check` unseenRel, unseenAbs) |
| Pa (with and without the leakage term) | 1% or 0.021 fJ | the playback's tolerance Pa (`::clash::playback::tol`) |
| Ps (with and without) | 5% or 0.00003 fJ | playback Ps |
| Ps/Pa (with and without) | 5% or 0.00026 | playback ratio |
| internal energy of the VDD and VSS groups (edge decks) | 1% or 0.002 fJ | playback edgePower |
| hidden energy (total, VDD, VSS groups) | 1% or 0.002 fJ | playback hiddenPower |
| pin capacitance | 1.5% | playback pinCap |
| voltages a criterion reads against 10% / 90% of the supply: out_before, out_after, the hold-still trial's out_max or out_min, the proof's samples | 10% of the supply (0.07 V; limit 7 mV) | `::clash::measure` still |
| the proof's reading of a sample (1, 0 or between) | must not change | |

A constraint or pulse trial's verdict is reported where it flips between
T and T/2, not judged. None flipped at any candidate.

## The sample

Cells DFFHQNx1_ASAP7_75t_R and DHLx1_ASAP7_75t_R.

| class | decks | figures | sample |
|---|---|---|---|
| edge | 30 | 360 | every edge arc (DFFHQNx1 CLK -> QN; DHLx1 CLK -> Q, D -> Q), both output edges, at slew/load 5/0.72, 5/46.08, 20/2.88, 320/0.72, 320/46.08 ps/fF; delay, transition, out_before, out_after, Pa, Ps, Ps/Pa (each with and without the leakage term), internal energy per group |
| constraint | 96 | 288 | every constraint arc (DFFHQNx1 setup_rising, hold_rising; DHLx1 setup_falling, hold_falling), data rising and falling, data/clock slews 5/5, 5/320, 320/5, 320/320 ps, load 0.72 fF, at offsets 300 ps (the window's far end, the pushout's reference), 1 ps past and 1.5 ps short of the boundary that the product's search finds at the table's settings; out_before, out_after and the delay (72 pushout trials) or the excursion (24 hold-still trials) |
| pulse | 18 | 36 | every min_pulse_width arc and level (DFFHQNx1 when D, !D, high and low; DHLx1 when D, !D, high) at 5 ps (widths 1 ps past and 1.5 ps short of the boundary) and 320 ps (the floor, the slew, which passes); out_before, out_after |
| hidden | 4 | 280 | the hidden-power decks of both cells at 5 and 320 ps, every measured edge: hidden energy per group and total, Pa, Ps, Ps/Pa |
| proof | 2 | 120 | the proof deck of each cell: 60 output samples and their readings |
| pincap | 8 | 16 | each input of each cell with the other inputs at 0 and at 1: rise and fall capacitance |

## Results

| class | settings chosen | worst figure at T vs T/2 (ratio of move to limit) | CHGTOL/10 at T | before the table | CPU s a deck, chosen / before |
|---|---|---|---|---|---|
| edge | gear, chgtol=1e-19, trtol=0.1, 0.625 ps | 0.64: DHLx1 D -> Q fall, 20 ps / 2.88 fF, VSS internal energy | 0.52 | fails: 29.4 (DHLx1 CLK -> Q rise, 5 ps / 46.08 fF, Ps); 45 of 390 figures past | 1.26 / 0.62 |
| constraint | gear, chgtol=1e-19, trtol=1, 2.5 ps | 0.91: DHLx1 setup_falling, data rising, 320/5 ps, 1.5 ps short of the boundary, delay | 0.56 | fails: one run failed at 0.5 ps (below); of the rest 7.3 (the same trial's delay) | 0.64 / 1.19 |
| pulse | gear, chgtol=1e-19, trtol=1, 10 ps | 2.5e-7: DFFHQNx1 when !D high, 5 ps, out_after | 4.5e-8 | passes (2.7e-7) | 0.50 / 0.65 |
| hidden | gear, chgtol=1e-19, trtol=0.1, 10 ps | 0.19: DFFHQNx1 5 ps, D fall when CLK, Ps/Pa | 0.18 | fails: 2.9 (DFFHQNx1 5 ps, D rise when CLK, hidden energy) | 3.13 / 9.28 |
| proof | gear, chgtol=1e-19, trtol=1, 10 ps | 7.2e-8: DFFHQNx1 sample 13 of QN | 6.2e-8 | passes (6.1e-8) | 2.57 / 4.50 |
| pincap | gear, chgtol=1e-19, trtol=1, 10 ps | 0.19: DFFHQNx1 D (others 0), fall | 0.23 | fails: 1.38 (DFFHQNx1 CLK, others 1, fall) | 0.39 / 0.37 |

In speed: a constraint trial runs about 1.9 times faster than before, a
hidden deck 3.0 times, a proof 1.75 times, a pulse trial 1.3 times, a
pin-capacitance deck as before, and an edge deck about half as fast
(it now meets the rule; before, its Ps moved by 29 times the limit).

- Edge. The internal energy of a group is a difference of the supply's
  energy and the load's (DHLx1 D -> Q at 20 ps / 2.88 fF: 1.92 fJ less
  1.41 fJ, halved), so a tenth of its 1% bound is 0.03% of the supply
  charge. That charge, the `.meas` integral of the supply current, moves
  with the largest step taken on the output's tail: in a run of that deck
  with extra `.meas` lines (not part of the study), the difference
  between 2.5 ps and 0.3125 ps arose 64 to 96 ps after the input ramp
  began, as the output approached its rail. With TRTOL 1 the Ps figures
  move by up to 3.5 times their limit even at 0.625 ps; TRTOL 0.1 holds
  them. Runs of the edge sample with other settings (the study's
  -options, before the run above, on the edge decks as they were then,
  their input-charge lines still `par` expressions): reltol=1e-4 with
  TRTOL 1 passed at 0.625 ps at 1.3 times the CPU of TRTOL 0.1, and with
  TRTOL 7 at no candidate; CHGTOL 1e-20 with TRTOL 1 and CHGTOL 1e-19
  with TRTOL 0.3 passed at no candidate of 1.25 and 0.625 ps; TRTOL 0.03
  passed at 0.625 ps at 1.1 times the CPU.
- Constraint. The worst figures are the delays of trials 1.5 ps short of
  the boundary, where the output switches late. With the settings before
  the table, at 0.5 ps the far trial of DFFHQNx1 hold_rising, data
  rising, 5/320 ps failed ("timestep too small" at the end of the 400 ps
  clock ramp).
- The product's searches at the chosen settings and at their step halved
  found the same values: 32 setup and hold values and 12 min_pulse_width
  values, greatest difference 0 ps. Their resolution, 0.5 ps, is more
  than a tenth of their bound (10% or 2 ps), so the trials' figures are
  what the study judges.
- Pulse and proof figures are readings near the rails; their moves are
  below a millionth of the limit at every candidate, so 10 ps, the largest
  candidate, is the step.
- An added node moves results under the truncation-error control: the
  edge decks' input-charge lines, as `par('-i(src)')` expressions, each
  added one and moved delays by up to 0.0007 ps against a deck without
  them (tests/power.test power-2.1); they are now `i(src)`.

## Tests

tests/steps.test runs, at the table's settings against the step halved,
a few decks of each class from this sample (among them the edge and
constraint classes' worst figures above) and fails where a figure moves
by a tenth of its bound or more; it tests `judge` on made-up figures just
inside and just past the limit on each side and each part of the bound,
and plants a coarse case: the DHLx1 CLK -> Q edge deck at 5 ps / 46.08 fF
at the settings before the table at 4 ps against 2 ps, which must fail
(its Ps with the leakage term removed moves by 10 times the limit).

## Not studied

- Leakage: there is no leakage deck class yet (leakage is another issue).
- The playback's decks (pb_*.sp) and the independent checks (point.sp,
  path.sp, point_data.sp, latch_path.sp) keep their own settings; they
  are not in the table.
- Other cells, the L and SL flavours, the plain netlist, other corners;
  grid points other than the sample's; constraint and pulse decks at
  loads other than 0.72 fF.
- Option sets other than the two above, except the edge runs listed;
  RELTOL and ABSTOL otherwise at ngspice's defaults.
