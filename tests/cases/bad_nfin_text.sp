* bad_nfin_text.sp -- inverter.sp with a fin count that is not a number (robust.test).
.SUBCKT INVx1_CASE A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt l=20n nfin=abc
MP1 Y A VDD VDD pmos_rvt l=20n nfin=2
.ENDS
