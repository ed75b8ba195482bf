==============================================================================
 IKAL 3.1 to 9 GHz low-noise amplifier, IHP SG13G2
==============================================================================

1. Description
--------------

IKAL is a three-stage SiGe low-noise amplifier hard macro for the UWB anchor
receiver of an automotive digital-key chip. It covers UWB channels 5 and 9
(3.1 to 9 GHz) with 17.5 dB of trimmed gain into the 50 ohm input of the
mixer, from a 1.425 to 1.575 V supply and from -40 to 125 C. A 4-bit code on
static pins trims the bias of stages 2 and 3 once, at 27 C and 1.5 V, from a
single gain reading at 6.5 GHz, and the code is then held over supply and
temperature. Each code step multiplies the trimmed currents by a fixed ratio,
so the gain steps by 0.16 to 0.33 dB at tt (trim_steps bench, section 6).
A bias loop holds the stage-1 current at every code, so the input match and
the noise do not move with the trim.

The input match is an LC ladder with capacitive shunt-shunt feedback. CB and
the coil L1 form its high-pass half and set the lower band edge. The pad, C1,
the coil L2 and the Miller capacitance of CF at the base of Q1 form its
low-pass half and set the upper edge. The real part of the input admittance,
about gm CF / Ct, comes from CF working into the stage-1 collector load, so
the input needs no resistor. Above its collector pole stage 1 falls as 1/f,
so stages 2 and 3 carry emitter peaking that tilts the band the other way.
Stage 2 is degenerated for linearity and stage 3 runs at the highest current,
because its output current swing sets the output intercept.

The signal path and the bias are shown below.

::

   rfin --CB--+--[L2]--+-- Q1 (CF c-b, RL1, CL1) --CC12-- Q2 (RE2 || CE2, RL2) --CC23-- Q3 (RE3 || CE3, RL3 = 50) --CO-- rfout
   (pad)      C1       [L1]       |                    | RB2                         | RB3
              |         |         c1 (30 kohm tap)     ref2                          ref3
             gnd       vb1 <-RS-- loop amplifier       QR2 1:7.8                     QR3 1:20
                  15 pF + 5 pF    | replica 12 x RL1 from vcc
                                  +<-- iref1 (sink), itail -- ikal_bias (PTAT core 8:64, start-up, pbias)
   trim[3:0] --> ikal_dac (exponential, 16:16 pair) --> iref2 into ref2, iref3 into ref3

Each figure below says whether it comes from the drawn core as extracted
(capacitance only, with ikal_bias and ikal_dac from their schematics) or from
the schematic, and names the run that made it. The figures of the Verilog-A
stage model are marked as such (section 7).

2. Ports
--------

The hard macro has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - rfin
     - input
     - RF input at the pad, 50 ohm source, DC-blocked on chip by CB
   * - rfout
     - output
     - RF output to the mixer, AC-coupled by CO
   * - vcc
     - supply
     - 1.425 to 1.575 V
   * - gnd
     - ground
     - common ground and substrate
   * - trim0 to trim3
     - input
     - static trim code from 1.2 V logic (high 1.08 to 1.32 V); gain rises with the code

3. Operating conditions
-----------------------

The macro is specified over the following conditions.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Typical
     - Greatest
   * - Supply vcc
     - 1.425 V
     - 1.5 V
     - 1.575 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - Trim pin high level
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Source impedance
     -
     - 50 ohm
     -
   * - Load (mixer input)
     -
     - 50 ohm with 100 fF
     -
   * - Supply current, code 0 to 15 (tt)
     - 9.58 mA
     - 13.54 mA (code 8)
     - 19.97 mA

The supply currents come from the operating points of the trim sweep at tt,
27 C and 1.5 V (`python3 tools/runs.py trim_sweep`, doc/runs/trim_sweep.txt,
extracted core).

In the power-up run the bias core started at every locked corner from
supply ramps of 10 us, 1 ms and 10 ms and after a 20 us dip to 0 V, as the
table below gives (`python3 tools/runs.py powerup`, doc/runs/powerup.txt,
extracted core, code 0). That run was recorded on the design before the
stage-1 bias loop and was not run again (section 9.4). Its final currents
lie 2.1 to 5.3 % under the present code-0 currents of the startup row
(section 4, doc/runs/schematic_extracted.txt), 9.58 mA at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 26 20

   * - Corner
     - Final current
     - Settled after a 10 us ramp
     - Half current and settled, 1 ms and 10 ms ramps
     - Settled after the dip
   * - tt
     - 9.28 mA
     - 2.52 us
     - 0.89 V and 1.22 V
     - 1.33 us
   * - ss_cold
     - 5.94 mA
     - 5.63 us
     - 0.92 V and 1.13 V
     - 3.03 us
   * - ss_hot
     - 10.82 mA
     - 3.72 us
     - 0.90 V and 1.19 V
     - 3.01 us
   * - ff_cold
     - 8.31 mA
     - 1.45 us
     - 0.90 V and 1.34 V
     - before the ramp ends

Settling times run from the end of the last ramp. With the slow ramps the
core came up between 0.89 and 0.92 V of supply and settled before the
supply reached 1.425 V.

4. Characteristics
------------------

The figures below span the four corners of section 9.1 and, for the trimmed
rows, 20 mismatch samples at each corner. The extracted-core column comes from
`signoff sim` of every row bench on the drawn core as extracted, the schematic
column from the same call with `--schematic`, both recorded in
doc/runs/schematic_extracted.txt. `signoff run signoff/ikal.toml` judges the
same extracted core.

.. list-table::
   :header-rows: 1
   :widths: 36 16 18 14 16

   * - Parameter
     - Limit
     - Extracted core
     - Worst at
     - Schematic, worst
   * - 6.5 GHz tone gain from power-up, mid code (8), typical
     - at least 16, at most 19 dB
     - 17.837 dB
     - tt code=8
     - 19.403 dB
   * - 6.5 GHz tone gain from power-up, mid code (8), untrimmed
     - at least 13, at most 22 dB
     - 16.557 to 18.673 dB
     - ff_cold code=8
     - 20.311 dB
   * - gain at 6.5 GHz after trim
     - at least 16, at most 19 dB
     - 17.374 to 17.571 dB
     - tt
     - 18.358 dB
   * - gain at 6.5 GHz after trim, mismatch samples
     - at least 16, at most 19 dB
     - 17.108 to 17.829 dB
     - ss_cold sample 16
     - 18.839 dB
   * - least gain from 3.1 to 9 GHz after trim
     - at least 15 dB
     - 16.795 to 17.524 dB
     - ss_cold
     - 16.61 dB
   * - least gain from 3.1 to 9 GHz after trim, mismatch samples
     - at least 15 dB
     - 16.571 to 17.829 dB
     - ss_cold sample 14
     - 16.477 dB
   * - greatest S11 from 3.1 to 9 GHz, mid code
     - at most -7 dB
     - -16.645 to -12.277 dB
     - ss_cold code=8
     - -16.448 dB
   * - greatest noise figure from 3.1 to 9 GHz, from .noise, mid code
     - at most 6 dB
     - 2.447 to 4.4856 dB
     - ss_hot code=8
     - 4.4183 dB
   * - greatest noise figure from 3.1 to 9 GHz at typical, from .noise
     - at most 4.5 dB
     - 3.3156 dB
     - tt code=8
     - 3.2729 dB
   * - least Rollett K from 0.1 to 40 GHz, lowest and highest codes
     - at least 1
     - 103.31 to 304.09
     - ff_cold code=15
     - 56.186
   * - least B1 from 0.1 to 40 GHz, lowest and highest codes
     - at least 0
     - 0.138 to 0.233
     - ff_cold code=0
     - 0.137
   * - supply current 10 us after a 50 us supply ramp, lowest code
     - at least 5 mA
     - 6.0658 to 11.415 mA
     - ss_cold code=0
     - 6.0644 mA
   * - supply current 10 us after the ramp against its value 300 us after it, magnitude of the difference
     - at most 2 %
     - 6.0579e-09 to 0.0007206 %
     - ss_hot code=0
     - 0.00070996 %
   * - supply power at the highest code (15), from a transient
     - at most 32 mW
     - 29.95 mW
     - tt code=15
     - 29.94 mW
   * - model against transistors, magnitude of the gain difference at 6.5 GHz
     - at most 0.5 dB
     - 0.0257 to 0.0304 dB
     - ff_cold
     - not run
   * - IIP3 at 6.5 GHz on the model
     - at least -16 dBm
     - -12.201 to -7.318 dBm
     - ff_cold
     - not run
   * - phase margin of the bias core's loop with its real loads
     - at least 45 deg
     - 98.148 to 101.68 deg
     - ff_cold
     - 98.148 deg
   * - stage-1 collector current at code 15 against code 0 in one run, magnitude of the difference
     - at most 1 %
     - 0 %
     - tt
     - not measured
   * - drop across RL1 against the replica drop, mid code, magnitude of the difference
     - at most 1 %
     - 0.030664 to 0.25231 %
     - ss_cold
     - not measured
   * - stage-1 collector current, mismatch samples, mid code, from the drop across RL1 of 150 ohm
     - at least 3.256, at most 3.784 mA
     - 3.3912 to 3.7186 mA
     - tt sample 14
     - not measured
   * - phase margin of the stage-1 bias loop at the amplifier's output, with coils, pad, CB and Q1
     - at least 45 deg
     - 54.451 to 85.581 deg
     - ff_cold
     - not measured
   * - stage-1 collector current 10 us after a 50 us ramp against 300 us after it, lowest code
     - at most 2 %
     - 3.075e-08 to 0.0018729 %
     - ss_hot code=0
     - 0.0018449 %
   * - peak-to-peak supply current over the last 50 us of a 400 us power-up, lowest code
     - at most 1 %
     - 2.7091e-08 to 7.908e-08 %
     - ff_cold code=0
     - 9.601e-08 %
   * - IIP3 from two tones at 6.5 and 6.6 GHz, -45 dBm each, mid code, on the transistors
     - at least -16 dBm
     - -15.252 dBm
     - tt code=8
     - -16.364 dBm
   * - greatest collector-base forward bias of Q1, Q2 and Q3 after power-up, lowest and highest codes
     - at most 0.3 V
     - -0.28282 to 0.21599 V
     - ss_hot code=15
     - not measured
   * - 6.5 GHz gain at the mid code (8), typical, 27 C, 1.5 V
     - at least 17, at most 18 dB
     - 17.883 dB
     - tt
     - 19.458 dB
   * - greatest gain step between adjacent codes at 6.5 GHz, typical, 27 C
     - at most 0.5 dB
     - 0.32992 dB
     - tt
     - 0.3268 dB
   * - least gain step between adjacent codes at 6.5 GHz, typical, 27 C
     - at least 0 dB
     - 0.1579 dB
     - tt
     - 0.15832 dB
   * - trim code chosen at 27 C and 1.5 V, mismatch samples, so a step is left at each end
     - at least 1, at most 14
     - 2 to 13
     - ss_cold sample 1
     - 0
   * - greatest S22 from 3.1 to 9 GHz, lowest and highest codes, into the 100 fF mixer load
     - at most -8 dB
     - -9.9912 to -8.2344 dB
     - ss_hot code=15
     - -10.024 dB
   * - greatest departure of the gain from 3.1 to 9 GHz from its 6.5 GHz value, at the code chosen at 27 C
     - at most 0.8 dB
     - 0.0662 to 0.7021 dB
     - ff_cold
     - 0.7273 dB
   * - DAC output current lost at code 15 into the stage loads against an output held 0.75 V under vcc, worse of ref2 and ref3
     - at most 2 %
     - 0.31158 to 1.319 %
     - ss_hot
     - 1.319 %
   * - supply power at the highest code (15), typical
     - at most 30 mW
     - 29.95 mW
     - tt code=15
     - 29.94 mW
   * - supply current 10 us after a 50 us supply ramp, lowest code, ss at -40 C
     - at least 6 mA
     - 6.0658 mA
     - ss_cold code=0
     - 6.0644 mA
   * - greatest S11 from 3.1 to 9 GHz, mid code, ss at 125 C and 1.575 V
     - at most -7 dB
     - -14.569 dB
     - ss_hot code=8 vdd=1.575 vdig=1.32
     - -21.093 dB
   * - least Rollett K from 0.1 to 40 GHz, lowest and highest codes, ss at 125 C and 1.575 V
     - at least 1
     - 124.42 to 306.97
     - ss_hot code=15 vdd=1.575 vdig=1.32
     - 79.636
   * - least B1 from 0.1 to 40 GHz, lowest and highest codes, ss at 125 C and 1.575 V
     - at least 0
     - 0.2328 to 0.2332
     - ss_hot code=0 vdd=1.575 vdig=1.32
     - 0.2318
   * - 6.5 GHz gain of the stage model in the extracted ladder, mid code (8), typical
     - at least 16, at most 19 dB
     - 17.855 dB
     - tt
     - not run

(a) The headroom and stage-1 loop benches probe the flat node names of the
extracted core, which the hierarchical schematic does not have. The
schematic column is the stage netlists without wire loads, with the trim
table of the extracted core, so its gain lies about 1.6 dB above the
extracted core's at code 8, and its samples trim to codes 0 to 6 and reach
18.84 dB. The model rows come from the model bench of `make signoff`.

(b) The model bench fits the stage models to the extracted core and refuses
a schematic core. Its figures come from the model bench at each corner
(section 7).

The S-parameters and the noise figure at code 8 (before trim) are plotted
below at the four corners on the extracted core. They were drawn by `make
plots` from `signoff sim signoff/ikal.toml sp --corner
tt,ss_cold,ss_hot,ff_cold --at code=8` and the same call of the noise bench.

.. image:: plots/sparameters_corners.png

.. image:: plots/noise_corners.png

The table below gives IIP3 at 6.5 GHz at each corner at the code its trim
chooses, from the two-tone bench on the extracted core at -45 and -40 dBm per
tone, once with breakpoints every 5 ps and once every 2.5 ps
(doc/runs/iip3_trimmed.txt). Only code 8 at tt is held by a row (iip3_tt).

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 18 18 18

   * - Corner
     - Trimmed code
     - Gain at -45 dBm
     - IM3 at -45 dBm
     - IIP3, 5 ps
     - IIP3, 2.5 ps
   * - tt
     - 6
     - 17.33 dB
     - -57.3 dBc
     - -16.4 dBm
     - -16.4 dBm
   * - ss_cold
     - 11
     - 17.39 dB
     - -56.9 dBc
     - -16.6 dBm
     - -16.6 dBm
   * - ss_hot
     - 11
     - 17.54 dB
     - -65.8 dBc
     - -12.1 dBm (a)
     - -12.4 dBm
   * - ff_cold
     - 3
     - 17.45 dB
     - -50.4 dBc
     - -19.8 dBm
     - -19.8 dBm

(a) At ss_hot IM3 lies near -66 dBc, where the 5 ps run's IM3 rose 3.14 dB
per dB between the two levels against 3.03 with 2.5 ps breakpoints; the
2.5 ps figure is the one to use there.

The trimmed codes at tt, ss_cold and ff_cold lie below -16 dBm, about 1 dB
lower than before the output match was improved: RL3 of 43 ohm and six Q3
emitters hold S22 at ss_hot, code 15, under -8 dB, and cost output
intercept at the low currents that those codes set (doc/failures.rst,
entry 48). iip3_tt holds code 8 at tt (-15.25 dBm).

The output powers of the fundamental and of IM3 at tt and code 8 are
plotted below for the extracted core (twotone bench) and for the Verilog-A
model (model bench), with the 1:1 and 3:1 lines drawn from the lower level
to the intercepts (`make plots`).

.. image:: plots/twotone.png

The output match and the flatness of the gain after trim are given below
at each corner, from `make signoff` (rows s22_band and flatness_trimmed).
S22 is the greatest from 3.1 to 9 GHz into the 100 fF mixer load, always at
9 GHz. The flatness is the greatest departure of the gain from 3.1 to 9 GHz
from its 6.5 GHz value at the code that the trim chooses at 27 C, and the
last column gives the greatest over the 20 mismatch samples of each corner
from the same run's trim bench.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 16 16 16

   * - Corner
     - S22, code 0
     - S22, code 15
     - Trimmed code
     - Flatness
     - Flatness, 20 samples
   * - tt
     - -9.80 dB
     - -9.22 dB
     - 6
     - 0.07 dB
     - 0.12 dB
   * - ss_cold
     - -9.53 dB
     - -8.93 dB
     - 11
     - 0.64 dB
     - 0.70 dB
   * - ss_hot
     - -9.40 dB
     - -8.23 dB
     - 11
     - 0.60 dB
     - 0.66 dB
   * - ff_cold
     - -9.99 dB
     - -9.62 dB
     - 3
     - 0.70 dB
     - 0.77 dB

The trim lowers the stage currents at ff_cold, where the emitter zeros of
stages 2 and 3 then peak less, so the gain there falls by up to 0.7 dB from
3.1 to 6.5 GHz. At the ss corners the trim raises the currents and the gain
rises by about 0.6 dB over the same span.

The supply returns are drawn for the RF path: every emitter bypass and
decoupling capacitor returns to its own device's tap, and the gnd and vcc
ports have pins on every stage's tracks (section 8). Magic extracts no
inductance, so tools/returns.py writes the extracted core with the
inductance of each drawn return as an inductor (build/returns/ikal_core.spice),
and signoff/ikal_returns.toml judges every row of the specification on it at
every corner, with a trim table taken from that netlist; it adds the rows
gain_6g5_returns, nf_band_returns_hot, s22_band_returns and
flatness_trimmed_returns. The table below compares the extracted core
without and with the returns (doc/runs/returns.txt, `make returns`).

.. list-table::
   :header-rows: 1
   :widths: 14 10 19 19 19 19

   * - Corner
     - Code
     - Gain 6.5 GHz without
     - Gain 6.5 GHz with
     - Greatest NF without
     - Greatest NF with
   * - tt
     - 0
     - 15.56 dB
     - 15.43 dB
     - 3.38 dB
     - 3.39 dB
   * - tt
     - 15
     - 19.26 dB
     - 19.14 dB
     - 3.29 dB
     - 3.29 dB
   * - ss_cold
     - 0
     - 13.88 dB
     - 13.81 dB
     - 3.28 dB
     - 3.33 dB
   * - ss_cold
     - 15
     - 18.29 dB
     - 18.23 dB
     - 3.15 dB
     - 3.15 dB
   * - ss_hot
     - 0
     - 14.34 dB
     - 14.26 dB
     - 4.57 dB
     - 4.62 dB
   * - ss_hot
     - 15
     - 18.11 dB
     - 18.05 dB
     - 4.46 dB
     - 4.47 dB
   * - ff_cold
     - 0
     - 16.68 dB
     - 16.48 dB
     - 2.49 dB
     - 2.49 dB
   * - ff_cold
     - 15
     - 19.97 dB
     - 19.78 dB
     - 2.43 dB
     - 2.43 dB

5. Circuit
----------

The currents in this section are collector currents at tt from an operating
point of the sp deck on the extracted core.

5.1 Stage 1
~~~~~~~~~~~

Q1 is one npn13G2 with Nx = 10 at 3.52 mA. Its emitter is grounded, because
any emitter resistor would add its noise at the input. CF (40 fF) sets the
input conductance with CL1 (250 fF) and the collector capacitance of Q1 and
stage 2. RL1 is 150 ohm, so that Q1 stays out of saturation at 125 C and
1.425 V. Stage 1 gives about 16 dB at 6.5 GHz from the source's available
voltage to its collector.

The stage-1 current is set by a bias loop and does not follow the trim code.
The bias core sinks iref1 (about 295 uA at tt, PTAT) through a replica of
twelve RL1 units in series from the same vcc, and an error amplifier holds
c1 on the bottom of the replica, so Ic1 = 12 iref1 is a resistor ratio times
the PTAT reference. The amplifier senses c1 through a 30 kohm tap, so the
collector sees no load in the band. Its input pair is sg13_hv_nmos in weak
inversion (0.5 uA each, 160 um2 per device for offset) on a tail mirrored
from the core's itail, because c1 sits only 0.36 to 0.8 V under vcc, where an
hv PMOS pair is off. Its output node carries 20 pF to vcc, the loop's
dominant pole, and a degenerated NMOS stage with a 7.5 kohm pull-up and a
15 kohm divider drives vb1 through 3 kohm. The loop draws under 0.1 mA. vb1
is the cold end of L1, so it is bypassed by 15 pF, one 5 pF capacitor beside
Q1 on its own ground tap, and by 5 pF behind a 5 ohm damping resistor.

The table below gives the loop at the four corners on the extracted core
(`signoff sim signoff/ikal.toml stage1_loop --corner tt,ss_cold,ss_hot,ff_cold`,
recorded in doc/runs/stage1_loop.txt with the four crossings). The input
margin is the tail node of the pair less the 0.1 V that its weak-inversion
tail device needs.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Corner
     - Ic1 (mA)
     - Loop gain (dB)
     - Crossover (MHz)
     - Phase margin (deg)
     - Input margin (V)
     - Regulation error (%)
   * - tt
     - 3.52
     - 65.9
     - 0.34
     - 72.4
     - 0.24
     - 0.13
   * - ss_cold
     - 2.46
     - 66.2
     - 0.26
     - 73.4
     - 0.23
     - 0.25
   * - ss_hot
     - 4.78
     - 58.5
     - 0.12
     - 85.8
     - 0.08
     - 0.03
   * - ff_cold
     - 2.79
     - 70.0
     - 0.63
     - 54.5
     - 0.38
     - 0.19
   * - bcs HBT, wcs passives, -40 C, 1.575 V
     - 2.47
     - 70.2
     - 0.40
     - 58.5
     - 0.38
     - 0.24
   * - ff, bcs, 125 C, 1.425 V
     - 5.22
     - (a)
     - (a)
     - (a)
     - 0.09
     - 0.05

(a) The open-loop AC run of that crossing stopped on a time step at every
power-up profile; its operating points ran.

Ic1 moves by 0 % between codes 0 and 15 at every corner (stage1_ic1_codes).
Over 20 mismatch samples at tt it runs from 3.42 to 3.67 mA with 1.8 %
sigma (doc/runs/mismatch_spread.txt), against a budget of 3 %.

5.2 Stages 2 and 3
~~~~~~~~~~~~~~~~~~

Q2 (Nx = 8) has RE2 of 64 ohm bypassed by CE2 (0.51 pF) and a 76 ohm
load. Q3 is two Nx = 3 devices on RE3 of 27.6 ohm bypassed by CE3
(1.63 pF), with a 43 ohm rppd load that, with the output conductance of Q3,
makes the 50 ohm output match. Six emitters at about 0.9 mA each at code 8
keep the capacitance at c3 low for S22, and CO of 5.4 pF adds 9.5 ohm at
3.1 GHz. CC23 (0.49 pF) and the 700 ohm RB3 form a high-pass near 2 GHz,
which levels the gain over the band at every trim code, where the emitter
zeros alone peak less at low current. Stage 2 is biased from a Nx = 1 diode
with a 501 ohm emitter resistor in ratio with RE2. Stage 3 is biased from a
Nx = 1 diode with a 600 ohm emitter resistor, about 1:17 at code 8, and the
12.3 kohm RBR3 in its base matches the drop of the base current of Q3 across
RB3. The ref2 and ref3 nodes take the DAC outputs, and stay at or below
1.19 V at ss_hot, code 15. The linearity, power and trim budget is given in
doc/budget.rst.

5.3 Bias core and trim DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias core is a delta-VBE pair of 8 against 64 unit HBTs whose loop
closes through an NMOS gain device, so no PMOS diode stacks on a VBE. Its
resistor is rppd in series with a 1.12 kohm rhigh piece drawn 6 um wide, so
the current rises slightly faster than PTAT and cancels the gain loss of the
HBTs at 125 C, and the rhigh piece has about 1 % sigma. The start-up circuit
acts at DC, and 10 pF on pbias with 0.6 pF on the kick node keep its kick
slow during a cold supply ramp. The core sinks iref1 through a 1:1 hv NMOS
mirror of 480 um2 per device and sources itail (2.5 uA) for the stage-1 loop.
No DAC output reaches iref1.

The DAC steers binary groups of the unit PMOS (1, 2, 4 and 8 fingers of
2.5 uA at tt) into the emitter node of sixteen diode-connected HBTs, which
sits on four units of the PTAT resistor in parallel. Sixteen matched HBTs
with their bases on that diode carry I0 exp(V/VT), so each LSB multiplies
their current by exp(ln(8)/24) = 1.090 at every temperature and process
corner, because the LSB current times the resistor is a resistor ratio times
VT ln 8. PMOS mirrors copy that current into ref2 and ref3 beside a fixed
share of about 18 % from pbias, which shortens the lowest steps, and the
stage-2 and stage-3 currents span about 2.8 to 1 over the codes. The bias
and DAC notes (doc/bias_dac.rst) give the sizes and block benches.

6. Trim
-------

The trim procedure (python/ikal/trim.py) takes the gain measured at 6.5 GHz,
27 C, 1.5 V and code 8, adds to it the difference of the typical table
between each code and code 8, and returns the code whose predicted gain is
nearest 17.5 dB, the lower code on a tie. It refuses a non-finite or invalid
reading (such as 9.91E37) and a garbled table. A part that the end code
misses by more than half a step keeps that end code, as on a tester, and row
trim_code_range counts such parts. The table data/trim_table.csv is simulated
at typical on the extracted core by `make trim-table` and held equal to a
fresh build in CI.

The typical table gives the following gains at 6.5 GHz.

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Gain (dB)
     - 15.56
     - 15.89
     - 16.21
     - 16.52
     - 16.82
     - 17.10
     - 17.37
     - 17.64

.. list-table::
   :header-rows: 1

   * - Code
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - Gain (dB)
     - 17.88
     - 18.12
     - 18.34
     - 18.55
     - 18.75
     - 18.93
     - 19.10
     - 19.26

The steps shrink from 0.33 dB (code 0 to 1) to 0.16 dB (code 14 to 15), and
the range is 3.70 dB. In the trim runs of `make signoff` every sample of the
four corners trimmed to codes 1 to 13.

The gain at 6.5 GHz against code at 27 C and 1.5 V is plotted below for tt,
ss and ff, from the code sweep of `make plots` on the extracted core.

.. image:: plots/gain_code.png

The gain at 6.5 GHz before trim (code 8, 27 C, 1.5 V) and after trim (at the
corner) is plotted below for the nominal part and 20 mismatch samples at each
corner, from `signoff sim signoff/ikal.toml trim --corner C --samples 20` in
`make plots`.

.. image:: plots/trim_spread.png

`make spread` (python/ikal/spread.py) prints the gain spread at 6.5 GHz
before and after trim from the trim runs of the last signoff run, and `make
check` prints it after `signoff run`. The table below gives it for the trim
runs of `make signoff` (the nominal part and 20 mismatch samples per corner).
The untrimmed gain is read at the trim point (27 C, 1.5 V), so ss_cold and
ss_hot share it. The trimmed gain lies within 17.5 +- 0.5 dB at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - Runs
     - Untrimmed range
     - Untrimmed spread
     - Trimmed range
     - Trimmed spread
   * - tt
     - 21
     - 17.64 to 18.49 dB
     - 0.85 dB
     - 17.35 to 17.66 dB
     - 0.31 dB
   * - ss_cold
     - 21
     - 16.35 to 17.29 dB
     - 0.94 dB
     - 17.22 to 17.69 dB
     - 0.47 dB
   * - ss_hot
     - 21
     - 16.35 to 17.29 dB
     - 0.94 dB
     - 17.06 to 17.45 dB
     - 0.39 dB
   * - ff_cold
     - 21
     - 18.90 to 19.76 dB
     - 0.86 dB
     - 17.49 to 17.90 dB
     - 0.41 dB
   * - all
     - 84
     - 16.35 to 19.76 dB
     - 3.41 dB
     - 17.06 to 17.90 dB
     - 0.84 dB

The drift after trim comes mostly from stage 3. At each corner's trimmed
code the stages bench (doc/runs/stage_temperature.txt) gives the stage gains
at 6.5 GHz below, from -40 to 125 C on the corner's supply.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner, code
     - Stage 1 (dB)
     - Stage 2 (dB)
     - Stage 3 (dB)
   * - tt, 8
     - 15.20, 15.24, 15.16
     - 0.67, 0.69, 0.68
     - 1.60, 1.55, 1.39
   * - ss_hot, 13
     - 13.82, 13.87, 13.75
     - 1.65, 1.63, 1.56
     - 2.32, 2.21, 1.93
   * - ff_cold, 4
     - 16.80, 16.81, 16.70
     - -0.21, -0.19, -0.18
     - 1.05, 1.01, 0.89

Each cell gives -40, 27 and 125 C. From 27 to 125 C stage 3 loses 0.12 to
0.28 dB and stages 1 and 2 together at most 0.19 dB.

7. Model
--------

model/ikal_stage.va describes one gain stage for OpenVAF by its port
admittances, its forward transadmittance, an input noise current and a
third-order coefficient:

    i_in  = Y11 v_in + i_n
    i_out = Y22 v_out + Y21 (v_in + a3 v_in^3)

Each admittance is a conductance and a capacitance (B / omega), exact at
6.5 GHz. The model bench (python/ikal/model.py) fits the three stages at the
corner and code 8 from block runs on the extracted core: one AC point with
current injected at b1, c1, c2 and rfout gives each stage's admittances
loaded by its next stage, a one-point .noise gives each stage's share of the
output noise referred to its input, and a .dc sweep of each base over
+-10 mV gives a3 by a fit (python/ikal/model_fit.py). The three model stages
then run between the same coils, pad, CB, C1, ladder capacitors and load,
and the bench prints the gain difference from the transistors at 6.5 GHz and
the IIP3 of a two-tone on the model. The table below gives the model rows at
the four corners, from the model bench at code 8 in `make signoff`. For its
.dc sweeps the bench holds pbias and the stage-1 loop at their operating
point, because with b1 held the loop would rail.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - S21, transistors
     - S21, model
     - Gain difference
     - IIP3, model
   * - tt
     - 17.88 dB
     - 17.85 dB
     - 0.028 dB
     - -10.0 dBm
   * - ss_cold
     - 16.64 dB
     - 16.61 dB
     - 0.026 dB
     - -11.4 dBm
   * - ss_hot
     - 16.87 dB
     - 16.84 dB
     - 0.026 dB
     - -7.3 dBm
   * - ff_cold
     - 18.73 dB
     - 18.70 dB
     - 0.030 dB
     - -12.2 dBm

The agreement at 6.5 GHz is close because the model is fitted from the same
circuit at that frequency. Over the band the fixed admittances part from the
transistors (doc/runs/model_compare.txt, recorded before the stage-1 loop
and not run again). The model's IIP3 reads 5.3 dB above the transistor
two-tone at tt (-10.0 against -15.3 dBm), because a3 is fitted to
.dc curves, where CE2 and CE3 are open so stages 2 and 3 keep their whole
degeneration and self-heating acts. The model's IIP3 is therefore an upper bound, and the
transistor figures of section 4 are the ones to design with.

8. Layout
---------

ikal_core is 605 x 342 um, drawn by layout/ikal_core/ikal_core.tcl in Magic
with the kit's KLayout PCells for the HBTs, MOS devices, resistors and
capacitors. The stage-1 loop's amplifier and its 20 pF sit in a row of their
own along the top. Below it the stages run left to right, with the twelve
replica units beside RL1 in its orientation, and CD1 sits under Q1 with its
own ground tap on a 3 um vb1 strap. The damped vb1 capacitors fill the bottom
row. CE2 and CE3 sit under their HBTs with their bottom plates beside the
gnd end of RE2 or RE3, and the four vcc decoupling capacitors sit beside the
load resistors, one in stages 1 and 2 and two in stage 3. Each stage has a
gnd and a vcc track of its own. The gnd and vcc ports have Metal4 pins on
every stage's tracks, beside its emitter bypass, load resistor and
decoupling capacitors, where the supply planes of the macro land, and the
left-edge verticals join all the tracks. doc/runs/returns.txt (`make
returns`) gives the inductance of each drawn return and the S-parameters
and noise of the extracted core with and without them. Every MOS device has its own body tap,
each mirror's devices sit side by side in one orientation, and CF sits
beside Q1. Every port, and each loop net that a bench probes, is labelled on
metal in the top cell. `signoff run signoff/ikal_core.toml` passes KLayout
DRC, netgen LVS, extraction and core_gain_6g5 at the four corners. The
coils, the pad, ikal_bias and ikal_dac are outside the drawn core.

.. image:: plots/ikal_core_layout.png

9. Verification
---------------

9.1 Corners
~~~~~~~~~~~

The locked corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 22 22

   * - Corner
     - MOS
     - VCC (V)
     - Temp (C)
     - res, cap, hbt
     - Trim high (V)
   * - tt
     - tt
     - 1.5
     - 27
     - typical
     - 1.2
   * - ss_cold
     - ss
     - 1.425
     - -40
     - wcs
     - 1.08
   * - ss_hot
     - ss
     - 1.425
     - 125
     - wcs
     - 1.08
   * - ff_cold
     - ff
     - 1.575
     - -40
     - bcs
     - 1.32

9.2 Benches
~~~~~~~~~~~

Each row of section 4 has a bench in benches/, listed below. The trim pins are
driven from the corner's logic high through 1 kohm, the source is a 50 ohm
port and the load is 50 ohm in parallel with 100 fF.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - Measures
   * - tone
     - 6.5 GHz tone at -40 dBm, 15 us after a 1 us supply ramp
   * - twotone
     - tones at 6.5 and 6.6 GHz at -45 and -40 dBm each after power-up, IM3 and IIP3 (python/ikal/im3.py)
   * - trim
     - trim point at 27 C and 1.5 V, the trim procedure, then .sp at the corner in the same ngspice session
   * - trim_steps
     - 6.5 GHz gain at all 16 codes from one run at 27 C and 1.5 V, its largest and least step and its range
   * - sp
     - .sp from 0.1 to 40 GHz, S11 in band, Rollett K and B1 (python/ikal/post.py)
   * - noise
     - .noise from 3.1 to 9 GHz with noiseless source and load, NF against 290 K, and each device's share at 3.1, 6.5 and 9 GHz
   * - startup
     - supply current 10 us and 300 us after a 50 us ramp, and its ripple
   * - power
     - supply power from a settled transient at code 15
   * - headroom
     - VCE and VBC of Q1, Q2 and Q3 after power-up at codes 0 and 15
   * - bias_loop
     - loop gain and phase margin of the bias core with its real loads
   * - powerup
     - supply current after a 10 us, 1 ms or 10 ms ramp from 0 V, or after a 20 us dip to 0 V, whether the bias core started, and its settling (python/ikal/powerup.py)
   * - model
     - the stage models fitted at the corner and run against the transistors (python/ikal/model.py)
   * - sp_feed, stages, bias_startup, dac_codes
     - supply-feed stability, per-stage gains, bias start-up and DAC codes, used by the recorded runs

Every AC bench checks in the same run that the supply current lies in its
window and that the gain at 6.5 GHz is above a floor that follows the code,
and writes no data otherwise, because a dead core is passive and would pass
K and B1. ngspice falls back to a transient operating point when Newton and
source stepping fail, as they do at 125 C, and this cannot be turned off.
Every small-signal analysis therefore starts from a reset, and the fallback
runs as a power-up with steps of at most 0.2 us, because the analysis takes
the matrix of the fallback's last time step (doc/failures.rst, entries 19,
20 and 30).

9.3 Planted faults
~~~~~~~~~~~~~~~~~~

Five planted faults are held by the faults check of signoff. Each is a
patch under tests/faults, applied to a copy of the project, and the table
below gives the item that must fail.

.. list-table::
   :header-rows: 1
   :widths: 26 46 28

   * - Fault
     - Slip
     - Caught by
   * - ikal_core_drop_via
     - a via left out where Metal4 drops meet their Metal3 tracks in the layout script
     - lvs of ikal_core
   * - ikal_bias_kick_drain
     - drain of the start-up device MKICK on collector in place of pbias, so the core rests at zero current
     - startup
   * - ikal_stage2_re2_length
     - RE2 drawn 10.16 um long in place of 1.016 um (520 for 64 ohm) in schematic and layout, so DRC and LVS pass
     - function_typical
   * - ikal_stage1_loop_inputs
     - the gates of the stage-1 loop's input pair swapped, so the loop latches (8.96 mA or 0.62 mA of Ic1)
     - stage1_loop_error
   * - ikal_stage2_q2_emitters
     - Q2 drawn with one emitter in place of eight, in schematic and layout
     - model_gain_6g5 (the model's own gain, 13.85 dB at tt)

The figures of the last two rows were taken while the design was built, on
copies of the netlist with each slip: Ic1 from the stage-1 loop bench at tt
and ss_hot on the schematic core before the loop's output stage took its
divider, and the model's gain from the model bench at tt before RL2 became
72 ohm. In `make signoff` on the present design the faults check catches all
four circuit faults.

9.4 Recorded runs
~~~~~~~~~~~~~~~~~

`make runs` writes the runs below into doc/runs, each file headed by the
signoff sim commands that made it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Holds
   * - trim_sweep.txt
     - codes 0 to 15 at tt, ss and ff at 27 C and 1.5 V
   * - mismatch_spread.txt
     - the untrimmed spread of 20 mismatch samples at tt
   * - noise_breakdown.txt
     - the noise shares at tt and ss_hot, and the later stages' share in dB
   * - stage_temperature.txt
     - the stage gains at -40, 27 and 125 C at the trimmed code of tt, ss_hot and ff_cold
   * - transients.txt
     - the power-up benches at tt, ss_cold and ff_cold
   * - bias_dac.txt
     - the bias and DAC benches at the four corners
   * - crossings.txt, crossings_schematic.txt
     - the four crossings of process and passives, on the extracted core and on the schematic
   * - supply_feed.txt
     - K and B1 at ff_cold, codes 0 and 15, with 1 nH and 1 ohm in the supply feed
   * - iip3_trimmed.txt
     - the two-tone at each corner at the code its trim chooses, with breakpoints every 5 and every 2.5 ps
   * - schematic_extracted.txt
     - every row's worst value on the schematic and on the extracted core
   * - model_compare.txt
     - the model against the transistors over the band and in IIP3 at tt
   * - powerup.txt
     - power-up from three ramps and after a supply dip at the four corners
   * - returns.txt
     - the extracted core with and without its drawn return inductance at the four corners, codes 0 and 15 (`make returns`)
   * - dac_crossings.txt
     - the DAC's output loss at code 15 into the stage loads at the four crossings
   * - touchstone.txt
     - `make touchstone` once, and S22 at tt, code 8, read from its file by scikit-rf beside the sp bench's figure

stage_temperature.txt, model_compare.txt and powerup.txt were recorded on
the design before the stage-1 bias loop replaced the QR1 mirror, and
stage1_loop.txt on the design before stages 2 and 3 and the DAC outputs were
redrawn for the output match and the drawn returns. None was run again.

`make touchstone` writes build/touchstone/ikal_<corner>_code<N>.s2p for the
four corners and codes 0, 8 and 15 from the sp bench on the extracted core,
for simulation of the receiver. The files are built, not committed.

10. Limits of the design
------------------------

The trim range is held by power and by the HBT corner. The stage gain rises
only about 3 dB per neper of current near code 15, code 15 draws 29.95 mW at
tt against the 30 mW budget, and the code-0 current at ss_cold is 6.07 mA
against the 6 mA budget, so the law cannot widen. The stage-3 mirror adds to
this: its diode runs at about a third of the current density of Q3's six
emitters, so the VBE difference takes about 28 mV off the drop across RE3
and the stage-3 current spans more than the DAC's ratio. At 27 C the wcs HBTs alone
take 1.47 dB off the gain at code 8 (doc/failures.rst, entry 41), and code 8
sits at 17.88 dB at tt to place the range. Every sample of `make signoff`
trims to codes 2 to 13.

The stage-1 current does not move with the code (stage1_ic1_codes reads 0 %
at the four corners with an ideal supply). It rests on the mirror of iref1
in the bias core, the twelve-unit replica and the loop amplifier's offset,
about 1.8 % sigma over 20 samples at tt (stage1_ic1_mismatch). The loop
crosses over at 0.1 to 0.6 MHz, so it takes no part in the band, and its
phase margin is least at ff_cold, where beta is highest.

At the trimmed codes IIP3 is -16.4 dBm (tt, code 6), -16.6 dBm (ss_cold,
code 11) and -12.4 dBm (ss_hot, code 11), and -19.8 dBm at ff_cold, where
the trim chooses code 3 (doc/runs/iip3_trimmed.txt, 2.5 ps breakpoints).
Only tt, code 8 is held by a row (section 4); tt, ss_cold and ff_cold miss
the -16 dBm aim at their trimmed codes.

The extracted core hangs the capacitance of each rppd body on a node of its
own, tied off by 1e15 ohm, so it does not reach the resistor's terminals.
Their couplings to signal nodes are of the order of 1 fF, against the
CE3 of 1.63 pF beside the largest of them (read from
build/extracted/ikal_core.spice of the earlier layout and not counted again). Magic extracts no inductance
either. doc/runs/returns.txt estimates every drawn gnd and vcc return from
its length and width and runs the extracted core with them (section 8).

The bias core's start-up has no hysteresis. Below about 1 V at -40 C the
core cannot hold itself on, so its kick fires and releases during a cold
supply ramp until the supply is high enough; the supply current settles
within the start-up row once the ramp ends. The HBTs of the delta-VBE pair
and the DAC run without self-heating in the models (selft = 0), because at
125 C their thermal nodes stopped Newton's iterations, and at 3 uW or less
they warm by under 0.05 K. Above 85 C no operating point of the HBT model
converges by Newton or source stepping in ngspice 45, so every small-signal
figure there comes from the transient fallback (section 9.2).
