==============================================================================
 IKAL linearity, power and trim budget
==============================================================================

1. Design
---------

The first cut reached -22 dBm IIP3 at 6.5 GHz (tt, code 8), because stage 2
set the intercept: emitter peaking (CE2 of 1.23 pF across RE2 of 33 ohm)
removed most of its degeneration exactly in the band. The budget below
re-divides the work of stages 2 and 3. Stage 2 is degenerated for linearity
and carries the band tilt with a small peaking capacitor, stage 3 runs at a
higher current with a light emitter resistor so that its collector keeps
headroom at 125 C, and the trim DAC is weighted toward stage 2, where a dB of
trim costs the least current. Stage 1, its match and its noise are unchanged.

Unless a row says otherwise, the figures come from the schematic with its
estimated wire loads (20 fF on ports, 5 fF inside) at the re-budgeting
commit, from `signoff sim signoff/ikal.toml trim --samples 20`, `sp`, `noise`,
`tone`, `startup` and `power` at the four corners. The drawn core changes them
by its extracted capacitance, which doc/runs/schematic_extracted.txt records.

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
     - 3.37 mA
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
(benches/twotone.sp, tt, code 8, -45 and -40 dBm per tone) gave -14.1 dBm
IIP3 on the extracted core of the first drawing, against the -16 dBm goal. Because the intercept is referred to
the input, it follows the gain in front of stage 3. A part trimmed down runs
its stages at less current, so the IIP3 at the chosen code is recorded for
every corner in doc/runs.

3. Band shape
-------------

Stage 1 falls as 1/f above its collector pole. CE2 of 0.43 pF puts a zero
near 6 GHz into the 64 ohm RE2, and CE3 of 2.65 pF a zero near 6 GHz into
RE3. The droop from 6.5 to 9 GHz after trim was 1.0 dB at tt and 1.2 dB at
ss_hot on the schematic. A larger CE2 removes more droop but costs about
0.7 dB of IIP3 for each 0.4 dB of tilt, so CE2 is the one setting that trades
the band edge against the intercept.

4. Trim
-------

The DAC adds binary-weighted current to both mirror references. The
reference currents at tt are shown below.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 14 14 14 14

   * - Stage
     - Fixed part
     - LSB
     - Mirror
     - Code 0
     - Code 8
     - Code 15
   * - 2
     - 105 uA
     - 37.5 uA
     - 1:7.8
     - 0.80 mA
     - 3.01 mA
     - 4.89 mA
   * - 3
     - 132.5 uA
     - 25 uA
     - 1:20
     - 2.53 mA
     - 6.41 mA
     - 9.74 mA

Each stage moves its gain by r_e' / (r_e' + |ZE|) of a dB for each dB of
current, so the degeneration that buys linearity also limits how far a code
above 8 can raise the gain. On the schematic the gain at 6.5 GHz ran from
12.55 dB at code 0 through 18.83 dB at code 8 to 20.17 dB at code 15, so the
trim reaches 1.35 dB up and 6.3 dB down. The 27 C process spread is -1.45 dB
(ss) to +1.45 dB (ff) from tt, and 20 mismatch samples add a sigma of about
0.45 dB, nearly all from the undegenerated 1:10 stage-1 mirror. A slow
sample 0.9 dB low therefore needs 1.3 dB of upward trim, which is why code 8
sits about 1 dB above the 17.5 dB target at tt, and why a mid code of 8
still lands the 17.5 dB target inside the tone row's 19 dB ceiling.

The step at code 8 is about 0.2 dB, and at the lowest codes, which only fast
parts use, up to 1.8 dB.

5. Power
--------

The supply current at tt and 1.5 V is 8.29 mA at code 0, 14.37 mA at code 8
and 19.58 mA at code 15, which is 29.4 mW at code 15 against the 32 mW limit.
It holds stage 1 (3.37 mA with its 0.34 mA reference), stages 2 and 3 with
their references, the bias core and the DAC (0.94 mA, drawn at every code).
Stage 3 takes the largest share because its output current swing sets the
output intercept.

6. Headroom
-----------

The least headroom is at ss_hot (1.425 V, 125 C) at code 15, where the PTAT
current is 1.33 times its 27 C value. There the collector-base junctions are
forward-biased by 0.13 V (Q1), 0.17 V (Q2) and 0.06 V (Q3), against the 0.3 V
bound of the headroom row. RE3 is kept at 9.8 ohm so that the base of Q3
stays below its collector, since a 19.6 ohm RE3 gave Q3 +0.23 V there and
cost 0.55 dB of stage-3 gain at code 15.
