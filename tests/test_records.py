# ==============================================================================
#  test_records.py  --  printed figures and intercept lines
# ==============================================================================

import pytest

from ikal import records

from conftest import CASES

TRIM = ("untrimmed_db", "gain_6g5_db")


def test_known_figures():
    found = records.printed_figures(CASES / "records_trim.log", TRIM)
    assert found == {"untrimmed_db": pytest.approx(19.227), "gain_6g5_db": pytest.approx(17.3022)}


def test_unasked_lines_ignored():
    found = records.printed_figures(CASES / "records_trim.log", ("code",))
    assert found == {"code": 4.0}


@pytest.mark.parametrize("name, message", [
    ("records_missing.log", "no untrimmed_db, gain_6g5_db printed"),
    ("records_twice.log",   "untrimmed_db is printed twice"),
    ("records_text.log",    "is not a number"),
    ("records_nan.log",     "is not finite"),
    ("absent.log",          "cannot read"),
])
def test_bad_record_fails(name, message):
    with pytest.raises(records.RecordError, match=message):
        records.printed_figures(CASES / name, TRIM)


def test_intercept_known():
    # 60 dB between fundamental and IM3 puts both intercepts 30 dB above the level
    iip3, oip3 = records.intercept_point(-45.0, -26.0, -86.0)
    assert iip3 == pytest.approx(-15.0)
    assert oip3 == pytest.approx(4.0)


def test_intercept_moves_with_im3():
    # 6 dB more IM3 lowers both intercepts by 3 dB, not 6 and not up
    iip3, oip3 = records.intercept_point(-45.0, -26.0, -80.0)
    assert iip3 == pytest.approx(-18.0)
    assert oip3 == pytest.approx(1.0)


@pytest.mark.parametrize("fundamental, im3", [(-86.0, -26.0), (-26.0, -26.0), (float("nan"), -86.0)])
def test_intercept_refused(fundamental, im3):
    with pytest.raises(records.RecordError):
        records.intercept_point(-45.0, fundamental, im3)
