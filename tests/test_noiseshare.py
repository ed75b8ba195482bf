# ==============================================================================
#  test_noiseshare.py  --  device noise shares
# ==============================================================================

import math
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


# ------------------------------------------------------------------------------
#  Later stages
# ------------------------------------------------------------------------------

def test_later_share_extracted_names():
    # x52 sits on c2 and x2_xq2 on stage-2 nets; x55 and x1_xq1 on stage 1
    instances = noiseshare.core_instances(CASES / "noiseshare_core.spice")
    devices = {"xdut.xcore.x52.nr1": 1.0, "xdut.xcore.x2_xq2.qnpn13g2": 1.0,
               "xdut.xcore.x55.nr1": 1.0, "xdut.xcore.x1_xq1.qnpn13g2": 1.0,
               "xdut.xdac.mref2.nsg13_hv_pmos": 1.0, "xdut.xbias.ma.nsg13_hv_pmos": 1.0, "xdut.xl1.r1": 2.0}
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    assert noiseshare.later_share_pct(devices, total, instances) == pytest.approx(30.0)


def test_later_share_schematic_names():
    instances = noiseshare.core_instances(CASES / "noiseshare_core.spice")
    assert noiseshare.is_later("xdut.xcore.x3.xrb3.nr1", instances)
    assert not noiseshare.is_later("xdut.xcore.x1.xq1.qnpn13g2", instances)
    assert not noiseshare.is_later("xdut.xcore.rfloat0", instances)


def test_later_share_unknown_instance_fails():
    instances = noiseshare.core_instances(CASES / "noiseshare_core.spice")
    with pytest.raises(noiseshare.ShareError):
        noiseshare.is_later("xdut.xcore.x99.nr1", instances)
    with pytest.raises(noiseshare.ShareError):
        noiseshare.core_instances(CASES / "noiseshare_two.txt")


@pytest.mark.parametrize("nf_db, share_pct, expected", [
    (3.0103, 50.0, 3.0103 - 10 * math.log10(1.5)),
    (3.0103, 0.0, 0.0),
    (3.0103, 100.0, 3.0103),
    (6.0206, 25.0, 6.0206 - 10 * math.log10(3.25)),
])
def test_later_cost(nf_db, share_pct, expected):
    assert noiseshare.later_cost_db(nf_db, share_pct) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("nf_db, share_pct", [(math.nan, 10), (-1, 10), (3, -1), (3, 101)])
def test_later_cost_bad_input_fails(nf_db, share_pct):
    with pytest.raises(noiseshare.ShareError):
        noiseshare.later_cost_db(nf_db, share_pct)


def test_core_instances_follow_include(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {CASES / 'noiseshare_core.spice'}\n.subckt other a b\nX1 a b rppd\n.ends other\n")
    assert noiseshare.core_instances(cells) == noiseshare.core_instances(CASES / "noiseshare_core.spice")


def test_core_instances_missing_include_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".include absent.spice\n")
    with pytest.raises(noiseshare.ShareError):
        noiseshare.core_instances(cells)


def test_core_instances_join_continued_lines(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ikal_core vcc gnd c2\n* wrapped as Magic writes long lines\nX52 vcc\n+ c2 gnd rppd l=1.31u w=5.7u b=0\n.ends ikal_core\n")
    assert noiseshare.core_instances(cells) == {"x52": ["vcc", "c2", "gnd"]}
    assert noiseshare.is_later("xdut.xcore.x52.nr1", noiseshare.core_instances(cells))
