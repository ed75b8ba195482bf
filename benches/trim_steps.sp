* ==============================================================================
*  trim_steps.sp  --  6.5 GHz gain at all 16 trim codes in one run
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=8
.include fixture_ac.inc

vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* Every code is its own power-up from a reset, as in sp.sp. A code whose
* supply current leaves the bias window of sp.sp, or whose gain cannot be
* read, leaves the run without figures.
setplot new
set results = $curplot
* An analysis that fails leaves its -1e30 in place.
let gain = vector(16)*0 - 1e30
let icc = vector(16)*0 - 1e30
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  set powerup_analysis = op
.include powerup.inc
  let {$results}.icc[$c] = -i(vcc)
  set powerup_analysis = sp
  set powerup_sweep = "lin 3 6.4e9 6.6e9"
.include powerup.inc
  let s21db = db(S_2_1)
  let {$results}.gain[$c] = s21db[1]
end

setplot $results
let codes = vector(16)
let low = icc lt (4.0e-3 + 0.10e-3*codes)
let high = icc gt (16.0e-3 + 1.30e-3*codes)
let bad = vecmax(low) + vecmax(high) + (vecmin(gain) lt -1e29)
let steps = gain[1,15] - gain[0,14]
let step_max_db = vecmax(steps)
let step_min_db = vecmin(steps)
let range_db = gain[15] - gain[0]
let gain_8_db = gain[8]
if bad gt 0
  echo guard: supply current outside its window or gain not read at some code
else
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let value = gain[$c]
    echo gain_db_$c = $&value
  end
  echo gain_8_db = $&gain_8_db
  echo step_max_db = $&step_max_db
  echo step_min_db = $&step_min_db
  echo range_db = $&range_db
end
.endc
.end
