# ==============================================================================
#  test_dac_codes.py  --  DAC bench figures on ideal stand-in cells
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "dac_codes.sp"
PAIRS = ("xbias ", "xdac ", "xbiashold ", "xdachold ")

# Output current k exp(0.07 code) (1 + slope (vcc - vout)) from vcc, so every
# figure has a closed form.
STAND_IN = """
.subckt ikal_bias vcc gnd pbias iref1 itail
isink iref1 gnd 300u
rpbias pbias gnd 1meg
ritail itail gnd 1meg
.ends
.subckt ikal_dac vcc gnd pbias trim0 trim1 trim2 trim3 iref2 iref3
rtrim0 trim0 gnd 1g
rtrim1 trim1 gnd 1g
rtrim2 trim2 gnd 1g
rtrim3 trim3 gnd 1g
bout2 vcc iref2 i = {k2}*exp(0.07*(v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3))/vdig)*(1 + {slope2}*(v(vcc) - v(iref2)))
bout3 vcc iref3 i = {k3}*exp(0.07*(v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3))/vdig)*(1 + {slope3}*(v(vcc) - v(iref3)))
.ends
"""

# loads: the replica resistor and the stage reference nodes held under vcc
LOADS = """
rrep vcc ref1 1k
vload2 ref2 0 {vdd - 0.40}
vload3 ref3 0 {vdd - 0.30}
"""


def stand_in_deck(directory, slope2, slope3, k2=200e-6, k3=160e-6, stop=None):
    lines = []
    for line in DECK.read_text().splitlines():
        if line.startswith(".include"):
            continue
        if line.startswith("x") and not line.startswith(PAIRS):
            continue
        if stop and line.strip().startswith("tran "):
            line = line.replace("84u", stop)
        lines.append(line)
    title, body = lines[0], "\n".join(lines[1:])
    params = f".param k2={k2} k3={k3} slope2={slope2} slope3={slope3}\n"
    path = directory / "dac_codes.sp"
    path.write_text(f"{title}\n{params}{STAND_IN}{LOADS}{body}\n")
    return path


def run(directory, **kwargs):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the DAC bench case cannot run")
    deck = stand_in_deck(directory, **kwargs)
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=directory, capture_output=True,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    guards = [line for line in result.stdout.splitlines() if line.startswith("guard:")]
    return {name: float(value) for name, value in figures.items()}, guards


def loss_pct(slope, drop):
    return 100 * slope * (0.75 - drop) / (1 + 0.75 * slope)


def test_known_answer(tmp_path):
    figures, guards = run(tmp_path, slope2=0.02, slope3=0.04)
    assert not guards
    assert figures["loss_code15_pct"] == pytest.approx(loss_pct(0.04, 0.30), abs=0.01)
    assert figures["compliance_020_pct"] == pytest.approx(loss_pct(0.04, 0.20), abs=0.01)
    assert figures["ref2_v_15"] == pytest.approx(1.10, abs=1e-6)
    assert figures["ref3_v_15"] == pytest.approx(1.20, abs=1e-6)
    assert figures["lsb_np"] == pytest.approx(0.07, abs=1e-4)
    assert figures["range_ratio"] == pytest.approx(math.exp(1.05), rel=1e-3)
    assert figures["monotonic"] == 1


def test_worse_output_either_way_round(tmp_path):
    first, _ = run(tmp_path, slope2=0.06, slope3=0.01)
    second, _ = run(tmp_path, slope2=0.01, slope3=0.06)
    assert first["compliance_020_pct"] == pytest.approx(loss_pct(0.06, 0.20), abs=0.01)
    assert second["compliance_020_pct"] == pytest.approx(first["compliance_020_pct"], abs=0.01)
    # ref2 sits 0.40 V and ref3 0.30 V under vcc, so the two orders differ here
    assert first["loss_code15_pct"] == pytest.approx(loss_pct(0.06, 0.40), abs=0.01)
    assert second["loss_code15_pct"] == pytest.approx(loss_pct(0.06, 0.30), abs=0.01)


def test_failed_measurement_prints_no_figures(tmp_path):
    figures, guards = run(tmp_path, slope2=0.02, slope3=0.02, stop="82u")
    assert guards == ["guard: a measurement failed so no DAC figures"]
    assert "loss_code15_pct" not in figures and "compliance_020_pct" not in figures


def test_dead_output_prints_no_figures(tmp_path):
    figures, guards = run(tmp_path, slope2=0.02, slope3=0.02, k3=0.0)
    assert len(guards) == 1 and "stage reference is off" in guards[0]
    assert "loss_code15_pct" not in figures
