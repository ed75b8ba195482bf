# ==============================================================================
#  test_powerup.py  --  bias core start figures and their failures
# ==============================================================================

import pytest

from ikal import powerup

from conftest import CASES

NOT_STARTED = ["powerup_dead.txt", "powerup_high.txt", "powerup_unsettled.txt"]

GARBLED = {
    "powerup_text.txt":          "not a number",
    "powerup_no_code.txt":       "missing vector code",
    "powerup_code_fraction.txt": "not one integer",
    "powerup_supply_down.txt":   "supply ends at",
    "powerup_short.txt":         "final window",
    "absent.txt":                "cannot read",
}


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

def test_ramp_known(run_module):
    # Ramp to 1.5 V over 10 us, so 99 % (1.485 V) falls at 9.9 us. The current
    # passes 4 mA, half of its final 8 mA, at 5.6 us and 0.84 V, and falls from
    # 10 mA at 10 us to 8 mA at 16 us, leaving the 2 % band (8.16 mA) at 15.52 us.
    result = run_module("ikal.powerup", CASES / "powerup_ramp.txt")
    assert figures(result) == {
        "started":      1,
        "icc_ma":       pytest.approx(8.0, abs=1e-4),
        "ramp_end_us":  pytest.approx(9.9, abs=1e-4),
        "settle_us":    pytest.approx(5.62, abs=1e-4),
        "vcc_start_v":  pytest.approx(0.84, abs=1e-4),
        "vcc_settle_v": pytest.approx(1.5, abs=1e-4),
    }


def test_settles_from_below(run_module):
    # The current rises from 0 at 10 us to 8 mA at 20 us and enters the 2 %
    # band at 7.84 mA, 19.8 us, which is 9.9 us after the ramp ends.
    values = figures(run_module("ikal.powerup", CASES / "powerup_from_below.txt"))
    assert values["started"] == 1
    assert values["settle_us"] == pytest.approx(9.9, abs=1e-4)
    assert values["vcc_start_v"] == pytest.approx(1.5, abs=1e-4)


def test_dip_judges_last_rise(run_module):
    # The supply is back at 1.485 V at 140.9 us. The current passes 8 mA at
    # 144.46 us and falls from 20 mA at 150 us to 16 mA at 160 us, leaving the
    # 2 % band (16.32 mA) at 159.2 us. 12 mA was drawn before the dip.
    result = run_module("ikal.powerup", CASES / "powerup_dip.txt")
    assert figures(result) == {
        "started":      1,
        "icc_ma":       pytest.approx(16.0, abs=1e-4),
        "ramp_end_us":  pytest.approx(140.9, abs=1e-4),
        "settle_us":    pytest.approx(18.3, abs=1e-4),
        "vcc_start_v":  pytest.approx(1.5, abs=1e-4),
        "vcc_settle_v": pytest.approx(1.5, abs=1e-4),
        "held_ma":      pytest.approx(12.0, abs=1e-4),
    }


@pytest.mark.parametrize("name", NOT_STARTED)
def test_not_started(run_module, name):
    result = run_module("ikal.powerup", CASES / name)
    values = figures(result)
    assert values["started"] == 0
    assert "settle_us" not in values


def test_window_by_code():
    assert powerup.window_ma(0) == pytest.approx((4.0, 16.0))
    assert powerup.window_ma(15) == pytest.approx((5.5, 35.5))
    with pytest.raises(powerup.PowerupError):
        powerup.window_ma(16)


# ------------------------------------------------------------------------------
#  Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", GARBLED)
def test_garbled_fails(run_module, name):
    result = run_module("ikal.powerup", CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert GARBLED[name] in result.stderr


def test_no_file_argument_fails(run_module):
    result = run_module("ikal.powerup")
    assert result.returncode != 0
    assert result.stdout == ""
