* ==============================================================================
*  sp_feed.sp  --  S-parameters 0.1 to 40 GHz through a 1 nH supply feed
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=8
.include ../spice/ikal_lna.spice
.include ../spice/ikal_pad.spice
.include guard.inc

* supply through the package feed
vcc supply 0 {vdd}
lfeed supply feed 1n
rfeed feed vcc 1

* trim code
vtrim0 trimsrc0 0 {vdig*(floor(code/1) - 2*floor(code/2))}
vtrim1 trimsrc1 0 {vdig*(floor(code/2) - 2*floor(code/4))}
vtrim2 trimsrc2 0 {vdig*(floor(code/4) - 2*floor(code/8))}
vtrim3 trimsrc3 0 {vdig*(floor(code/8) - 2*floor(code/16))}
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k

* amplifier, pad and mixer input capacitance
xpad rfin 0 ikal_pad
xdut rfin rfout vcc 0 trim0 trim1 trim2 trim3 ikal_lna
xcmix rfout 0 cparasitic c=100f

vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* Each analysis is a power-up from a reset, as in sp.sp.
set powerup_analysis = op
.include powerup.inc
let icc = -i(vcc)
let code = v(codeprobe)
let icc_ma = icc*1e3
echo icc_ma = $&icc_ma
let low = icc lt (4.0e-3 + 0.10e-3*code)
* window top: ff at 125 C draws 13.0 mA at code 0 and 23.4 mA at code 8
let high = icc gt (16.0e-3 + 1.30e-3*code)
let s21_floor = 10 - 0.5*(8 - code)*(code lt 8)
set bias_low = $&low
set bias_high = $&high
set s21_floor = $&s21_floor
* Ten times the points of sp.sp, so the feed resonance near 1.1 GHz falls
* on the sweep.
set powerup_analysis = sp
set powerup_sweep = "lin 3991 0.1e9 40e9"
.include powerup.inc
let s21db = db(S_2_1)
meas sp s21_6g5_db find s21db at=6.5e9

* S-parameters only inside the bias guard window
if $bias_low
  echo guard: supply current below its window
else
  if $bias_high
    echo guard: supply current above its window
  else
    if s21_6g5_db lt $s21_floor
      echo guard: gain at 6.5 GHz below its floor
    else
      set wr_singlescale
      set wr_vecnames
      wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
    end
  end
end
.endc
.end
