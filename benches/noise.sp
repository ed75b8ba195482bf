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
reset
optran 1 0 1 200n 100u 10u
ac lin 60 3.1e9 9e9
let h = v(rfout)/v(vsrc)
let s21db = db(2*h)
meas ac s21_6g5_db find s21db at=6.5e9
set acplot = $curplot
set s21_6g5 = $&s21_6g5_db

* spectrum
reset
optran 1 0 1 200n 100u 10u
noise v(rfout) vs lin 60 3.1e9 9e9
setplot noise1
let h = {$acplot}.h

* device shares at three points
reset
optran 1 0 1 200n 100u 10u
noise v(rfout) vs lin 1 3.1e9 3.1e9 1
print all > share_3g1.txt
reset
optran 1 0 1 200n 100u 10u
noise v(rfout) vs lin 1 6.5e9 6.5e9 1
print all > share_6g5.txt
reset
optran 1 0 1 200n 100u 10u
noise v(rfout) vs lin 1 9e9 9e9 1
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
