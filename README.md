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
and a light emitter resistor. CE2 tilts the band against the 1/f roll-off
of stage 1.

```
 rfin ──CB──┬──[L2]──┬── Q1 CE, CF c-b, RL1, CL1 ──CC12── Q2 CE, RE2||CE2, RL2 ──CC23── Q3 CE, RE3||CE3, RL3 = 50 ──CO── rfout
 (pad)      C1       [L1]                                  │ RB2                     │ RB3
            │         │ vb1 (20 pF to ground)              ref2                      ref3
           gnd   QR1 1:10 <── iref1 ──┐                    QR2 1:7.8                 QR3 1:20
                                      ├── ikal_bias  PTAT core (2:16 units), start-up, pbias
 trim[3:0] ──> ikal_dac ──────────────┴──> itrim2 into ref2, itrim3 into ref3
```

## Results

The table below was made by `signoff run signoff/ikal.toml` with ikal_core
drawn and extracted (capacitance only) and ikal_bias and ikal_dac simulated
from their schematics, at the four locked corners with 20 fixed-seed mismatch
samples per corner for the trimmed-gain rows. `signoff run
signoff/ikal_core.toml` passes DRC, LVS, extraction and core_gain_6g5 on the
drawn core (331 x 238 um, doc/plots/ikal_core_layout.png). Open rows stand in
signoff/pending, which `make check` prints.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 6.5 GHz tone gain from power-up, mid code (8), typical | at least 16, at most 19 | 18.902 | dB | tt code=8 | 18.902 | 18.902 | met on the schematic |
| 6.5 GHz tone gain from power-up, mid code (8), untrimmed | at least 13, at most 22 | 20.248 | dB | ff_cold code=8 | 17.246 | 20.248 | met on the schematic |
| gain at 6.5 GHz after trim | at least 16, at most 19 | 16.895 | dB | ss_hot | 16.895 | 17.677 | met on the schematic |
| gain at 6.5 GHz after trim, mismatch samples | at least 16, at most 19 | 15.795 | dB | ss_cold sample 1 | 15.795 | 18.5 | missed on the schematic |
| least gain from 3.1 to 9 GHz after trim | at least 15 | 15.871 | dB | ss_hot | 15.871 | 16.812 | met on the schematic |
| least gain from 3.1 to 9 GHz after trim, mismatch samples | at least 15 | 15.127 | dB | ss_cold sample 1 | 15.127 | 17.654 | met on the schematic |
| greatest S11 from 3.1 to 9 GHz, mid code | at most -7 | -13.511 | dB | ss_cold code=8 | -17.273 | -13.511 | met on the schematic |
| greatest noise figure from 3.1 to 9 GHz, from .noise, mid code | at most 6 | 4.6864 | dB | ss_hot code=8 | 2.5663 | 4.6864 | met on the schematic |
| greatest noise figure from 3.1 to 9 GHz at typical, from .noise | at most 4.5 | 3.4611 | dB | tt code=8 | 3.4611 | 3.4611 | met on the schematic (stretch) |
| least Rollett K from 0.1 to 40 GHz, lowest and highest codes | at least 1 | 69.356 |  | ff_cold code=15 | 69.356 | 624.17 | met on the schematic |
| least B1 from 0.1 to 40 GHz, lowest and highest codes | at least 0 | 0.0873 |  | ff_cold code=0 | 0.0873 | 0.1494 | met on the schematic |
| supply current 10 us after a 50 us supply ramp, lowest code | at least 5 | 5.0782 | mA | ss_cold code=0 | 5.0782 | 9.3986 | met on the schematic |
| supply current 10 us after the ramp against its value 300 us after it, magnitude of the difference | at most 2 | 3.1941e-09 | % | ff_cold code=0 | 1.4429e-09 | 3.1941e-09 | met on the schematic |
| supply power at the highest code (15), from a transient | at most 32 | 30.055 | mW | tt code=15 | 30.055 | 30.055 | met on the schematic |
| model against transistors, magnitude of the gain difference at 6.5 GHz | at most 0.5 |  | dB |  |  |  | not measured |
| IIP3 at 6.5 GHz on the model | at least -16 |  | dBm |  |  |  | not measured (stretch) |
| phase margin of the bias core's loop with its real loads | at least 45 | 87.059 | deg | ff_cold | 87.059 | 95.998 | met on the schematic |
| peak-to-peak supply current over the last 50 us of a 400 us power-up, lowest code | at most 1 | 1.7686e-08 | % | ss_cold code=0 | 4.7526e-09 | 1.7686e-08 | met on the schematic |
| IIP3 from two tones at 6.5 and 6.6 GHz, -45 dBm each, mid code, on the transistors | at least -16 | -14.468 | dBm | tt code=8 | -14.468 | -14.468 | met on the schematic |
| greatest collector-base forward bias of Q1, Q2 and Q3 after power-up, lowest and highest codes | at most 0.3 | 0.23767 | V | ss_hot code=15 | -0.28648 | 0.23767 | met on the schematic |
| greatest S11 from 3.1 to 9 GHz, mid code, ss at 125 C and 1.575 V | at most -7 | -15.649 | dB | ss_hot code=8 vdd=1.575 vdig=1.32 | -15.649 | -15.649 | met on the schematic |
| least Rollett K from 0.1 to 40 GHz, lowest and highest codes, ss at 125 C and 1.575 V | at least 1 | 84.778 |  | ss_hot code=15 vdd=1.575 vdig=1.32 | 84.778 | 613.11 | met on the schematic |
| least B1 from 0.1 to 40 GHz, lowest and highest codes, ss at 125 C and 1.575 V | at least 0 | 0.1494 |  | ss_hot code=0 vdd=1.575 vdig=1.32 | 0.1494 | 0.1496 | met on the schematic |

## Use

Two commands set the project up and check it on a fresh chip machine:

| Command | Does |
|---|---|
| `make typical` | netlists every schematic, then runs every bench at the typical corner and prints the table of results (build/typical_table.md) |
| `make check` | the tests (`python3 -m pytest -q tests`), then `signoff run signoff/ikal.toml` whole, then signoff/pending |

`.ci/run` installs the Python packages and runs `make check`. Other targets:
`make trim-table` rebuilds data/trim_table.csv at typical, and `make runs`
writes the recorded runs of doc/runs (trim sweep, mismatch spread, noise
breakdown, stage gains over temperature, power-up transients, bias and DAC,
crossings on the extracted core and on the schematic, supply feed, IIP3 at the
trimmed codes, and every row on the schematic beside the extracted core).
`make layout` draws ikal_core, `make layout-plot` draws
doc/plots/ikal_core_layout.png (it imports the klayout package), and `make
plots` draws the typical S-parameter and noise plots of doc/plots (it imports
matplotlib).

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
| layout/ikal_core | the Magic Tcl script that draws ikal_core, and devices.py, which places the kit's KLayout PCells |
| spice | levels above the leaves (ikal_core, ikal_lna) and the coil and pad models |
| benches | ngspice decks, their fixtures, and ikal_cells.toml (the cells and benches that both signoff configurations include) |
| python/ikal | noise figure, stability factors, noise shares, trim procedure, trim bench and table generator |
| signoff | the locked limits, the configuration and the pending list |
| data | trim_table.csv, generated by `make trim-table` |
| doc | datasheet, design review, design failures, bias and DAC notes, recorded runs, plots |
| tests | pytest tests, with their inputs in tests/cases |
| tools | results table, recorded runs, plots, the layout plot and the crossing corners |
