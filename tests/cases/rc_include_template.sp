* An RC step deck template written for the cache-key tests: the RC is the
* subckt rcsub of a file the test writes and the deck includes.
.include @INCLUDE@
V1 in 0 pwl(0 0 10p 0 11p 0.7)
X1 in out rcsub
.tran 1p 200p
.meas tran tout when v(out)=0.35 rise=1
.end
