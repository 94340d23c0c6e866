* ideff_sign.sp -- two n and two p transistors, each pair with its drain
* above its source (fwd) and below it (rev), for the sign of BSIM-CMG's
* operating-point variables ideff and ids (tests/playback.test).  The
* .control section saves both before the run and writes them to clash.raw.
.include "@MODEL@"
.temp @TEMP@
vg g 0 0.7
vgp gp 0 0
va a 0 0.7
vb b 0 0.3
nfwd a g b b nmos_rvt l=20n nfin=2
nrev b g a a nmos_rvt l=20n nfin=2
npfwd a gp b b pmos_rvt l=20n nfin=2
nprev b gp a a pmos_rvt l=20n nfin=2
.meas tran va_end find v(a) at=9p
.tran 1p 10p
.control
save all @nfwd[ideff] @nfwd[ids] @nrev[ideff] @nrev[ids] @npfwd[ideff] @npfwd[ids] @nprev[ideff] @nprev[ids]
run
write clash.raw time @nfwd[ideff] @nfwd[ids] @nrev[ideff] @nrev[ids] @npfwd[ideff] @npfwd[ids] @nprev[ideff] @nprev[ids]
.endc
.end
