* nand2.sp -- a two-input NAND: a combinational cell with no clock.
.SUBCKT NAND2x1_CASE A B Y VDD VSS
MN1 Y A n1 VSS nmos_rvt l=20n nfin=2
MN2 n1 B VSS VSS nmos_rvt l=20n nfin=2
MP1 Y A VDD VDD pmos_rvt l=20n nfin=1
MP2 Y B VDD VDD pmos_rvt l=20n nfin=1
.ENDS
