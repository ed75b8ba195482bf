# ==============================================================================
#  test_touchstone.py  --  Touchstone files from sp bench output
# ==============================================================================

import numpy as np
import pytest
import skrf

from conftest import CASES

KNOWN = CASES / "wrdata_sp_mixed.txt"

# Rows of wrdata_sp_mixed.txt: GHz, S11, S21, S12, S22
KNOWN_ROWS = [
    (0.1,  0,          0.70710678119, 0.70710678119, 0),
    (2,    0.9,        0.3,           0.3,           0),
    (3.1,  0.2,        0.5,           0.5,           0.6),
    (6.5,  0.3 + 0.4j, 3,             0.1j,          0.6),
    (9,    0.4,        0.5,           0.5,           0.3),
    (20,   0.2,        0.5,           0.5,           0.7),
    (40,   0,          0.70710678119, 0.70710678119, 0),
    (45,   0.3 + 0.4j, 6,             0.1j,          0.6),
]

GARBLED = ["wrdata_text.txt", "wrdata_short_row.txt", "wrdata_nan.txt", "wrdata_empty.txt",
           "wrdata_no_header.txt", "wrdata_missing_vector.txt", "absent.txt"]


def convert(run_module, source, out):
    return run_module("ikal.touchstone", source, out, "--comment", "test two-port")


def expected_s():
    s = np.empty((len(KNOWN_ROWS), 2, 2), dtype=complex)
    for index, (_, s11, s21, s12, s22) in enumerate(KNOWN_ROWS):
        s[index] = [[s11, s12], [s21, s22]]
    return s


# ------------------------------------------------------------------------------
#  Round trip
# ------------------------------------------------------------------------------

def test_known_two_port_round_trips(run_module, tmp_path):
    out = tmp_path / "known.s2p"
    result = convert(run_module, KNOWN, out)
    assert result.returncode == 0, result.stderr

    network = skrf.Network(str(out))
    assert network.f == pytest.approx([row[0] * 1e9 for row in KNOWN_ROWS])
    assert np.allclose(network.z0, 50.0)
    assert np.allclose(network.s, expected_s(), atol=1e-9)
    assert network.s[3, 1, 0] == pytest.approx(3.0)
    assert network.s[3, 0, 1] == pytest.approx(0.1j)
    assert "test two-port" in out.read_text()


def test_column_order_does_not_matter(run_module, tmp_path):
    # The same two-port with S12 ahead of S21 and S22 ahead of S11
    lines = [line.split() for line in KNOWN.read_text().splitlines() if line.strip()]
    order = [0, 5, 6, 3, 4, 7, 8, 1, 2]
    reordered = tmp_path / "reordered.txt"
    reordered.write_text("\n".join(" ".join(fields[column] for column in order) for fields in lines) + "\n")

    out = tmp_path / "reordered.s2p"
    result = convert(run_module, reordered, out)
    assert result.returncode == 0, result.stderr
    assert np.allclose(skrf.Network(str(out)).s, expected_s(), atol=1e-9)


# ------------------------------------------------------------------------------
#  Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", GARBLED)
def test_missing_or_garbled_fails(run_module, tmp_path, name):
    out = tmp_path / "garbled.s2p"
    result = convert(run_module, CASES / name, out)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert not out.exists()


def test_real_vectors_fail(run_module, tmp_path):
    # Magnitudes alone, one column for each element
    lines = [line.split() for line in KNOWN.read_text().splitlines() if line.strip()]
    magnitudes = tmp_path / "magnitudes.txt"
    magnitudes.write_text("\n".join(" ".join(fields[column] for column in (0, 1, 3, 5, 7))
                                    for fields in lines) + "\n")
    result = convert(run_module, magnitudes, tmp_path / "magnitudes.s2p")
    assert result.returncode != 0
    assert "complex" in result.stderr


def test_wrong_suffix_fails(run_module, tmp_path):
    result = convert(run_module, KNOWN, tmp_path / "known.s1p")
    assert result.returncode != 0
    assert not (tmp_path / "known.s1p").exists()
