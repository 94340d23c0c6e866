# Samples

`DFFHQNx1_ASAP7_75t_R_TT.lib` is the cell's Liberty as CLASH wrote it, kept
as a small sample. It was made at commit f4e0ad6 by

```
make JOBS=6        # bin/clash characterise -cell DFFHQNx1_ASAP7_75t_R -flavour R -corner TT -netlist extracted -out build -jobs 6
```

and copied from `build/lib/`. Every table in it comes from CLASH's own
ngspice 45 runs of the kit's extracted netlist; the header (units,
thresholds, voltage map, operating conditions, pg pins) is read from the
kit's ASAP7 sequential Liberty. CI writes the library afresh on every run;
it reads this copy in one test only (tests/gates-lib.test gates-lib-7.1):
its internal_power tables, written before Ps was measured from channel
currents, must equal the fresh library's, since internal power comes from
the supply charges alone.

`pspa_DFFHQNx1_TT.tsv` and `pspa_DFFHQNx1_TT.svg` are the Ps/Pa study of
DFFHQNx1 in R, L and SL at TT (the crossings of 10% and the points at 10,
40 and 160 ps; the curves), written by `make JOBS=8 test` at commit
972fd2e (`bin/clash pspa -cell DFFHQNx1 -flavours "R L SL"`) as
`build/reports/pspa_sample.tsv` and `build/reports/pspa.svg`; their first
lines name the command and the commit.
