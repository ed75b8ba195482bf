# ==============================================================================
#  test_trimbench_guard.py  --  trim bench supply window and gain floor
# ==============================================================================

import pytest

from ikal import trimbench
from ikal.trimbench import BenchError, Guard

# the sp deck's guard: 4 + 0.1 code to 16 + 1.3 code mA, 10 dB less 0.5 dB per code under 8
SP_GUARD = Guard(4.0, 0.1, 16.0, 1.3, 10.0, 0.5)


def test_window_known_codes():
    assert SP_GUARD.window(0) == pytest.approx((4.0, 16.0))
    assert SP_GUARD.window(8) == pytest.approx((4.8, 26.4))
    assert SP_GUARD.window(15) == pytest.approx((5.5, 35.5))


def test_floor_falls_only_below_the_mid_code():
    assert SP_GUARD.floor(0) == pytest.approx(6.0)
    assert SP_GUARD.floor(4) == pytest.approx(8.0)
    assert SP_GUARD.floor(8) == pytest.approx(10.0)
    assert SP_GUARD.floor(15) == pytest.approx(10.0)


def test_empty_window_fails():
    with pytest.raises(BenchError, match="code 12"):
        Guard(4.0, 1.0, 16.0, 0.0, 10.0, 0.5)


def test_command_line_refuses_garbled_and_empty_windows(capsys):
    base = ["--fixture", "f", "--table", "t", "--floor-db", "10"]
    for bad in (["--icc-min-ma", "nan", "--icc-max-ma", "26"],
                ["--icc-min-ma", "five", "--icc-max-ma", "26"],
                ["--icc-min-ma", "26", "--icc-max-ma", "5"]):
        with pytest.raises(SystemExit) as stop:
            trimbench.main(base + bad)
        assert stop.value.code == 2
    with pytest.raises(SystemExit) as stop:
        trimbench.main(["--fixture", "f", "--table", "t", "--icc-min-ma", "4", "--icc-max-ma", "16"])
    assert stop.value.code == 2
