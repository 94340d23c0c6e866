* A small extracted-style inverter written for the netlist reader's tests: the
* header line repeated as the kit's extracted netlist does, $-annotations,
* continuation lines, a parasitic subckt with a 1e-05 ohm short.
.subckt PM_INVx%Y vss 1 2 3
c1 1 vss 0.01f $X=0.1 $Y=0.2
r1 1 2 1e-05 $X=0.1
+ $Y=0.2
r2 2 3 5.5 $w=2e-08 $l=1e-08
.ends
.subckt INVx VSS VDD A Y
.subckt INVx VSS VDD A Y
M0 N_Y_d A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.07
+ $Y=0.027
M1 N_Y_s A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
x_PM_INVx%Y vss N_Y_d N_Y_s Y PM_INVx%Y
.ends
