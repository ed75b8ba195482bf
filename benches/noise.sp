* ==============================================================================
*  noise.sp  --  noise figure 3.1 to 9 GHz from .noise
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=8
.include fixture_ac.inc
.include guard.inc

* The source and load resistors are noiseless, so the output noise holds only
* the amplifier's own, and F is referred to 290 K by the post script whatever
* the circuit temperature (ngspice sets no noise temperature per resistor).
.options sparse
vs vsrc 0 dc 0 ac 1
rs vsrc rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
* Each analysis is a power-up from a reset (powerup.inc). After a transient
* fallback, the next analysis once took a Newton point in the bias core's
* zero-current state, and 0.2 us steps read S21 within 0.008 dB of 0.7 us.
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

* transfer from the source voltage
set powerup_analysis = ac
set powerup_sweep = "lin 60 3.1e9 9e9"
.include powerup.inc
let h = v(rfout)/v(vsrc)
let s21db = db(2*h)
meas ac s21_6g5_db find s21db at=6.5e9
set acplot = $curplot
set s21_6g5 = $&s21_6g5_db

* spectrum
set powerup_analysis = noise
set powerup_sweep = "v(rfout) vs lin 60 3.1e9 9e9"
.include powerup.inc
setplot noise1
let h = {$acplot}.h

* device shares at three points
set powerup_analysis = noise
set powerup_sweep = "v(rfout) vs lin 1 3.1e9 3.1e9 1"
.include powerup.inc
print all > share_3g1.txt
set powerup_analysis = noise
set powerup_sweep = "v(rfout) vs lin 1 6.5e9 6.5e9 1"
.include powerup.inc
print all > share_6g5.txt
set powerup_analysis = noise
set powerup_sweep = "v(rfout) vs lin 1 9e9 9e9 1"
.include powerup.inc
print all > share_9g.txt

if $bias_low
  echo guard: supply current below its window
else
  if $bias_high
    echo guard: supply current above its window
  else
    if $s21_6g5 lt $s21_floor
      echo guard: gain at 6.5 GHz below its floor
    else
      setplot noise1
      set wr_singlescale
      set wr_vecnames
      wrdata noise.txt onoise_spectrum h
    end
  end
end
.endc
.end
