* A cell with a device kind the reader does not know (written for the netlist reader's tests).
.subckt INVd A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt w=27n l=20n nfin=1
Q1 Y A VSS npn
.ends
