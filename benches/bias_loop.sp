ikal_bias core loop gain with the loop broken at pbias for AC
* ==============================================================================
*  bias_loop.sp  --  bias core loop gain and phase margin
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=8

.include ../build/xschem/ikal_bias.spice
.include ../build/xschem/ikal_dac.spice

* supply and trim code through 1 kohm
vcc vcc 0 {vdd}
vtrim0 trimsrc0 0 {vdig*(floor(code/1) - 2*floor(code/2))}
vtrim1 trimsrc1 0 {vdig*(floor(code/2) - 2*floor(code/4))}
vtrim2 trimsrc2 0 {vdig*(floor(code/4) - 2*floor(code/8))}
vtrim3 trimsrc3 0 {vdig*(floor(code/8) - 2*floor(code/16))}
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k

* cells
xbias vcc 0 pbias iref1 itail ikal_bias
xdac vcc 0 pbias trim0 trim1 trim2 trim3 iref2 iref3 ikal_dac

* output ammeters, iref1 read as the current it sinks
viref1 ref1 iref1 0
viref2 iref2 ref2 0
viref3 iref3 ref3 0

* stage-1 loop replica resistor (12 x 150 ohm) from vcc
xrrep vcc ref1 0 rppd w=4e-6 l=27.46e-6 m=1 b=0
* stage-1 loop tail diode on itail
xmtd itail itail 0 0 sg13_hv_nmos w=20u l=4u ng=2 m=1

* stage-2 and stage-3 reference diodes as drawn in ikal_stage2 and ikal_stage3
* They run without self-heating: with it, Newton's iterations at 125 C drive
* their thermal nodes to NaN and the .op fails. At 0.3 to 1 mW the lost VBE
* shift is below 20 mV, which moves no output current.
xqr2 ref2 ref2 er2 0 npn13G2 Nx=1 selft=0
xrer2 er2 0 0 rppd w=1e-6 l=1.66e-6 m=1 b=0
xqr3 ref3 ref3 er3 0 npn13G2 Nx=1 selft=0
xrer3 er3 0 0 rppd w=1e-6 l=0.54e-6 m=1 b=0

* loop probe
* Every path of the loop passes through pbias, the low-impedance node of the
* MD diode. With pbias held to vcc by ckill the loop is open for AC only, so
* by Blackman's impedance formula T = Z_open / Z_closed - 1, where Z is the
* impedance at the high-impedance collector node.
iprobe 0 xbias.collector dc 0 ac 1
ckill pbias vcc 1e-18

.options method=gear reltol=1e-4

.control
op
let iref1_ua = 1e6*i(viref1)
let outside = (iref1_ua lt 100) or (iref1_ua gt 700)
set outside = $&outside
echo core_iref1_ua = $&iref1_ua

* closed loop
ac dec 20 10 1e9
let zclosed = v(xbias.collector)
set closedplot = $curplot

* loop opened at pbias
alter ckill 1
ac dec 20 10 1e9
let t = v(xbias.collector)/{$closedplot}.zclosed - 1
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

if $outside
  echo guard: iref1 outside 100 to 700 uA so no loop figures
else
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
