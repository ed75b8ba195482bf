* ==============================================================================
*  headroom.sp  --  VCE and VBC of the gain HBTs after power-up
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=8
.param tramp=1u
.include fixture_tran.inc

vin rfsrc 0 0
rsource rfsrc rfin 50
rload rfout 0 50

.control
tran 10n 20u 0 50n

* settled bias, 15 to 20 us
meas tran icc avg i(vcc) from=15u to=20u
meas tran vc1 avg v(xdut.xcore.c1) from=15u to=20u
meas tran vb1 avg v(xdut.b1) from=15u to=20u
meas tran vc2 avg v(xdut.xcore.c2) from=15u to=20u
meas tran vb2 avg v(xdut.xcore.x2_b2) from=15u to=20u
meas tran ve2 avg v(xdut.xcore.x2_e2) from=15u to=20u
meas tran vc3 avg v(xdut.xcore.x3_c3) from=15u to=20u
meas tran vb3 avg v(xdut.xcore.x3_b3) from=15u to=20u
meas tran ve3 avg v(xdut.xcore.x3_e3) from=15u to=20u

let vce1_v = vc1
let vbc1_v = vb1 - vc1
let vce2_v = vc2 - ve2
let vbc2_v = vb2 - vc2
let vce3_v = vc3 - ve3
let vbc3_v = vb3 - vc3
let larger = vbc1_v*(vbc1_v ge vbc2_v) + vbc2_v*(vbc1_v lt vbc2_v)
let vbc_max_v = larger*(larger ge vbc3_v) + vbc3_v*(larger lt vbc3_v)
let icc_ma = -1e3*icc

* A dead core leaves every collector at vcc and every junction reverse
* biased, so no figure is printed below 4 mA of supply current.
echo icc_ma = $&icc_ma
if icc_ma lt 4
  echo guard: supply current below 4 mA
else
  echo vce1_v = $&vce1_v
  echo vbc1_v = $&vbc1_v
  echo vce2_v = $&vce2_v
  echo vbc2_v = $&vbc2_v
  echo vce3_v = $&vce3_v
  echo vbc3_v = $&vbc3_v
  echo vbc_max_v = $&vbc_max_v
end
.endc
.end
