# IKAL

IKAL is a 3.1 to 9 GHz low-noise amplifier hard macro on IHP SG13G2 for the
UWB anchor receiver of an automotive digital-key chip. It gives 17.5 dB of
trimmed gain across UWB channels 5 and 9 from a 1.425 to 1.575 V supply and
from -40 to 125 C. Three common-emitter npn13G2 stages are biased from a PTAT
delta-VBE core, and a 4-bit current-steering DAC trims the bias of stages 2
and 3 once, on the test floor, from a single 6.5 GHz gain reading.

The input match is an LC ladder whose last shunt element is the Miller
capacitance of the stage-1 feedback capacitor CF. The series CB and the shunt
coil L1 set the lower band edge. The pad, C1, the series coil L2 and the
Miller capacitance at the base of Q1 set the upper edge, and the real part of
the input comes from CF working into the complex stage-1 load. Stage 2 is
degenerated with emitter peaking, and stage 3 has the 50 ohm rppd output load
and a high-pass coupling that tilts the band against the 1/f roll-off of
stage 1.

```
 rfin ──CB──┬──[L2]──┬── Q1 CE, CF c-b, RL1, CL1 ──CC12── Q2 CE, RE2||CE2, RL2 ──CC23── Q3 CE, RE3||CE3, RL3 = 50 ──CO── rfout
 (pad)      C1       [L1]                                  │ RB2                     │ RB3
            │         │ vb1 (20 pF to ground)              ref2                      ref3
           gnd   QR1 1:10 <── iref1 ──┐                    QR2 1:4                   QR3 1:5
                                      ├── ikal_bias  PTAT core (2:16 units), start-up, pbias
 trim[3:0] ──> ikal_dac ──────────────┴──> itrim2 into ref2, itrim3 into ref3
```

## Results

The table below was made by `signoff run signoff/ikal.toml` on the schematic
netlists (xschem, wire loads, no layout extracted) at the four locked corners
(tt 1.5 V 27 C; ss 1.425 V -40 C and 125 C with wcs passives and HBTs; ff
1.575 V -40 C with bcs), with 20 fixed-seed mismatch samples per corner for
the trimmed-gain rows. The range covers every corner, code and
sample of the row, and the last column names where the value nearest a limit
was found.

| Row | Limit | Range over corners, codes and samples | Worst at |
|---|---|---|---|
| 6.5 GHz tone gain from power-up, mid code (8), typical | at least 16, at most 19 dB | 18.064 dB | tt code=8 |
| 6.5 GHz tone gain from power-up, mid code (8), untrimmed | at least 13, at most 22 dB | 15.884 to 19.634 dB | ff_cold code=8 |
| gain at 6.5 GHz after trim | at least 16, at most 19 dB | 17.178 to 17.612 dB | ss_cold |
| gain at 6.5 GHz after trim, mismatch samples | at least 16, at most 19 dB | 16.974 to 18.082 dB | ff_cold sample 15 |
| least gain from 3.1 to 9 GHz after trim | at least 15 dB | 16.025 to 16.897 dB | ss_cold |
| least gain from 3.1 to 9 GHz after trim, mismatch samples | at least 15 dB | 15.726 to 17.386 dB | ss_hot sample 19 |
| greatest S11 from 3.1 to 9 GHz, mid code | at most -7 dB | -17.547 to -13.078 dB | ss_cold code=8 |
| greatest noise figure from 3.1 to 9 GHz, from .noise, mid code | at most 6 dB | 2.4012 to 4.6181 dB | ss_hot code=8 |
| greatest noise figure from 3.1 to 9 GHz at typical, from .noise (stretch) | at most 4.5 dB | 3.2616 dB | tt code=8 |
| least Rollett K from 0.1 to 40 GHz, lowest and highest codes | at least 1 | 304.5 to 1255.7 | ff_cold code=15 |
| least B1 from 0.1 to 40 GHz, lowest and highest codes | at least 0 | 0.0881 to 0.1531 | ff_cold code=0 |
| supply current 10 us after a 50 us supply ramp, lowest code | at least 5 mA | 5.3068 to 9.8903 mA | ss_cold code=0 |
| supply current 10 us after the ramp against its value 300 us after it, magnitude of the difference | at most 2 % | 5.2794e-12 to 3.914e-09 % | tt code=0 |
| supply power at the highest code (15), from a transient | at most 32 mW | 18.849 mW | tt code=15 |
| model against transistors, magnitude of the gain difference at 6.5 GHz | at most 0.5 dB | not built |  |
| IIP3 at 6.5 GHz on the model (stretch) | at least -16 dBm | not built |  |
| phase margin of the bias core's loop with its real loads | at least 45 deg | 82.325 to 91.434 deg | ff_cold |
| peak-to-peak supply current over the last 50 us of a 400 us power-up, lowest code | at most 1 % | 5.3843e-09 to 1.6492e-08 % | ff_cold code=0 |

The Verilog-A model rows are not built yet, and no layout is drawn; both
stand in signoff/pending, which `make check` prints.

## Use

Two commands set the project up and check it on a fresh chip machine:

| Command | Does |
|---|---|
| `make typical` | netlists every schematic, then runs every bench at the typical corner and prints the table of results (build/typical_table.md) |
| `make check` | the tests (`python3 -m pytest -q tests`), then `signoff run signoff/ikal.toml` whole, then signoff/pending |

`.ci/run` installs the Python packages and runs `make check`. Other targets:
`make trim-table` rebuilds data/trim_table.csv at typical, and `make runs`
writes the recorded runs of doc/runs (trim sweep, mismatch spread, noise
breakdown, stage gains over temperature, power-up transients, crossings), and
`make plots` draws the typical S-parameter and noise plots of doc/plots (it
imports matplotlib).

## Tools

The chip machine provides ngspice 45 with libngspice, xschem, the IHP SG13G2
kit under `$PDK_ROOT`, GNU make, Python 3.11 and the sign-off command
`signoff`. The Python packages are numpy, scipy, scikit-rf and pytest from
PyPI. `signoff` is the project's sign-off: its last line decides, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
stands in signoff/pending.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem | leaf schematics: ikal_stage1, ikal_stage2, ikal_stage3, ikal_bias, ikal_dac |
| spice | levels above the leaves (ikal_core, ikal_lna) and the coil and pad models |
| benches | ngspice decks, their fixtures, and ikal_cells.toml (the cells and benches that both signoff configurations include) |
| python/ikal | noise figure, stability factors, noise shares, trim procedure, trim bench and table generator |
| signoff | the locked limits, the configuration and the pending list |
| data | trim_table.csv, generated by `make trim-table` |
| doc | datasheet, design review, design failures, bias and DAC notes, recorded runs, plots |
| tests | pytest tests, with their inputs in tests/cases |
| tools | results table, recorded runs, plots and the crossing corners |
