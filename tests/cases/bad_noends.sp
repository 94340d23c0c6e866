* bad_noends.sp -- the inverter of inverter.sp whose .ends is missing: a second
* .subckt starts at line 6 inside the first (robust.test).
.SUBCKT INVx1_CASE A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt l=20n nfin=2
MP1 Y A VDD VDD pmos_rvt l=20n nfin=2
.SUBCKT BUFx1_CASE A Y VDD VSS
XI1 A N INVx1_CASE
XI2 N Y INVx1_CASE
.ENDS
