* ==============================================================================
*  twotone.sp  --  two-tone intermodulation at 6.5 and 6.6 GHz
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=8
.param tramp=1u tone_start=15u settle=10n beat=10n
.param tstop={tone_start+settle+beat}
.param pin_dbm=-45
.param breakpoint=5p
.include fixture_tran.inc

* two tones of equal available power per tone from 50 ohm
.param tone_amp={sqrt(8*50*1e-3*10**(pin_dbm/10))}
vtone1 tonemid 0 dc 0 sin(0 {tone_amp} 6.5e9 {tone_start})
vtone2 tonesrc tonemid dc 0 sin(0 {tone_amp} 6.6e9 {tone_start})
rsource tonesrc rfin 50
rload rfout 0 50

* Power-up runs in large steps. From just before the tones, vpace sets a
* breakpoint every 5 ps (breakpoint) on a node of its own, which holds the mean step
* near 1 ps. Its pulse needs a nonzero width, since a pulse of zero width sets
* no breakpoints. At ss_hot and -45 dBm, breakpoints every 10 ps read IM3 1.4 dB
* low, while 5 ps and 2.5 ps agree within 0.1 dB.
vpace pace 0 pulse(0 1 {tone_start-1n} {breakpoint} {breakpoint} {breakpoint} {4*breakpoint})
rpace pace 0 1k
.tran 100n {tstop} {tone_start-100n} 100n
.meas tran icc_avg avg i(vcc) from={tone_start-50n} to={tone_start}
.meas tran icc_ma param='-1e3*icc_avg'

.control
* A step after a breakpoint can be shorter than the 1 fs that ten digits
* resolve at 15 us, so times are written with fifteen to keep them rising.
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(tonesrc) v(rfout) i(vcc)

run
wrdata twotone_low.txt v(tonesrc) v(rfout)

alterparam pin_dbm=-40
reset
run
wrdata twotone_high.txt v(tonesrc) v(rfout)

* After a reset, batch mode would run the .tran line once more on its own.
quit
.endc
.end
