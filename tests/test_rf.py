# ==============================================================================
#  test_rf.py  --  wrdata reader, stability and noise figure
# ==============================================================================

import math
import os
import shutil
import subprocess

import numpy as np
import pytest
import skrf

from ikal import post, rf

from conftest import CASES

ROOT_HALF = 1 / math.sqrt(2)

# Matched attenuator, S11 = S22 = 0 and S21 = S12 = 1/sqrt(2).
# D = -1/2, so |D|^2 = 1/4 and |S12 S21| = 1/2.
# K  = (1 - 0 - 0 + 1/4) / (2 * 1/2) = 1.25
# B1 = 1 + 0 - 0 - 1/4               = 0.75
ATTENUATOR = dict(s11=0, s21=ROOT_HALF, s12=ROOT_HALF, s22=0, k=1.25, b1=0.75)

# Active two-port, S11 = 0.3 + 0.4j, S21 = 3, S12 = 0.1j, S22 = 0.6.
# S11 S22 = 0.18 + 0.24j and S12 S21 = 0.3j, so D = 0.18 - 0.06j,
# |D|^2 = 0.0324 + 0.0036 = 0.036, |S11|^2 = 0.25, |S22|^2 = 0.36.
# K  = (1 - 0.25 - 0.36 + 0.036) / (2 * 0.3) = 0.426 / 0.6 = 0.71
# B1 = 1 + 0.25 - 0.36 - 0.036                            = 0.854
ACTIVE = dict(s11=0.3 + 0.4j, s21=3, s12=0.1j, s22=0.6, k=0.71, b1=0.854)

GARBLED_WRDATA = {
    "wrdata_short_row.txt":     "8 fields, header has 9",
    "wrdata_text.txt":          "not a number",
    "wrdata_nan.txt":           "not finite",
    "wrdata_falling_scale.txt": "not strictly increasing",
    "wrdata_no_header.txt":     "no header",
    "wrdata_empty.txt":         "empty",
    "absent.txt":               "cannot read",
}

SP_NAMES = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")

NOISE_TEMPERATURES = [(-40.0, 2.56), (16.85, 3.01), (125.0, 3.75)]


# ------------------------------------------------------------------------------
#  Stability
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("port", [ATTENUATOR, ACTIVE], ids=["attenuator", "active"])
def test_stability_known(port):
    k, b1 = rf.stability(port["s11"], port["s21"], port["s12"], port["s22"])
    assert float(k) == pytest.approx(port["k"], abs=1e-6)
    assert float(b1) == pytest.approx(port["b1"], abs=1e-6)


def test_stability_port_order():
    # Ports swapped, B1 = 1 + 0.36 - 0.25 - 0.036 = 1.074 while K is unchanged
    k, b1 = rf.stability(ACTIVE["s22"], ACTIVE["s21"], ACTIVE["s12"], ACTIVE["s11"])
    assert float(k) == pytest.approx(0.71, abs=1e-6)
    assert float(b1) == pytest.approx(1.074, abs=1e-6)


def test_stability_matches_skrf():
    ports = [ATTENUATOR, ACTIVE]
    s = np.array([[[p["s11"], p["s12"]], [p["s21"], p["s22"]]] for p in ports], dtype=complex)
    network = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 2e9], unit="hz"), s=s)
    k, b1 = rf.stability(s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1])
    np.testing.assert_allclose(k, network.stability, atol=1e-9)
    np.testing.assert_allclose(b1, [p["b1"] for p in ports], atol=1e-6)


@pytest.mark.parametrize("s21, s12", [(0.5, 0), (0, 0.5), (0j, 0j)])
def test_stability_zero_loop_fails(s21, s12):
    with pytest.raises(rf.RfError, match="zero"):
        rf.stability(0.1, s21, s12, 0.1)
    with pytest.raises(rf.RfError, match="zero"):
        rf.stability([0.1, 0.1], [0.5, s21], [0.5, s12], [0.1, 0.1])


# ------------------------------------------------------------------------------
#  Worst case over a window
# ------------------------------------------------------------------------------

FREQUENCY = np.array([1e9, 2e9, 3e9, 4e9, 5e9])


@pytest.mark.parametrize("values", [[5, 4, 3, 2, 1], [1, 2, 3, 4, 5]], ids=["falling", "rising"])
def test_worst_min_picks_smaller(values):
    values = np.array(values, dtype=float)
    expected = (2.0, 4e9) if values[0] > values[-1] else (2.0, 2e9)
    assert rf.worst_min(FREQUENCY, values, 2e9, 4e9) == expected
    assert rf.worst_min(FREQUENCY[::-1], values[::-1], 2e9, 4e9) == expected
    assert rf.worst_min(FREQUENCY, values, 1e9, 5e9) == (1.0, 5e9 if values[0] > 1 else 1e9)


@pytest.mark.parametrize("values", [[5, 4, 3, 2, 1], [1, 2, 3, 4, 5]], ids=["falling", "rising"])
def test_worst_max_picks_greater(values):
    values = np.array(values, dtype=float)
    expected = (4.0, 2e9) if values[0] > values[-1] else (4.0, 4e9)
    assert rf.worst_max(FREQUENCY, values, 2e9, 4e9) == expected
    assert rf.worst_max(FREQUENCY[::-1], values[::-1], 2e9, 4e9) == expected


def test_window_edges_from_printed_frequency():
    frequency = np.array([3.0999999999e9, 6.5e9, 9.0000000001e9])
    assert rf.worst_min(frequency, [3.0, 1.0, 2.0], 3.1e9, 9e9) == (1.0, 6.5e9)
    assert rf.worst_max(frequency, [3.0, 1.0, 2.0], 3.1e9, 9e9)[0] == 3.0


@pytest.mark.parametrize("fmin, fmax, reason", [
    (2.2e9,    2.8e9, "no frequency point"),
    (0.5e9,    4e9,   "not covered"),
    (2e9,      6e9,   "not covered"),
    (4e9,      2e9,   "not a finite rising range"),
    (math.nan, 4e9,   "not a finite rising range"),
], ids=["empty", "below", "above", "reversed", "nan"])
def test_window_fails(fmin, fmax, reason):
    with pytest.raises(rf.RfError, match=reason):
        rf.worst_min(FREQUENCY, [1, 2, 3, 4, 5], fmin, fmax)


def test_worst_bad_values_fail():
    with pytest.raises(rf.RfError):
        rf.worst_min(FREQUENCY, [1, 2, math.nan, 4, 5], 1e9, 5e9)
    with pytest.raises(rf.RfError):
        rf.worst_min(FREQUENCY, [1, 2, 3], 1e9, 5e9)
    with pytest.raises(rf.RfError):
        rf.worst_min([1e9, 3e9, 2e9], [1, 2, 3], 1e9, 3e9)


@pytest.mark.parametrize("values, expected", [
    ([1.0, 2.0, 3.0, 4.5, 5.5], (2.5, 5e9)),
    ([5.0, 4.0, 3.0, 1.5, 0.5], (2.5, 5e9)),
    ([0.5, 2.0, 3.0, 4.0, 4.5], (2.5, 1e9)),
    ([5.5, 4.0, 3.0, 2.0, 1.5], (2.5, 1e9)),
], ids=["rise_above", "fall_below", "low_below", "low_above"])
def test_greatest_departure(values, expected):
    # reference is the value at 3 GHz, 3.0 in every case
    assert rf.greatest_departure(FREQUENCY, values, 3e9, 1e9, 5e9) == pytest.approx(expected)
    assert rf.greatest_departure(FREQUENCY[::-1], values[::-1], 3e9, 1e9, 5e9) == pytest.approx(expected)


def test_greatest_departure_window_and_reference():
    values = [9.0, 2.0, 3.0, 3.5, 9.0]
    assert rf.greatest_departure(FREQUENCY, values, 3e9, 2e9, 4e9) == pytest.approx((1.0, 2e9))
    assert rf.greatest_departure(FREQUENCY, values, 2.5e9, 2e9, 4e9) == pytest.approx((1.0, 4e9))


def test_greatest_departure_bad_input_fails():
    with pytest.raises(rf.RfError):
        rf.greatest_departure(FREQUENCY, [1, 2, math.nan, 4, 5], 3e9, 1e9, 5e9)
    with pytest.raises(rf.RfError):
        rf.greatest_departure(FREQUENCY, [1, 2, 3], 3e9, 1e9, 5e9)
    with pytest.raises(rf.RfError):
        rf.greatest_departure(FREQUENCY, [1, 2, 3, 4, 5], 6e9, 1e9, 5e9)


def test_value_at():
    assert rf.value_at(FREQUENCY, [1, 2, 3, 4, 5], 2.5e9) == pytest.approx(2.5)
    with pytest.raises(rf.RfError):
        rf.value_at(FREQUENCY, [1, 2, 3, 4, 5], 5.5e9)


# ------------------------------------------------------------------------------
#  wrdata reader
# ------------------------------------------------------------------------------

def test_read_wrdata_example():
    scale, vectors = rf.read_wrdata(CASES / "wrdata_attenuator.txt", SP_NAMES)
    np.testing.assert_array_equal(scale, [1e9, 2e9, 3e9])
    assert sorted(vectors) == sorted(SP_NAMES)
    for name in SP_NAMES:
        assert np.iscomplexobj(vectors[name])
        assert vectors[name].shape == (3,)
    np.testing.assert_allclose(vectors["S_1_1"], -2.0329672453e-05, rtol=1e-12)
    np.testing.assert_allclose(vectors["S_2_1"], 0.70792160030, rtol=1e-12)

    k, b1 = rf.stability(*(vectors[name] for name in SP_NAMES))
    s21 = 0.70792160030
    np.testing.assert_allclose(k, (1 + s21 ** 4) / (2 * s21 ** 2), rtol=1e-6)
    np.testing.assert_allclose(b1, 1 - s21 ** 4, rtol=1e-6)


def test_read_wrdata_real_and_complex(tmp_path):
    path = tmp_path / "mixed.txt"
    path.write_text(" frequency  onoise_spectrum  h  h\n"
                    " 1e9  2e-10  0.5  -0.25\n"
                    " 2e9  3e-10  0.4   0.30\n")
    scale, vectors = rf.read_wrdata(path, ("onoise_spectrum", "h"))
    assert not np.iscomplexobj(vectors["onoise_spectrum"])
    np.testing.assert_array_equal(vectors["onoise_spectrum"], [2e-10, 3e-10])
    np.testing.assert_array_equal(vectors["h"], [0.5 - 0.25j, 0.4 + 0.3j])


@pytest.mark.parametrize("name, reason", GARBLED_WRDATA.items(), ids=list(GARBLED_WRDATA))
def test_read_wrdata_garbled_fails(name, reason):
    with pytest.raises(rf.WrdataError, match=reason):
        rf.read_wrdata(CASES / name, SP_NAMES)


def test_read_wrdata_missing_vector_fails():
    with pytest.raises(rf.WrdataError, match="S_2_2"):
        rf.read_wrdata(CASES / "wrdata_missing_vector.txt", SP_NAMES)
    with pytest.raises(rf.WrdataError, match="onoise_spectrum"):
        rf.read_wrdata(CASES / "wrdata_attenuator.txt", ("onoise_spectrum",))


def test_read_wrdata_header_only_fails(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text((CASES / "wrdata_attenuator.txt").read_text().splitlines()[0] + "\n")
    with pytest.raises(rf.WrdataError, match="no data rows"):
        rf.read_wrdata(path)


def test_wrdata_error_is_value_error():
    assert issubclass(rf.WrdataError, ValueError)


# ------------------------------------------------------------------------------
#  Levels and noise figure arithmetic
# ------------------------------------------------------------------------------

def test_db_helpers():
    assert float(rf.db20(0.5)) == pytest.approx(-6.0206, abs=1e-4)
    assert float(rf.db20(-2.0)) == pytest.approx(6.0206, abs=1e-4)
    assert float(rf.db10(2.0)) == pytest.approx(3.0103, abs=1e-4)
    for bad in (0.0, math.nan, math.inf):
        with pytest.raises(rf.RfError):
            rf.db20(bad)
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(rf.RfError):
            rf.db10(bad)


def test_noise_figure_arithmetic():
    # Output noise equal to the source noise through the transfer gives F = 2
    source = 4 * 1.380649e-23 * 290 * 50
    h = np.array([0.5, 0.25])
    nf = rf.noise_figure_db(h ** 2 * source, h, 50)
    np.testing.assert_allclose(nf, 10 * math.log10(2), atol=1e-9)

    # Nine times the source noise gives F = 10, and t0 scales the reference
    assert float(rf.noise_figure_db(9 * source, 1.0, 50)) == pytest.approx(10.0, abs=1e-9)
    assert float(rf.noise_figure_db(source, 1.0, 50, t0=580)) == pytest.approx(
        10 * math.log10(1.5), abs=1e-9)


@pytest.mark.parametrize("noise, transfer, resistance", [
    (0.0, 0.5, 50),
    (-1e-19, 0.5, 50),
    (math.nan, 0.5, 50),
    (math.inf, 0.5, 50),
    (1e-19, 0.0, 50),
    (1e-19, -0.5, 50),
    (1e-19, math.nan, 50),
    (1e-19, 0.5, 0),
    (1e-19, 0.5, -50),
    (1e-19, 0.5, math.inf),
    ([1e-19, 0.0], 0.5, 50),
    ([], 0.5, 50),
])
def test_noise_figure_bad_input_fails(noise, transfer, resistance):
    with pytest.raises(rf.RfError):
        rf.noise_figure_db(noise, transfer, resistance)


# ------------------------------------------------------------------------------
#  Noise figure from ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def attenuator_runs(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the noise figure case cannot run")

    env = dict(os.environ, OMP_NUM_THREADS="1")
    directory = tmp_path_factory.mktemp("attenuator")
    runs = {}
    for celsius, _ in NOISE_TEMPERATURES:
        output = directory / f"noise_{celsius:g}.txt"
        result = subprocess.run(
            [ngspice, "-b", "-D", f"tcase={celsius:g}", "-D", f"outfile={output}",
             str(CASES / "attenuator_3db.sp")],
            cwd=directory, capture_output=True, text=True, env=env, timeout=300)
        if result.returncode != 0 or not output.exists():
            pytest.fail(f"ngspice failed at {celsius:g} C:\n{result.stdout}\n{result.stderr}")
        if f"TEMP = {celsius:.6f}" not in result.stdout:
            pytest.fail(f"ngspice did not report a run at {celsius:g} C:\n{result.stdout}")
        runs[celsius] = output
    return runs


@pytest.mark.parametrize("celsius, expected_db", NOISE_TEMPERATURES)
def test_attenuator_noise_figure(attenuator_runs, celsius, expected_db):
    frequency, vectors = rf.read_wrdata(attenuator_runs[celsius], ("onoise_spectrum", "h"))
    assert frequency[0] <= 3.1e9 and frequency[-1] >= 9e9

    nf = rf.noise_figure_db(vectors["onoise_spectrum"] ** 2, np.abs(vectors["h"]), 50)
    np.testing.assert_allclose(nf, expected_db, atol=0.05)

    # F = 1 + (L - 1) T / 290 with L = 2
    kelvin = celsius + 273.15
    np.testing.assert_allclose(nf, 10 * math.log10(1 + kelvin / 290), atol=1e-3)


def test_post_noise(attenuator_runs, run_module):
    result = run_module("ikal.post", "noise", attenuator_runs[16.85],
                        "--rs", "50", "--fmin", "3.1e9", "--fmax", "9e9")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["nf_max_db", "nf_max_at_ghz", "nf_3g1_db", "nf_6g5_db", "nf_9g_db"]
    for name in ("nf_max_db", "nf_3g1_db", "nf_6g5_db", "nf_9g_db"):
        assert float(figures[name]) == pytest.approx(3.0103, abs=1e-3)
    assert 3.1 <= float(figures["nf_max_at_ghz"]) <= 9.0


# ------------------------------------------------------------------------------
#  Post-processing command line
# ------------------------------------------------------------------------------

def test_post_sp(run_module):
    # Rows of the case file and their figures
    #   GHz    S11        S21  S12   S22   K        B1
    #   0.1    0          0.71 0.71  0     1.25     0.75
    #   2      0.9        0.3  0.3   0     1.1006   1.8019
    #   3.1    0.2        0.5  0.5   0.6   1.2338   0.6631
    #   6.5    0.3+0.4j   3    0.1j  0.6   0.71     0.854
    #   9      0.4        0.5  0.5   0.3   1.5338   1.0531
    #   20     0.2        0.5  0.5   0.7   0.9642   0.5379
    #   40     0          0.71 0.71  0     1.25     0.75
    #   45     0.3+0.4j   6    0.1j  0.6   0.46     0.728
    # The 2 GHz S11 and the 45 GHz K lie outside their windows.
    result = run_module("ikal.post", "sp", CASES / "wrdata_sp_mixed.txt",
                        "--fmin", "3.1e9", "--fmax", "9e9", "--kmin", "0.1e9", "--kmax", "40e9")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures == {
        "s11_max_db":     pytest.approx(-6.0206, abs=1e-4),
        "s11_max_at_ghz": pytest.approx(6.5),
        "s22_max_db":     pytest.approx(-4.4370, abs=1e-4),
        "s22_max_at_ghz": pytest.approx(3.1),
        "k_min":          pytest.approx(0.71, abs=1e-4),
        "k_min_at_ghz":   pytest.approx(6.5),
        "b1_min":         pytest.approx(0.5379, abs=1e-4),
        "b1_min_at_ghz":  pytest.approx(20.0),
    }


def test_post_sp_figures_direct():
    figures = dict(post.sp_figures(CASES / "wrdata_sp_mixed.txt", 3.1e9, 9e9, 0.1e9, 45e9))
    assert figures["k_min"] == pytest.approx(0.46, abs=1e-6)
    assert figures["k_min_at_ghz"] == pytest.approx(45.0)


@pytest.mark.parametrize("name", [*GARBLED_WRDATA, "wrdata_missing_vector.txt"])
def test_post_sp_garbled_fails(run_module, name):
    result = run_module("ikal.post", "sp", CASES / name,
                        "--fmin", "3.1e9", "--fmax", "9e9", "--kmin", "1e9", "--kmax", "3e9")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("args", [
    ["--fmin", "3.1e9", "--fmax", "9e9", "--kmin", "0.1e9", "--kmax", "50e9"],
    ["--fmin", "0.05e9", "--fmax", "9e9", "--kmin", "0.1e9", "--kmax", "40e9"],
    ["--fmin", "nan", "--fmax", "9e9", "--kmin", "0.1e9", "--kmax", "40e9"],
    ["--fmin", "3.1e9", "--fmax", "9e9", "--kmin", "0.1e9"],
], ids=["k_window", "s11_window", "nan", "missing_option"])
def test_post_sp_bad_window_fails(run_module, args):
    result = run_module("ikal.post", "sp", CASES / "wrdata_sp_mixed.txt", *args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_post_noise_bad_input_fails(attenuator_runs, run_module, tmp_path):
    source = attenuator_runs[16.85]
    checks = [
        [source, "--rs", "50", "--fmin", "3.1e9", "--fmax", "12e9"],
        [source, "--rs", "0", "--fmin", "3.1e9", "--fmax", "9e9"],
        [source, "--fmin", "3.1e9", "--fmax", "9e9"],
        [CASES / "wrdata_attenuator.txt", "--rs", "50", "--fmin", "1e9", "--fmax", "3e9"],
        [tmp_path / "absent.txt", "--rs", "50", "--fmin", "3.1e9", "--fmax", "9e9"],
    ]

    narrow = tmp_path / "narrow.txt"
    lines = source.read_text().splitlines()
    narrow.write_text("\n".join(lines[:70]) + "\n")
    checks.append([narrow, "--rs", "50", "--fmin", "3.1e9", "--fmax", "7e9"])

    for args in checks:
        result = run_module("ikal.post", "noise", *args)
        assert result.returncode != 0, args
        assert result.stdout == "", args
        assert len(result.stderr.strip().splitlines()) == 1, args
