* inverter.sp -- a plain static inverter (CCC and function tests).
.SUBCKT INVx1_CASE A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt l=20n nfin=2
MP1 Y A VDD VDD pmos_rvt l=20n nfin=2
.ENDS
