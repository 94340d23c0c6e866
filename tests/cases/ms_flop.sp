* ms_flop.sp -- master-slave flip-flop, rising edge, Q = stored bit.
* master (open while CLK=0): D -> inverter -> dn -TG- m; m -> inv -> mb -> inv
*   -> mf -TG(on CLK=1)- m.
* slave (open while CLK=1): mb -TG- s; s -> inv -> sb; sb -> clocked inverter
*   (on CLK=0) -> s; Q = !sb = s = D.
.SUBCKT MSDFFx1_CASE D CLK Q VDD VSS
MN1 clkn CLK VSS VSS nmos_rvt l=20n nfin=2
MP1 clkn CLK VDD VDD pmos_rvt l=20n nfin=2
MN2 clkb clkn VSS VSS nmos_rvt l=20n nfin=2
MP2 clkb clkn VDD VDD pmos_rvt l=20n nfin=2
MN3 dn D VSS VSS nmos_rvt l=20n nfin=2
MP3 dn D VDD VDD pmos_rvt l=20n nfin=2
MN4 dn clkn m VSS nmos_rvt l=20n nfin=2
MP4 dn clkb m VDD pmos_rvt l=20n nfin=2
MN5 mb m VSS VSS nmos_rvt l=20n nfin=1
MP5 mb m VDD VDD pmos_rvt l=20n nfin=1
MN6 mf mb VSS VSS nmos_rvt l=20n nfin=1
MP6 mf mb VDD VDD pmos_rvt l=20n nfin=1
MN7 m clkb mf VSS nmos_rvt l=20n nfin=1
MP7 m clkn mf VDD pmos_rvt l=20n nfin=1
MN9 mb clkb s VSS nmos_rvt l=20n nfin=1
MP9 mb clkn s VDD pmos_rvt l=20n nfin=1
MN10 sb s VSS VSS nmos_rvt l=20n nfin=1
MP10 sb s VDD VDD pmos_rvt l=20n nfin=1
MP11 pu3 sb VDD VDD pmos_rvt l=20n nfin=1
MP12 s clkb pu3 VDD pmos_rvt l=20n nfin=1
MN12 s clkn pd3 VSS nmos_rvt l=20n nfin=1
MN11 pd3 sb VSS VSS nmos_rvt l=20n nfin=1
MN13 Q sb VSS VSS nmos_rvt l=20n nfin=2
MP13 Q sb VDD VDD pmos_rvt l=20n nfin=2
.ENDS
