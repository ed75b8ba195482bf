ikal_dac reference currents at every trim code
* ==============================================================================
*  dac_codes.sp  --  trim DAC law, steps and output compliance
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=0

.include ../build/xschem/ikal_bias.spice
.include ../build/xschem/ikal_dac.spice

* supply ramp to 20 us, trim code through 1 kohm with 100 ps edges
vcc vcc 0 pwl(0 0 20u {vdd})
vtrim0 trimsrc0 0 pwl(0 0 20u 0 20.0001u {vdig*(floor(code/1) - 2*floor(code/2))})
vtrim1 trimsrc1 0 pwl(0 0 20u 0 20.0001u {vdig*(floor(code/2) - 2*floor(code/4))})
vtrim2 trimsrc2 0 pwl(0 0 20u 0 20.0001u {vdig*(floor(code/4) - 2*floor(code/8))})
vtrim3 trimsrc3 0 pwl(0 0 20u 0 20.0001u {vdig*(floor(code/8) - 2*floor(code/16))})
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k

* loads: the stage-1 replica resistor and copies of the stage-2 and stage-3
* reference diodes of xschem/ikal_stage2.sch and ikal_stage3.sch
viref1 ref1 iref1 0
viref2 iref2 ref2 0
viref3 iref3 ref3 0
xrrep vcc ref1 0 rppd w=4e-6 l=27.46e-6 m=1 b=0
* stage-1 loop tail diode on itail
xmtd itail itail 0 0 sg13_hv_nmos w=20u l=4u ng=2 m=1
xmtdhold itailhold itailhold 0 0 sg13_hv_nmos w=20u l=4u ng=2 m=1
xqr2 ref2 ref2 er2 0 npn13G2 Nx=1
xrer2 er2 0 0 rppd w=1e-6 l=1.66e-6 m=1 b=0
xqr3 ref3 br3 er3 0 npn13G2 Nx=1
xrbr3 ref3 br3 0 rppd w=0.5e-6 l=23.6e-6 m=1 b=0
xrer3 er3 0 0 rppd w=1e-6 l=2.054e-6 m=1 b=0

* second pair with its outputs held from 40 to 84 us: iref2 and iref3 swept
* from 0.75 V to 0.15 V under vcc, then held at 0.20 V under vcc from 81 us,
* the iref1 sink swept from 0.55 V to 1.2 V
vhold hold 0 pwl(0 0 20u {vdd-0.75} 40u {vdd-0.75} 80u {vdd-0.15} 81u {vdd-0.20})
vsink sink 0 pwl(0 0 20u 0.55 40u 0.55 80u 1.2)
vhold1 sink hold1 0
vhold2 hold2 hold 0
vhold3 hold3 hold 0

* Both pairs are placed after the reference diodes. ngspice 45 hands the
* temperature of a self-heated npn13G2 to the npn13G2 instances parsed ahead
* of it, and a pair placed there read about 1.5 % more current at ss_hot and
* code 15.
xbias vcc 0 pbias iref1 itail ikal_bias
xdac vcc 0 pbias trim0 trim1 trim2 trim3 iref2 iref3 ikal_dac
xbiashold vcc 0 pbiashold hold1 itailhold ikal_bias
xdachold vcc 0 pbiashold trim0 trim1 trim2 trim3 hold2 hold3 ikal_dac

* Each code is settled from a supply ramp, not an .op: at 125 C the
* self-heating of the reference diodes sends Newton's iterations to NaN. The
* sweep moves the outputs by 15 mV/us, and the gate-drain capacitance of the
* output devices, multiplied by the mirror ratio through pexp, takes about
* 0.6 uA of it (40 pF seen at iref2). That is 0.1 % of ref2 at code 15, so
* the figures at 0.20 V under vcc are read after the sweep, at 84 us.
.options method=gear reltol=1e-4

.control
setplot new
set results = $curplot
let iref2 = vector(16)
let iref3 = vector(16)
let iref1 = vector(16)
let input = vector(16)
let hold2 = vector(16)
let hold3 = vector(16)
let start2 = vector(16)
let start3 = vector(16)
let near2 = vector(16)
let near3 = vector(16)
let vref2 = vector(16)
let vref3 = vector(16)
let holdref = 0
let missing = 0

* every code
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset
  tran 0.1u 84u 0 0.5u
  foreach name iref1 iref2 iref3 trim0 trim1 trim2 trim3
    let m_$name = -1e30
    meas tran m_$name find i(v$name) at=38u
  end
  foreach name hold1 hold2 hold3
    let high_$name = -1e30
    let low_$name = -1e30
    meas tran high_$name max i(v$name) from=40u to=80u
    meas tran low_$name min i(v$name) from=40u to=80u
  end
  foreach name ref2 ref3
    let v_$name = -1e30
    meas tran v_$name find v($name) at=38u
  end
  foreach name hold2 hold3
    let start_$name = -1e30
    let near_$name = -1e30
    meas tran start_$name find i(v$name) at=40u
    meas tran near_$name find i(v$name) at=84u
  end
  let bad = (m_iref1 lt -1e29) or (m_iref2 lt -1e29) or (m_iref3 lt -1e29)
  let bad = bad or (m_trim0 lt -1e29) or (m_trim1 lt -1e29) or (m_trim2 lt -1e29) or (m_trim3 lt -1e29)
  let bad = bad or (low_hold1 lt -1e29) or (low_hold2 lt -1e29) or (low_hold3 lt -1e29)
  let bad = bad or (start_hold2 lt -1e29) or (start_hold3 lt -1e29)
  let bad = bad or (near_hold2 lt -1e29) or (near_hold3 lt -1e29)
  let bad = bad or (v_ref2 lt -1e29) or (v_ref3 lt -1e29)
  let {$results}.missing = {$results}.missing + bad
  let {$results}.iref1[$c] = m_iref1
  let {$results}.iref2[$c] = m_iref2
  let {$results}.iref3[$c] = m_iref3
  let {$results}.input[$c] = abs(m_trim0) + abs(m_trim1) + abs(m_trim2) + abs(m_trim3)
  let {$results}.hold2[$c] = 100*(high_hold2 - low_hold2)/high_hold2
  let {$results}.hold3[$c] = 100*(high_hold3 - low_hold3)/high_hold3
  let {$results}.start2[$c] = start_hold2
  let {$results}.start3[$c] = start_hold3
  let {$results}.near2[$c] = near_hold2
  let {$results}.near3[$c] = near_hold3
  let {$results}.vref2[$c] = v_ref2
  let {$results}.vref3[$c] = v_ref3
  if $c eq 0
    let {$results}.holdref = 100*(high_hold1 - low_hold1)/high_hold1
  end
end

* Steps are logarithmic, in neper per LSB, and the mean step is the
* end-point ratio over 15 codes.
setplot $results
let dead = (vecmin(iref1) lt 100e-6) or (vecmax(iref1) gt 700e-6)
let dead = dead or (vecmin(iref2) le 0) or (vecmin(iref3) le 0)
if missing gt 0
  echo guard: a measurement failed so no DAC figures
else
  if dead
    echo guard: iref1 left 100 to 700 uA or a stage reference is off at some code so no DAC figures
  else
    let step2 = ln(iref2[1,15]/iref2[0,14])
    let step3 = ln(iref3[1,15]/iref3[0,14])
    let lsb_np = ln(iref2[15]/iref2[0])/15
    let high2 = vecmax(step2)
    let high3 = vecmax(step3)
    let low2 = vecmin(step2)
    let low3 = vecmin(step3)
    let step_max_np = high2*(high2 ge high3) + high3*(high3 gt high2)
    let step_min_np = low2*(low2 le low3) + low3*(low3 lt low2)
    let step_max_lsb = step_max_np/lsb_np
    let step_min_lsb = step_min_np/lsb_np
    let monotonic = (low2 gt 0) and (low3 gt 0)
    let share = iref3/iref2
    let share_span_pct = 100*(vecmax(share) - vecmin(share))/vecmax(share)
    let range_ratio = iref2[15]/iref2[0]
    let trim_input_na = 1e9*vecmax(input)
    let worst2 = vecmax(hold2)
    let worst3 = vecmax(hold3)
    let compliance_iref_pct = worst2*(worst2 ge worst3) + worst3*(worst3 gt worst2)
    let compliance_iref1_pct = holdref

    * code 15 on the stage loads and at 0.20 V under vcc, against the held
    * output at 0.75 V under vcc
    let load2 = 100*(start2[15] - iref2[15])/start2[15]
    let load3 = 100*(start3[15] - iref3[15])/start3[15]
    let loss_code15_pct = load2*(load2 ge load3) + load3*(load3 gt load2)
    let edge2 = 100*(start2[15] - near2[15])/start2[15]
    let edge3 = 100*(start3[15] - near3[15])/start3[15]
    let compliance_020_pct = edge2*(edge2 ge edge3) + edge3*(edge3 gt edge2)
    let ref2_v_15 = vref2[15]
    let ref3_v_15 = vref3[15]
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let ua1 = 1e6*iref1[$c]
      let ua2 = 1e6*iref2[$c]
      let ua3 = 1e6*iref3[$c]
      echo iref1_ua_$c = $&ua1
      echo iref2_ua_$c = $&ua2
      echo iref3_ua_$c = $&ua3
    end
    echo lsb_np = $&lsb_np
    echo step_max_np = $&step_max_np
    echo step_min_np = $&step_min_np
    echo step_max_lsb = $&step_max_lsb
    echo step_min_lsb = $&step_min_lsb
    echo monotonic = $&monotonic
    echo range_ratio = $&range_ratio
    echo share_span_pct = $&share_span_pct
    echo trim_input_na = $&trim_input_na
    echo compliance_iref_pct = $&compliance_iref_pct
    echo compliance_iref1_pct = $&compliance_iref1_pct
    echo loss_code15_pct = $&loss_code15_pct
    echo compliance_020_pct = $&compliance_020_pct
    echo ref2_v_15 = $&ref2_v_15
    echo ref3_v_15 = $&ref3_v_15
  end
end
.endc
.end
