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
temperature.

The input match is an LC ladder with capacitive shunt-shunt feedback. CB and
the coil L1 form its high-pass half and set the lower band edge. The pad, C1,
the coil L2 and the Miller capacitance of CF at the base of Q1 form its
low-pass half and set the upper edge. The real part of the input admittance,
about gm CF / Ct, comes from CF working into the stage-1 collector load, so
the input needs no resistor. Above its collector pole stage 1 falls as 1/f,
so stages 2 and 3 carry emitter peaking and a high-pass coupling that tilt
the band the other way.

Every figure in this datasheet comes from the schematic (xschem netlists with
estimated wire loads, no layout extracted). No figure comes from the
Verilog-A model or from an extracted layout yet.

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

3. Characteristics
------------------

The figures below span the four corners of section 6.1 and, for the trimmed
rows, 20 mismatch samples at each corner. They come from `signoff run
signoff/ikal.toml` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18 20

   * - Parameter
     - Limit
     - Range
     - Nearest a limit at
   * - 6.5 GHz tone gain from power-up, mid code (8), typical
     - at least 16, at most 19 dB
     - 18.064 dB
     - tt code=8
   * - 6.5 GHz tone gain from power-up, mid code (8), untrimmed
     - at least 13, at most 22 dB
     - 15.884 to 19.634 dB
     - ff_cold code=8
   * - gain at 6.5 GHz after trim
     - at least 16, at most 19 dB
     - 17.178 to 17.612 dB
     - ss_cold
   * - gain at 6.5 GHz after trim, mismatch samples
     - at least 16, at most 19 dB
     - 16.974 to 18.082 dB
     - ff_cold sample 15
   * - least gain from 3.1 to 9 GHz after trim
     - at least 15 dB
     - 16.025 to 16.897 dB
     - ss_cold
   * - least gain from 3.1 to 9 GHz after trim, mismatch samples
     - at least 15 dB
     - 15.726 to 17.386 dB
     - ss_hot sample 19
   * - greatest S11 from 3.1 to 9 GHz, mid code
     - at most -7 dB
     - -17.547 to -13.078 dB
     - ss_cold code=8
   * - greatest noise figure from 3.1 to 9 GHz, from .noise, mid code
     - at most 6 dB
     - 2.4012 to 4.6181 dB
     - ss_hot code=8
   * - greatest noise figure from 3.1 to 9 GHz at typical, from .noise (stretch)
     - at most 4.5 dB
     - 3.2616 dB
     - tt code=8
   * - least Rollett K from 0.1 to 40 GHz, lowest and highest codes
     - at least 1
     - 304.5 to 1255.7
     - ff_cold code=15
   * - least B1 from 0.1 to 40 GHz, lowest and highest codes
     - at least 0
     - 0.0881 to 0.1531
     - ff_cold code=0
   * - supply current 10 us after a 50 us supply ramp, lowest code
     - at least 5 mA
     - 5.3068 to 9.8903 mA
     - ss_cold code=0
   * - supply current 10 us after the ramp against its value 300 us after it, magnitude of the difference
     - at most 2 %
     - 5.2794e-12 to 3.914e-09 %
     - tt code=0
   * - supply power at the highest code (15), from a transient
     - at most 32 mW
     - 18.849 mW
     - tt code=15
   * - model against transistors, magnitude of the gain difference at 6.5 GHz
     - at most 0.5 dB
     - not built
     - 
   * - IIP3 at 6.5 GHz on the model (stretch)
     - at least -16 dBm
     - not built
     - 
   * - phase margin of the bias core's loop with its real loads
     - at least 45 deg
     - 82.325 to 91.434 deg
     - ff_cold
   * - peak-to-peak supply current over the last 50 us of a 400 us power-up, lowest code
     - at most 1 %
     - 5.3843e-09 to 1.6492e-08 %
     - ff_cold code=0

The S-parameters and the noise figure at tt, 1.5 V, 27 C and code 8 (before
trim) are plotted below. Both plots were drawn by `make plots` from the sp and
noise runs of `make typical`.

.. image:: plots/sparameters_tt.png

.. image:: plots/noise_tt.png

At tt, 1.5 V, 27 C and code 8 the stage currents are 3.36, 1.61 and 3.65 mA
and the supply current is 10.6 mA (15.9 mW), from an operating point of the
ac fixture.

4. Circuit
----------

4.1 Stage 1
~~~~~~~~~~~

Q1 is one npn13G2 with Nx = 10 at 3.36 mA, biased 1:10 from the Nx = 1
diode QR1, whose node vb1 is bypassed by four 5 pF capacitors and returns L1.
Its emitter is grounded, because any emitter resistor would add its noise at
the input. CF (40 fF) sets the input conductance with CL1 (250 fF) and the
collector capacitance of Q1 and stage 2. RL1 is 180 ohm, so Q1 keeps
0.5 V of VCE at 125 C and 1.425 V. Stage 1 gives about 16 dB at 6.5 GHz from
the source's available voltage to its collector.

4.2 Stages 2 and 3
~~~~~~~~~~~~~~~~~~

Q2 (Nx = 4, 1.6 mA) has RE2 of 33 ohm bypassed by CE2 (1.23 pF) and a 55 ohm
load. Q3 (Nx = 8, 3.65 mA) has RE3 of 19.6 ohm bypassed by CE3 (2.07 pF) and
the 50 ohm rppd load that is the output match. CC23 (0.42 pF) into RB3
(287 ohm) forms a high-pass near 9 GHz. Each stage is biased from a Nx = 1
diode with an rppd emitter resistor in ratio with RE2 or RE3, so the mirrors
stay within a few percent under the kit's 10 % area mismatch, and the ref2
and ref3 nodes take the fixed reference currents and the DAC outputs.

4.3 Bias core and trim DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias core is a delta-VBE pair of 2 against 16 unit HBTs whose loop
closes through an NMOS gain device, so no PMOS diode stacks on a VBE. Its
resistor is 70 % rppd and 30 % rhigh, so the current rises slightly faster
than PTAT and cancels the gain loss of the HBTs at 125 C. The start-up
circuit acts at DC. The DAC steers binary groups of the same unit PMOS
between the ref2 and ref3 nodes and a dump, so its supply current does not
move with the code. The design, sizes and block benches are described in
the bias and DAC notes (doc/bias_dac.rst).

5. Trim
-------

The trim procedure (python/ikal/trim.py) takes the gain measured at 6.5 GHz,
27 C, 1.5 V and code 8, adds to it the difference of the typical table
between each code and code 8, and returns the code whose predicted gain is
nearest 17.5 dB, the lower code on a tie. It refuses a non-finite or invalid
reading (such as 9.91E37), a garbled table, and a target that the end code
misses by more than half a step. The table data/trim_table.csv is simulated
at typical by `make trim-table` and held equal to a fresh build in CI.

The typical table gives the following gains at 6.5 GHz (from
data/trim_table.csv).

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
     - 13.34
     - 14.28
     - 15.08
     - 15.77
     - 16.38
     - 16.92
     - 17.40
     - 17.83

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
     - 18.22
     - 18.57
     - 18.90
     - 19.19
     - 19.46
     - 19.72
     - 19.95
     - 20.16

About half of the code-8 current of stages 2 and 3 is fixed, so the steps are
0.22 dB at the top of the range and 0.94 dB from code 0 to 1. In the signoff
run the tt samples trimmed to codes 4 to 8, the ss samples to codes 8 to 14 and the ff
samples to codes 2 to 4.

6. Verification
---------------

6.1 Corners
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

6.2 Benches
~~~~~~~~~~~

Each row of section 3 has a bench in benches/, listed below. The trim pins are
driven from the corner's logic high through 1 kohm, the source is a 50 ohm
port and the load is 50 ohm in parallel with 100 fF.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - Measures
   * - tone
     - 6.5 GHz tone at -40 dBm, 15 us after a 1 us supply ramp
   * - trim
     - trim point at 27 C and 1.5 V, the trim procedure, then .sp at the corner in the same ngspice session
   * - sp
     - .sp from 0.1 to 40 GHz; S11 in band, Rollett K and B1 (python/ikal/post.py)
   * - noise
     - .noise from 3.1 to 9 GHz with noiseless source and load, NF against 290 K, and each device's share at 3.1, 6.5 and 9 GHz
   * - startup
     - supply current 10 us and 300 us after a 50 us ramp, and its ripple
   * - power
     - supply power from a settled transient at code 15
   * - bias_loop
     - loop gain and phase margin of the bias core with its real loads
   * - stages, bias_startup, dac_codes
     - per-stage gains, bias start-up and DAC codes, used by the recorded runs

Every AC bench checks in the same run that the supply current lies in its
window and that the gain at 6.5 GHz is above a floor that follows the code,
and writes no data otherwise, because a dead core is passive and would pass
K and B1. ngspice falls back to a transient operating point when the direct
one fails, and this cannot be turned off. The AC benches set that fallback to
a power-up (supplies ramped over 10 us, run to 30 us), which the ss_hot runs
need (doc/failures.rst, entry 5).

6.3 Recorded runs
~~~~~~~~~~~~~~~~~

`make runs` writes the runs below into doc/runs, each file headed by the
signoff sim commands that made it: the trim sweep of codes 0 to 15 at tt,
ss and ff at 27 C and 1.5 V (trim_sweep.txt), the untrimmed spread of 20
mismatch samples at tt (mismatch_spread.txt), the noise breakdown at tt and
ss_hot (noise_breakdown.txt), the stage gains at -40, 27 and 125 C
(stage_temperature.txt), the power-up benches at tt, ss_cold and ff_cold
(transients.txt), the bias and DAC benches at the four corners
(bias_dac.txt), and the four crossings of process and passives
(crossings.txt).

7. Open items
-------------

The Verilog-A model and its agreement row, the drawn and extracted core, the
planted faults and the plots of this datasheet are not built yet. At the
crossing of ss with wcs passives and HBTs, 125 C and 1.575 V the sp bench
reaches no operating point, although the power-up transients settle there
(doc/failures.rst, entry 11). All of these stand in signoff/pending.
