# ==============================================================================
#  test_noiseshare.py  --  device noise shares
# ==============================================================================

from pathlib import Path

import pytest

from ikal import noiseshare

CASES = Path(__file__).parent / "cases"


def test_known_shares():
    # 3 and 4 nV/rtHz add to 5 nV/rtHz, so the powers split 36 to 64
    devices, total = noiseshare.read_shares(CASES / "noiseshare_two.txt")
    shares = dict(noiseshare.shares_pct(devices, total))
    assert shares["xdut.xcore.x1.xq1.qnpn13g2"] == pytest.approx(64.0, abs=1e-9)
    assert shares["xdut.xcore.x1.xrl1.nr1"] == pytest.approx(36.0, abs=1e-9)


def test_largest_first():
    devices, total = noiseshare.read_shares(CASES / "noiseshare_two.txt")
    names = [name for name, _ in noiseshare.shares_pct(devices, total)]
    assert names == ["xdut.xcore.x1.xq1.qnpn13g2", "xdut.xcore.x1.xrl1.nr1"]
    reordered = dict(reversed(list(devices.items())))
    assert [name for name, _ in noiseshare.shares_pct(reordered, total)] == names


def test_figures_floor_and_rest():
    rows = dict(noiseshare.figures("6g5", CASES / "noiseshare_two.txt", 50.0))
    assert rows == pytest.approx({"share_6g5_xcore_x1_xq1_pct": 64.0, "share_6g5_rest_pct": 36.0})


@pytest.mark.parametrize("name", ["noiseshare_mismatch.txt", "noiseshare_no_total.txt",
                                  "noiseshare_text.txt", "noiseshare_absent.txt"])
def test_bad_summary_fails(name):
    with pytest.raises(noiseshare.ShareError):
        noiseshare.read_shares(CASES / name)


def test_command_prints_nothing_on_error(capsys):
    assert noiseshare.main([f"6g5={CASES / 'noiseshare_text.txt'}", "--floor-pct", "1"]) == 1
    assert capsys.readouterr().out == ""
