# ==============================================================================
#  test_model_netlist.py  --  core elements of the model bench's cell netlist
# ==============================================================================

import pytest

from ikal import model

CORE = """.subckt ikal_core vcc gnd rfin lad vb1
X1 rfin lad cap_cmim l=10u w=10u
C1 lad gnd 1.5f
.ends ikal_core
"""


def test_core_inline(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    assert set(model.core_elements(path)) == {"x1", "c1"}


def test_core_included(tmp_path):
    (tmp_path / "core.spice").write_text(CORE)
    path = tmp_path / "cells.spice"
    path.write_text(f'* cells\n.include "{tmp_path / "core.spice"}"\n.subckt ikal_bias a\n.ends ikal_bias\n')
    elements = model.core_elements(path)
    assert elements["x1"].nets == ("rfin", "lad")
    assert elements["c1"].cell == "c"


def test_no_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ikal_bias a\n.ends ikal_bias\n")
    with pytest.raises(model.ModelError):
        model.core_elements(path)


def test_self_include_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".include cells.spice\n")
    with pytest.raises(model.ModelError):
        model.core_elements(path)


RETURNS = """.subckt ikal_core vcc gnd rfin lad vb1 b1
X1 rfin lad cap_cmim l=10u w=10u
X2 vb1 gnd_x1_xcd1_1 cap_cmim l=57.7u w=57.7u
X3 lad gnd_x1_xc1_1 cap_cmim l=7.6u w=7.6u
X4 vb1 b1 cap_cmim l=5u w=5u
C1 lad gnd 1.5f
Rfloat0 net_1 0 1e15
lret1 gnd gnd_x1_xcd1_1 12.4p
lret2 gnd ret_loop2 4.6p
rret2 ret_loop2 gnd_x1_xc1_1 0.001
lret3 gnd_x1_xc1_1 gnd 20p
.ends ikal_core
"""


def test_ladder_keeps_return_network(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(RETURNS)
    ladder = model.ladder_elements(model.core_elements(path))
    assert set(ladder) == {"x1", "x2", "x3", "c1", "lret1", "lret2", "lret3", "rret2"}


def test_ladder_without_returns_has_no_network(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    assert set(model.ladder_elements(model.core_elements(path))) == {"x1", "c1"}
