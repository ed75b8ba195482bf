# ==============================================================================
#  test_trimbench_guard.py  --  trim bench supply window and gain floor
# ==============================================================================

import re
from pathlib import Path

import pytest

from ikal import trimbench
from ikal.trimbench import SP_GUARD, BenchError, Guard

SP_DECK = Path(__file__).resolve().parent.parent / "benches" / "sp.sp"


def test_guard_is_the_sp_decks():
    deck = SP_DECK.read_text()
    low = re.search(r"let low = icc lt \(([0-9.]+)e-3 \+ ([0-9.]+)e-3\*code\)", deck)
    high = re.search(r"let high = icc gt \(([0-9.]+)e-3 \+ ([0-9.]+)e-3\*code\)", deck)
    floor = re.search(r"let s21_floor = ([0-9.]+) - ([0-9.]+)\*\(8 - code\)\*\(code lt 8\)", deck)
    assert low and high and floor, "the guard lines of benches/sp.sp changed form"
    assert (SP_GUARD.low, SP_GUARD.low_step) == (float(low[1]), float(low[2]))
    assert (SP_GUARD.high, SP_GUARD.high_step) == (float(high[1]), float(high[2]))
    assert (SP_GUARD.floor_db, SP_GUARD.floor_step_db) == (float(floor[1]), float(floor[2]))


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
        trimbench.main(["--fixture", "f", "--table", "t", "--floor-db", "inf"])
    assert stop.value.code == 2
