* bad_res_negative.sp -- inverter.sp with a negative resistor in its output
* wire (robust.test).
.SUBCKT INVx1_CASE A Y VDD VSS
MN1 Yi A VSS VSS nmos_rvt l=20n nfin=2
MP1 Yi A VDD VDD pmos_rvt l=20n nfin=2
R1 Yi Y -5
.ENDS
