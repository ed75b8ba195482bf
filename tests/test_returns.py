# ==============================================================================
#  test_returns.py  --  return inductance estimate and its run reader
# ==============================================================================

import importlib.util
import math

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("returns", ROOT / "tools" / "returns.py")
returns = importlib.util.module_from_spec(spec)
spec.loader.exec_module(returns)

THICKNESS = {metal: 0.49 for metal in returns.METALS}


def test_a_millimetre_of_narrow_track_is_near_a_nanohenry():
    per_millimetre = returns.strip_inductance(1e-3, 1e-6, 0.49e-6) / 1e-9
    assert 1.0 < per_millimetre < 1.6


def test_strip_inductance_grows_faster_than_length():
    short = returns.strip_inductance(50e-6, 3e-6, 0.49e-6)
    assert returns.strip_inductance(100e-6, 3e-6, 0.49e-6) > 2 * short
    assert returns.strip_inductance(100e-6, 10e-6, 0.49e-6) < returns.strip_inductance(100e-6, 3e-6, 0.49e-6)
    assert returns.strip_inductance(0.0, 3e-6, 0.49e-6) == 0.0


def test_chained_pieces_add_up_to_each_whole_run():
    network = returns.Network(THICKNESS)
    network.strip("gnd track 0", "m3", "x", 3.0, "gnd", 0.0, [(25.0, "a"), (100.0, "b"), (-40.0, "c")])
    assert [piece["a"] for piece in network.pieces] == ["gnd", "gnd", "a"]
    for node, run in (("a", 25.0), ("b", 100.0), ("c", 40.0)):
        total = sum(network.pieces[k]["inductance"] for k in network.path(node, "gnd"))
        assert total == pytest.approx(returns.strip_inductance(run * 1e-6, 3e-6, 0.49e-6), rel=1e-12)


def test_a_node_off_the_network_has_no_path():
    network = returns.Network(THICKNESS)
    with pytest.raises(returns.ReturnsError, match="no path"):
        network.path("gnd_x1_xq1_2", "gnd")


def test_thickness_comes_from_the_kit_stack(tmp_path):
    stack = tmp_path / "stack.itf"
    lines = [f"CONDUCTOR {kit:<10} {{THICKNESS={0.4 + k / 10:.2f}  WMIN=0.2 }}"
             for k, (_, _, kit) in enumerate(returns.METALS.values())]
    stack.write_text("\n".join(lines) + "\n")
    assert returns.thicknesses(stack)["m3"] == pytest.approx(0.6)


def test_a_metal_missing_from_the_stack_stops_the_run(tmp_path):
    stack = tmp_path / "stack.itf"
    stack.write_text("CONDUCTOR Metal1 {THICKNESS=0.42 }\n")
    with pytest.raises(returns.ReturnsError, match="no thickness for Metal2"):
        returns.thicknesses(stack)


def printed(corners=returns.CORNERS, codes=returns.CODES, nf="3.2"):
    lines = []
    for corner in corners:
        for code in codes:
            lines.append(f"sp {corner} code={code}.0: icc_ma=7.9, s21_6g5_db=10.1, s11_max_db=-18.3, "
                         f"s11_max_at_ghz=4.5, k_min=387.7, k_min_at_ghz=20.3, b1_min=0.1158, b1_min_at_ghz=0.1")
            lines.append(f"noise {corner} code={code}.0: icc_ma=7.9, s21_6g5_db=10.1, nf_max_db={nf}")
    lines.append("row s11_band, met on the schematic: -16.1 dB (at most -7) at ff_cold code=0.0")
    return "\n".join(lines)


def test_every_figure_of_the_run_is_read():
    figures = returns.read_figures(printed())
    assert figures[("sp", "ss_cold", 15, "k_min")] == pytest.approx(387.7)
    assert returns.missing_figures(figures) == []


def test_a_corner_without_figures_is_missing():
    figures = returns.read_figures(printed(corners=("tt", "ff_cold")))
    missing = returns.missing_figures(figures)
    assert "sp.s21_6g5_db at ss_cold code 0" in missing
    absent = len(returns.CORNERS) - 2
    assert len(missing) == absent * len(returns.CODES) * len(returns.FIGURES)


def test_a_failed_post_leaves_its_figures_missing():
    text = printed().replace("sp tt code=0.0: icc_ma=7.9, s21_6g5_db=10.1, s11_max_db=-18.3, "
                             "s11_max_at_ghz=4.5, k_min=387.7, k_min_at_ghz=20.3, b1_min=0.1158, b1_min_at_ghz=0.1",
                             "sp tt code=0.0: the post of bench sp exited with 1: ikal.post: sp.txt: cannot read")
    assert "sp.s11_max_db at tt code 0" in returns.missing_figures(returns.read_figures(text))


def test_a_nan_figure_is_missing():
    figures = returns.read_figures(printed(nf="nan"))
    assert math.isnan(figures[("noise", "tt", 0, "nf_max_db")])
    assert "noise.nf_max_db at tt code 0" in returns.missing_figures(figures)


def test_a_garbled_figure_stops_the_run():
    with pytest.raises(returns.ReturnsError, match="cannot read"):
        returns.read_figures(printed(nf="3.2x"))
