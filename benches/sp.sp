* ==============================================================================
*  sp.sp  --  S-parameters 0.1 to 40 GHz with bias guard
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=8
.include fixture_ac.inc
.include guard.inc

vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50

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
set powerup_analysis = sp
set powerup_sweep = "lin 400 0.1e9 40e9"
.include powerup.inc
let s21db = db(S_2_1)
meas sp s21_6g5_db find s21db at=6.5e9

* A dead or half-biased core is passive, so K and B1 would pass on it. The
* S-parameters are written only inside the guard window, so a run outside it
* prints no stability or match figure.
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
