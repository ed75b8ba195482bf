stage-1 bias loop: current against the codes, loop gain and input headroom
* ==============================================================================
*  stage1_loop.sp  --  stage-1 bias loop: Ic1, loop gain, input headroom
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=8
.include fixture_ac.inc
.include guard.inc

rsource rfin 0 50
rload rfout 0 50

* loop probe at the amplifier's output
.param probe_ac=0 kill_c=1e-18 kill_ref=0
iprobe 0 xdut.xcore.x1_drv dc 0 ac {probe_ac}
ckill xdut.xcore.x1_amp killref {kill_c}
vkillref killref 0 dc {kill_ref}

.control
* Operating points: Newton first, then source stepping, then a power-up
* (powerup.inc), the only route at 125 C, where a self-heated npn13G2 sends
* Newton to NaN. Each analysis starts from a reset, and the probe settings are
* parameters, so they outlast it.
set powerup_newton = 0

* Ic1 from the drop across RL1 at codes 0 and 15 in one session
alterparam code=0
set powerup_analysis = op
.include powerup.inc
let drop0 = v(vcc) - v(xdut.xcore.c1)
let icc0 = -i(vcc)
set drop0 = $&drop0
set icc0 = $&icc0
alterparam code=15
.include powerup.inc
let drop15 = v(vcc) - v(xdut.xcore.c1)
let icc15 = -i(vcc)
set drop15 = $&drop15
set icc15 = $&icc15

* operating point of the loop at the mid code
alterparam code=8
.include powerup.inc
let drop8 = v(vcc) - v(xdut.xcore.c1)
let icc8 = -i(vcc)
let replica = v(vcc) - v(xdut.iref1)
let tail_v = v(xdut.xcore.x1_tail)
let amp_v = v(xdut.xcore.x1_amp)
let mirror_v = v(vcc) - v(xdut.xcore.x1_d1)
set drop8 = $&drop8
set icc8 = $&icc8
set replica = $&replica
set tail_v = $&tail_v
set amp_v = $&amp_v
set mirror_v = $&mirror_v

* Blackman: T = Z with the loop killed / Z closed - 1, at the amplifier's
* output. ckill shorts the amplifier's high-impedance node for AC. Each AC
* analysis takes its own power-up, and ckill would hold the node at 0 V
* through it, so its far end sits on vkillref at the node's own voltage.
alterparam probe_ac=1
set powerup_analysis = ac
set powerup_sweep = "dec 20 10 1e9"
.include powerup.inc
let zclosed = v(xdut.xcore.x1_drv)
set closedplot = $curplot
alterparam kill_c=1
alterparam kill_ref=$amp_v
.include powerup.inc
let t = v(xdut.xcore.x1_drv)/{$closedplot}.zclosed - 1
let tdb = db(t)
let tph = 180/pi*cph(t)

let gain_10hz = -1e30
let fu = -1e30
let phase_u = -1e30
meas ac gain_10hz find tdb at=10
meas ac fu when tdb=0 cross=1
if fu gt 0
  meas ac phase_u find tph at=$&fu
end

* figures
let rl1_ohm = 150
let ic1_ma = 1e3*$drop8/rl1_ohm
let ic1_shift_pct = 100*abs($drop15/$drop0 - 1)
let loop_error_pct = 100*abs($drop8/$replica - 1)
let icc8_ma = 1e3*$icc8
let icc0_ma = 1e3*$icc0
let icc15_ma = 1e3*$icc15
let cm_margin_v = $tail_v - 0.1
let out_margin_v = $amp_v - $tail_v - 0.1
echo icc_ma = $&icc8_ma
echo icc0_ma = $&icc0_ma
echo icc15_ma = $&icc15_ma
echo replica_v = $replica
echo tail_v = $tail_v
echo amp_v = $amp_v
echo mirror_v = $mirror_v
if (icc8_ma lt 4) or ($replica lt 0.2) or ($replica gt 1)
  echo guard: supply current or replica drop outside its window so no loop figures
else
  echo ic1_ma = $&ic1_ma
  echo ic1_shift_pct = $&ic1_shift_pct
  echo loop_error_pct = $&loop_error_pct
  echo cm_margin_v = $&cm_margin_v
  echo out_margin_v = $&out_margin_v
  if (gain_10hz lt -1e29) or (fu lt 0) or (phase_u lt -1e29)
    echo guard: a loop measurement failed so no loop figures
  else
    let unity_mhz = fu/1e6
    let pm_deg = 180 + phase_u
    echo loop_gain_db = $&gain_10hz
    echo unity_mhz = $&unity_mhz
    echo pm_deg = $&pm_deg
  end
end
.endc
.end
