ikal_bias start-up from a 50 us supply ramp
* ==============================================================================
*  bias_startup.sp  --  bias core start-up into the stage reference loads
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=0
.param tramp=50u

.include ../build/xschem/ikal_bias.spice
.include ../build/xschem/ikal_dac.spice

* supply ramp from 0 V
vcc vcc 0 pwl(0 0 {tramp} {vdd})
vbiassup vcc vccbias 0

* trim code through 1 kohm with 100 ps edges, rising as the supply ramp ends
vtrim0 trimsrc0 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdig*(floor(code/1) - 2*floor(code/2))})
vtrim1 trimsrc1 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdig*(floor(code/2) - 2*floor(code/4))})
vtrim2 trimsrc2 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdig*(floor(code/4) - 2*floor(code/8))})
vtrim3 trimsrc3 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdig*(floor(code/8) - 2*floor(code/16))})
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k

* cells
xbias vccbias 0 pbias iref1 itail ikal_bias
xdac vcc 0 pbias trim0 trim1 trim2 trim3 iref2 iref3 ikal_dac

* output ammeters, iref1 read as the current it sinks
viref1 ref1 iref1 0
viref2 iref2 ref2 0
viref3 iref3 ref3 0

* stage-1 loop replica resistor (12 x 150 ohm) from vcc
xrrep vcc ref1 0 rppd w=4e-6 l=27.46e-6 m=1 b=0
* stage-1 loop tail diode on itail
vitail itail taild 0
xmtd taild taild 0 0 sg13_hv_nmos w=20u l=4u ng=2 m=1

* stage-2 and stage-3 reference diodes as drawn in ikal_stage2 and ikal_stage3
xqr2 ref2 ref2 er2 0 npn13G2 Nx=1
xrer2 er2 0 0 rppd w=1e-6 l=1.66e-6 m=1 b=0
xqr3 ref3 ref3 er3 0 npn13G2 Nx=1
xrer3 er3 0 0 rppd w=1e-6 l=0.54e-6 m=1 b=0

.options method=gear reltol=1e-4
.tran 0.1u 400u 0 0.2u

* figures
.meas tran iref1_early find i(viref1) at={tramp+10u}
.meas tran iref1_late find i(viref1) at={tramp+300u}
.meas tran iref1_max max i(viref1) from=300u to=400u
.meas tran iref1_min min i(viref1) from=300u to=400u
.meas tran iref2_early find i(viref2) at={tramp+10u}
.meas tran iref2_late find i(viref2) at={tramp+300u}
.meas tran iref3_late find i(viref3) at={tramp+300u}
.meas tran bias_late find i(vbiassup) at={tramp+300u}
.meas tran itail_late find i(vitail) at={tramp+300u}
.meas tran ref1_v find v(ref1) at={tramp+300u}
.meas tran startup_iref1_ua param='1e6*iref1_early'
.meas tran settle_pct param='100*abs(iref1_early - iref1_late)/iref1_late'
.meas tran ripple_pct param='100*(iref1_max - iref1_min)/iref1_late'
.meas tran iref1_ua param='1e6*iref1_late'
.meas tran startup_iref2_ua param='1e6*iref2_early'
.meas tran iref2_ua param='1e6*iref2_late'
.meas tran iref3_ua param='1e6*iref3_late'
* The ikal_bias supply carries the core, the start-up and MREF1, whose current
* returns to gnd through MND, and MTAIL. core_ua subtracts iref1, the current of
* MNO, which mirrors MREF1 1:1 to within its drain-voltage error (under 2.5 uA at
* the four corners), and the itail current. The trim DAC has its own supply and
* is not counted.
.meas tran itail_ua param='1e6*itail_late'
.meas tran core_ua param='1e6*(bias_late - iref1_late - itail_late)'
.end
