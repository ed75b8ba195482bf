* ==============================================================================
*  tone.sp  --  6.5 GHz tone gain after power-up
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=8
.param tramp=1u tone_start=15u tstop=15.01u
.include fixture_tran.inc

* -40 dBm available from 50 ohm: open-circuit amplitude sqrt(8 Rs P)
.param tone_amp={sqrt(8*50*1e-7)}
vtone tonesrc 0 dc 0 sin(0 {tone_amp} 6.5e9 {tone_start})
rsource tonesrc rfin 50
rload rfout 0 50

* Power-up runs in large steps. From just before the tone, vpace sets a
* breakpoint every 5 ps on a node of its own, so the tone is resolved without
* a fine step limit over the whole microseconds of start-up. Its pulse needs a
* nonzero width, since a pulse of zero width sets no breakpoints.
vpace pace 0 pulse(0 1 {tone_start-1n} 5p 5p 5p 20p)
rpace pace 0 1k
.tran 100n {tstop}
.meas tran out_pp pp v(rfout) from={tstop-10/6.5e9} to={tstop}
.meas tran source_pp pp v(tonesrc) from={tstop-10/6.5e9} to={tstop}
.meas tran gain_db param='20*log10(2*out_pp/source_pp)'
.meas tran icc_ma avg par('-1e3*i(vcc)') from={tone_start-50n} to={tone_start}
.end
