==============================================================================
 IKAL linearity, power and trim budget
==============================================================================

1. Design
---------

The first cut reached -22 dBm IIP3 at 6.5 GHz (tt, code 8), because stage 2
set the intercept. Emitter peaking (CE2 of 1.23 pF across RE2 of 33 ohm)
removed most of its degeneration exactly in the band. The budget below
re-divides the work of stages 2 and 3. Stage 2 is degenerated for linearity
and carries the band tilt with a small peaking capacitor, stage 3 runs at a
higher current with a light emitter resistor so that its collector keeps
headroom at 125 C, and the trim DAC steps all three stage references by a
fixed ratio per code. Stage 1 and its match and noise are unchanged apart
from RL1, cut to 150 ohm for headroom.

The figures come from the drawn core as extracted, with ikal_bias and
ikal_dac from their schematics. The trimmed-gain figures and the droop are
from the trim runs of `make plots` (20 samples per corner), the stage
currents from the headroom bench of the signoff run at tt, the steps from
the trim_steps bench, and the code table from data/trim_table.csv. doc/runs/schematic_extracted.txt sets
every row's worst value on the schematic beside the extracted one.

Section 3 and the code table of section 4 are taken from the present
design (stage 3 with six emitters, RE3 of 27.6 ohm, RL3 of 43 ohm and RB3 of
700 ohm). Sections 2, 5 and 6 and the rest of section 4 give the figures of
the design before stage 3 was redrawn for the output match and were not run
again; the present power (29.95 mW at tt, code 15),
start-up current (6.07 mA at ss_cold, code 0), trim table and headroom
(0.22 V at ss_hot, code 15) are those of `make signoff`
(README, results table).

2. Linearity
------------

In voltage terms the input intercept of the chain is

    1 / A^2 = sum over k of g_k^2 / A_k^2

where A_k is the input intercept amplitude of stage k and g_k the voltage
gain in front of it. A degenerated common-emitter stage driven by a voltage
has A_k of about sqrt(8) VT (1 + T)^(3/2), with the loop gain T = gm |ZE| at
the signal frequency. A stage driving a fixed load is limited instead by its
output current swing i against its bias current I, and its IM3 falls as
(i / I)^2 / (1 + T).

The stage values below hold at tt and code 8.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Stage
     - Current
     - Emitter
     - T at 6.5 GHz
     - Role in the intercept
   * - 1
     - 3.40 mA
     - grounded
     - 0
     - 15.6 dB ahead of stage 2, IM3 at c1 -74 dBc at -40 dBm per tone
   * - 2
     - 2.79 mA
     - 64 ohm with 0.43 pF
     - about 5
     - IM3 at c2 -58 dBc at -40 dBm per tone
   * - 3
     - 5.96 mA
     - 9.8 ohm with 2.65 pF
     - about 1
     - sets the output intercept (OIP3 near +3.5 dBm), IM3 at rfout -51 dBc

The IM3 column comes from a two-tone run on the schematic of the linear-DAC
design with probes at c1 and c2, outside the project's benches, at the
stage currents of that design's code 8 (3.01 and 6.41 mA). The two-tone
bench (benches/twotone.sp, tt, code 8, -45 and -40 dBm per tone) gives
-14.38 dBm IIP3 on the extracted core, against the -16 dBm of row iip3_tt.

Because the intercept is referred to the input, it follows the gain ahead of
stage 3 and the current in stages 2 and 3. A typical part now trims to code
8, a slow one to codes 8 to 15 and a fast one to codes 1 to 8, where stages
2 and 3 run at less current. doc/runs/iip3_trimmed.txt gives IIP3 at each
corner at the code its trim chooses. Only code 8 at tt is held by a row.

3. Band shape
-------------

Stage 1 falls as 1/f above its collector pole. CE2 of 0.51 pF puts a zero
near 4.9 GHz into the 64 ohm RE2, and CE3 of 1.63 pF a zero near 3.5 GHz
into the 27.6 ohm RE3. The emitter zeros peak less at low current, so on
their own they tilted the gain by 0.9 dB between codes 3 and 12
(doc/failures.rst, entry 47). CC23 of 0.49 pF with RB3 of 700 ohm is a
high-pass near 2 GHz that does not move with the code, and with it the
greatest departure from the 6.5 GHz gain after trim stays under the 0.8 dB
of row flatness_trimmed at every corner.

The table below gives the codes chosen and the greatest departure of the
gain from 3.1 to 9 GHz from its 6.5 GHz value after trim over 20 mismatch
samples per corner, from the trim bench of `make signoff`.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Codes chosen
     - Greatest departure
     - At
   * - tt
     - 5 to 8
     - 0.12 dB
     - sample 17, code 5, 3.1 GHz
   * - ss_cold
     - 8 to 13
     - 0.70 dB
     - sample 10, code 10, 3.1 GHz
   * - ss_hot
     - 8 to 13
     - 0.66 dB
     - sample 1, code 13, 3.1 GHz
   * - ff_cold
     - 2 to 4
     - 0.77 dB
     - sample 17, code 3, 3.1 GHz

At ff_cold the trim lowers the currents and the gain falls toward 9 GHz; at
the ss corners it raises them and the gain is lowest at 3.1 GHz.

4. Trim
-------

The DAC sets the stage references through an exponential law with a small
fixed share, so the stage currents rise by a fixed ratio of 1.090 per code
above the fixed part. Stage 1 is held by its bias loop at twelve times iref1
at every code. The table below gives the currents at tt from the drop across
each collector resistor in the headroom bench (`make signoff` at codes 0 and
15, `signoff sim signoff/ikal.toml headroom --corner tt --at code=8`).

.. list-table::
   :header-rows: 1
   :widths: 12 16 12 20 20 20

   * - Stage
     - Fixed part
     - Mirror
     - Code 0
     - Code 8
     - Code 15
   * - 1
     - 295 uA
     - loop, 12 x iref1
     - 3.52 mA
     - 3.52 mA
     - 3.52 mA
   * - 2
     - 70 uA
     - 1:7.8
     - 1.67 mA
     - 2.78 mA
     - 4.58 mA
   * - 3
     - 60 uA
     - 1:20
     - 3.55 mA
     - 5.95 mA
     - 9.87 mA

Each stage moves its gain by r_e' / (r_e' + |ZE|) of a dB for each dB of
current, so the degeneration that buys linearity also flattens the gain
against current at the top codes. The lowest steps are shortened by the
fixed share instead. At tt the gain at 6.5 GHz runs from 15.56 dB at code 0
through 17.88 dB at code 8 to 19.26 dB at code 15 (data/trim_table.csv, `make
trim-table`), so the trim reaches 1.38 dB up and 2.32 dB down from code 8,
in steps that shrink from 0.33 dB (code 0 to 1) to 0.16 dB (code 14 to 15).
The stage-1 current does not move with the code, which narrows the range,
and code 8 sits high to place it.

The process offset at the trim point is about -1.25 dB (ss) and +1.25 dB
(ff) from tt, and the wcs HBTs alone take 1.47 dB (doc/failures.rst,
entry 41). The untrimmed sigma over 20 mismatch samples and its parts are
given in doc/runs/mismatch_spread.txt. In `make signoff` every sample of the
four corners trims to codes 1 to 13, and the gain at 6.5 GHz after trim spans
17.06 dB (ss_hot) to 17.90 dB over the four corners and 80 samples.

5. Power
--------

The supply current at tt and 1.5 V is 9.97 mA at code 0, 13.77 mA at code 8
and 19.94 mA at code 15 (startup, tone and power benches of `make signoff`).
The power row reads 29.91 mW at code 15 from its transient, within the
30 mW budget and against the 32 mW limit. The current holds stage 1
(3.52 mA with its 295 uA reference and under 0.1 mA for its loop), stages 2
and 3 with their references, the bias core and the DAC. Stage 3 takes the
largest share because its output current swing sets the output intercept.
The code-0 current at ss_cold is 6.39 mA, 1.39 mA above the locked start-up
row.

6. Headroom
-----------

The least headroom is at ss_hot (1.425 V, 125 C) at code 15, where the PTAT
current is 1.33 times its 27 C value. There the collector-base junction of
Q2 is forward-biased by 0.119 V (RL2 is now 72 ohm), of Q1 by 0.059 V and of
Q3 by 0.058 V, against the 0.3 V bound of the headroom row (`make signoff`). RL1 of 150 ohm keeps Q1 out of
saturation under mismatch at 125 C. RE3 is kept at 9.8 ohm so that the base
of Q3 stays below its collector, since a 19.6 ohm RE3 gave Q3 +0.23 V there
and cost 0.55 dB of stage-3 gain at code 15.
