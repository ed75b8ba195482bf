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
