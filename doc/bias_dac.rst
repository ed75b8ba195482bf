==============================================================================
 IKAL bias core and trim DAC
==============================================================================

1. Design
---------

1.1 Bias core
~~~~~~~~~~~~~

ikal_bias is a PTAT delta-VBE core whose loop is closed through an NMOS gain
device, so no PMOS diode is stacked on a VBE. Two equal PMOS sources, MA and
MB, feed the node base, where 64 diode-connected npn13G2 units (QN1 to
QN64) sit above RPTAT, and the node collector, where eight units (QU1 to QU8)
have their bases on base and their emitters on ground. The pair settles
where RPTAT and RPTATH in series carry VT ln 8, which is 54 mV at 27 C, so
each side carries 15 uA at tt. RPTATH is rhigh and takes 29 % of the
resistance, which gives the resistor about -530 ppm/K, so the current rises
faster than PTAT. This offsets the loss of HBT gain at 125 C (fT and the
diffusion capacitance of stage 1). With the earlier 2 um wide RPTATH
(30 %, -570 ppm/K) the trimmed gain at 6.5 GHz moved about 0.3 dB from -40
to 125 C instead of 1.0 dB with an all-rppd resistor. MN has its gate on collector and sinks 60 uA through the PMOS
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
margin is 96 to 100 degrees at the four corners (bias_loop_pm, section 5).

The kit draws the area of every npn13G2 instance with 10 % sigma whatever its
Nx. Eight units against 64 give a sigma of 1.8 % on the PTAT current, against
2.6 % for four against 32 and 3.6 % for two against sixteen, which set
0.38 dB of the gain spread at tt (doc/failures.rst, entry 32). The pair runs
without self-heating (selft=0): at 2 uW or less a unit warms by under
0.05 K, and its thermal node sent Newton's iterations to NaN at 125 C.

RPTATH keeps 0.74 squares but is drawn 6 um wide and 4.44 um long
(26 um2). The kit gives rhigh a sheet mismatch of 5 % over one square
micrometre, so the earlier piece of 2 by 1.48 um had about 3 % sigma, and
the wide one has about 1 %. Its resistance at tt falls from 1.13 to
1.05 kohm, because the fixed width loss and the end resistance of rhigh
count for less, so the core current rises by about 2 %.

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
editing ng and w together (w = 8 um times ng). The density was chosen at ss
and 125 C, the corner with the least headroom for a 1.15 V output on a
1.425 V supply: with 0.275 V across the source it loses 1.1 % of its current
against a 0.675 V drop, where l = 1 um loses 1.4 % and a half-width finger
2.3 %. The DAC outputs, which must work with only 0.2 V across them, use a
longer and less dense finger of their own (section 1.4).

iref1 is a current sink. The stage-1 bias loop compares the drop across RL1
with the drop of iref1 across a replica rppd resistor of about 1.7 kohm from
vcc, so iref1 is pulled out of the replica node to ground. MREF1 (118
fingers, about 300 uA at tt) feeds the diode MND, and MNO mirrors it 1:1
into the iref1 port. The DAC adds nothing to iref1, so iref1 does not move
with the code. MND and MNO are sg13_hv_nmos, 160 um by 3 um in
16 fingers (480 um2 each). The kit's threshold mismatch of 7 mV um over
their gm/ID of 4.1 to 7.3 per volt gives the ratio 0.2 to 0.3 % sigma.

The iref1 node sits between about 0.55 V (ss, 125 C) and 1.2 V (-40 C,
1.575 V). In the operating points of ikal_bias and ikal_dac on the bench
loads, MNO runs with 0.28 to 0.47 V of overdrive and its vdsat is 0.23 to
0.37 V at the four corners and 0.40 V at ff, 125 C, 1.425 V with bcs
resistors, so it keeps at least 0.15 V of margin at 0.55 V. Its current
moves by 1.7 to 2.2 % over that range through its output conductance
(compliance_iref1_pct). MREF1 drives the MND diode at 0.94 V at ss_cold,
which leaves it 0.48 V across source and drain against a vdsat of 0.12 V.

1.4 Trim DAC
~~~~~~~~~~~~

ikal_dac sets the stage references through an exponential law. Bit k steers
2^k unit fingers (MU0 to MU3, an LSB of 2.5 uA at tt) through MO into the
node tx, or through MX to ground. Node tx holds the emitters of QA1 to QA16,
diode-connected and fed 5 uA by MI0, and sits on four units of the PTAT
resistor in parallel (RT1 to RT4 with RTH1 to RTH4, a quarter of RPTAT plus
RPTATH). QB1 to QB16 have their bases on the diode and their emitters on
ground, so they carry I0 exp(V(tx)/VT). One LSB lifts tx by a sixth of the
core's branch current times a quarter of its resistor, which is VT ln(8)/24,
so every LSB multiplies the QB current by 1.090 at every temperature and
process corner. Sixteen HBTs on each side hold that pair's part of the
spread to 3.5 %, and they run without self-heating
as in the core. RTH1 to RTH4 are drawn 6 um wide like RPTATH, so the law
remains a resistor ratio.

MD (40 fingers) takes the QB current and mirrors it into MREF2 (1022
fingers) and MREF3 (839). These three use a finger of w 8 um and l 2 um. A
fixed share, about 18 % of ref2 and ref3 at code 8, shortens the lowest
steps, where the stage gains are steepest against their current. It enters
ahead of the mirror: MFS (two pbias unit fingers) feeds the NMOS diode MNF,
and MNS sinks 6/11 of that current from pexp, so MD carries it beside the QB
current. MF3, one pbias unit finger, tops up ref3 so that iref3/iref2 keeps
the value of the earlier law. At tt and code 8 the outputs into ref2 and
ref3 are 370 and 307 uA, and over the codes they span 2.72 to 2.81 to 1 at
the four corners and the crossings (section 5).

The stages hold ref2 and ref3 at up to about 1.22 V at code 15 at ss_hot,
so on a 1.425 V supply only about 0.2 V is left across the output devices.
Their finger therefore carries at most 1 uA at code 15 (0.6 uA at tt,
against 2.5 uA in a pbias unit finger). Of the lengths tried from 1.5 to
3 um, 2 um lost least for a given gate area. Between 0.75 and 0.20 V under
vcc the outputs lose at most 1.32 % at code 15 at every corner and hot
crossing (compliance_020_pct, section 5). pbias unit fingers would lose 3.5
to 4.5 % there when hot, so the fixed share goes through MD rather than
through output fingers on pbias. MF3 carries only 0.5 % of ref3 at code 15.
Below about 0.18 V the loss rises steeply, to 2.75 % at 0.16 V
(loss_code15_pct at hbt_wcs_passive_bcs_hot_low), so each reference node
must stay at least 0.2 V under vcc.

The low density costs area and capacitance. The mirror devices hold about
30400 um2 of gate against 6300 um2 in the earlier design, and in an AC
analysis at tt a slow change of an output voltage sees about 40 pF, because
the gate-drain capacitance is multiplied by the mirror ratio through pexp.
The DAC draws about 7.7 uA more from vcc at tt, 5 uA in MFS and 2.7 uA of
fixed share in MD. MNF and MNS are 4 um long, and in operating points at the
corners and crossings their ratio stays within 1 % while MNS sits at pexp
(0.61 to 1.0 V) and MNF at its own gate (0.63 to 0.77 V). pexp sits higher
than before, 0.61 V at ss_cold and code 15 against 0.56 V, so QB keeps its
base-collector junction at +0.15 V instead of +0.20 V.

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
     - sink
     - about 300 uA at tt out of the stage-1 replica resistor, 0.55 to 1.2 V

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
   * - iref2
     - output
     - stage-2 reference, 370 uA at tt and code 8, at least 0.2 V under vcc
   * - iref3
     - output
     - stage-3 reference, 307 uA at tt and code 8, at least 0.2 V under vcc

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
   * - QN1 to QN64, QU1 to QU8
     - npn13G2, Nx = 1 each, selft = 0
     - delta-VBE pair, N = 8
   * - RPTAT
     - rppd, w 2 um, l 19.66 um (2.58 kohm)
     - PTAT resistor, positive part
   * - RPTATH
     - rhigh, w 6 um, l 4.44 um (1.05 kohm)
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
   * - MREF1
     - 118 unit fingers
     - stage-1 reference current
   * - MND, MNO
     - hv NMOS, w 160 um, l 3 um, 16 fingers each
     - 1:1 sink mirror of iref1
   * - MUk
     - 2^k unit fingers
     - DAC source of bit k
   * - MOk, MXk
     - l 0.4 um, 3 um per unit finger
     - output and dump switches of bit k
   * - MI0
     - 2 unit fingers
     - I0 of the diode side
   * - QA1 to QA16, QB1 to QB16
     - npn13G2, Nx = 1 each, selft = 0
     - diode and output sides of the exponential pair
   * - RT1 to RT4, RTH1 to RTH4
     - rppd w 2 / l 19.66 um and rhigh w 6 / l 4.44 um each
     - four units of the PTAT resistor in parallel
   * - MD
     - 40 fingers of w 8 / l 2 um
     - mirror diode, QB current and fixed share
   * - MREF2, MREF3
     - 1022 and 839 fingers of w 8 / l 2 um
     - outputs iref2 and iref3
   * - MFS
     - 2 unit fingers on pbias
     - source of the fixed share
   * - MNF, MNS
     - hv NMOS, w 2 / l 4 um per finger, 11 and 6 fingers
     - fixed share sunk from pexp
   * - MF3
     - 1 unit finger on pbias
     - top-up of the fixed share of iref3
   * - MIPkA, MINkA, MIPkB, MINkB
     - PMOS w 2 / l 0.4 um, NMOS w 1 / l 0.45 um
     - gate drive of bit k

Every net carries its cparasitic wire load (5 fF inside, 20 fF on a port)
until layout, and the MOS junction areas come from w and ng (the
pre_layout default of the kit subcircuits).

4. Benches
----------

Each bench loads iref1 with the stage-1 loop's replica, an rppd resistor of
w 4 um and l 26 um (1.70 kohm at tt) from vcc, and iref2 and iref3 with the
stage reference devices as drawn in ikal_stage2 and ikal_stage3 (QR2 on RER2
of 501 ohm, QR3 on RER3 of 211 ohm). The trim pins are driven from vdig
through 1 kohm. The benches print the following figures.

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
       settle_pct, ripple_pct (300 to 400 us), and 300 us after the ramp
       iref1_ua to iref3_ua, ref1_v (the iref1 node) and core_ua (the
       ikal_bias supply less iref1, so core and start-up)
   * - benches/bias_loop.sp
     - The loop is broken for AC at pbias by a 1 F capacitor to vcc. The
       loop gain follows from the impedance at the collector node with and
       without it, T = Z_open / Z_closed - 1.
     - loop_gain_db (10 Hz), unity_mhz and pm_deg, none of them when iref1
       lies outside 100 to 700 uA
   * - benches/dac_codes.sp
     - Every code is settled from a 20 us supply ramp. A second pair has its
       outputs held from 40 to 84 us, iref2 and iref3 on a source swept from
       vdd - 0.75 V to vdd - 0.15 V by 80 us and then held at vdd - 0.20 V,
       and iref1 on one swept from 0.55 to 1.2 V.
     - iref1_ua_N, iref2_ua_N and iref3_ua_N for N = 0 to 15, lsb_np (the
       end-point ratio of ref2 over 15 codes, in neper), step_max_np and
       step_min_np (ln of each adjacent ratio of ref2 and ref3), the same in
       LSB, monotonic, range_ratio, share_span_pct (spread of ref3/ref2 over
       the codes), trim_input_na, compliance_iref_pct (ref2 and ref3 at every
       code), compliance_iref1_pct (the iref1 sink, code 0), and at code 15
       loss_code15_pct (the current into the stage loads against the held
       output at vdd - 0.75 V), compliance_020_pct (the held output at
       vdd - 0.20 V against vdd - 0.75 V), each the worse of ref2 and ref3,
       and ref2_v_15 and ref3_v_15 (the stage load voltages)

The impedance method was checked against a voltage break at the MN gate (a
1 MH coil and a 1 F capacitor in a copy of the netlist). At the four corners
the two agreed within 0.003 dB in gain, 0.8 % in unity frequency and 0.5
degrees in phase margin. The loop bench runs its reference diodes without
self-heating, because at 125 C their thermal nodes sent the .op to NaN in
gmin and source stepping. The DAC bench takes every code from a transient
for the same reason.

QR2 and QR3 of bias_startup and dac_codes run with self-heating, and
ngspice 45 passes the temperature of a self-heated npn13G2 to the npn13G2
instances parsed ahead of it, those of the bias core included. In
bias_startup, whose cells come first, iref1 and core_ua therefore read about
1.5 % higher at code 15 than at code 0 at tt. With selft = 0 on QR2 and QR3
the emitter voltage of the core is the same at both codes to ten digits. A
lone npn13G2 carrying 1 mA with self-heating beside the core raises its PTAT
voltage by 3.5 %, as if the core were 10 K warmer. dac_codes places both
pairs after QR2 and QR3, so its iref1 is the same at every code. With the
pairs ahead of the diodes the loaded outputs read about 1.5 % more than the
held ones at ss_hot and code 15, which loss_code15_pct would count as a gain.

The held sweep moves the DAC outputs by 15 mV/us, and the 40 pF they present
draws about 0.6 uA from it, 0.1 % of ref2 at code 15. compliance_020_pct is
therefore read 3 us after the sweep, with the outputs held at vdd - 0.20 V.

5. Results
----------

The figures below come from the schematics of this block. The start-up
figures at codes 0 and 15 come from `signoff sim signoff/ikal.toml
bias_startup --corner tt,ss_cold,ss_hot,ff_cold --at code=0,15`. Every
current had settled 10 us after the ramp (settle_pct at most 5e-7 %).

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 14 14 14 14

   * - Corner
     - Code
     - iref1 (uA)
     - iref2 (uA)
     - iref3 (uA)
     - core_ua (uA)
     - ref1_v (V)
   * - tt
     - 0
     - 295.6
     - 222.3
     - 185.2
     - 91.2
     - 0.969
   * - tt
     - 15
     - 299.7
     - 630.1
     - 521.2
     - 92.5
     - 0.961
   * - ss_cold
     - 0
     - 190.0
     - 141.6
     - 117.9
     - 58.2
     - 1.053
   * - ss_cold
     - 15
     - 192.2
     - 401.7
     - 332.1
     - 59.0
     - 1.049
   * - ss_hot
     - 0
     - 366.0
     - 277.4
     - 231.1
     - 116.6
     - 0.688
   * - ss_hot
     - 15
     - 370.5
     - 775.7
     - 645.5
     - 118.2
     - 0.679
   * - ff_cold
     - 0
     - 257.4
     - 192.6
     - 160.4
     - 77.8
     - 1.162
   * - ff_cold
     - 15
     - 261.5
     - 549.2
     - 453.9
     - 79.1
     - 1.155

The change of iref1 and core_ua between the codes is the self-heating
coupling of the bench described in section 4, not a share of the DAC.

Over 20 mismatch samples at tt and code 0 (`signoff sim signoff/ikal.toml
bias_startup --corner tt --samples 20 --at code=0`, run with the earlier
DAC outputs) iref1 runs from 287.4 to 309.1 uA with a mean of 298.4 uA and a
sigma of 6.06 uA (2.0 %), and core_ua has 2.1 % sigma.

The loop figures at code 8 come from `signoff sim signoff/ikal.toml
dac_codes bias_startup bias_loop --corner tt,ss_cold,ss_hot,ff_cold`, as do
the DAC figures below. The output devices of the DAC have left pbias, which
now carries fewer gates, so the phase margin is about 2 degrees higher than
with the earlier outputs.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - iref1 (uA)
     - Loop gain (dB)
     - Unity gain (MHz)
     - Phase margin (deg)
   * - tt
     - 293.5
     - 58.8
     - 5.66
     - 99.8
   * - ss_cold
     - 188.8
     - 60.0
     - 4.20
     - 100.9
   * - ss_hot
     - 363.8
     - 52.9
     - 4.87
     - 101.7
   * - ff_cold
     - 255.3
     - 61.5
     - 6.23
     - 98.1

The DAC law is given in the table below. Every corner is monotonic.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - lsb_np
     - step_min_np
     - step_max_np
     - range_ratio
     - iref2, code 8 (uA)
     - share_span_pct
   * - tt
     - 0.0685
     - 0.0590
     - 0.0753
     - 2.796
     - 370.3
     - 0.68
   * - ss_cold
     - 0.0687
     - 0.0592
     - 0.0756
     - 2.804
     - 236.5
     - 0.73
   * - ss_hot
     - 0.0678
     - 0.0588
     - 0.0744
     - 2.765
     - 461.3
     - 0.53
   * - ff_cold
     - 0.0688
     - 0.0590
     - 0.0759
     - 2.806
     - 320.8
     - 0.75

At tt every current of ref2 and ref3 lies within 0.06 % of the earlier
outputs at the same code, every step within 0.32 % and iref3/iref2 within
0.04 %, on the same bench (the earlier cells of commit 3c197e6 run by
ngspice on the bench as signoff wrote it).

The output compliance at code 15 is given in the table below, in percent
of the held output at vdd - 0.75 V.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - compliance_020_pct
     - loss_code15_pct
     - ref2_v_15 (V)
     - ref3_v_15 (V)
     - compliance_iref_pct
     - compliance_iref1_pct
   * - tt
     - 0.81
     - 0.44
     - 1.160
     - 0.952
     - 1.55
     - 1.81
   * - ss_cold
     - 0.76
     - 0.50
     - 1.113
     - 0.967
     - 1.63
     - 2.15
   * - ss_hot
     - 1.16
     - 0.97
     - 1.211
     - 0.926
     - 3.33
     - 1.69
   * - ff_cold
     - 0.76
     - 0.31
     - 1.135
     - 0.973
     - 1.50
     - 2.07

compliance_iref_pct is largest at ss_hot because the held outputs reach
0.15 V under vcc, where the loss rises steeply.

The crossings of tools/crossings.toml were run with `signoff sim
tools/crossings.toml dac_codes --corner ff_bcs_hot_low,ss_wcs_hot_high,hbt_bcs_passive_wcs_cold_high,hbt_wcs_passive_bcs_hot_low`
and with bias_startup at the corner and code of each crossing as
tools/runs.py gives them.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 14 14 14

   * - Crossing
     - iref1 (uA)
     - ref1_v (V)
     - step_min_np
     - range_ratio
     - compliance_iref1_pct
   * - ff_bcs_hot_low
     - 478.8
     - 0.635
     - 0.0588
     - 2.759
     - 1.77
   * - ss_wcs_hot_high
     - 368.2
     - 0.834
     - 0.0588
     - 2.777
     - 1.69
   * - hbt_bcs_passive_wcs_cold_high, code 15
     - 193.1
     - 1.197
     - 0.0590
     - 2.807
     - 2.19
   * - hbt_wcs_passive_bcs_hot_low, code 0
     - 480.2
     - 0.632
     - 0.0588
     - 2.716
     - 1.79

The output compliance at the crossings, at code 15, is given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 12 12 14

   * - Crossing
     - compliance_020_pct
     - loss_code15_pct
     - ref2_v_15 (V)
     - ref3_v_15 (V)
     - compliance_iref_pct
   * - ff_bcs_hot_low
     - 1.30
     - 1.62
     - 1.239
     - 0.933
     - 3.90
   * - ss_wcs_hot_high
     - 1.16
     - 0.41
     - 1.215
     - 0.926
     - 3.34
   * - hbt_bcs_passive_wcs_cold_high
     - 0.76
     - 0.27
     - 1.097
     - 0.951
     - 1.65
   * - hbt_wcs_passive_bcs_hot_low
     - 1.32
     - 2.75
     - 1.263
     - 0.963
     - 3.98

At hbt_wcs_passive_bcs_hot_low the bench's copy of the stage-2 reference
diode sits at 1.263 V, 0.16 V under vcc, and the output into it loses
2.75 %. The DAC stays under 2 % only while the reference node keeps about
0.18 V, so the stage-2 reference must be held lower at that crossing. The
same bench on the earlier cells gives the figures below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner or crossing
     - compliance_020_pct
     - loss_code15_pct
     - ref2_v_15 (V)
   * - tt
     - 1.45
     - 0.59
     - 1.160
   * - ss_hot
     - 2.99
     - 2.18
     - 1.206
   * - ff_bcs_hot_low
     - 3.78
     - 3.90
     - 1.227
   * - hbt_wcs_passive_bcs_hot_low
     - 3.89
     - 5.86
     - 1.247

The recorded runs in doc/runs (bias_dac.txt and crossings.txt) predate the
present DAC outputs.

6. Not run
----------

The following were not run:

- dac_codes and bias_loop under mismatch, and bias_startup under mismatch
  at any corner but tt
- the sp bench at the crossings, which needs the amplifier netlist with the
  new port lists
- any bench on an extracted layout, since neither cell is drawn
- noise and supply rejection of the bias core
- start-up from supply ramps other than 50 us
- bias_startup under mismatch with the present DAC outputs
- the amplifier rows with the present DAC outputs, apart from startup
  (four corners) and power (tt) on the schematic core
