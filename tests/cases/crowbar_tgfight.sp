* crowbar_tgfight.sp -- a transmission gate fighting a feedback inverter
* loop (tests/crowbar.test, case c).
* Driver inverter A -> n1; transmission gate n1 - x, on while EN is high
* (ENB its complement, driven from outside); forward inverter x -> XB;
* keeper inverter XB -> x closes the loop.  The driver (3 fins) and the
* gate (2 fins each) are stronger than the keeper (1 fin), so when EN
* ramps up slowly with n1 opposite to x, the driver wins after a fight.
* Each inverter's source and body terminals sit on rail nodes of its own
* (vddd/vssd driver, vddk/vssk keeper, vddf/vssf forward), each joined to
* VDD or VSS by a 1e-3 ohm resistor, so that the test can read every
* inverter's rail current; the resistors merge those nodes into the
* cell's vdd and vss nets when CLASH collapses the netlist.
.SUBCKT CROWBAR_TGFIGHT A EN ENB XB VDD VSS
MND n1 A vssd vssd nmos_rvt l=20n nfin=3
MPD n1 A vddd vddd pmos_rvt l=20n nfin=3
MNT n1 EN x VSS nmos_rvt l=20n nfin=2
MPT n1 ENB x VDD pmos_rvt l=20n nfin=2
MNK x XB vssk vssk nmos_rvt l=20n nfin=1
MPK x XB vddk vddk pmos_rvt l=20n nfin=1
MNF XB x vssf vssf nmos_rvt l=20n nfin=1
MPF XB x vddf vddf pmos_rvt l=20n nfin=1
RVD VDD vddd 1e-3
RSD vssd VSS 1e-3
RVK VDD vddk 1e-3
RSK vssk VSS 1e-3
RVF VDD vddf 1e-3
RSF vssf VSS 1e-3
.ENDS
