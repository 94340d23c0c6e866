# Sample Liberty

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
