* bad_l_negative.sp -- inverter.sp with a negative channel length (robust.test).
.SUBCKT INVx1_CASE A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt l=-7e-9 nfin=2
MP1 Y A VDD VDD pmos_rvt l=20n nfin=2
.ENDS
