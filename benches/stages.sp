* ==============================================================================
*  stages.sp  --  gain of each stage at 3.1, 6.5 and 9 GHz
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=8
.include fixture_ac.inc

vs vsrc 0 dc 0 ac 1
rs vsrc rfin 50
rload rfout 0 50

.control
* ngspice 45 falls back to a transient operating point whenever Newton and
* source stepping fail, as they do at 85 C and above (self-heated HBTs), and
* no setting turns that off. The small-signal analysis then takes the matrix
* of the last time step, capacitors included as C/h: 10 ns steps read up to
* 2 dB low, 0.2 us steps read S21 within 0.008 dB of 0.7 us steps. Gmin
* stepping is skipped; where it failed it stalled with the bias core off.
* The fallback is a real power-up: supplies ramped over 10 us, run to 100 us
* in steps of at most 0.2 us. Steps of 0.3 us to 1 us stopped on a time step
* in Q3 at ss_hot from code 2 up; 0.2 us ran every code at the four corners.
* Each analysis starts from a reset: after a fallback, the next analysis
* once took a Newton point in the bias core's zero-current state.
optran 1 0 1 200n 100u 10u
op
reset
optran 1 0 1 200n 100u 10u
ac lin 60 3.1e9 9e9

* stage 1 from the source's available voltage, stages 2 and 3 node to node
let stage1 = vdb(xdut.xcore.c1) + 6.0206
let stage2 = vdb(xdut.xcore.c2) - vdb(xdut.xcore.c1)
let stage3 = vdb(rfout) - vdb(xdut.xcore.c2)
meas ac stage1_3g1_db find stage1 at=3.1e9
meas ac stage1_6g5_db find stage1 at=6.5e9
meas ac stage1_9g_db find stage1 at=9e9
meas ac stage2_3g1_db find stage2 at=3.1e9
meas ac stage2_6g5_db find stage2 at=6.5e9
meas ac stage2_9g_db find stage2 at=9e9
meas ac stage3_3g1_db find stage3 at=3.1e9
meas ac stage3_6g5_db find stage3 at=6.5e9
meas ac stage3_9g_db find stage3 at=9e9
.endc
.end
