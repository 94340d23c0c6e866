# Samples

`DFFHQNx1_ASAP7_75t_R_TT.lib`, `DHLx1_ASAP7_75t_R_TT.lib` and
`DLLx1_ASAP7_75t_R_TT.lib` are the cells' Liberty as CLASH wrote them in
CI's fixed sample, kept as small samples: DFFHQNx1 on the kit's 7x7 grid
(input transitions 5 to 320 ps, loads 0.72 to 46.08 fF), the latches on
the 3x3 sub-grid (10, 40, 160 ps; 1.44, 5.76, 23.04 fF). They were made
at commit 48b8c43 by

```
make JOBS=8 test   # bin/clash characterise -cell <cell> -flavour R -corner TT -netlist extracted [-slews "10 40 160" -loads "1.44 5.76 23.04"] -out build/sample -sim build/sim -jobs 8, one cell after the other
```

and copied from `build/sample/lib/`. Every table in them comes from
CLASH's own ngspice 45 runs of the kit's extracted netlist, with the
decks' accuracy settings of docs/step-study.md; the header (units,
thresholds, voltage map, operating conditions, pg pins) is read from the
kit's ASAP7 sequential Liberty. A table whose median misses the kit's by
more than its class bound is left out of the written library and listed
(DHLx1's hold_falling, DLLx1's hold_rising). CI writes the libraries
afresh on every run; it reads DFFHQNx1's copy in one test only
(tests/gates-lib.test gates-lib-7.1): its internal_power tables must equal
the fresh library's, so a change of stimulus or measurement that moves
one shows there.

`pspa_DFFHQNx1_TT.tsv` and `pspa_DFFHQNx1_TT.svg` are the Ps/Pa study of
DFFHQNx1 in R, L and SL at TT (the crossings of 10% and the points at 10,
40 and 160 ps; the curves), written by the same run at commit 48b8c43
(`bin/clash pspa -cell DFFHQNx1 -flavours "R L SL"`) as
`build/sample/reports/pspa_sample.tsv` and `build/sample/reports/pspa.svg`;
their first lines name the command and the commit (added to the first
line when the files were copied here).
