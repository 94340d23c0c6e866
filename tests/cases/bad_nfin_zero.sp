* bad_nfin_zero.sp -- inverter.sp with no fins: nfin=0, just past the limit (nfin=1
* passes; robust.test).
.SUBCKT INVx1_CASE A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt l=20n nfin=0
MP1 Y A VDD VDD pmos_rvt l=20n nfin=2
.ENDS
