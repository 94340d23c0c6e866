* c2mos_latch.sp -- clocked-CMOS (C2MOS) latch, transparent while CLK is high.
* D -> clocked inverter (on CLK=1) -> x; x -> inverter -> xb;
* xb -> clocked inverter (on CLK=0) -> x; Q = !x = D.
.SUBCKT C2LATx1_CASE CLK D Q VDD VSS
MN1 clkn CLK VSS VSS nmos_rvt l=20n nfin=2
MP1 clkn CLK VDD VDD pmos_rvt l=20n nfin=2
MN2 clkb clkn VSS VSS nmos_rvt l=20n nfin=2
MP2 clkb clkn VDD VDD pmos_rvt l=20n nfin=2
MP3 pu1 D VDD VDD pmos_rvt l=20n nfin=2
MP4 x clkn pu1 VDD pmos_rvt l=20n nfin=2
MN4 x clkb pd1 VSS nmos_rvt l=20n nfin=2
MN3 pd1 D VSS VSS nmos_rvt l=20n nfin=2
MN5 xb x VSS VSS nmos_rvt l=20n nfin=1
MP5 xb x VDD VDD pmos_rvt l=20n nfin=1
MP6 pu2 xb VDD VDD pmos_rvt l=20n nfin=1
MP7 x clkb pu2 VDD pmos_rvt l=20n nfin=1
MN7 x clkn pd2 VSS nmos_rvt l=20n nfin=1
MN6 pd2 xb VSS VSS nmos_rvt l=20n nfin=1
MN8 Q x VSS VSS nmos_rvt l=20n nfin=2
MP8 Q x VDD VDD pmos_rvt l=20n nfin=2
.ENDS
