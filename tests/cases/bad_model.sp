* A cell whose transistor names a model the kit does not have (written for the netlist reader's tests).
.subckt INVm A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt w=27n l=20n nfin=1
MP1 Y A VDD VDD pmos_nokit w=27n l=20n nfin=1
.ends
