* bad_twice.sp -- inverter.sp defined twice, the second time in lower case
* with one fin (SPICE names are case-insensitive; robust.test).
.SUBCKT INVx1_CASE A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt l=20n nfin=2
MP1 Y A VDD VDD pmos_rvt l=20n nfin=2
.ENDS
.SUBCKT invx1_case A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt l=20n nfin=1
MP1 Y A VDD VDD pmos_rvt l=20n nfin=1
.ENDS
