* neg_latch.sp -- latch transparent while CLKN is low, with the data port
* itself on a transmission gate: D -TG(on CLKN=0)- x; x -> inverter -> xb;
* xb -> clocked inverter (on CLKN=1) -> x; Q = !xb = D.
.SUBCKT LLATx1_CASE VSS VDD CLKN D Q
MN1 ckn CLKN VSS VSS nmos_rvt l=20n nfin=2
MP1 ckn CLKN VDD VDD pmos_rvt l=20n nfin=2
MN2 ckb ckn VSS VSS nmos_rvt l=20n nfin=2
MP2 ckb ckn VDD VDD pmos_rvt l=20n nfin=2
MN3 D ckn x VSS nmos_rvt l=20n nfin=2
MP3 D ckb x VDD pmos_rvt l=20n nfin=2
MN5 xb x VSS VSS nmos_rvt l=20n nfin=1
MP5 xb x VDD VDD pmos_rvt l=20n nfin=1
MP6 pu2 xb VDD VDD pmos_rvt l=20n nfin=1
MP7 x ckn pu2 VDD pmos_rvt l=20n nfin=1
MN7 x ckb pd2 VSS nmos_rvt l=20n nfin=1
MN6 pd2 xb VSS VSS nmos_rvt l=20n nfin=1
MN8 Q xb VSS VSS nmos_rvt l=20n nfin=2
MP8 Q xb VDD VDD pmos_rvt l=20n nfin=2
.ENDS
