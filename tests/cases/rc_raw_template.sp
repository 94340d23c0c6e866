* An RC step deck template written for the sim tests of raw output: the
* .control section runs the netlist's analysis and then the text the test
* gives, which writes time, v(in) and v(out) to clash.raw or, inside an
* if block that is false, does not.
V1 in 0 pwl(0 0 10p 0 11p 0.7)
R1 in out @R@
C1 out 0 1f
.tran 1p 200p
.meas tran tout when v(out)=0.35 rise=1
.control
set filetype=binary
run
@WRITE@
.endc
.end
