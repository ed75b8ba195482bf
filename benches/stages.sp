* ==============================================================================
*  stages.sp  --  gain of each stage at 3.1, 6.5 and 9 GHz
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=8
.include fixture_ac.inc

vs vsrc 0 dc 0 ac 1
rs vsrc rfin 50
rload rfout 0 50

.control
* Each analysis is a power-up from a reset (powerup.inc). After a transient
* fallback, the next analysis once took a Newton point in the bias core's
* zero-current state, and 0.2 us steps read S21 within 0.008 dB of 0.7 us.
set powerup_analysis = op
.include powerup.inc
set powerup_analysis = ac
set powerup_sweep = "lin 60 3.1e9 9e9"
.include powerup.inc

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
