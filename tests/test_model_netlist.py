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
