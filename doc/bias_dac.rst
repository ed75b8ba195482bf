==============================================================================
 IKAL bias core and trim DAC
==============================================================================

1. Design
---------

1.1 Bias core
~~~~~~~~~~~~~

ikal_bias is a PTAT delta-VBE core whose loop is closed through an NMOS gain
device, so no PMOS diode is stacked on a VBE. Two equal PMOS sources, MA and
MB, feed the node base, where 32 diode-connected npn13G2 units (QN1 to
QN32) sit above RPTAT, and the node collector, where four units (QU1 to QU4)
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
base, and QU1 to QU4 never approach saturation.

The collector node is the dominant pole (CC of 8.4 pF through RZ of
6.0 kohm). The pbias node carries the gates of 204 unit fingers and CP1 and
CP2 (10 pF to vcc), against the 1/gm of MD. MD carries four times the
current of one side of the pair to keep the pbias pole high. The phase
margin is 97 to 101 degrees at the four corners (bias_loop_pm).

The kit draws the area of every npn13G2 instance with 10 % sigma whatever its
Nx. Four units against 32 give a sigma of 2.6 % on the PTAT current, against
3.6 % for two against sixteen, which set 0.38 dB of the gain spread at tt
(doc/failures.rst, entry 32). The pair runs without self-heating (selft=0):
at 3 uW or less a unit warms by under 0.05 K, and its thermal node sent
Newton's iterations to NaN at 125 C.

1.2 Start-up
~~~~~~~~~~~~

MSENSE, two unit fingers on pbias, drives the node sense against MSINK, a
long NMOS that sinks about 1 uA. While the core is off, sense sits at ground,
the inverter MKP and MKN holds kick at vcc, and MKICK pulls 16 to 29 uA out
of pbias. As soon as MSENSE outruns MSINK, sense rises to vcc, kick
falls to ground and MKICK is off. The circuit acts at DC, so an operating
point cannot rest at zero current. Below about 1 V at -40 C the core cannot
hold itself on, so during a cold supply ramp the kick fires and releases
until the supply is high enough. CK (0.6 pF) slows its edges, which had
stopped the start-up transients on a time step (doc/failures.rst, entry
31). Once the core runs, the start-up draws only the MSINK current (0.8 to
1.8 uA across the corners, measured with the earlier DAC), and MKICK leaks
less than 3 pA into pbias.

1.3 Reference outputs
~~~~~~~~~~~~~~~~~~~~~

Every PMOS on pbias is built from one unit finger, sg13_hv_pmos with 8 um
per finger and l = 1.5 um, which carries 2.5 uA at tt. A ratio is changed by
editing ng and w together (w = 8 um times ng). MREF1 has 118 fingers for
295 uA of iref1, to which the DAC adds its stage-1 share. The density was chosen at ss and 125 C,
the corner with the least headroom for a 1.15 V output on a 1.425 V supply:
with 0.275 V across the source it loses 1.1 % of its current against a
0.675 V drop, where l = 1 um loses 1.4 % and a half-width finger 2.3 %.

1.4 Trim DAC
~~~~~~~~~~~~

ikal_dac sets the stage references through an exponential law. Bit k steers
2^k unit fingers (MU0 to MU3, an LSB of 2.5 uA at tt) through MO into the
node tx, or through MX to ground. Node tx holds the emitters of QA1 to QA8,
diode-connected and fed 5 uA by MI0, and sits on four units of the PTAT
resistor in parallel (RT1 to RT4 with RTH1 to RTH4, a quarter of RPTAT plus
RPTATH). QB1 to QB8 have their bases on the diode and their emitters on
ground, so they carry I0 exp(V(tx)/VT). One LSB lifts tx by a sixth of the
core's branch current times a quarter of its resistor, which is VT ln(8)/24,
so every LSB multiplies the QB current by 1.090 at every temperature and
process corner. Eight HBTs on each side hold that pair's part of the spread
to 5 %, and they run without self-heating as in the core.

MD (10 unit fingers) takes the QB current, 2.2 uA per finger at code 15, and
mirrors it into MREF2 (256 fingers), MREF3 (210) and MREF1 (34). MF2 (28)
and MF3 (24) on pbias add a fixed share, about 18 % of ref2 and ref3 at code
8, which shortens the lowest steps, where the stage gains are steepest
against their current. At tt and code 8 (doc/runs/bias_dac.txt) iref1 is
337 uA, of which about 40 uA comes from the DAC, and the outputs into ref2
and ref3 are 374 and 310 uA. Over the codes ref2 and ref3 span 2.73 to 2.82
to 1 at the four corners.

The trim pins drive only two hv inverters per bit on vcc, so the pins draw
no static current and the switch gates swing from rail to rail. The switch
bulks sit on vcc, so an off switch never forward-biases its drain junction.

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
     - 295 uA at tt into the stage-1 reference diode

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
   * - iref1
     - output
     - stage-1 share, 40 uA at tt and code 8, joined to iref1 of ikal_bias
   * - iref2
     - output
     - stage-2 reference, 374 uA at tt and code 8
   * - iref3
     - output
     - stage-3 reference, 310 uA at tt and code 8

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
   * - QN1 to QN32, QU1 to QU4
     - npn13G2, Nx = 1 each, selft = 0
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
   * - CP1, CP2
     - cap_cmim, 57.7 x 57.7 um (5 pF each)
     - pbias to vcc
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
   * - CK
     - cap_cmim, 20 x 20 um (0.6 pF)
     - kick edge
   * - MREF1 (ikal_bias)
     - 118 unit fingers
     - iref1 output
   * - MUk
     - 2^k unit fingers
     - DAC source of bit k
   * - MOk, MXk
     - l 0.4 um, 3 um per unit finger
     - output and dump switches of bit k
   * - MI0
     - 2 unit fingers
     - I0 of the diode side
   * - QA1 to QA8, QB1 to QB8
     - npn13G2, Nx = 1 each, selft = 0
     - diode and output sides of the exponential pair
   * - RT1 to RT4, RTH1 to RTH4
     - rppd w 2 / l 19.66 um and rhigh w 2 / l 1.48 um each
     - four units of the PTAT resistor in parallel
   * - MD
     - 10 unit fingers
     - exponential mirror diode
   * - MREF1, MREF2, MREF3 (ikal_dac)
     - 34, 256 and 210 unit fingers
     - exponential shares of iref1, iref2 and iref3
   * - MF2, MF3
     - 28 and 24 unit fingers on pbias
     - fixed shares of iref2 and iref3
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
     - startup_iref1_ua and startup_iref2_ua (10 us after the ramp),
       settle_pct, ripple_pct (300 to 400 us), iref1_ua to iref3_ua and
       core_ua (core and start-up), 300 us after the ramp
   * - benches/bias_loop.sp
     - The loop is broken for AC at pbias by a 1 F capacitor to vcc. The
       loop gain follows from the impedance at the collector node with and
       without it, T = Z_open / Z_closed - 1.
     - loop_gain_db (10 Hz), unity_mhz and pm_deg, none of them when iref1
       lies outside 100 to 700 uA
   * - benches/dac_codes.sp
     - Every code is settled from a 20 us supply ramp. A second pair has its
       outputs held on a source swept from 0.75 to 1.15 V.
     - iref1_ua_N, iref2_ua_N and iref3_ua_N for N = 0 to 15, lsb_np (the
       end-point ratio of ref2 over 15 codes, in neper), step_max_np and
       step_min_np (ln of each adjacent ratio of ref2 and ref3), the same in
       LSB, monotonic, range_ratio, share_span_pct (spread of ref3/ref2 over
       the codes), trim_input_na, compliance_iref_pct (ref2 and ref3 at every
       code) and compliance_iref1_pct (code 0)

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
which tools/runs.py makes with signoff sim. The linear DAC that came before
(LSBs of 45 and 25 uA on fixed references) is described in
doc/failures.rst, entry 29; its tables are not kept here.

6. Not run
----------

The following were not run:

- dac_codes and bias_loop under mismatch
- any bench on an extracted layout, since neither cell is drawn
- noise and supply rejection of the bias core
- start-up from supply ramps other than 50 us
- the crossing at ss, 125 C and 1.575 V with a 1.32 V trim-pin high (only
  1.08 V was run)
