# ==============================================================================
#  test_layout_devices.py  --  device reader of the core layout
# ==============================================================================

import importlib.util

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
])
def test_undrawable_devices_stop(model, params):
    with pytest.raises(SystemExit):
        devices.pcell_of(model, params)
