* ==============================================================================
*  startup.sp  --  supply current after a 50 us ramp
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=0
.param tramp=50u
.include fixture_tran.inc

vin rfsrc 0 0
rsource rfsrc rfin 50
rload rfout 0 50

.tran 50n 400u 0 200n
.meas tran icc_early find par('-i(vcc)') at={tramp+10u}
.meas tran icc_late find par('-i(vcc)') at={tramp+300u}
.meas tran icc_max max par('-i(vcc)') from={tramp+300u} to=400u
.meas tran icc_min min par('-i(vcc)') from={tramp+300u} to=400u
.meas tran drop1_early find par('v(vcc) - v(xdut.xcore.c1)') at={tramp+10u}
.meas tran drop1_late find par('v(vcc) - v(xdut.xcore.c1)') at={tramp+300u}
.meas tran icc_ma param='1e3*icc_early'
.meas tran settle_pct param='100*abs(icc_early - icc_late)/icc_late'
.meas tran ripple_pct param='100*(icc_max - icc_min)/icc_late'
.meas tran ic1_settle_pct param='100*abs(drop1_early - drop1_late)/drop1_late'
.end
