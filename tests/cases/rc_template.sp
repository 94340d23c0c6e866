* An RC step deck template written for the sim and deck tests.
* @TITLE@
V1 in 0 pwl(0 0 10p 0 11p @VDD@)
R1 in out @R@
C1 out 0 1f
.tran 1p 200p
.meas tran tout when v(out)=@HALF@ rise=1
.end
