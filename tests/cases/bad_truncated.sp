* A cell netlist cut off before its .ends (written for the netlist reader's tests).
.subckt INVt A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt w=27n l=20n nfin=1
MP1 Y A VDD VDD pmos_rvt w=27n l=20n nfin=1
