==============================================================================
 IKAL design review
==============================================================================

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan, and again later from the plan and the
specification alone. Each finding below names its failing case, its
severity, the fix taken in the design or the reason for none, and the bench,
test or recorded run that covers it. Findings R13 to R15 come from the second
reading, R16 to R20 from a review of the first cut's landing (operating points
at the four corners and a two-tone at tt), and R21 to R26 from one reviewer,
who had no part in the design, reading doc/budget.rst against the
specification after stages 2 and 3 were re-budgeted for linearity. R27 to
R31 come from a review of the drawn core's landing (operating points at the
four corners, two-tone runs on the extracted core, supply ramps and
brown-outs), and R33 to R35 from one reviewer's hand calculation on the plan
of the even trim step. R38 to R41 come from a review of the plan for the
stage-1 bias loop, and R42 to R54 from three reviews of the landed even-trim
design; R43 to R46 and R48 belong to the RF path with its drawn returns.
R32, R36, R37 and R41 belong to the bypass mode and the drawn macro, which
are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - A degenerated stage moves only r_e'/(r_e' + RE) of a dB per dB of
       current, so codes 8 to 15 gave 0.7 to 1.35 dB instead of 1.75 dB, and
       buying the range with current cost 34.7 mW.
     - serious
     - The trim is budgeted from the measured gain of each code against the
       measured spread (doc/budget.rst, section 4). Stages 2 and 3 run at
       3.01 and 6.41 mA at code 8, and the DAC spans 0.12 to 1.75 times the
       code-8 current of stage 2 and 0.39 to 1.52 times that of stage 3.
       The samples of the signoff run trim to codes 3 to 12, at 30.06 mW at
       code 15.
     - trim sweep of codes 0 to 15 at tt, ss and ff (doc/runs/trim_sweep.txt);
       power row at code 15
   * - R2
     - The kit draws each npn13G2 area with 10 % sigma, so an undegenerated
       mirror has 14 % sigma and the worst of 20 samples moves gain by 2 dB.
     - serious
     - Stage-2 and stage-3 mirrors carry rppd emitter resistors in ratio with
       RE2 and RE3; the bias core uses repeated unit devices. Stage 1 keeps a
       grounded emitter for noise, so its mirror spread is left to the trim.
     - gain_6g5_mismatch, gain_band_mismatch; the trim bench prints the
       untrimmed gain and the code
   * - R3
     - An rsil RE2 costs 1.25 dB at 125 C; an rhigh PTAT resistor makes the
       current 1.67 times at 125 C.
     - serious
     - Every resistor that sets a gain or a ratio is rppd. The PTAT resistor
       is 70 % rppd and 30 % rhigh in series on purpose: its -570 ppm/K
       cancels the HBT gain loss at 125 C (doc/failures.rst, entry 6).
     - stage gains at -40, 27 and 125 C (doc/runs/stage2_temperature.txt);
       gain_6g5 at ss_hot and ff_cold
   * - R4
     - A resistor's instance temperature does not set its noise temperature
       in ngspice 45, so NF against such a source is off at every corner.
     - serious
     - Source and load of the noise bench are noiseless (noisy=0) and F is
       referred to 290 K from the output noise and the transfer of one run.
     - tests/test_rf.py: the 3 dB attenuator reads 2.56, 3.01 and 3.75 dB
   * - R5
     - Later stages at 80 ohm of noise resistance after +10 dB give 4.7 dB at
       tt and 6.3 dB at ss_hot.
     - serious
     - Stage 1 carries about 16 dB at 6.5 GHz. The noise bench prints each
       device's share at 3.1, 6.5 and 9 GHz; the worst NF is 4.62 dB at
       ss_hot.
     - noise bench (nf_band); doc/runs/noise_breakdown.txt
   * - R6
     - No budget for band droop after trim: a part at 16.05 dB at 6.5 GHz
       fell to 14.7 dB at 3.1 GHz.
     - serious
     - The band is tilted against the stage-1 roll-off (R13), S11 is designed
       near -16 dB, and the trim bench prints gain at 3.1, 6.5 and 9 GHz.
     - gain_band, gain_band_mismatch
   * - R7
     - A dead bias core leaves a passive amplifier on which K and B1 pass.
     - serious
     - Every AC bench checks the supply current window and the gain at
       6.5 GHz in the same run and writes no data outside them. The start-up
       circuit acts at DC. The transient fallback could not be turned off
       (doc/failures.rst, entry 3). The trim bench checks the supply window
       and rejects S21 below 0 dB at 6.5 GHz.
     - sp and noise guards; startup and startup_settled at every corner
   * - R8
     - Fast HBTs with wcs passives raise gain and lower K against ff_cold.
     - serious
     - The four crossings are run outside CI on the extracted core and on
       the schematic. The ss, 125 C, 1.575 V crossing is also held by three
       own rows (R18).
     - doc/runs/crossings.txt, doc/runs/crossings_schematic.txt
   * - R9
     - The trim procedure accepted nan, empty fields, 9.91E37 and
       unreachable targets.
     - serious
     - trim.py refuses non-finite and invalid readings, garbled tables and a
       target the end code misses by more than half a step.
     - tests/test_trim.py
   * - R10
     - A model without port admittances ends the ladder in L1 alone.
     - serious
     - model/ikal_stage.va carries each stage's input and output
       admittances, fitted with the stage loaded by its next stage, and the
       model ladder keeps the extracted cross capacitors into b1 and c1.
     - row model_agreement (0.036 dB at worst, ff_cold)
   * - R11
     - Power-up transients start where self-heating stalls.
     - serious
     - tone, startup and power carry a minutes limit and were run at tt,
       ss_cold and ff_cold.
     - doc/runs/transients.txt
   * - R12
     - Three 10:1 mirrors need 1.6 mA of references; the vb1 bypass needs
       13 to 26 pF.
     - minor
     - Mirrors run at 1:10 (stage 1), 1:7.8 and 1:20, with references of
       0.33, 0.40 and 0.32 mA at tt and code 8. The vb1 bypass is four 5 pF
       devices of 57.7 um.
     - power row
   * - R13
     - Stage-1 gain falls as 1/f above its collector pole, so a part trimmed
       at 6.5 GHz loses 2.8 dB at 9 GHz.
     - serious
     - Emitter peaking in stages 2 and 3 and a high-pass into stage 3 tilt
       the band against it (doc/failures.rst, entry 1). K is rechecked to
       40 GHz.
     - gain_band; stability_k
   * - R14
     - No bench shows that the bias core's loop is stable; a weak oscillation
       can pass every row.
     - serious
     - A loop-gain bench of ikal_bias with its real loads holds a phase
       margin row at every corner, and the start-up bench bounds the
       peak-to-peak supply current ripple after start-up.
     - bias_loop_pm and startup_ripple rows
   * - R15
     - A current-linear DAC cannot give 0.35 dB steps over +-2.5 dB, and a
       low code can fall below a fixed 10 dB gain guard.
     - serious
     - Steps are budgeted for a current-linear DAC from the code table. At
       tt the range is -10.2 to +1.4 dB from code 8, with steps from 0.13 dB
       (code 14 to 15) to 4.08 dB (code 0 to 1). The trimmed gain lands
       within 16.52 to 18.50 dB over all samples. The guard floor is 10 dB
       from code 8 up and 0.5 dB lower for each code below, and the lowest
       code reads 6.11 dB at ss_cold against a 6 dB floor.
     - trim sweep; sp guard at codes 0 and 15
   * - R16
     - IIP3 at 6.5 GHz was about -22 dBm at tt, code 8 (stretch -16 dBm).
       Stage 2 set it, because CE2 removed its degeneration in the band.
     - serious
     - Stages 2 and 3 re-budgeted for linearity (doc/budget.rst). The
       two-tone bench drives 6.5 and 6.6 GHz through the 50 ohm source into
       the mixer load after power-up, and python/ikal/im3.py reads IM3 and
       IIP3 from a level where IM3 rises 3 dB per dB. The extracted core
       gives -14.47 dBm at tt, code 8.
     - row iip3_tt; tests/test_im3.py; doc/runs/iip3_trimmed.txt
   * - R17
     - At ss_hot, code 8, the collector-base junction of Q1 was
       forward-biased by 0.13 V, with c1 swinging about 0.3 V at the input
       level of the IIP3 target.
     - serious
     - RL1 cut to 150 ohm. A headroom bench reads VCE and VBC of Q1, Q2 and
       Q3 after power-up at codes 0 and 15. The worst is now Q2 at ss_hot,
       code 15, at 0.24 V, with Q1 at 0.001 V.
     - row headroom_vbc
   * - R18
     - The .sp operating point at the ss, wcs, 125 C, 1.575 V crossing did
       not converge, and every AC operating point came from ngspice's
       transient fallback.
     - serious
     - The cause was the fallback itself (doc/failures.rst, entries 19 and
       20). Every AC deck and the trim bench run it with steps of at most
       1 us and start each analysis from a reset, and rshunt lets source
       stepping complete at -40 C. At 125 C no homotopy converges with the
       self-heated HBT model, so the fallback stays in use there. The
       crossing reads S11 -15.63 dB, K 84.5 and B1 0.150.
     - rows s11_crossing_hot_high, stability_k_crossing_hot_high and
       stability_b1_crossing_hot_high; doc/runs/crossings.txt
   * - R19
     - benches/startup.sp tied rfin to ground through a 0 V source, not
       the 50 ohm source.
     - minor
     - startup.sp and power.sp drive rfin through 50 ohm.
     - rows startup, startup_settled and startup_ripple
   * - R20
     - No run showed stability with an impedance in the supply feed.
     - serious
     - sp_feed.sp is the sp deck with 1 nH and 1 ohm in series with the
       supply of ikal_lna. At ff_cold, codes 0 and 15, it gives K of at
       least 16.3 (code 15, at 1.22 GHz) and B1 of at least 0.089 from 0.1
       to 40 GHz, against 69 and 0.087 without the feed impedance.
     - doc/runs/supply_feed.txt
   * - R21
     - The budget held IIP3 at code 8, which the trim seldom chooses. A
       typical part trims to code 5 and a fast one to codes 3 or 4, where
       stages 2 and 3 run at less current. The reviewer read -16.6 dBm at tt,
       code 5, and -20.8 dBm at ff_cold at its trimmed code.
     - serious
     - Not mended. Row iip3_tt holds code 8 at tt only, and the model row
       iip3_model, which holds IIP3 at every corner, waits for the model.
       At each corner's trimmed code the two-tone reads -16.7 dBm (tt,
       code 5), -17.9 dBm (ss_cold, code 7), -12.7 dBm (ss_hot, code 7) and
       -21.2 dBm (ff_cold, code 3), and doc/budget.rst (section 2) says so.
     - doc/runs/iip3_trimmed.txt
   * - R22
     - Every small-signal analysis recomputes its operating point, so a
       deck's `op` does not show the point its S-parameters came from.
     - serious
     - The trim bench found a sample 2 dB low for this reason (R18). Each
       analysis now starts from a reset, and the trim bench rejects S21
       below 0 dB.
     - doc/failures.rst, entries 19 and 20
   * - R23
     - The budget understated the trim steps. It gave 0.2 dB near code 8
       where the table has 0.33 dB, and up to 1.8 dB at the lowest codes
       where fast parts see 0.8 to 1.1 dB at codes 1 to 3.
     - minor
     - doc/budget.rst (section 4) gives the steps of data/trim_table.csv,
       from 4.08 dB (code 0 to 1) to 0.13 dB (code 14 to 15).
     - data/trim_table.csv; doc/runs/trim_sweep.txt
   * - R24
     - The budget took a mismatch sigma of 0.45 dB, where 40 seeds gave
       0.56 dB.
     - minor
     - doc/budget.rst gives the sigma of the signoff run's 20 samples at the
       trim point (0.52 dB at tt) and the trimmed spread over 80 samples.
     - gain_6g5_mismatch
   * - R25
     - The droop from 6.5 GHz to the band edge grows at low codes, up to
       1.33 dB at ss_hot and code 4, and the budget gave it at code 8 only.
     - serious
     - doc/budget.rst (section 3) gives the largest droop after trim at
       each corner over its samples (1.16 dB at ss_hot, code 5). The least
       band gain after trim is 15.36 dB against 15 dB.
     - gain_band_mismatch
   * - R26
     - The budget cited the first drawing's IIP3 as current, and named the
       19 dB ceiling of the tone row where the trimmed-gain rows were meant.
     - minor
     - doc/budget.rst rewritten from the present runs. The tone row holds
       the untrimmed gain at code 8, and gain_6g5 and gain_6g5_mismatch hold
       the trimmed gain.
     - doc/budget.rst
   * - R27
     - The linear DAC gave a coarse trim off centre: code 8 at 18.95 dB
       against 17.5 dB at tt, steps from 4.1 dB (code 0 to 1) to 0.13 dB
       (code 14 to 15), and ff_cold trimmed to code 3, where a step is
       1.1 dB.
     - serious
     - The DAC sets the stage currents through an exponential law
       (doc/failures.rst, entry 29). On the extracted core at tt, 27 C, code
       8 gives 17.48 dB and the steps run from 0.39 dB (code 0 to 1) down to
       0.24 dB (code 14 to 15), every one positive.
     - trim_center_tt, trim_step_tt, trim_step_positive; doc/runs/trim_sweep.txt
   * - R28
     - Three locked rows sat on thin margins: function_typical 18.90 dB
       against 19 dB, startup 5.078 mA against 5 mA, power 30.06 mW
       against 32 mW.
     - serious
     - function_typical reads 17.43 dB, power 29.70 mW (within the 30 mW
       budget) and startup 5.94 mA. The 6 mA budget on the start-up current
       is not met and stands on signoff/pending (doc/failures.rst, entry 32).
     - function_typical, power, power_budget, startup, startup_budget
   * - R29
     - The trim chose code 5 at tt, where IIP3 was -16.7 dBm, under the
       -16 dBm of iip3_tt, and a second two-tone read -15.4 dBm at -45 dBm
       per tone, so that level depended on the time steps.
     - minor
     - Code 8 is now the typical trimmed code and draws 13.3 mA against the
       former code 8's 14.5 mA, with RL2 lowered from 77 to 66 ohm to centre
       the gain, so iip3_tt reads -14.38 dBm. IIP3 at every
       corner's trimmed code is recorded with breakpoints every 5 ps and
       every 2.5 ps: -14.4 and -14.5 dBm at tt (code 8), -18.4 dBm at both
       at ff_cold (code 4), and at ss_hot the 5 ps run is refused for an IM3
       slope of 3.35 while the 2.5 ps run reads -10.5 dBm.
     - iip3_tt; doc/runs/iip3_trimmed.txt
   * - R30
     - Magic extracts no inductance, and 50 to 200 pH in Q1's emitter moved
       S11 from -18.7 dB to as high as -8.1 dB on the schematic.
     - serious
     - tools/returns.py estimates every drawn ground and supply return from
       its length and width and runs the schematic core with them. The first
       layout's shared returns gave S11 -5.1 dB and K below 1, so each stage
       now has its own tracks (doc/failures.rst, entry 34).
     - doc/runs/returns.txt (make returns)
   * - R31
     - The extracted core holds nine floating rppd body nodes, the largest
       with 5.7 fF to gnd and 1.2 fF to x3_e3.
     - minor
     - Stated among the limits of the design in the datasheet (section 10).
     - none needed
   * - R33
     - A fixed share plus equal current steps is not an even step in dB.
     - serious
     - The DAC steps the current by a fixed ratio (1.09 per LSB) with a
       small fixed share, and doc/runs/bias_dac.txt shows the law at the four
       corners.
     - trim_step_tt; doc/runs/trim_sweep.txt; doc/runs/bias_dac.txt
   * - R34
     - 28 mW cannot hold a range that covers the slowest sample.
     - minor
     - Code 15 draws 29.70 mW at tt. The stage gain rises only about 3 dB
       per neper of current near code 15, so the range above code 8 is held
       by power; 2 of 20 ss samples take code 15 (trim_code_range stands on
       signoff/pending with six attempts).
     - power, power_budget, trim_code_range
   * - R35
     - With a 0.75 dB trim residual and the measured drift, ss at 125 C could
       fall to 15.95 dB.
     - minor
     - The trimmed gain at 6.5 GHz spans 16.46 to 17.95 dB over the four
       corners and 20 samples (trim runs of `make plots`), and
       doc/runs/stage_temperature.txt gives each stage's gain over
       temperature at the trimmed code.
     - gain_6g5_mismatch; doc/runs/stage_temperature.txt
   * - R38
     - vb1 reaches Q1's base through L1, so with its 20 pF it holds a pole at
       0.5 to 1.5 MHz whatever the feed resistor is, and an amplifier gain of
       2 to 4 crosses over near the sense tap's pole with 20 to 40 deg.
     - serious
     - The stage-1 loop's dominant pole is CC1 to CC4 (20 pF) on the
       amplifier's high-impedance output. A degenerated output stage with a
       divider load drives vb1 through RS (3 kohm). The loop crosses over at
       0.12 to 0.63 MHz with 54 to 86 deg at the four corners and 59 deg at
       the bcs HBT, -40 C crossing, and Ic1 settles with the supply current
       after the 50 us ramp.
     - stage1_loop_pm, startup_ic1, startup_settled; doc/runs/stage1_loop.txt
   * - R39
     - Without the stage-1 share the trim range covers the spread only if the
       untrimmed sigma falls to about 0.28 dB.
     - serious
     - The loop removes the stage-1 mirror, the delta-VBE pair has 8 and 64
       units and the DAC's pair 16 and 16. The untrimmed sigma at tt is
       0.23 dB, every sample of the four corners trims to codes 1 to 13, and
       the trimmed gain spans 17.06 to 17.90 dB (doc/failures.rst, entry 41).
     - trim_code_range, power_budget, startup_budget;
       doc/runs/mismatch_spread.txt
   * - R40
     - c1 and the replica node sit 0.36 to 0.67 V under vcc, where an hv PMOS
       pair is off and an hv NMOS pair keeps 0.1 to 0.2 V for its tail.
     - minor
     - sg13_hv_nmos input pair in weak inversion at 0.5 uA each with a weak
       inversion tail. The tail keeps 0.08 V over its 0.1 V saturation at
       ss_hot and 0.05 to 0.09 V at the hot, low-supply crossings.
     - stage1_loop (cm_margin_v); doc/runs/stage1_loop.txt
   * - R42
     - The four vb1 bypass capacitors tapped along one track lift vb1 to 20 to
       30 ohm at 4.5 to 6.3 GHz, and the noise figure with the returns at
       ss_hot reaches 5.8 dB.
     - serious
     - CD1 sits under Q1 on a short, wide strap with its own ground tap, CD1
       to CD3 stay direct and CD4 sits behind the 5 ohm RDMP. A larger damped
       share cost up to 0.27 dB of noise figure (doc/failures.rst, entry 40).
       With the drawn returns the greatest noise figure at ss_hot is 4.58 dB
       (4.74 dB without them), against 5.8 dB before.
     - nf_band; doc/runs/returns.txt (make returns, ss_hot included)
   * - R43
     - CE3 reached ground through 297.5 pH and CE2 through 128 pH; the CE3
       path resonated near 5.7 GHz and lifted the gain at 6.5 GHz by 1.76 to
       1.94 dB with the returns.
     - serious
     - CE2 and CE3 sit under Q2 and Q3 with their bottom plates beside the
       gnd end of RE2 or RE3, and the gnd and vcc ports have pins on every
       stage's tracks, where the macro's supply planes land. CE2 returns
       through 8.3 pH and CE3 through 4.6 pH. Every row is judged again on
       the extracted core with its drawn returns (signoff/ikal_returns.toml,
       its own trim table), and the gain at 6.5 GHz with and without the
       returns is a row.
     - gain_6g5_returns and every row of signoff/ikal_returns.toml;
       doc/runs/returns.txt
   * - R44
     - Stages 2 and 3 took about 0.95 dB of the noise figure at 6.5 GHz, tt;
       RB3 was 287 ohm behind a 255 fF CC23.
     - serious
     - RB3 is 700 ohm with its match RBR3 in the mirror's base, CC23
       0.49 pF. RB3 stays below the 2 kohm of the plan because with CC23 it
       is the high-pass that levels the gain over the trim codes (R46).
       Stage 2 kept its gain: every step toward more stage-2 gain cost 1.1
       to 1.7 dB of IIP3 against iip3_tt (doc/failures.rst, entry 45). The
       later stages' share and the greatest noise figure at tt stay over
       their budgets and stand in signoff/pending with their figures.
     - nf_band, nf_band_returns_hot; doc/runs/noise_breakdown.txt
   * - R45
     - S22 was -6.7 dB at 9 GHz at tt and -5.8 dB at ss_hot, code 15.
     - serious
     - Q3 has six emitters instead of eighteen, CO is 5.4 pF, and RL3 is
       43 ohm, so that with Q3's output conductance the output sits near
       45 ohm at ss, where the capacitance at the output is largest.
     - s22_band, s22_band_returns; doc/runs/touchstone.txt
   * - R46
     - The droop after trim was 0.89 dB at ss_hot against 0.8 dB.
     - minor
     - The high-pass of CC23 and RB3 sets the slope where the emitter zeros
       of stages 2 and 3 leave it to the current, and the greatest
       departure from the 6.5 GHz gain after trim is a row at every corner.
     - flatness_trimmed, flatness_trimmed_returns
   * - R47
     - rhigh in the PTAT resistor moves +-25 % with the resistor corner, and
       its 0.74-square piece had about 3 % sigma.
     - serious
     - The rhigh piece is drawn 6 um wide (28 um2, 0.79 squares, the same
       1.12 kohm), in the bias core and in the DAC's RT units. The resistor
       corner moves the gain at 27 C by -0.24 dB against -1.47 dB for the HBT
       corner, so the all-rppd resistor was not taken.
     - trim_code_range, startup_budget; doc/failures.rst, entry 41
   * - R48
     - At code 15 only 0.2 V was left across MREF2 and MF2 when hot; the
       outputs lost 3.7 % at ss_hot and 5.8 % at the ff, bcs, 125 C, 1.425 V
       crossing, and dac_codes swept its held outputs only to 1.15 V.
     - minor
     - The output mirrors run at a quarter of the finger density with l of
       2 um, and the fixed share passes through the same mirror. dac_codes
       sweeps its held outputs to 0.15 V under vcc and prints the loss into
       copies of the stage loads; the worst corner loses 1.32 % (ss_hot).
       The hbt wcs, passive bcs, 125 C, 1.425 V crossing, where ref3 sits
       0.15 V under vcc and the output loses 4.23 %, stands in signoff/pending.
     - dac_compliance; doc/runs/bias_dac.txt, doc/runs/dac_crossings.txt
   * - R49
     - bias_startup's core current subtracted an iref1 that held the DAC's
       share.
     - minor
     - No DAC output reaches iref1; core_ua subtracts the sink and itail.
     - bias_startup at codes 0 and 15 (doc/bias_dac.rst)
   * - R50
     - No circuit fault moves a figure of the model.
     - serious
     - Own row model_gain_6g5 on the model's gain at tt, and the fault
       ikal_stage2_q2_emitters (Q2 drawn with one emitter) that moves it to
       13.85 dB at tt.
     - faults check
   * - R51
     - The pending reason of trim_code_range named the wrong samples.
     - minor
     - Rewritten from the present trim runs.
     - signoff/pending
   * - R52
     - The README gave the model's IIP3 without saying that a3 comes from .dc
       curves.
     - minor
     - The README's row says so.
     - README
   * - R53
     - The trim bench's guard was looser than the sp bench's.
     - minor
     - The trim bench and the table generator take the sp deck's window and
       floor by code (SP_GUARD), and a test holds them equal to the deck's.
     - tests/test_trimbench_guard.py
   * - R54
     - signoff/ikal_core.toml lacked rshunt=1e12.
     - minor
     - Added.
     - signoff/ikal_core.toml

