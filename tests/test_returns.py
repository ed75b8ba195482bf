# ==============================================================================
#  test_returns.py  --  return network, device match and run reader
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


def strip_l(run, width=3.0):
    return returns.strip_inductance(run * 1e-6, width * 1e-6, 0.49e-6)


# ------------------------------------------------------------------------------
#  Return network
# ------------------------------------------------------------------------------

def test_pieces_from_one_reference_add_up_to_each_whole_run():
    network = returns.Network(THICKNESS)
    network.strip("gnd track 0", "m3", 3.0, [(0.0, "gnd"), (25.0, "a"), (100.0, "b"), (-40.0, "c")], [0.0])
    paths = network.driving_point(["a", "b", "c"], "gnd")
    for node, run in (("a", 25.0), ("b", 100.0), ("c", 40.0)):
        assert paths[node] == pytest.approx(strip_l(run), rel=1e-9)


def test_two_inductors_in_parallel():
    network = returns.Network(THICKNESS)
    network.add("gnd", "a", 30e-12, "one")
    network.add("a", "gnd", 60e-12, "other")
    assert network.driving_point(["a"], "gnd")["a"] == pytest.approx(20e-12, rel=1e-9)


def test_a_series_chain_adds_up():
    network = returns.Network(THICKNESS)
    network.add("vcc", "a", 10e-12, "first")
    network.add("a", "b", 15e-12, "second")
    network.add("c", "b", 25e-12, "third")
    paths = network.driving_point(["a", "b", "c"], "vcc")
    assert (paths["a"], paths["b"], paths["c"]) == pytest.approx((10e-12, 25e-12, 50e-12), rel=1e-9)


def test_a_loop_through_two_pins():
    # a reaches the port directly and through b, which has a pin of its own
    network = returns.Network(THICKNESS)
    network.add("gnd", "a", 40e-12, "direct")
    network.add("a", "b", 10e-12, "across")
    network.add("b", "gnd", 30e-12, "second pin")
    network.add("b", "c", 5e-12, "drop")
    paths = network.driving_point(["a", "c"], "gnd")
    assert paths["a"] == pytest.approx(20e-12, rel=1e-9)
    assert paths["c"] == pytest.approx(5e-12 + 30e-12 * 50e-12 / 80e-12, rel=1e-9)
    pieces, closers = network.loop_closers()
    assert len(closers) == 1


def test_a_strip_between_two_pins_is_cut_at_their_midpoint():
    network = returns.Network(THICKNESS)
    network.strip("gnd track 0", "m3", 3.0, [(0.0, "gnd"), (30.0, "a"), (100.0, "gnd")], [0.0, 100.0])
    left = strip_l(30.0)
    right = strip_l(50.0) - strip_l(30.0) + strip_l(50.0)
    assert network.driving_point(["a"], "gnd")["a"] == pytest.approx(left * right / (left + right), rel=1e-9)


def test_a_junction_halfway_between_two_pins_sees_both_runs():
    network = returns.Network(THICKNESS)
    network.strip("gnd track 0", "m3", 3.0, [(0.0, "gnd"), (50.0, "a"), (100.0, "gnd")], [0.0, 100.0])
    assert network.driving_point(["a"], "gnd")["a"] == pytest.approx(strip_l(50.0) / 2, rel=1e-9)


def test_a_pin_on_a_junction_joins_it_to_the_port():
    network = returns.Network(THICKNESS)
    network.strip("gnd track 0", "m3", 3.0, [(0.0, "j"), (0.0, "gnd"), (50.0, "a")], [0.0])
    network.add("j", "d", 7e-12, "drop")
    paths = network.driving_point(["d", "a"], "gnd")
    assert paths["d"] == pytest.approx(7e-12)
    assert paths["a"] == pytest.approx(strip_l(50.0), rel=1e-9)


def test_a_node_off_the_network_has_no_path():
    network = returns.Network(THICKNESS)
    network.add("gnd", "a", 1e-12, "piece")
    network.add("b", "c", 1e-12, "island")
    with pytest.raises(returns.ReturnsError, match="no path from c"):
        network.driving_point(["a", "c"], "gnd")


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


# ------------------------------------------------------------------------------
#  Extracted devices
# ------------------------------------------------------------------------------

SUPPLY_TERMINALS = [("x1_xre", 1, "gnd"), ("x1_xce", 1, "gnd"), ("x1_xrl", 0, "vcc"), ("x1_xra", 0, "vcc"),
                    ("x1_xmt", 2, "gnd"), ("xcd1", 0, "vcc"), ("xcd1", 1, "gnd"), ("xcd2", 0, "vcc"),
                    ("xcd2", 1, "gnd")]


def small_network(leave_out=()):
    network = returns.Network(THICKNESS)
    for key in SUPPLY_TERMINALS:
        if key in leave_out:
            continue
        device, index, net = key
        node = f"{net}_{device}_{index}"
        network.add(net, node, 10e-12, f"{device} drop")
        network.terminals[key] = node
    network.add("gnd", "gnd_x1_xce_1", 50e-12, "second path")
    return network


def matched(cases, extracted="returns_extracted.spice"):
    _, _, found, _ = returns.read_extracted(cases / extracted)
    return returns.match(returns.schematic_units(cases / "returns_schematic.spice"), found), found


def test_every_extracted_device_finds_its_schematic_device(cases):
    result, _ = matched(cases)
    names = {extracted: unit["name"] for extracted, (unit, _) in result.items()}
    assert names["X0"] == "x1_xre"
    assert names["X1"] == "x1_xrl"
    assert names["X7"] == "x1_xra" and names["X8"] == "x1_xrb"
    assert names["X5"] == names["X6"] == "x1_xmt"
    assert {names["X3"], names["X4"]} == {"xcd1", "xcd2"}
    assert names["X1_XQ1"] == "x1_xq1"


def test_supply_terminals_move_behind_their_returns(cases, tmp_path):
    out = tmp_path / "variant.spice"
    returns.write_variant(small_network(), cases / "returns_extracted.spice", cases / "returns_schematic.spice", out)
    lines = {line.split()[0]: line.split() for line in out.read_text().splitlines() if line and line[0] in "XCRlr"}
    assert lines["X0"][1:4] == ["x1_e", "gnd_x1_xre_1", "gnd"]
    assert lines["X1"][1:3] == ["out", "vcc_x1_xrl_0"]
    assert lines["X5"][3] == "gnd_x1_xmt_2" and lines["X6"][1] == "gnd_x1_xmt_2"
    assert lines["X5"][4] == "gnd" and lines["X1_XQ1"][4] == "gnd"
    assert lines["X8"][1:5] == ["in", "net_5_1", "gnd", "rppd"]
    assert {lines["X3"][1], lines["X4"][1]} == {"vcc_xcd1_0", "vcc_xcd2_0"}
    assert lines["Cw1"] == ["Cw1", "x1_e", "vcc", "2.0e-16"]
    assert lines["lret1"][1:4] == ["gnd", "gnd_x1_xre_1", "10.0000p"]
    assert len([name for name in lines if name.startswith("rret")]) == 1


def test_a_supply_terminal_without_a_drawn_return_stops_the_variant(cases, tmp_path):
    network = small_network(leave_out=[("x1_xmt", 2, "gnd")])
    with pytest.raises(returns.ReturnsError, match="X5 .*x1_xmt source.* has no drawn return"):
        returns.write_variant(network, cases / "returns_extracted.spice", cases / "returns_schematic.spice",
                              tmp_path / "variant.spice")


def match_edited_extraction(cases, tmp_path, old, new):
    """Match the schematic case against the extracted case with old replaced by new."""
    text = (cases / "returns_extracted.spice").read_text()
    assert old in text
    (tmp_path / "extracted.spice").write_text(text.replace(old, new))
    return returns.match(returns.schematic_units(cases / "returns_schematic.spice"),
                         returns.read_extracted(tmp_path / "extracted.spice")[2])


def test_a_schematic_device_missing_from_the_extraction_fails(cases, tmp_path):
    with pytest.raises(returns.ReturnsError, match="x1_xrb .* matches no extracted device"):
        match_edited_extraction(cases, tmp_path, "X8 in net_5_1\n+ gnd rppd l=5u w=1u b=0\n", "")


def test_an_extra_extracted_device_fails(cases, tmp_path):
    with pytest.raises(returns.ReturnsError, match="extracted X9 match no schematic device"):
        match_edited_extraction(cases, tmp_path, "Cw0", "X9 out gnd cap_cmim l=3u w=3u\nCw0")


def test_a_size_outside_the_lvs_tolerance_does_not_match(cases, tmp_path):
    with pytest.raises(returns.ReturnsError, match="x1_xrl .* matches no extracted device"):
        match_edited_extraction(cases, tmp_path, "l=2.005u w=4u", "l=2.1u w=4u")


def test_two_unlabelled_resistors_are_ambiguous(tmp_path):
    (tmp_path / "schematic.spice").write_text(
        ".subckt ikal_core vcc gnd\n"
        "XR1 vcc a gnd rppd w=1e-6 l=5e-6 m=1 b=0\nXR2 a gnd gnd rppd w=1e-6 l=5e-6 m=1 b=0\n"
        "XR3 vcc b gnd rppd w=1e-6 l=5e-6 m=1 b=0\nXR4 b gnd gnd rppd w=1e-6 l=5e-6 m=1 b=0\n.ends\n")
    (tmp_path / "extracted.spice").write_text(
        ".subckt ikal_core vcc gnd\n"
        "X0 vcc net_1 gnd rppd l=5u w=1u b=0\nX1 net_1 gnd gnd rppd l=5u w=1u b=0\n"
        "X2 vcc net_2 gnd rppd l=5u w=1u b=0\nX3 net_2 gnd gnd rppd l=5u w=1u b=0\n.ends\n")
    with pytest.raises(returns.ReturnsError, match="ambiguous match for xr1, xr2, xr3, xr4"):
        returns.match(returns.schematic_units(tmp_path / "schematic.spice"),
                      returns.read_extracted(tmp_path / "extracted.spice")[2])


def test_an_extraction_without_the_core_fails(tmp_path):
    (tmp_path / "extracted.spice").write_text(".subckt other a b\n.ends\n")
    with pytest.raises(returns.ReturnsError, match="no single .subckt ikal_core"):
        returns.read_extracted(tmp_path / "extracted.spice")
