==============================================================================
 IKAL design failures
==============================================================================

Each entry records a failure met while designing IKAL, its cause and the fix.
Figures name the run that produced them.

1. Stage-1 gain falls as 1/f
-----------------------------

The first cut of the chain had flat later stages. Stage 1 alone measured
21.3, 16.0 and 13.3 dB (source available voltage to collector) at 3.1, 6.5
and 9 GHz in the typical prototype sweep, because above the collector pole
its gain is gm / (w Ct) whatever RL1 is. With flat stages 2 and 3 a part
trimmed to 17.5 dB at 6.5 GHz fell to about 14.8 dB at 9 GHz.

Fix: RE2 and RE3 are bypassed by CE2 and CE3 (zeros near 3.9 GHz), and CC23
with RB3 forms a high-pass into stage 3. Together they lift 9 GHz by about
2 dB against 6.5 GHz and take about 5 dB off 3.1 GHz, where stage 1 has gain
to spare.

2. Emitter peaking without current has no effect
-------------------------------------------------

Capacitors across RE2 and RE3 first did almost nothing: with stage 2 at
0.64 mA its 1/gm of 40 ohm dominated a 15 ohm RE2, so bypassing RE2 could
lift the gain by 2.7 dB at most, and the collector pole took most of that
back. The stage-2 current was raised to 1.5 mA and RE2 to 33 ohm, so RE2
dominates 1/gm and the peaking acts.

3. Transient operating-point fallback cannot be turned off
-----------------------------------------------------------

ngspice 45 falls back to a transient operating point when gmin and source
stepping fail, and reports it only as a note. On a deck whose operating
point is singular (a current source into a capacitor), `.options nooptran`,
`set nooptran` in .control and the `optran` command with a zero or tiny
final time were each tried, and each run still printed "Transient op
started" and went on. No setting of this build removes the fallback, so the
signoff configuration does not set one. A dead core is caught instead by the
bias guard of every AC bench (supply current window and gain at 6.5 GHz),
and the start-up circuit acts at DC so that the operating point has no
zero-current solution.

4. Comparisons in ngspice control scripts
------------------------------------------

The first guard used `let low = icc < limit`. ngspice took `<` as an input
redirection, printed an error about a missing file named after the limit,
and the guard never tripped. The guard uses `lt` and `gt`. Vectors made
after `op` also vanish from view once `sp` or `ac` makes a new plot, so the
guard results are kept in control variables before the AC analysis.

5. Direct operating point fails at 125 C
-----------------------------------------

With the real bias core in place, every AC bench at ss_hot stopped with
"Transient op failed, timestep too small" after Newton, gmin and source
stepping had failed, with the note "The temperature limiting function
received NaN" from the HBT self-heating model. A DC sweep of vcc from 0 V
reached the same circuit at 125 C without trouble, and turning self-heating
off in Q2 or Q3 alone made the direct point converge, so the circuit has a
solution and only Newton's start is lost. Options tried without a lasting
fix: itl1, gmin, gshunt, rshunt, pivtol, srcsteps, nodesets on the bias and
thermal nodes, and larger Nx for Q2 and Q3. `gminfactor=3` helped some codes.

Fix: the AC benches set ngspice's fallback, which cannot be turned off
(entry 3), to a real power-up with `optran 1 1 1 10n 30u 10u`: supplies
ramped over 10 us and the circuit run to 30 us, long after the 5.5 us that
the bias core needs at ss. The trim bench sends the same command after each
reset. At code 8 and 124 C the direct point and the fallback at 125 C agree
within 0.04 dB at 6.5 GHz. The bias guard of each AC bench still catches a
core that did not start.

One ss_hot mismatch sample (seed 16, code 13) then stopped inside that
power-up on a time step. Retried in place, the next power-up finished with
the core off (0 mA), which the supply window of the trim bench caught. The
trim bench now resets the circuit and tries two more power-up profiles
(20 ns steps over 60 us, 5 ns steps over 20 us); the sample then trims to
code 14 and meets both rows.

6. Trimmed gain falls at 125 C
-------------------------------

With an all-rppd PTAT resistor the gain at 6.5 GHz fell 1.0 dB from -40 to
125 C at tt, mostly in stage 1, whose collector load includes the diffusion
capacitance gm tf while tf grows with temperature. In the first full run
(signoff run, before the fix) the ss_hot sample 12 trimmed to 15.74 dB at
6.5 GHz and 14.50 dB at 9 GHz, and 7 of 20 ss_hot samples missed the 15 dB
band limit.

Attempt 1 tilted the band instead: a smaller CC23 (0.33 pF), a smaller RB3
(220 ohm) and a larger CE3 (3.0 pF) were each run at ss, 125 C and code 10.
None raised the 9 GHz gain against 6.5 GHz, since the droop comes from the
1/f of stage 1, and the first two lowered the gain everywhere.

Attempt 2 made the bias current rise slightly faster than PTAT. RPTAT is now
70 % rppd and 30 % rhigh in series (about -570 ppm/K). The gain at 6.5 GHz
at tt and code 7 now reads 17.22, 17.51 and 17.56 dB at -40, 27 and 125 C,
against 17.88, 17.58 and 16.89 dB before, and every ss_hot sample meets both
rows (signoff sim signoff/ikal.toml trim --corner ss_hot). The gain ratios
stay rppd throughout.

7. Start-up current at the lowest code
---------------------------------------

The start-up row asks for 5 mA 10 us after the ramp at code 0. With the DAC
first holding a third of the code-8 stage-2/3 current fixed, ss_cold gave
4.67 mA, and the rhigh share of entry 6 lowers the cold current further.
The fixed reference outputs were raised to 212 and 350 uA (LSBs 25 and
40 uA, about half the code-8 current fixed) and stage 1 to 3.35 mA, with
RL1 cut to 180 ohm to keep VCE above 0.5 V at 125 C. ss_cold now gives
5.31 mA. The trim range still spans every sample: in the last signoff run the ss
samples trim to codes 8 to 14 and the ff samples to codes 2 to 4.

8. Tone bench read a dead amplifier
------------------------------------

The first tone bench ramped the supply in 100 ns and read the tone at 400 ns,
and later at 5 us. The bias core needs about 5.5 us to start at ss (the
start-up kick charges about 29 pF of PMOS gates and the 8.4 pF compensation
capacitor), so the ss corners read -4 and -10 dB. The tone now starts at
15 us. A 2 ps step limit over the whole run would have taken minutes, so a
pulse source on a node of its own sets breakpoints every 2 ps only from 1 ns
before the tone.

9. Bias core and DAC first cut
-------------------------------

Three faults of the first cut of ikal_bias and ikal_dac were found and mended
at block level. The operating point of the loop-gain bench failed at 125 C
with the same NaN as entry 5, so that bench runs its three load diodes
without self-heating (selft=0); the cells themselves keep it. With the DAC
switch bulks tied to the tails, an off switch forward-biased its drain
junction and the code-1 current was 2.9 % off at ff, bcs and 125 C, so the
bulks sit on vcc. A PMOS start-up kick could not pull pbias low enough at ss
and -40 C, and the core started only after about 90 us, so the kick is an
NMOS driven from an inverter.

10. Dot analyses lost the operating point
------------------------------------------

The per-stage bench first used `.ac` with `.meas` lines. At tt its operating
point stopped with "Too many iterations without convergence", while `op` in
a .control block of the same circuit converged. The bench runs op and ac
from .control, as the sp and noise benches do.

11. No operating point at the ss, 125 C, 1.575 V crossing
----------------------------------------------------------

Run once outside CI (python3 tools/runs.py crossings), the sp bench at ss
with wcs passives and HBTs, 125 C and 1.575 V stopped before any figure:
the direct operating point failed and so did the transient power-up. The
power-up profiles 10 ns over 30 us, 20 ns over 60 us, 5 ns over 20 us and
10 ns over 40 us with a ramp, and 1, 10 and 50 ns without one, all stop on a
time step. The startup and power benches at the same crossing, which are
plain transients, settle at 12.73 mA at code 8, so the amplifier runs there
and only the operating point of the AC analysis is lost.

The cause was traced with runs of the sp bench circuit that do `op` alone,
outside signoff, with `set ngdebug`. Newton starts every HBT from ngspice's
junction guess, and with self-heating on that start drives the thermal nodes
to NaN in the first iteration. This happens at every locked corner and at
codes 0, 8 and 15, and even for one npn13G2 with all terminals at 0 V and
27 C, so the direct point never converges. What follows it decides the run:

* Dynamic gmin stepping converges at tt and ss_hot. At the crossing it
  follows a branch on which the PTAT core stays off (base at 83 mV) while the
  start-up kick holds pbias 0.70 V below vcc, because the gmin shunts on the
  internal nodes of the 18 core HBTs absorb the 8.5 uA of MA. That branch
  ends at a gmin of 1.15 uS, and the stepping stops there.
* Source stepping fails at its first step, the solve with every source at
  zero.
* The ramped transient fallback also begins with a solve at zero sources
  from the junction guess. Above about 75 C that solve ends in NaN (zero
  supply runs at 27, 50, 75 and 125 C), and the transient carries the NaN on
  and stops on a time step in Q1. Without a ramp the transient starts from the
  NaN that the failed steps left.

The circuit has its point there. A DC sweep of vcc from 0 to 1.575 V at the
crossing runs to 12.726 mA at code 8 without a failed step, and a transient
from rest with the same 10 us ramp (`tran 10n 30u uic`) settles at the same
current. Three attempts did not mend the operating point:

1. Options on the present fallback: gminfactor 1.5 and 10, gminsteps 0 and
   20, noopiter, itl1 = 500, delmin = 1e-18, and the fallback behind one DC
   method only. Convergence at the crossing then varies from code to code
   without a pattern. With gminfactor 1.5 codes 1, 3, 7, 8 and 11 converge
   and the other eleven fail, and ss_hot codes 5, 7, 9 to 11 and 13 to 15
   move onto the fallback.
2. Nodesets on the 24 HBT thermal nodes, on the thermal and substrate nodes
   together, and on the running point of the bias core. Thermal nodesets
   remove the NaN of the first iteration, but the direct point still fails.
   The crossing then fails at 11 of 16 codes with the thermal nodesets, at
   code 8 (the only code run) with thermal and substrate nodesets, and at 10
   of 16 codes with the bias core nodesets.
3. A fallback that skips the three DC methods and powers the circuit up from
   rest with a supply step (`optran 0 0 0 2n 10u 0`). It converges at the
   four locked corners and at the crossing at codes 0, 8 and 15, with supply
   currents within 1e-5 of the present operating points. It was dropped
   because the S-parameters after a transient operating point depend on the
   time step of that transient. At tt and code 0 every node voltage agrees
   within 0.1 % with the DC point, yet S21 at 6.5 GHz reads 13.34 dB from the
   DC point and 13.32, 13.30, 9.05 and 13.18 dB after power-ups with 10, 5, 2
   and 1 ns steps. With 5 or 10 ns steps the start from rest fails at the crossing.

Note that the AC decks at ss_cold and ff_cold, and at ss_hot codes 1 to 4,
take their operating point from the present fallback (10 ns steps), so their
figures carry the same dependence. At tt and code 0 the same power-up run
alone reads 13.33 dB against 13.34 dB from the DC point. Entry 19 gives the mend that followed.

The present profile was cross-checked on the extracted core at ss_cold and
code 8, in a deck outside the project's benches: it and a power-up of 20 ns
steps over 60 us with a 20 us ramp gave S21 at 6.5 GHz of 17.611 and
17.623 dB at the same supply current. Profiles of 5 ns over 60 us and 10 ns
over 100 us ended with the amplifier dead (S21 near -69 dB), which the supply
and gain guard of the AC decks rejects.

12. IIP3 set by an undegenerated stage 2
-----------------------------------------

The first cut gave -22 dBm IIP3 at 6.5 GHz (tt, code 8), with IM3 of
-75 dBc at c1, -41 dBc at c2 and -36 dBc at rfout at -40 dBm per tone in a
two-tone run with probes on both nodes. CE2 of 1.23 pF bypassed the 33 ohm
RE2 above 3.9 GHz, so stage 2 ran with a loop gain near 1 in the band.
Removing CE2 alone gave -17.9 dBm but cost 3.8 dB of gain and left 1.8 dB of
droop to 9 GHz. Stage 2 now runs 3 mA through 64 ohm with 0.43 pF across it
(doc/budget.rst).

13. A degenerated chain could not trim slow samples up
-------------------------------------------------------

The first re-budget (stage 2 at 2.3 mA through 53 ohm, stage 3 at 7.6 mA
through 19.6 ohm, the DAC split unchanged) gave -15.2 dBm IIP3 but only
+1.0 dB from code 8 to code 15, because each stage moves its gain by
r_e' / (r_e' + RE) of a dB per dB of current. Slow samples need about
+1.3 dB, since the 27 C process gap is -1.45 dB and the mismatch sigma
0.45 dB. A scratch Monte Carlo of 16 seeds put the spread in the
undegenerated stage-1 mirror, and splitting Q1 into five devices narrowed it
only from 1.34 to 1.16 dB, so the stage-1 cell stays as it was. The DAC was
weighted toward stage 2, where a dB of trim costs a third of the current it
costs in stage 3, the stage-3 LSB was cut with a 1:20 mirror, and code 8 was
placed about 1 dB above the target. The schematic then reached +1.35 dB.

14. Slow hot samples missed the band edge
------------------------------------------

The second re-budget met every trimmed row at tt, ss_cold and ff_cold, but
at ss_hot with 20 samples the least band gain was 14.69 dB at 9 GHz, and the
6.5 GHz gain fell to 16.19 dB (signoff sim signoff/ikal.toml trim --corner
ss_hot --samples 20). Slow samples trim to codes 12 to 14, and at 125 C and
1.425 V the stage-3 collector-base junction was forward-biased by 0.23 V at
code 15, which cost 0.55 dB of stage-3 gain, while the droop to 9 GHz grew
to 1.6 dB. RE3 was halved to 9.8 ohm (with CE3 raised to 2.65 pF), which
lowers the base of Q3 by 0.1 V, and stage 2 was given 3 mA and a 0.43 pF CE2,
which removes 0.4 dB of droop. The least ss_hot band gain became 15.19 dB on
the schematic.

15. The tone bench set no breakpoints
--------------------------------------

The pulse that was meant to set a breakpoint every 2 ps before the tone had
zero width, and a pulse of zero width sets none, so the tone was resolved by
step control alone (a median step of 3 to 5 ps). The gain figure was not
affected, but the comment claimed more than the deck did. The pulse now has
a 5 ps width and period 20 ps, as in the two-tone bench.

16. IM3 not converged with 10 ps breakpoints
---------------------------------------------

At ss_hot and -45 dBm per tone, breakpoints every 10 ps read IM3 at
-53.5 dBc against -52.1 dBc with 5 and 2.5 ps, and the IM3 slope came out as
3.22 dB/dB, which the post script refuses. The two-tone bench sets
breakpoints every 5 ps. Three smaller faults of its first version were
mended with it: a measure of `par('-1e3*i(vcc)')` fails once `save` limits
the vectors, so i(vcc) is measured and scaled in a second measure; batch
mode ran the .tran line a third time after `reset`, so the control block
ends with `quit`; and at ten digits the written times repeated at 15 us, so
numdgt is 15.

17. Probes lost on the extracted core
--------------------------------------

The headroom bench probed v(xdut.xcore.x2.b2) and its like, which exist only
in the hierarchical schematic. The extracted core is flat, with x2/b2
written x2_b2, so every run stopped on a missing vector. The bench probes
the flat names, since ikal_core is always simulated extracted.

18. ikal_core defined twice
----------------------------

spice/ikal_lna.spice included spice/ikal_core.spice, which defines ikal_core
from the stage subcircuits. Beside the extracted core in the cell netlist
that would have given two definitions of one subcircuit in the trim table
deck and the trim bench, which build their own decks. ikal_lna now takes
ikal_core from the cell netlist only.

19. A failed gmin stepping spoiled the S-parameters
----------------------------------------------------

The trim bench at ss_cold gave 15.35 dB at 6.5 GHz and code 7, where the sp
bench and the tone transient gave 17.2 dB, with the same supply current and
node voltages within 0.5 mV. Every small-signal analysis computes its own
operating point, and where true gmin stepping failed before the transient
fallback, the figures after it depended on the deck (the trim deck and the
sp deck differ by one probe source). With gmin stepping skipped
(`optran 1 0 1 10n 30u 10u`) both decks gave 17.225 dB, and the operating
point also converged at the ss, 125 C, 1.575 V crossing of entry 11, where
gmin stepping had stalled with the bias core off. Every AC deck and the trim
bench skip gmin stepping, and the crossing is kept as three own rows.

20. The fallback's last time step in the S-parameters
------------------------------------------------------

Entry 19 did not hold: after a full signoff run one ss_cold mismatch sample
(seed 1, code 7) still read 15.79 dB flat across the band. The same deck
gave 15.79, 17.44 and 17.56 dB with three power-up profiles, at one supply
current to nine digits; a Newton point started from nodesets of that
solution gave 17.57 dB. After ngspice's transient fallback, the small-signal
analysis takes the matrix of the last time step, with every capacitor as
its companion conductance C/h. At ss_hot, code 8, S21 at 6.5 GHz read
16.69 dB with 2 ns steps, 17.10 dB with 10 ns, 17.284 dB with 100 ns and
17.2867 dB with 1 us to 3 us, against 17.2869 dB from a source-stepped
point and 17.25 dB from the tone transient (which reads 0.05 dB to 0.07 dB
below S21 at the other corners).

Two further findings: a single npn13g2 at 85 C and above, even at 7 uA,
hands NaN to ngspice's temperature limiter on the first Newton step, so
Newton, gmin and source stepping all fail and every operating point at
ss_hot comes from the fallback; and at -40 C source stepping completes once
every node has 1 Tohm to ground.

Fix: every AC deck and the trim bench run the fallback with steps of at
most 0.7 us (`optran 1 0 1 700n 100u 10u`), which read 17.2866 dB there and
ran through every corner and crossing tried, where 0.3 us and 1 us steps
each stopped on a time step in one case. The [spice] options add
rshunt=1e12, the size of the default gmin. The cold corners then take a
source-stepped point; at tt the figures move by less than 1e-4 dB. The
ss_cold sample now reads 17.57 dB, as the Newton point above, and the 20
samples span 17.09 dB to 17.67 dB
(`signoff sim signoff/ikal.toml trim --corner ss_cold --samples 20`).

21. A guard window too narrow for the fast hot crossing
--------------------------------------------------------

After the re-budget the AC decks kept a supply window whose top (13 mA plus
0.8 mA per code) had been set from ss_hot. At the ff, bcs, 125 C, 1.425 V
crossing the core draws 23.4 mA at code 8, because the bcs PTAT resistor
raises every bias current, so the sp deck wrote no S-parameters there
(`make runs`, crossings). The top of the window is now 16 mA plus 1.3 mA
per code, above the 13.0 mA (code 0) and 23.6 mA (code 8) that ff draws at
125 C and 1.575 V. The bottom of the window and the gain floor, which catch
a dead core, are unchanged. At that crossing with 1.575 V and code 15 the
power-up with 1 us steps stopped on a time step, and the deck then failed
with no figure.

22. Block benches loaded with the old mirror resistors
-------------------------------------------------------

bias_loop.sp, bias_startup.sp and dac_codes.sp load the reference outputs
with copies of the stage reference devices. After the re-budget they still
carried RER2 of 134 ohm and RER3 of 82 ohm, where the stages have 501 and
211 ohm, so the bias_loop_pm row judged the core with lighter loads than the
drawn ones. The copies now match the stage schematics. The phase margin at
ff_cold moved from 87.06 to 86.71 degrees.

23. A .dc sweep after the transient operating point read zero
--------------------------------------------------------------

The model bench fits a3 to a .dc sweep of each stage's base. After the
transient operating point, every point of the sweep after the first read
zero (tt and ss_hot). The sweeps run with ngspice's default operating-point
steps (`optran 1 1 1 100n 10u 0`) and the three bases held, which converge
at every corner, and a sweep whose centre lies more than 1 mV from the
power-up operating point is refused.

24. The model ladder without the extracted cross capacitors
------------------------------------------------------------

The model's gain read 0.17 dB high and its S11 0.4 dB off, because the
model deck left out the extracted capacitors from the input ladder to c1
(about 2.4 fF in all), which feed stage 1's output back into the ladder.
The model deck keeps them and the stage-1 input admittance is corrected for
them, and the gain error fell to 0.035 dB at tt (`signoff sim
signoff/ikal.toml model --corner tt`).

25. A stage slip that the trim cannot make up
----------------------------------------------

The planted RE2 slip (520 for 64 ohm) takes 4.6 dB off the typical gain at
code 8, far beyond the 1.4 dB that codes 9 to 15 add, so the trim bench
stops with the target out of reach instead of printing a gain, and signoff
counts a crash as no catch. function_corners misses only at ss, by about
0.5 dB. The fault is therefore aimed at function_typical, which it misses by
1.7 dB in one tone run (14.31 dB at tt).

26. A power-up stalled at ss_cold
---------------------------------

The powerup bench with a 1 ms ramp and a 0.2 us step limit stopped on a time
step at 600 us, at 0.85 V of supply, in the bias-core HBT QU2 (`python3
tools/runs.py powerup`), while the 10 ms ramp ran through at that corner.
The deck holds steps to 0.1 us over the whole run. Steps of 0.1 us and 50 ns
both ran through with the same figures to 0.01 us, and the 10 ms ramp takes
75 s at ss_cold.

27. The layout picture over its size
------------------------------------

The layout PNG came out at 114 kB at 1600 px and 111 kB at 800 px, because
KLayout's stipple fills compress poorly. doc/plots/ikal_core_layout.py cuts
it to a 128-colour palette without dithering (94 kB), and the curve plots
use 256 colours. The script also took DBox from klayout.lay, which has none,
and stopped there; DBox comes from klayout.db.

28. Bench slips met while adding the model, power-up and Touchstone runs
-----------------------------------------------------------------------

- In the powerup deck a `.meas` on a `par()` expression found no vector,
  because `.save` dropped the helper node, and a `.meas` with `param=` ran
  twice and printed "failed" the second time. The deck has no `.meas`; the
  held current comes from its written data in python/ikal/powerup.py.
- A bench without rows gets no $SIGNOFF_CODE unless `--at code=` is given,
  so the powerup deck writes v(codeprobe) into its data file.
- A `signoff sim ... sp` call also runs the crossing rows held at 1.575 V,
  so a run holds two sp.txt. `make touchstone` takes the folder named for
  the corner and code alone and fails unless it finds exactly one.
- In the model bench, `setplot noise1` named the wrong plot, the band run
  kept the source at ac 0 after the current injections, and the two-tone
  save window was 1 ps short of 10 ns. The bench finds the new noise plot
  among the plots, sets the drive again before the band runs, and starts
  saving at half the settle time.

29. A linear trim DAC gives an uneven step
-------------------------------------------

The first DAC added binary-weighted unit currents to fixed stage references,
so the gain followed the logarithm of a linear current. On the extracted core
at tt (doc/runs/trim_sweep.txt of that design) code 8 gave 18.95 dB, the steps
ran from 4.1 dB (code 0 to 1) to 0.13 dB (code 14 to 15), and ff_cold trimmed
to code 3, where one step is 1.1 dB.

Fix: the DAC's bit currents lift the emitter node of a diode-connected HBT
pair through four units of the PTAT resistor, so the output HBTs carry a
current that rises by exp(ln(8)/24) = 1.09 per LSB at every temperature and
corner. That current feeds the stage references through PMOS mirrors beside a
small fixed share. RL2 was set for 17.5 dB at code 8 on the extracted core.

30. Transient operating points stopped at ss_hot
-------------------------------------------------

With the exponential DAC, the AC benches at ss_hot stopped with "Transient op
failed, timestep too small" in Q3 from code 2 up, with power-up steps of 0.3,
0.4, 0.5, 0.7 and 1 us (14 to 35 of 128 runs of the sp bench at the four
corners over 16 codes). A plain transient from the same supply ramp settled,
with Q3 5.6 K above ambient, so the circuit has an operating point there.
Steps of 0.2 us ran all 128, and read S21 within 0.008 dB of 0.7 us steps
where both ran.

Fix: every AC bench and the trim bench use 0.2 us power-up steps, and the trim
bench retries with 0.15 and 0.7 us.

31. The start-up kick chattered on a cold ramp
-----------------------------------------------

The start-up bench stopped on a time step 33 us into its 50 us ramp at
ss_cold, once in QB8 of the DAC and, with the DAC's self-heating off, in QU2
of the bias core. Below about 1 V at -40 C the core cannot hold itself on,
so the kick fired and released 43 times during the ramp. The linear DAC had
loaded pbias with 420 unit fingers and the first exponential one with 63, so
the chatter had become faster. It passed with 50, 100 and 300 ns step limits
and stopped with 200 ns, and with 10 pF on pbias it stopped at ff_cold instead.

Fix: CP1 and CP2 (10 pF) hold pbias to vcc and CK (0.6 pF) slows the kick
edges. The kick still fires and releases during the cold ramp, but the
start-up bench and the bias start-up bench run at the four corners. A start-up with
hysteresis would end the chatter; it belongs to the drawing of the bias core.

32. The trim range does not cover the mismatch tail
----------------------------------------------------

The plan asked for a trim range that leaves a step at each end for all 20
mismatch samples at every process corner, within 30 mW at code 15, tt and
6 mA at code 0, ss_cold. The stage gain rises only about 3 dB per neper of
current near code 15, so the range above code 8 is bought with current, and
the untrimmed spread at 27 C on the extracted core is about 0.6 dB (sigma)
around a process offset of -1.3 dB (ss) and +1.3 dB (ff).

- Attempt 1, a pure exponential DAC (0.068 neper per LSB, code 8 at 17.51 dB,
  28.8 mW at code 15, 6.03 mA at code 0, ss_cold): 7 and 8 of 20 ss_cold and
  ss_hot samples were more than half a step beyond code 15 (trim runs with
  20 samples at the four corners).
- Attempt 2 added a fixed share and a steeper law (0.173 neper per LSB) with
  CE2 raised to 0.94 pF and RL2 lowered, which widened the range at tt to
  5.6 dB (trim_steps bench): IIP3 at code 8 fell to -19.2 dBm (twotone
  bench, tt).
- Attempt 3 kept CE2 at 0.43 pF with the same law: IIP3 -16.1 dBm at
  16.8 dB, about -16.8 dBm once RL2 brings code 8 to 17.5 dB.
- Attempt 4, 0.087 neper per LSB without a fixed share: 31.5 mW at code 15
  and a 0.56 dB step from code 0 to 1.
- Attempt 5 added a fixed share of about 16 % to attempt 4: 29.6 mW, steps
  0.19 to 0.38 dB, 6.03 mA, and 5 of 20 ss samples beyond reach.

Runs of the sp bench with 20 samples at tt, code 8, with mismatch left on
one group of devices at a time, put the spread (sigma) at 0.37 dB from the
stage-1 mirror (QR1 against Q1), 0.38 dB from the delta-VBE pair, 0.18 dB
from the DAC's HBT pair, 0.10 dB from the stage-2 and stage-3 HBTs and
0.09 dB each from resistors and MOS devices. The kit draws a 10 % area
mismatch for every HBT instance, whatever its size.

Attempt 6, the present design: the delta-VBE pair has 32 and 4 devices, the
DAC pair 8 and 8, and the DAC also steers 40 uA of iref1, so the stage-1
current moves from -6 % to +10 % over the codes. Every sample now trims to
between 16.46 and 17.95 dB at 6.5 GHz (trim runs of `make plots`), but 2
of 20 ss samples take code 15 (trim_code_range), and the code-0 current at
ss_cold is 5.94 mA (startup_budget). Both stay on signoff/pending. The stage-1 mirror is the
largest part left: splitting Q1 and QR1 into several instances, or a bias
loop that sets Ic1 from a resistor ratio, belongs to the drawing of stage 1
and its reference.

33. A part beyond the trim range stopped the trim bench
--------------------------------------------------------

The trim bench stopped with "above the reach of code 15" for a sample whose
gain at code 8 was 12.87 dB at tt. Its stage-1 current was 20 % low (QR1
against Q1), and its gain rose by 5.1 dB from code 8 to 15 against 1.7 dB at
nominal, so it measured 17.94 dB at code 15. The prediction from the typical
table does not hold for such a part, and the bench gave the gain rows no
value for it.

Fix: the trim bench keeps the end code for a part beyond the range, as a
tester would, and prints the predicted gain. The trimmed gain is judged by
the gain rows and the code by trim_code_range.

34. Common ground returns made the core unstable
-------------------------------------------------

`make returns` on the first layout put the drawn return inductance on the
schematic core. Every stage's gnd drops went to one Metal3 track below row A,
the vcc drops to one vcc track, and the gnd port sat on the vb1 channel 40 um
up the edge vertical. Q1's emitter path (60 pH) therefore shared that
vertical and the start of the track with stages 2 and 3. S11 reached -5.1 dB
(ss_cold, code 15) and K fell to -1.3 near 15 GHz at code 15 on every corner.
Runs that took only stage 3, or stages 2 and 3, off the shared runs restored
K; moving Q1's emitter alone did not.

Fix: ikal_core.tcl gives each stage its own gnd and vcc track in each channel
and puts the gnd and vcc ports on the stage-1 tracks below row A, so the
stages' returns meet only on the verticals within 10 um of the ports. The
core grew from 238 to 258 um in height.

35. The plots stopped on a row held as pending
-----------------------------------------------

`make plots` stopped after the ss_cold trim run, because signoff sim exits 1
when a row misses at a corner it runs, and trim_code_range misses there.
The plot rule now goes on past exit status 1 and stops on a higher one; a run
that gave no figures still stops the plot script that reads it.

36. One power-up step size for every AC bench
----------------------------------------------

The bias loop bench lost its operating point at ss_hot once the bias core
had 36 HBTs, and the model bench's dc sweeps stopped at ss_cold and ss_hot.
A transient fallback cannot serve the loop bench, whose open-loop run adds
1 F from pbias to vcc that a power-up never charges (the loop gain read
-117 dB). The HBTs of the core and the DAC now run without self-heating, the
model's dc sweeps use a gmin factor of 10 and a second profile, and the
trim bench keeps five power-up profiles after its first. The AC decks keep
one profile, and at one crossing on the extracted core (doc/runs/crossings.txt)
it still stopped on a time step; that case stood on signoff/pending until the
AC decks took the retry of entry 44. On the present design the crossing runs
with its first profile (doc/runs/crossings.txt).

37. The stage-1 loop's first output stages
-------------------------------------------

The first cut of the stage-1 loop drove vb1 from a PMOS common-source stage
into an npn diode. Its gate had to sit about 0.9 V under vcc, which left the
input pair's tail 0.1 V at 1.425 V, and at ss_hot the diode took the pull-up
current, so Ic1 stayed 11 % under the replica ratio at the wcs HBT, bcs
passive, 125 C crossing. An NMOS common-source output with a resistive
pull-up and no diode regulated at every corner but crossed over at 1.2 MHz
at ff_cold with 26 deg of phase margin, because the vb1 pole falls to about
1 MHz where beta is high. Prototype decks outside the project, loop broken by
voltage and current injection.

Fix: an NMOS output stage degenerated by RSS, a 7.5 kohm pull-up, a low
impedance load at drv (first an npn diode, later a divider, entry 42), 20 pF
on the amplifier's output node and a 1 uA tail. The loop bench gives 54 to
86 deg at the four corners on the extracted core (stage1_loop).

38. The stage-1 loop slewed through the start-up
-------------------------------------------------

With its compensation from the amplifier's output to gnd, the node started
at 0 V, so the output stage drove Q1 hard while the 1 uA tail slewed the
node up by about 1.2 V at 0.05 V/us. Ten microseconds after the 50 us ramp
the supply current was still 92 % off its final value at ss_cold and 11 % at
ff_cold, and Ic1 275 % and 35 % (startup bench, schematic core), and the tone
bench read 16.4 dB at tt with 19 mA of supply current.

Fix: CC1 to CC3 return to vcc and CC4 to gnd, so the node rises with the
supply at 0.75 vcc, near its settled 0.65 to 0.79 vcc, and the tail has
little to slew. Supply current and Ic1 settle within 0.002 % 10 us after
the ramp at every corner, and the tone bench, which powers up in 1 us,
reads the settled gain (startup and tone benches on the extracted core).
With all four to vcc the node slewed 0.3 V, which was enough for the first
output stage; with the divider of entry 42 it had to slew 0.64 V at ss_cold,
and the supply current was still 34 % off 10 us after the ramp.

39. Blackman's formula on a transient operating point
------------------------------------------------------

The loop bench opens the loop for its second AC run by adding 1 F from the
amplifier's output node. At 125 C every operating point comes from a
transient power-up, and that power-up held the node at 0 V through the 1 F,
so the second run was taken at another operating point and the loop gain
read -220 dB. A run that instead reused the first operating point landed in
the bias core's zero-current state.

Fix: the far end of the 1 F sits on a bench source set to the node's own
voltage from the closed-loop operating point, so the power-up of the open
run ends where the closed run did.

40. The damped vb1 bank cost noise at 3.1 GHz
----------------------------------------------

Taking 15 of the 20 pF of the vb1 bypass behind a 5 ohm damping resistor
raised the greatest noise figure at tt from 3.55 to 3.79 dB at 3.1 GHz and
at ss_hot from 4.75 to 5.02 dB (noise bench on the schematic core, four
variants of the bank). vb1 is the cold end of L1, and the resistor's noise
reaches the base there.

Fix: 15 pF stays on vb1 directly, CD1 beside Q1, and only CD4 (5 pF) sits
behind the damping resistor.

41. The trim range after stage 1 left the trim
-----------------------------------------------

With the stage-1 share gone, the table spans 14.67 to 18.78 dB from code 0
to 15 at tt, and the trim runs at the four corners with 20 samples each
(`signoff sim signoff/ikal.toml trim --corner tt,ss_cold,ss_hot,ff_cold`)
gave these results.

- Eleven replica units (Ic1 3.29 mA at tt), PTAT rhigh piece 6 um wide at
  0.74 squares: code 8 at 17.18 dB, 12 of 80 trims at code 15, every one an
  ss sample, and 29.9 to 30.0 mW at tt, code 15.
- Twelve replica units (Ic1 3.52 mA) and the rhigh piece at 0.79 squares,
  which gives back the 1.12 kohm of the narrow piece: code 8 at 17.27 dB,
  12 of 80 at code 15. Stage 1 adds little gain at 6.5 GHz for its current.
- RL2 from 66 to 72 ohm: code 8 at 17.90 dB, 2 of 80 at code 15 (sample 2
  of the ss trim point, 15.92 dB at code 8, 0.04 dB short of code 14).

A run of the sp bench at 27 C and code 8 with one corner part at a time
(tt MOS, resistors, capacitors and HBTs, one moved to its slow case) gives
-1.47 dB for wcs HBTs, -0.24 dB for wcs resistors, +0.43 dB for wcs
capacitors and -0.01 dB for ss MOS devices, so the HBT corner sets the
process spread, and the PTAT resistor's make-up cannot take it out. Code 8
cannot move up much further under trim_center_tt (at most 18 dB), and a
wider top range raises the code-15 power (29.9 mW at tt against the 30 mW of
power_budget) or lowers the code-0 current at ss_cold (6.39 mA against
6 mA).

The loop's output stage then changed for the model bench (entry 42), which
moved the mismatch draws of the samples. In `make signoff` every one of the
80 samples trims to codes 1 to 13 (the least, code 1, at ff_cold sample 16),
so trim_code_range is met with no step to spare at the bottom of ff.

42. The model's transfer curves with the stage-1 loop
------------------------------------------------------

The model bench holds each stage's base for its .dc sweep. With b1 held the
stage-1 loop railed, and its Newton solution put steps of about 20 uV into
the stage-2 curve at ss_cold, so the a3 fit refused it (2.92e-06 V rms
against 0.91 uV allowed). At ss_hot the sweep's operating point stopped on a
time step in the loop's output diode QD, an npn13G2 at 30 uW. Its selft=0 of
the schematic does not reach the extracted netlist, which holds the device
name and Nx only. With QD gone the sweep stopped in QR3 instead: gmin and
source stepping no longer converged with the larger bias core.

Fix: the output stage of the loop drives a divider (RLO 7.5 kohm over RD
30 kohm) in place of the diode, and the model's .dc decks hold pbias and the
loop's amplifier output and output stage at their operating points, where
gmin stepping converges at every corner (model_agreement 0.027 to 0.032 dB).
A 15 kohm RD took nearly all the pull-up current at ss_cold, MN3 idled at
10 uA, and its gate settled 0.64 V under vcc, further than the tail slews
in 10 us.

43. Two layout builds at once removed each other's PCell files
---------------------------------------------------------------

The faults check builds each faulty copy of the project at the same time.
The kit's PCell library writes each preprocessed module as a fixed name in
the temporary folder and deletes it after loading, so one build deleted a
file that another was about to load, and two faults' builds failed with
"No such file or directory: /tmp/bondpad_code_pre.py".

Fix: devices.py gives its PCell processes a temporary folder inside the
build's own output folder.

44. A power-up retry inside the AC decks
-----------------------------------------

The AC decks now take their power-ups from benches/powerup.inc, which tries
the trim bench's six step sizes, each from a reset, and logs the profile it
took. Three slips were met on the way. An alias set inside a foreach loop ran
as "no such command" 192 times in trim_steps, because ngspice expands aliases
when it reads the loop; the include picks the analysis by name with strcmp.
A failed op still leaves a plot with empty vectors, while a failed sp, ac or
noise leaves none; the include checks that the plot changed, and for op that
vcc has a value. A forced failure at ss_hot (1 us steps first) took the
second profile and wrote an sp.txt equal to the normal run's byte for byte.

signoff voids any run whose log holds an ngspice error, and a retried run
keeps the first try's errors, so the retry serves runs outside CI, such as
the crossings, and gives no verdict under signoff.

45. More stage-2 gain cost the intercept
----------------------------------------

To bring the later stages' noise down, stage 2 was given real gain: RE2 from
64 to 50 ohm with RL2 from 72 to 90 ohm, then RE2 57 ohm with RL2 72 ohm,
then RE2 50 ohm with RL2 60 ohm (schematic core with lumped wiring loads, tt,
code 8). The noise figure at 6.5 GHz fell by 0.1 to 0.2 dB, but IIP3 fell by
1.1 to 1.7 dB to -15.7 to -16.3 dBm, because the third stage then carries
more of the gain at the same output intercept (about 3.4 dBm). Stage 2 kept
RE2 64 ohm and RL2 72 ohm.

46. Stage-3 degeneration against DAC headroom
---------------------------------------------

Less gain in stage 3 with a better intercept needs more emitter impedance
at 6.5 GHz, which an RC emitter network can only give with more DC
resistance. RE3 of 30 ohm put ref3 at 1.28 V at ss_hot, code 15, 0.15 V
under vcc, where the DAC outputs lose current. A stage 3 without CE3 and with
RE3 15 ohm kept ref3 low but tilted the gain by 3.4 dB over the band and gave
IIP3 -16.7 dBm. RE3 is 27.6 ohm with CE3 1.63 pF; QR3 has two emitters and a
700 ohm RB3 with its 12.3 kohm match in the mirror base, which keeps ref3 at
1.19 V at ss_hot, code 15.

47. Emitter peaking tilts the gain with the trim code
------------------------------------------------------

With RB3 at 2 kohm and CC23 at 1 pF the response was flat at tt, code 8, but
the emitter zeros of stages 2 and 3 peak less at low current, so the slope
over the band moved by 0.9 dB from code 3 to code 12, and ff_cold at its
trimmed code (3) departed 1.07 dB from its 6.5 GHz gain. RB3 of 700 ohm with
CC23 of 0.49 pF makes a high-pass near 2 GHz that does not depend on the
current, and the emitter zeros were set lower; the greatest departure at the
trimmed codes fell to 0.73 dB (extracted core, ff_cold, code 3).

48. The output match against the intercept at the trimmed codes
---------------------------------------------------------------

S22 at ss_hot, code 15, was -7.78 dB with RL3 of 50 ohm, because the
wcs resistor raises the output resistance where the capacitance at the
output is largest. QR3 back to one emitter cut the VBE offset of the stage-3
mirror but raised the current at code 15 and the power to 30.36 mW, and
RL3 of 47.5 ohm left S22 at -7.90 dB. RL3 of 43 ohm with RER3 of 600 ohm
gives -8.23 dB at 29.95 mW (make signoff), and RL2 of 76 ohm restores the
gain at code 8. The lower load costs output intercept at low current, so
the two-tone at the trimmed codes fell by about 1 dB, to -16.4 dBm at tt
(code 6) and -19.8 dBm at ff_cold (code 3) (doc/runs/iip3_trimmed.txt);
iip3_tt at code 8 stays met at -15.25 dBm.

49. Returns that still cost gain after CE2 and CE3 moved
---------------------------------------------------------

With CE3 on its own pin the gain with the returns was still 0.68 dB low at
tt, code 0: RE3's gnd end sat 60 um of track from the pin (53.5 pH, 0.5 dB
alone), and Q1's emitter (53.6 pH) and the vb1 caps added the rest. CE now
precedes RE with RE's gnd end beside it (5.9 pH), and Q1's emitter, CD1 and
CD2 have pins. The taller row A then lengthened the stage-1 loop's returns,
which got pins on the top channel. In the script the pin list was first
named taps, which the tap counter overwrote; it is stage_pins. tools/returns.py
first read the Metal3 pad of a drop's own via stack as a second track and
found no drops; a track is now the shape whose far side reaches a terminal.
A loop of inductors has no DC solution in ngspice, so each inductor that
closes a loop has 1 mohm in series.

50. The returns configuration and its benches
---------------------------------------------

In tools/crossings.toml the new [vars] table came before kind and kit, so
TOML put them inside it; it moved after the top-level keys. A cell with only
netlist = made signoff refuse rows whose corners change the supply ("no
schematic"), so the returns cell lists the schematic too. signoff passes
such a netlist as an .include, which the model bench did not follow; it now
does (python/ikal/netlist.py). `--at code=0` reaches a command bench as
0.0, so returngain takes the code from the header.

51. The model ladder dropped the bypass capacitors behind return inductors
---------------------------------------------------------------------------

On the core with its returns model_agreement read 0.78 to 1.03 dB, because
the model bench kept only ladder capacitors to gnd or vcc, and the vb1 bank
and C1 now return through nodes of their own. The ladder keeps the return
network (inductors and the resistors among their nodes); model_agreement
with the returns is 0.021 dB.

52. The DAC compliance bench read high
--------------------------------------

ngspice 45 passes the temperature of a self-heated npn13G2 to the npn13G2
instances parsed ahead of it, and the loaded DAC copy stood before the stage
diodes, so its outputs read about 1.5 % high at ss_hot, code 15; both DAC
copies now come after the diodes. The held outputs' gate-drain capacitance,
multiplied through pexp, draws about 0.6 uA at the sweep's 15 mV/us, so the
0.20 V figure is read after the sweep. Merging the DAC's fixed share into
MD moved the ref3 steps by up to 1.24 %, because ref2 and ref3 had different
fixed shares; MF3 stays as one pbias finger.
