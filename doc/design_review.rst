==============================================================================
 IKAL design review
==============================================================================

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan, and again later from the plan and the
specification alone. Each finding below names its failing case, its
severity, the fix taken in the design or the reason for none, and the bench,
test or recorded run that covers it. Findings R13 to R15 come from the second
reading.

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
     - The trim is budgeted from the slope S (dB per neper of stage-2/3
       current) against the measured spread. Stages 2 and 3 run at 1.6 and
       3.65 mA with RE only about twice 1/gm, so S is about 6.5 dB/Np at
       6.5 GHz, and the DAC spans about 0.49 to 1.42 times the code-8
       current, which covers every sample of the signoff run (codes 2 to 14)
       at 18.8 mW at code 15.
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
       (doc/failures.rst, entry 3).
     - sp and noise guards; startup and startup_settled at every corner
   * - R8
     - Fast HBTs with wcs passives raise gain and lower K against ff_cold.
     - serious
     - The crossings are run outside CI. At the ss, 125 C, 1.575 V crossing
       the .sp operating point does not converge, although the power-up
       transients settle there; that case is listed in signoff/pending.
     - doc/runs/crossings.txt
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
     - Not built yet; the model must carry each stage's port admittances.
     - signoff/pending (model rows)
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
     - Mirrors run at 1:10 (stage 1), 1:4 and 1:5.4. The reference outputs
       (335, 212 and 350 uA), the DAC (0.98 mA) and the core draw 1.96 mA at
       tt. The vb1 bypass is four 5 pF devices of 57.7 um.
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
     - Steps are budgeted for a current-linear DAC: about half of the
       code-8 current is fixed, so the typical range is -4.9 to +1.9 dB with
       steps from 0.22 dB (code 14 to 15) to 0.94 dB (code 0 to 1). The trimmed gain
       lands within 16.97 to 18.08 dB over all samples. The guard floor is
       10 dB from code 8 up and 0.5 dB lower for each code below.
     - trim sweep; sp guard at codes 0 and 15
