# ==============================================================================
#  test_layout_devices.py  --  device reader of the core layout
# ==============================================================================

import importlib.util
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("devices", ROOT / "layout" / "ikal_core" / "devices.py")
devices = importlib.util.module_from_spec(spec)
spec.loader.exec_module(devices)


def test_flatten_names_nets_as_extraction_does():
    flat = devices.flatten(devices.read_netlist(CASES / "layout_core.spice"), "top")
    names = [name for name, _, _, _ in flat]
    assert names == ["x1_xq1", "x1_xr1", "x1_xc1", "x1_xcw1", "x2_xq1", "x2_xr1", "x2_xc1", "x2_xcw1"]
    nodes = {name: nodes for name, nodes, _, _ in flat}
    assert nodes["x1_xq1"] == ["mid", "a", "x1_e", "gnd"]
    assert nodes["x2_xq1"] == ["b", "mid", "x2_e", "gnd"]


def test_sizes_snap_to_the_drawing_grid():
    assert devices.microns(2.503e-6) == "2.505u"
    assert devices.microns(0.764e-6) == "0.765u"
    assert devices.microns(57.7e-6) == "57.7u"
    assert devices.number("10u") == pytest.approx(1e-5)
    assert devices.number("38.42e-6") == pytest.approx(3.842e-5)


def test_cell_names_follow_sizes():
    assert devices.pcell_of("npn13G2", {"nx": "3"}) == ("npn13G2_nx3", "npn13G2", ["Nx=3"])
    assert devices.pcell_of("rppd", {"w": "2e-6", "l": "2.503e-6", "b": "0"}) == \
        ("rppd_w2_l2p505", "rppd", ["w=2u", "l=2.505u", "b=0"])


@pytest.mark.parametrize("model, params", [
    ("npn13G2", {"nx": "12"}),
    ("cap_cmim", {"w": "80u", "l": "80u"}),
    ("cparasitic", {"c": "5f"}),
    ("sg13_lv_nmos", {"w": "1u", "l": "0.13u"}),
])
def test_undrawable_devices_stop(model, params):
    with pytest.raises(SystemExit):
        devices.pcell_of(model, params)


def test_mos_cells_follow_sizes():
    assert devices.pcell_of("sg13_hv_nmos", {"w": "40u", "l": "4u", "ng": "4"}) == \
        ("nmoshv_w40_l4_ng4", "nmosHV", ["w=40u", "l=4u", "ng=4"])
    assert devices.pcell_of("sg13_hv_pmos", {"w": "20e-6", "l": "4e-6"}) == \
        ("pmoshv_w20_l4_ng1", "pmosHV", ["w=20u", "l=4u", "ng=1"])
    assert devices.tap_of("sg13_hv_pmos", {"w": "20u", "l": "4u", "ng": "1"}) == \
        ("ntap1_w1_l20", "ntap1", ["w=1u", "l=20u"])
    assert devices.tap_of("sg13_hv_nmos", {"w": "80u", "l": "1u", "ng": "4"}) == \
        ("ptap1_w1_l20", "ptap1", ["w=1u", "l=20u"])


def write_boxes(path, name, shapes):
    layout = devices.pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(devices.pya.DBox(*box))
    layout.write(str(path))


def test_strapped_mos_terminals(tmp_path):
    # two fingers as the kit's PCell leaves them, and a 1 x 1 um substrate tap
    mos, tap = tmp_path / "mos.gds", tmp_path / "tap.gds"
    write_boxes(mos, "mos", [((1, 0), (0, 0, 2, 1)), ((5, 0), (0.34, -0.18, 0.74, 1.18)),
                             ((5, 0), (1.26, -0.18, 1.66, 1.18)), ((8, 0), (0.07, 0, 0.23, 1)),
                             ((8, 0), (0.92, 0, 1.08, 1)), ((8, 0), (1.77, 0, 1.93, 1)),
                             ((44, 0), (-0.27, -0.52, 2.27, 1.52))])
    write_boxes(tap, "tap", [((1, 0), (0, 0, 1, 1)), ((8, 0), (0.08, 0.16, 0.92, 0.84))])
    devices.strap_mos(str(mos), str(tap))
    _, found = devices.terminals(str(mos), "sg13_hv_nmos", ["d", "g", "s", "gnd"])
    boxes = {net: tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))
             for net, _, box in found}
    assert [net for net, _, _ in found] == ["d", "g", "s", "gnd"]
    assert boxes["d"] == (0.07, 1.8, 1.93, 2.1)
    assert boxes["g"] == (-0.95, 1.12, -0.49, 1.48)
    assert boxes["s"] == (0.07, -0.6, 1.93, -0.3)
    assert boxes["gnd"] == (2.65, 0.16, 3.49, 0.84)


@pytest.mark.skipif(not os.path.isdir(devices.KIT), reason="no IHP kit")
def test_kit_pmos_has_four_terminals(tmp_path):
    cell, pcell, args = devices.pcell_of("sg13_hv_pmos", {"w": "2u", "l": "0.45u", "ng": "2"})
    tap_cell, tap_pcell, tap_args = devices.tap_of("sg13_hv_pmos", {"w": "2u", "ng": "2"})
    gds, tap = tmp_path / f"{cell}.gds", tmp_path / f"{tap_cell}.gds"
    for path, name, kind, pairs in ((gds, cell, pcell, args), (tap, tap_cell, tap_pcell, tap_args)):
        subprocess.run([sys.executable, devices.__file__, "--one", str(path), name, kind, *pairs], check=True)
    devices.strap_mos(str(gds), str(tap))
    _, found = devices.terminals(str(gds), "sg13_hv_pmos", ["d", "g", "vcc", "vcc"])
    drain, gate, source, body = (box for _, _, box in found)
    assert drain.bottom > gate.top > source.top
    assert gate.right < source.left < source.right < body.left


def test_unknown_model_has_no_terminals(tmp_path):
    tap = tmp_path / "tap.gds"
    write_boxes(tap, "tap", [((1, 0), (0, 0, 1, 1)), ((8, 0), (0.08, 0.16, 0.92, 0.84))])
    with pytest.raises(SystemExit):
        devices.terminals(str(tap), "sg13_lv_nmos", ["d", "g", "s", "b"])
