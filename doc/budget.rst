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
headroom at 125 C, and the trim DAC is weighted toward stage 2, where a dB of
trim costs the least current. Stage 1 and its match and noise are unchanged
apart from RL1, cut to 150 ohm for headroom.

The figures come from the drawn core as extracted, with ikal_bias and
ikal_dac from their schematics. The trimmed-gain figures are from `make
signoff` on the commit that set the fallback's steps to 0.7 us
(doc/failures.rst, entry 20), the currents from an operating point of the sp deck at tt, and the
code table from data/trim_table.csv. doc/runs/schematic_extracted.txt sets
every row's worst value on the schematic beside the extracted one.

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
     - 3.01 mA
     - 64 ohm with 0.43 pF
     - about 5
     - IM3 at c2 -58 dBc at -40 dBm per tone
   * - 3
     - 6.41 mA
     - 9.8 ohm with 2.65 pF
     - about 1
     - sets the output intercept (OIP3 near +3.5 dBm), IM3 at rfout -51 dBc

The IM3 column comes from a two-tone run on the schematic with probes at c1
and c2, outside the project's benches. The two-tone bench
(benches/twotone.sp, tt, code 8, -45 and -40 dBm per tone) gives -14.47 dBm
IIP3 on the extracted core, against the -16 dBm of row iip3_tt.

Because the intercept is referred to the input, it follows the gain ahead of
stage 3 and the current in stages 2 and 3. The trim seldom chooses code 8. A
typical part trims to code 5 and a fast one to code 3 or 4, where both
stages run at less current, so the IIP3 in use is lower than at code 8.
doc/runs/iip3_trimmed.txt gives it at each corner at the code its trim
chooses. Only code 8 at tt is held by a row.

3. Band shape
-------------

Stage 1 falls as 1/f above its collector pole. CE2 of 0.43 pF puts a zero
near 6 GHz into the 64 ohm RE2, and CE3 of 2.65 pF a zero near 6 GHz into
RE3. A larger CE2 removes more droop but costs about 0.7 dB of IIP3 for each
0.4 dB of tilt, so CE2 is the one setting that trades the band edge against
the intercept.

The droop grows as the code falls, because stages 2 and 3 then carry less
of the tilt. The table below gives the largest droop after trim (gain at
6.5 GHz less the least gain from 3.1 to 9 GHz) over 20 mismatch samples per
corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Codes chosen
     - Largest droop
     - At
   * - tt
     - 4 to 7
     - 0.97 dB
     - sample 14, code 4
   * - ss_cold
     - 5 to 12
     - 1.09 dB
     - sample 3, code 5
   * - ss_hot
     - 5 to 12
     - 1.16 dB
     - sample 3, code 5
   * - ff_cold
     - 3 to 4
     - 0.92 dB
     - sample 17, code 3

The least gain over the band after trim is 15.36 dB (ss_hot, sample 3),
0.36 dB above the row.

4. Trim
-------

The DAC adds binary-weighted current to both mirror references. The table
below gives the reference and stage currents at tt.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 12 16 16 16

   * - Stage
     - Fixed part
     - LSB
     - Mirror
     - Code 0
     - Code 8
     - Code 15
   * - 2
     - 44 uA
     - 44 uA
     - 1:7.8
     - 0.35 mA
     - 3.01 mA
     - 5.26 mA
   * - 3
     - 129 uA
     - 24 uA
     - 1:20
     - 2.53 mA
     - 6.41 mA
     - 9.74 mA

Each stage moves its gain by r_e' / (r_e' + |ZE|) of a dB for each dB of
current, so the degeneration that buys linearity also limits how far a code
above 8 can raise the gain. At tt the gain at 6.5 GHz runs from 8.73 dB at
code 0 through 18.95 dB at code 8 to 20.36 dB at code 15, so the trim
reaches 1.41 dB up and 10.2 dB down from code 8. The steps shrink as the
code rises. They are 4.08 dB from code 0 to 1, 0.89 dB from 3 to 4, 0.36 dB
from 7 to 8 and 0.13 dB from 14 to 15. The codes that fast parts use (3 and
4) therefore land within about 0.45 dB of the target, and those of slow
parts (5 to 12) within about 0.3 dB.

The untrimmed gain at 6.5 GHz has a sigma of 0.52 dB at tt over 20 mismatch
samples (trim point, 27 C and 1.5 V), nearly all from the undegenerated 1:10
stage-1 mirror. The process spread at the trim point is -1.26 dB (ss) to
+1.25 dB (ff) from tt. A typical part trims to code 5, so code 8 keeps
about 1.4 dB of upward trim for slow parts. After trim the gain at 6.5 GHz
spans 16.52 dB (ss_hot) to 18.50 dB (ff_cold) over the four corners and 80
samples.

5. Power
--------

The supply current at tt and 1.5 V is 7.92 mA at code 0, 14.46 mA at code 8
and 20.04 mA at code 15. The power row reads 30.06 mW at code 15 from its
transient, against the 32 mW limit. The current holds stage 1 (3.40 mA with
its 0.33 mA reference), stages 2 and 3 with their references, the bias core
and the DAC. Stage 3 takes the largest share because its output current
swing sets the output intercept.

6. Headroom
-----------

The least headroom is at ss_hot (1.425 V, 125 C) at code 15, where the PTAT
current is 1.33 times its 27 C value. There the collector-base junction of
Q2 is forward-biased by 0.24 V, of Q3 by 0.06 V and of Q1 by 0.001 V,
against the 0.3 V bound of the headroom row. RL1 of 150 ohm keeps Q1 out of
saturation under mismatch at 125 C. RE3 is kept at 9.8 ohm so that the base
of Q3 stays below its collector, since a 19.6 ohm RE3 gave Q3 +0.23 V there
and cost 0.55 dB of stage-3 gain at code 15.
