# ==============================================================================
#  test_model_fit.py  --  a3 from .dc transfer curves
# ==============================================================================

import numpy as np
import pytest

from ikal import model_fit
from ikal.rf import WrdataError

from conftest import CASES

CENTRE = 1.0
OUTPUT = "v(out)"
THERMAL_VOLTAGE = 0.025852


def write_curve(path, sweep, values):
    rows = [f" {x:.10e}  {y:.12e}" for x, y in zip(sweep, values)]
    path.write_text("\n".join([f" v-sweep  {OUTPUT}", *rows]) + "\n")
    return path


def sweep(half=0.01, count=41):
    return np.linspace(CENTRE - half, CENTRE + half, count)


def cubic(x, a1, a2, a3):
    u = x - CENTRE
    return 1.2 + a1 * (u + a2 * u ** 2 + a3 * u ** 3)


# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a3", [-40.0, 40.0, -0.5])
def test_known_cubic_gives_its_a3(tmp_path, a3):
    x = sweep()
    path = write_curve(tmp_path / "cubic.txt", x, cubic(x, -0.8, 3.0, a3))
    fit = model_fit.fit_a3(*model_fit.read_curve(path, OUTPUT), CENTRE)
    assert fit.a3 == pytest.approx(a3, rel=1e-4)
    assert fit.a1 == pytest.approx(-0.8, rel=1e-6)
    assert fit.a2 == pytest.approx(3.0, rel=1e-4)
    assert fit.output == pytest.approx(1.2, abs=1e-9)


def test_exponential_collector_gives_one_sixth_over_vt_squared():
    # v(c) = vcc - RL Ic exp(v / VT): a3 = 1 / (6 VT^2), about 249 per V^2
    x = sweep()
    values = 1.3 - 150 * 3e-3 * np.exp((x - CENTRE) / THERMAL_VOLTAGE)
    fit = model_fit.fit_a3(x, values, CENTRE)
    assert fit.a3 == pytest.approx(1 / (6 * THERMAL_VOLTAGE ** 2), rel=1e-3)
    assert fit.a2 == pytest.approx(1 / (2 * THERMAL_VOLTAGE), rel=1e-3)


def test_off_centre_sweep_is_referred_to_the_centre():
    x = np.linspace(CENTRE - 0.006, CENTRE + 0.012, 37)
    fit = model_fit.fit_a3(x, cubic(x, 2.0, 0.0, -25.0), CENTRE)
    assert fit.a3 == pytest.approx(-25.0, rel=1e-4)


# ------------------------------------------------------------------------------
#  Curves that must fail
# ------------------------------------------------------------------------------

def test_noisy_curve_fails():
    x = sweep()
    noise = 1e-4 * np.random.default_rng(7).standard_normal(x.size)
    with pytest.raises(model_fit.FitError, match="noisy or broken"):
        model_fit.fit_a3(x, cubic(x, -0.8, 3.0, -40.0) + noise, CENTRE)


def test_curve_that_drops_to_zero_fails():
    # a .dc sweep after a transient operating point keeps only its first point
    x = sweep()
    values = cubic(x, -0.8, 3.0, -40.0)
    values[1:] = 0.0
    with pytest.raises(model_fit.FitError, match="noisy or broken"):
        model_fit.fit_a3(x, values, CENTRE)


def test_short_curve_fails():
    with pytest.raises(model_fit.FitError, match="fewer than 11"):
        model_fit.fit_a3(*model_fit.read_curve(CASES / "model_dc_short.txt", OUTPUT), CENTRE)


def test_centre_at_the_edge_fails():
    x = sweep()
    with pytest.raises(model_fit.FitError, match="on a side"):
        model_fit.fit_a3(x, cubic(x, -0.8, 0.0, -40.0), x[2])


def test_flat_curve_fails():
    x = sweep()
    with pytest.raises(model_fit.FitError):
        model_fit.fit_a3(x, np.full(x.size, 1.2), CENTRE)


@pytest.mark.parametrize("name, message", [
    ("model_dc_text.txt",           "not a number"),
    ("model_dc_missing_vector.txt", r"missing vector v\(out\)"),
    ("absent.txt",                  "cannot read"),
])
def test_garbled_or_missing_file_fails(name, message):
    with pytest.raises(WrdataError, match=message):
        model_fit.read_curve(CASES / name, OUTPUT)


# ------------------------------------------------------------------------------
#  Bench command
# ------------------------------------------------------------------------------

def test_bench_without_signoff_environment_fails(run_module, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                 "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDIG"):
        monkeypatch.delenv(name, raising=False)
    result = run_module("ikal.model", "--fixture", "benches/fixture_ac.inc", "--lna", "spice/ikal_lna.spice",
                        "--osdi", "build/model/ikal_stage.osdi", "--source", "model/ikal_stage.va",
                        "--icc-min-ma", "5", "--icc-max-ma", "26")
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "not set" in result.stderr
