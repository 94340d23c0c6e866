* bad_nfin_negative.sp -- inverter.sp with a negative fin count (robust.test).
.SUBCKT INVx1_CASE A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt l=20n nfin=2
MP1 Y A VDD VDD pmos_rvt l=20n nfin=-1
.ENDS
