# IKAL

IKAL is a 3.1 to 9 GHz low-noise amplifier hard macro on IHP SG13G2 for the
UWB anchor receiver of an automotive digital-key chip. It gives 17.5 dB of
trimmed gain across UWB channels 5 and 9 from a 1.425 to 1.575 V supply and
from -40 to 125 C. Three common-emitter npn13G2 stages are biased from a PTAT
delta-VBE core, and a 4-bit DAC trims the bias of stages 2 and 3 once, on
the test floor, from a single 6.5 GHz gain reading. The DAC sets those
currents through an exponential law, so every code step multiplies them by
the same ratio and the gain steps evenly. Stage 1 stays outside the trim:
a bias loop holds its collector current at twelve times the bias core's
reference, a resistor ratio, so its match and noise do not move with the
code.

The input match is an LC ladder whose last shunt element is the Miller
capacitance of the stage-1 feedback capacitor CF. The series CB and the shunt
coil L1 set the lower band edge. The pad, C1, the series coil L2 and the
Miller capacitance at the base of Q1 set the upper edge, and the real part of
the input comes from CF working into the complex stage-1 load. Stage 2 is
degenerated with emitter peaking, and stage 3 has the 50 ohm rppd output load
and a light emitter resistor. CE2 and CE3 tilt the band against the 1/f
roll-off of stage 1.

The stage-1 loop compares the drop across RL1, sensed through a 30 kohm tap,
with the drop of iref1 across a replica of twelve RL1 units from the same
vcc, in an hv NMOS amplifier whose 20 pF output node is the dominant pole.
Its output stage drives vb1, the cold end of L1, through 3 kohm, and vb1 is
bypassed by 15 pF beside Q1 and 5 pF behind a 5 ohm damping resistor.

```
 rfin ──CB──┬──[L2]──┬── Q1 CE, CF c-b, RL1, CL1 ──CC12── Q2 CE, RE2||CE2, RL2 ──CC23── Q3 CE, RE3||CE3, RL3 = 50 ──CO── rfout
 (pad)      C1       [L1]          │ c1 (sense tap)         │ RB2                     │ RB3
            │         │ vb1 <─RS─ loop amp <── replica 12 x RL1 from vcc   ref2              ref3
           gnd   15 pF + 5 pF        │ iref1 (sink)          QR2 1:7.8                 QR3 1:20
                                     ├── ikal_bias  PTAT core (8:64 units), start-up, pbias, itail
 trim[3:0] ──> ikal_dac (exponential, 16:16 pair) ──> iref2 into ref2, iref3 into ref3
```

## Results

The table below gives every row's worst value on the drawn core as extracted
(capacitance only) with ikal_bias and ikal_dac from their schematics, at the
four locked corners, with 20 fixed-seed mismatch samples per corner for the
trimmed-gain rows and at tt for the stage-1 current, and beside it the worst
value with the core simulated from its schematic. Both columns come from
doc/runs/schematic_extracted.txt (`make runs`), except the three model rows,
which come from the model bench in `make signoff`; `signoff run
signoff/ikal.toml` judges the same extracted core and the model. The status
words are signoff's, and "met" means met on the transistors. The model's
IIP3 comes from a3 fitted to each stage's .dc transfer curve, as the
specification asks, and reads about 5 dB above the transistor two-tone
(-10.0 against -15.3 dBm at tt, code 8). The headroom and stage-1 loop
benches probe the extracted core's flat node names, so they have no
schematic figure. `signoff run signoff/ikal_core.toml` passes DRC, LVS,
extraction and core_gain_6g5 on the drawn core (605 x 342 um,
doc/plots/ikal_core_layout.png). In `make signoff` every row of
signoff/ikal.toml is met, including the trim range and both budget rows, and
the faults check catches the four circuit faults (the layout fault is held
by signoff/ikal_core.toml). `signoff run signoff/ikal_returns.toml` judges
every row again on the extracted core with the inductance of its drawn gnd
and vcc returns (build/returns/ikal_core.spice), trimmed from a table taken
from that netlist (build/returns/trim_table.csv), and adds the last four rows
of the table, whose figures are from its run in `make check` (build/signoff/ikal_returns).
signoff/pending, which `make check` prints, lists the parts not built yet
(the drawn bias core and DAC, the macro top and the bypass range), the two
noise budgets of the later stages that the intercept row holds over their
figures, and one hot crossing where the DAC's stage-2 output loses more than
2 % (doc/runs/dac_crossings.txt). doc/datasheet.rst gives the ranges, the output
match and flatness at each corner, the core with and without its drawn
returns, the stage-1 loop, the IIP3 at the trimmed codes and the trim table.

| Row | Limit | Extracted core, worst | Where | Status | Schematic, worst |
|---|---|---|---|---|---|
| 6.5 GHz tone gain from power-up, mid code (8), typical | at least 16, at most 19 dB | 17.837 dB | tt code=8 | met | 19.403 dB |
| 6.5 GHz tone gain from power-up, mid code (8), untrimmed | at least 13, at most 22 dB | 18.673 dB | ff_cold code=8 | met | 20.311 dB |
| gain at 6.5 GHz after trim | at least 16, at most 19 dB | 17.374 dB | tt | met | 18.358 dB |
| gain at 6.5 GHz after trim, mismatch samples | at least 16, at most 19 dB | 17.108 dB | ss_cold sample 16 | met | 18.839 dB |
| least gain from 3.1 to 9 GHz after trim | at least 15 dB | 16.795 dB | ss_cold | met | 16.61 dB |
| least gain from 3.1 to 9 GHz after trim, mismatch samples | at least 15 dB | 16.571 dB | ss_cold sample 14 | met | 16.477 dB |
| greatest S11 from 3.1 to 9 GHz, mid code | at most -7 dB | -12.277 dB | ss_cold code=8 | met | -16.448 dB |
| greatest noise figure from 3.1 to 9 GHz, from .noise, mid code | at most 6 dB | 4.4856 dB | ss_hot code=8 | met | 4.4183 dB |
| greatest noise figure from 3.1 to 9 GHz at typical, from .noise | at most 4.5 dB | 3.3156 dB | tt code=8 | met (stretch) | 3.2729 dB |
| least Rollett K from 0.1 to 40 GHz, lowest and highest codes | at least 1 | 103.31 | ff_cold code=15 | met | 56.186 |
| least B1 from 0.1 to 40 GHz, lowest and highest codes | at least 0 | 0.138 | ff_cold code=0 | met | 0.137 |
| supply current 10 us after a 50 us supply ramp, lowest code | at least 5 mA | 6.0658 mA | ss_cold code=0 | met | 6.0644 mA |
| supply current 10 us after the ramp against its value 300 us after it, magnitude of the difference | at most 2 % | 0.0007206 % | ss_hot code=0 | met | 0.00070996 % |
| supply power at the highest code (15), from a transient | at most 32 mW | 29.95 mW | tt code=15 | met | 29.94 mW |
| model against transistors, magnitude of the gain difference at 6.5 GHz | at most 0.5 dB | 0.0304 dB | ff_cold | met | not run |
| IIP3 at 6.5 GHz on the model (a3 from .dc curves, reads above the transistor two-tone) | at least -16 dBm | -12.201 dBm | ff_cold | met (stretch) | not run |
| phase margin of the bias core's loop with its real loads | at least 45 deg | 98.148 deg | ff_cold | met | 98.148 deg |
| stage-1 collector current at code 15 against code 0 in one run, magnitude of the difference | at most 1 % | 0 % | tt | met | not measured |
| drop across RL1 against the replica drop, mid code, magnitude of the difference | at most 1 % | 0.25231 % | ss_cold | met | not measured |
| stage-1 collector current, mismatch samples, mid code, from the drop across RL1 of 150 ohm | at least 3.256, at most 3.784 mA | 3.7186 mA | tt sample 14 | met | not measured |
| phase margin of the stage-1 bias loop at the amplifier's output, with coils, pad, CB and Q1 | at least 45 deg | 54.451 deg | ff_cold | met | not measured |
| stage-1 collector current 10 us after a 50 us ramp against 300 us after it, lowest code | at most 2 % | 0.0018729 % | ss_hot code=0 | met | 0.0018449 % |
| peak-to-peak supply current over the last 50 us of a 400 us power-up, lowest code | at most 1 % | 7.908e-08 % | ff_cold code=0 | met | 9.601e-08 % |
| IIP3 from two tones at 6.5 and 6.6 GHz, -45 dBm each, mid code, on the transistors | at least -16 dBm | -15.252 dBm | tt code=8 | met | -16.364 dBm |
| greatest collector-base forward bias of Q1, Q2 and Q3 after power-up, lowest and highest codes | at most 0.3 V | 0.21599 V | ss_hot code=15 | met | not measured |
| 6.5 GHz gain at the mid code (8), typical, 27 C, 1.5 V | at least 17, at most 18 dB | 17.883 dB | tt | met | 19.458 dB |
| greatest gain step between adjacent codes at 6.5 GHz, typical, 27 C | at most 0.5 dB | 0.32992 dB | tt | met | 0.3268 dB |
| least gain step between adjacent codes at 6.5 GHz, typical, 27 C | at least 0 dB | 0.1579 dB | tt | met | 0.15832 dB |
| trim code chosen at 27 C and 1.5 V, mismatch samples, so a step is left at each end | at least 1, at most 14 | 13 | ss_cold sample 1 | met | 0 |
| greatest S22 from 3.1 to 9 GHz, lowest and highest codes, into the 100 fF mixer load | at most -8 dB | -8.2344 dB | ss_hot code=15 | met | -10.024 dB |
| greatest departure of the gain from 3.1 to 9 GHz from its 6.5 GHz value, at the code chosen at 27 C | at most 0.8 dB | 0.7021 dB | ff_cold | met | 0.7273 dB |
| DAC output current lost at code 15 into the stage loads against an output held 0.75 V under vcc, worse of ref2 and ref3 | at most 2 % | 1.319 % | ss_hot | met | 1.319 % |
| supply power at the highest code (15), typical | at most 30 mW | 29.95 mW | tt code=15 | met | 29.94 mW |
| supply current 10 us after a 50 us supply ramp, lowest code, ss at -40 C | at least 6 mA | 6.0658 mA | ss_cold code=0 | met | 6.0644 mA |
| greatest S11 from 3.1 to 9 GHz, mid code, ss at 125 C and 1.575 V | at most -7 dB | -14.569 dB | ss_hot code=8 vdd=1.575 vdig=1.32 | met | -21.093 dB |
| least Rollett K from 0.1 to 40 GHz, lowest and highest codes, ss at 125 C and 1.575 V | at least 1 | 124.42 | ss_hot code=15 vdd=1.575 vdig=1.32 | met | 79.636 |
| least B1 from 0.1 to 40 GHz, lowest and highest codes, ss at 125 C and 1.575 V | at least 0 | 0.2328 | ss_hot code=0 vdd=1.575 vdig=1.32 | met | 0.2318 |
| 6.5 GHz gain of the stage model in the extracted ladder, mid code (8), typical | at least 16, at most 19 dB | 17.855 dB | tt | met | not run |
| greatest noise figure from 3.1 to 9 GHz with the returns, from .noise, mid code, ss at 125 C | at most 5 dB | 4.494 dB | ss_hot code=8 | met | not run |
| 6.5 GHz gain with the drawn returns against the core without them, lowest and highest codes, magnitude of the difference | at most 0.5 dB | 0.194 dB | ff_cold code=0 | met | not run |
| greatest S22 from 3.1 to 9 GHz with the returns, lowest and highest codes, into the 100 fF mixer load | at most -8 dB | -8.445 dB | ss_hot code=15 | met | not run |
| greatest departure of the gain from 3.1 to 9 GHz from its 6.5 GHz value with the returns, at the code chosen at 27 C | at most 0.8 dB | 0.686 dB | ss_cold | met | not run |

## Use

Two commands set the project up and check it on a fresh chip machine:

| Command | Does |
|---|---|
| `make typical` | netlists every schematic, then runs every bench at the typical corner and prints the table of results (build/typical_table.md) |
| `make check` | the tests (`python3 -m pytest -q tests`), then `signoff run` whole on signoff/ikal.toml and signoff/ikal_core.toml, then the gain spread at 6.5 GHz before and after trim (`make spread`), then `signoff run` whole on signoff/ikal_returns.toml (`make signoff-returns`), then signoff/pending |

`.ci/run` installs the Python packages and runs `make check`, then `make
typical`. `make typical CORES=2` gives each signoff sim call two cores. Other targets:
`make trim-table` rebuilds data/trim_table.csv at typical. `make signoff-returns`
writes build/returns/ikal_core.spice and its trim table
build/returns/trim_table.csv, then runs signoff/ikal_returns.toml. `make runs`
writes the recorded runs of doc/runs (trim sweep, mismatch spread, noise
breakdown, stage gains over temperature, power-up transients, bias and DAC,
crossings on the extracted core and on the schematic, supply feed, IIP3 at the
trimmed codes, every row on the schematic beside the extracted core, the
model against the transistors, power-up from three ramps and a supply dip,
the DAC at the crossings, and S22 read back from `make touchstone` in scikit-rf).
`make returns` writes doc/runs/returns.txt, the extracted core with the
inductance of its drawn gnd and vcc returns beside the extracted core alone
at the four corners, codes 0 and 15 (tools/returns.py, which imports
the klayout package). `make build/returns/ikal_core.spice` writes only that
netlist. `make model` compiles model/ikal_stage.va, and `make touchstone` writes
Touchstone files of the extracted amplifier at the four corners and codes 0,
8 and 15 into build/touchstone (it imports scikit-rf).
`make layout` draws ikal_core, `make layout-plot` draws
doc/plots/ikal_core_layout.png (it imports the klayout package), and `make
plots` runs the sp, noise, trim, twotone and model benches into build/plots
and draws the datasheet plots, each by its own script in doc/plots (they
import matplotlib).

## Tools

The chip machine provides ngspice 45 with libngspice, xschem, Magic, KLayout,
OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3.11 and the
sign-off command `signoff`. The Python packages are numpy, scipy, scikit-rf
and pytest from PyPI, and matplotlib for the plots. `signoff` is the
project's sign-off: its last line decides, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
stands in signoff/pending.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem | leaf schematics: ikal_stage1, ikal_stage2, ikal_stage3, ikal_bias, ikal_dac |
| layout/ikal_core | the Magic Tcl script that draws ikal_core, and devices.py, which places the kit's KLayout PCells |
| spice | levels above the leaves (ikal_core, ikal_lna) and the coil and pad models |
| benches | ngspice decks, their fixtures, ikal_benches.toml (the benches and simulator options that signoff/ikal.toml, signoff/ikal_returns.toml and tools/crossings.toml include) and ikal_cells.toml (the leaf cells with the extracted core) |
| model | the Verilog-A stage model (compiled by `make model` with OpenVAF) |
| python/ikal | noise figure, stability factors, noise shares, IM3, trim procedure, trim bench and table generator, model bench and fit, gain with and without the drawn returns |
| signoff | the locked limits, the configurations and the pending list |
| data | trim_table.csv, generated by `make trim-table` |
| doc | datasheet, design review, design failures, budget, bias and DAC notes, recorded runs, plots with their scripts |
| tests | pytest tests, with their inputs in tests/cases |
| tools | results table, recorded runs, the crossing corners and the return inductance run |
