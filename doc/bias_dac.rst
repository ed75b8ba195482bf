==============================================================================
 IKAL bias core and trim DAC
==============================================================================

1. Design
---------

1.1 Bias core
~~~~~~~~~~~~~

ikal_bias is a PTAT delta-VBE core whose loop is closed through an NMOS gain
device, so no PMOS diode is stacked on a VBE. Two equal PMOS sources, MA and
MB, feed the node base, where sixteen diode-connected npn13G2 units (QN1 to
QN16) sit above RPTAT, and the node collector, where two units (QU1, QU2)
have their bases on base and their emitters on ground. The pair settles
where RPTAT and RPTATH in series carry VT ln 8, which is 54 mV at 27 C, so
each side carries 15 uA at tt. RPTATH is rhigh and takes 30 % of the
resistance, which gives the pair about -570 ppm/K, so the current rises
faster than PTAT. This offsets the loss of HBT gain at 125 C (fT and the
diffusion capacitance of stage 1), and the trimmed gain at 6.5 GHz moves
about 0.3 dB from -40 to 125 C instead of 1.0 dB with an all-rppd resistor. MN has its gate on collector and sinks 60 uA through the PMOS
diode MD, which sets pbias for every PMOS source of the core, the outputs and
the DAC. A current that is too low lets collector rise, MN pulls pbias down,
and the current grows.

The highest stack is VSG of MD on the saturation of MN, 1.08 V at ss and
-40 C, against 1.39 V for a PMOS diode on a VBE. MN runs in strong inversion,
so collector sits at 0.84 to 0.95 V across the corners, 0.05 to 0.33 V above
base, and QU1 and QU2 never approach saturation.

The collector node is the dominant pole (CC of 8.4 pF through RZ of
6.0 kohm). The pbias node carries the gates of 787 unit fingers, about
29 pF, against the 1/gm of MD, and the RZ zero at 3.1 MHz sits against that
pole. MD carries four times the current of one side of the pair to keep the
pbias pole high.

The kit draws the area of every npn13G2 instance with 10 % sigma whatever its
Nx. Two units against sixteen give a sigma of 3.6 % on the PTAT current,
against 5.1 % for one unit against eight, for ten more instances.

1.2 Start-up
~~~~~~~~~~~~

MSENSE, two unit fingers on pbias, drives the node sense against MSINK, a
long NMOS that sinks about 1 uA. While the core is off, sense sits at ground,
the inverter MKP and MKN holds kick at vcc, and MKICK pulls 16 to 29 uA out
of pbias. As soon as MSENSE outruns MSINK, sense rises to vcc, kick
falls to ground and MKICK is off. The circuit acts at DC, so an operating
point cannot rest at zero current. Once the core runs, the start-up draws
only the MSINK current (0.8 to 1.8 uA across the corners), and MKICK leaks
less than 3 pA into pbias.

1.3 Reference outputs
~~~~~~~~~~~~~~~~~~~~~

Every PMOS on pbias is built from one unit finger, sg13_hv_pmos with 8 um
per finger and l = 1.5 um, which carries 2.5 uA at tt. A ratio is changed by
editing ng and w together (w = 8 um times ng). The outputs have 134, 18 and
53 fingers for 335, 45 and 132.5 uA. The density was chosen at ss and 125 C,
the corner with the least headroom for a 1.15 V output on a 1.425 V supply:
with 0.275 V across the source it loses 1.1 % of its current against a
0.675 V drop, where l = 1 um loses 1.4 % and a half-width finger 2.3 %.

1.4 Trim DAC
~~~~~~~~~~~~

ikal_dac steers binary-weighted groups of unit fingers. Bit k has 18 x 2^k
fingers for itrim2 (a 45 uA LSB at tt) and 10 x 2^k for itrim3 (25 uA). Each
group MU feeds a tail, from which MO (3 um of l = 0.4 um per finger) passes
the current to the output and MX (4 um per finger) dumps it to ground, so
the DAC draws 1.05 mA at tt at every code. The trim pins drive only two hv
inverters per bit on vcc, so the pins draw no static current and the switch
gates swing from rail to rail. A 1.08 V high leaves the first inverter's
PMOS with 0.35 to 0.5 V of gate drive, so its output stays within a few mV of
ground, and that inverter draws 0.2 uA from vcc at ss, 125 C and 1.575 V,
the worst case run.

The switch bulks sit on vcc. With the bulk on the tail, an off switch
forward-biases its drain junction whenever the output stands above the
dumping tail, which raised the code-1 compliance error to 2.9 % at ff, bcs
and 125 C in the first cut. On vcc the bulk costs body effect, and an on
switch drops 30 to 100 mV at the operating point (most at ss, 125 C and
1.575 V), where the source has headroom to spare.

2. Ports
--------

The bias core has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - vcc
     - supply
     - 1.425 to 1.575 V
   * - gnd
     - ground
     - ground and substrate
   * - pbias
     - output
     - common PMOS gate, also biases the DAC unit sources
   * - iref1
     - output
     - 335 uA at tt into the stage-1 reference diode
   * - iref2
     - output
     - 45 uA at tt into the stage-2 reference
   * - iref3
     - output
     - 132.5 uA at tt into the stage-3 reference

The trim DAC has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - vcc
     - supply
     - 1.425 to 1.575 V
   * - gnd
     - ground
     - ground and substrate
   * - pbias
     - input
     - common PMOS gate from ikal_bias
   * - trim0 to trim3
     - input
     - static code from 1.2 V logic (high 1.08 to 1.32 V), a higher code adds current
   * - itrim2
     - output
     - 45 uA per LSB at tt, joined to iref2
   * - itrim3
     - output
     - 25 uA per LSB at tt, joined to iref3

3. Device sizes
---------------

The sizes below are those of xschem/ikal_bias.sch and xschem/ikal_dac.sch.
Every MOS device is an hv type, because each one sees vcc between two
terminals during power-up.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Devices
     - Size
     - Role
   * - MA, MB
     - 6 unit fingers each
     - pair sources, 15 uA each at tt
   * - MD
     - 24 unit fingers
     - pbias diode, 60 uA at tt
   * - MN
     - hv NMOS, w 16 um, l 1 um, 2 fingers
     - loop gain device
   * - QN1 to QN16, QU1, QU2
     - npn13G2, Nx = 1 each
     - delta-VBE pair, N = 8
   * - RPTAT
     - rppd, w 2 um, l 19.66 um (2.58 kohm)
     - PTAT resistor, positive part
   * - RPTATH
     - rhigh, w 2 um, l 1.48 um (1.11 kohm)
     - PTAT resistor, negative-tempco part
   * - RZ
     - rppd, w 1 um, l 23 um (6.0 kohm)
     - compensation zero
   * - CC1
     - cap_cmim, 75 x 75 um (8.4 pF)
     - compensation capacitor
   * - MSENSE
     - 2 unit fingers
     - start-up sense
   * - MSINK
     - hv NMOS, w 0.3 um, l 10 um
     - start-up sink
   * - MKP, MKN
     - hv PMOS w 1 / l 0.4 um, hv NMOS w 0.5 / l 0.45 um
     - start-up inverter
   * - MKICK
     - hv NMOS, w 1 um, l 2 um
     - start-up kick
   * - MREF1, MREF2, MREF3
     - 134, 18 and 53 unit fingers
     - reference outputs
   * - MU2_k, MU3_k
     - 18 x 2^k and 10 x 2^k unit fingers
     - DAC sources of bit k
   * - MO2_k, MO3_k
     - l 0.4 um, 3 um per unit finger
     - output switches
   * - MX2_k, MX3_k
     - l 0.4 um, 4 um per finger, about a quarter of the MU fingers
     - dump switches
   * - MIPkA, MINkA, MIPkB, MINkB
     - PMOS w 2 / l 0.4 um, NMOS w 1 / l 0.45 um
     - gate drive of bit k

Every net carries its cparasitic wire load (5 fF inside, 20 fF on a port)
until layout, and the MOS junction areas come from w and ng (the
pre_layout default of the kit subcircuits).

4. Benches
----------

Each bench loads the outputs with the stage reference devices as drawn in
ikal_stage1 to ikal_stage3 (QR1 with its four 57.7 um cap_cmim bypasses,
QR2 on RER2 of 501 ohm, QR3 on RER3 of 211 ohm) and drives the trim pins from
vdig through 1 kohm. The benches print the following figures.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Bench
     - Method
     - Figures
   * - benches/bias_startup.sp
     - Supply ramp from 0 V to vdd in 50 us and transient to 400 us, with
       the trim pins rising in 100 ps as the ramp ends.
     - startup_iref1_ua (10 us after the ramp), settle_pct, ripple_pct (300
       to 400 us), iref1_ua to iref3_ua, itrim2_ua, itrim3_ua and core_ua
       (core and start-up), 300 us after the ramp
   * - benches/bias_loop.sp
     - The loop is broken for AC at pbias by a 1 F capacitor to vcc. The
       loop gain follows from the impedance at the collector node with and
       without it, T = Z_open / Z_closed - 1.
     - loop_gain_db (10 Hz), unity_mhz and pm_deg, none of them when iref1
       lies outside 100 to 700 uA
   * - benches/dac_codes.sp
     - Every code is settled from a 20 us supply ramp. A second pair has its
       outputs held on a source swept from 0.75 to 1.15 V.
     - itrim2_ua_N and itrim3_ua_N for N = 0 to 15, lsb_itrim2_ua,
       lsb_itrim3_ua, step_max_lsb, step_min_lsb, monotonic,
       dac_supply_span_pct, trim_input_na, compliance_itrim_pct (codes 1 to
       15), compliance_iref_pct

The impedance method was checked against a voltage break at the MN gate (a
1 MH coil and a 1 F capacitor in a copy of the netlist). At the four corners
the two agreed within 0.003 dB in gain, 0.8 % in unity frequency and 0.5
degrees in phase margin. The loop bench runs its reference diodes without
self-heating, because at 125 C their thermal nodes sent the .op to NaN in
gmin and source stepping. The DAC bench takes every code from a transient
for the same reason.

5. Results
----------

The figures of this block at the four corners come from the signoff
configuration (bias_loop_pm row) and from the recorded runs in doc/runs
(bias_dac.txt at the four corners, crossings.txt at the four crossings),
which tools/runs.py makes with signoff sim. The first sizing of the block
(outputs of 300, 120 and 190 uA, LSBs of 30 and 50 uA, an all-rppd RPTAT)
was also run at the corners and crossings, but its tables are not kept here
because the sizes have since changed.

6. Not run
----------

The following were not run:

- dac_codes and bias_loop under mismatch
- any bench on an extracted layout, since neither cell is drawn
- noise and supply rejection of the bias core
- start-up from supply ramps other than 50 us
- the crossing at ss, 125 C and 1.575 V with a 1.32 V trim-pin high (only
  1.08 V was run)

The DAC, the reference outputs and the core draw 1.64 mA at tt at every
code (supply current less the collector currents of Q1, Q2 and Q3, from an
operating point of the sp deck on the extracted core at codes 0 and 8).
