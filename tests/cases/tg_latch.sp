* tg_latch.sp -- transmission-gate latch, transparent while CLK is high.
* D -> inverter -> dn -TG(on CLK=1)- x; x -> inverter -> xb -> inverter -> xf;
* xf -TG(on CLK=0)- x closes the loop; Q = !x = D.
.SUBCKT TGLATx1_CASE CLK D Q VDD VSS
MN1 clkn CLK VSS VSS nmos_rvt l=20n nfin=2
MP1 clkn CLK VDD VDD pmos_rvt l=20n nfin=2
MN2 clkb clkn VSS VSS nmos_rvt l=20n nfin=2
MP2 clkb clkn VDD VDD pmos_rvt l=20n nfin=2
MN3 dn D VSS VSS nmos_rvt l=20n nfin=2
MP3 dn D VDD VDD pmos_rvt l=20n nfin=2
MN4 dn clkb x VSS nmos_rvt l=20n nfin=2
MP4 dn clkn x VDD pmos_rvt l=20n nfin=2
MN5 xb x VSS VSS nmos_rvt l=20n nfin=1
MP5 xb x VDD VDD pmos_rvt l=20n nfin=1
MN6 xf xb VSS VSS nmos_rvt l=20n nfin=1
MP6 xf xb VDD VDD pmos_rvt l=20n nfin=1
MN7 x clkn xf VSS nmos_rvt l=20n nfin=1
MP7 x clkb xf VDD pmos_rvt l=20n nfin=1
MN8 Q x VSS VSS nmos_rvt l=20n nfin=2
MP8 Q x VDD VDD pmos_rvt l=20n nfin=2
.ENDS
