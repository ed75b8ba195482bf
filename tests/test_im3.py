# ==============================================================================
#  test_im3.py  --  two-tone lines, IM3 and intercept
# ==============================================================================

import math

import numpy as np
import pytest

from ikal import im3

from conftest import CASES

F1, F2 = 6.5e9, 6.6e9
LOWER, UPPER = 2 * F1 - F2, 2 * F2 - F1
RS = RL = 50.0
SOURCE, OUTPUT = "v(tonesrc)", "v(rfout)"

# Cubic y = a1 x + a3 x^3 on the open-circuit source voltage x. Its input
# intercept amplitude is sqrt(4/3 |a1/a3|), here sqrt(4e-3) V, which is
# 4e-3 / (8 Rs) = 1e-5 W or -20 dBm of available power per tone.
A1 = 4.0
A3 = -4 / 3 * A1 / 4e-3
IIP3_DBM = 10 * math.log10(4 / 3 * abs(A1 / A3) / (8 * RS) / 1e-3)
GAIN_DB = 20 * math.log10(2 * A1)

GARBLED = {
    "twotone_short.txt":          "less than the 10 ns window",
    "twotone_text.txt":           "not a number",
    "twotone_nan.txt":            "not finite",
    "twotone_missing_vector.txt": "missing vector v\\(rfout\\)",
    "absent.txt":                 "cannot read",
}


def amplitude(pin_dbm):
    return math.sqrt(8 * RS * 1e-3 * 10 ** (pin_dbm / 10))


def times(span=20e-9, step=2e-12, seed=1):
    # Uneven steps as a transient writes them, ending exactly at span.
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.0, int(2 * span / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < span]
    return np.append(time, span)


def write_wrdata(path, time, source, output):
    lines = [f" time {SOURCE} {OUTPUT}"]
    lines += [f" {t:.15e} {s: .15e} {o: .15e}" for t, s, o in zip(time, source, output)]
    path.write_text("\n".join(lines) + "\n")
    return path


def cubic_file(path, pin_dbm, a1=A1, a3=A3, **grid):
    time = times(**grid)
    x = amplitude(pin_dbm) * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 0.7))
    return write_wrdata(path, time, x, a1 * x + a3 * x ** 3)


def lines_file(path, pin_dbm, lower, upper, gain=A1, tones=(1.0, 1.0)):
    # Linear gain with the IM3 lines added by hand, amplitudes in volts.
    time = times()
    x1 = tones[0] * amplitude(pin_dbm) * np.cos(2 * np.pi * F1 * time)
    x2 = tones[1] * amplitude(pin_dbm) * np.cos(2 * np.pi * F2 * time + 1.1)
    y = gain * (x1 + x2) + lower * np.cos(2 * np.pi * LOWER * time + 0.3) \
        + upper * np.cos(2 * np.pi * UPPER * time - 0.4)
    return write_wrdata(path, time, x1 + x2, y)


def measure(path, f1=F1, f2=F2, source=SOURCE, output=OUTPUT):
    return im3.level(path, f1, f2, source, output, RS, RL)


# ------------------------------------------------------------------------------
#  Spectral lines
# ------------------------------------------------------------------------------

def test_line_amplitudes_known():
    time = times()
    known = {F1: 1.0, F2: 0.5, LOWER: 0.01, UPPER: 0.002}
    signal = sum(value * np.sin(2 * np.pi * frequency * time + frequency / 1e10)
                 for frequency, value in known.items()) + 0.3
    found = im3.line_amplitudes(time, signal, list(known), 10e-9)
    np.testing.assert_allclose(found, list(known.values()), rtol=1e-4)
    found = im3.line_amplitudes(time, signal, [UPPER, LOWER, F2, F1], 10e-9)
    np.testing.assert_allclose(found, [0.002, 0.01, 0.5, 1.0], rtol=1e-4)


def test_line_amplitudes_use_last_period():
    time = times()
    signal = np.where(time < 10e-9, 0.0, np.cos(2 * np.pi * F1 * time))
    assert im3.line_amplitudes(time, signal, [F1], 10e-9)[0] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("frequency, period, reason", [
    (6.55e9, 10e-9, "does not fall on a bin"),
    (F1,     40e-9, "less than the 40 ns window"),
], ids=["off_bin", "short"])
def test_line_amplitudes_window_fails(frequency, period, reason):
    time = times()
    with pytest.raises(im3.Im3Error, match=reason):
        im3.line_amplitudes(time, np.cos(2 * np.pi * F1 * time), [frequency], period)


def test_line_amplitudes_coarse_fails():
    time = times(step=16e-12)
    with pytest.raises(im3.Im3Error, match="coarser"):
        im3.line_amplitudes(time, np.cos(2 * np.pi * F1 * time), [F1, UPPER], 10e-9)


@pytest.mark.parametrize("f1, f2", [(F1, F1), (F1, 0.0), (3e9, 6.6e9), (math.nan, F2)],
                         ids=["same", "zero", "product_below_zero", "nan"])
def test_products_bad_tones_fail(f1, f2):
    with pytest.raises(im3.Im3Error):
        im3.products(f1, f2)


def test_products_either_order():
    assert im3.products(F1, F2) == im3.products(F2, F1) == (F1, F2, LOWER, UPPER)


# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pin_dbm", [-50.0, -45.0])
def test_cubic_intercept(tmp_path, pin_dbm):
    result = measure(cubic_file(tmp_path / "cubic.txt", pin_dbm))
    assert result.pin_dbm == pytest.approx(pin_dbm, abs=0.01)
    assert result.gain_db == pytest.approx(GAIN_DB, abs=0.1)
    assert result.iip3_dbm == pytest.approx(IIP3_DBM, abs=0.1)
    assert result.im3_dbc == pytest.approx(2 * (pin_dbm - IIP3_DBM), abs=0.2)


@pytest.mark.parametrize("sign", [1, -1], ids=["expanding", "compressing"])
def test_cubic_intercept_sign_of_a3(tmp_path, sign):
    result = measure(cubic_file(tmp_path / "cubic.txt", -50.0, a3=sign * abs(A3)))
    assert result.iip3_dbm == pytest.approx(IIP3_DBM, abs=0.1)


def test_cubic_intercept_moves_with_a3(tmp_path):
    # a3 four times larger halves the intercept amplitude: 6 dB lower
    result = measure(cubic_file(tmp_path / "cubic.txt", -50.0, a3=4 * A3))
    assert result.iip3_dbm == pytest.approx(IIP3_DBM - 6.0206, abs=0.1)


def test_source_level_sets_intercept(tmp_path):
    # The same output against a source twice as large reads 6 dB more level and
    # 6 dB less gain, and an intercept 6 dB higher.
    time = times()
    x = amplitude(-50.0) * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    y = A1 * x + A3 * x ** 3
    single = measure(write_wrdata(tmp_path / "single.txt", time, x, y))
    double = measure(write_wrdata(tmp_path / "double.txt", time, 2 * x, y))
    assert double.pin_dbm - single.pin_dbm == pytest.approx(6.0206, abs=0.01)
    assert single.gain_db - double.gain_db == pytest.approx(6.0206, abs=0.01)
    assert double.iip3_dbm - single.iip3_dbm == pytest.approx(6.0206, abs=0.01)
    assert single.iip3_dbm == pytest.approx(IIP3_DBM, abs=0.1)


def test_tones_given_in_either_order(tmp_path):
    path = cubic_file(tmp_path / "cubic.txt", -45.0)
    assert measure(path, F1, F2) == measure(path, F2, F1)


# ------------------------------------------------------------------------------
#  Worst sideband
# ------------------------------------------------------------------------------

def test_larger_sideband_sets_intercept(tmp_path):
    fundamental = A1 * amplitude(-45.0)
    large, small = 1e-2 * fundamental, 1e-3 * fundamental
    low_side = measure(lines_file(tmp_path / "low.txt", -45.0, large, small))
    high_side = measure(lines_file(tmp_path / "high.txt", -45.0, small, large))
    assert low_side.im3_dbc == pytest.approx(-40.0, abs=0.01)
    assert high_side.im3_dbc == pytest.approx(-40.0, abs=0.01)
    assert low_side.iip3_dbm == pytest.approx(high_side.iip3_dbm, abs=1e-6)
    assert low_side.iip3_dbm == pytest.approx(-25.0, abs=0.01)


def test_product_at_tone_is_not_taken(tmp_path):
    # The fundamentals are 30 dB apart from the products only in the right bins.
    fundamental = A1 * amplitude(-45.0)
    result = measure(lines_file(tmp_path / "lines.txt", -45.0, 10 ** (-30 / 20) * fundamental, 0.0))
    assert result.im3_dbc == pytest.approx(-30.0, abs=0.01)


# ------------------------------------------------------------------------------
#  Levels and slope
# ------------------------------------------------------------------------------

def cubic_levels(tmp_path, levels=(-50.0, -45.0)):
    return [measure(cubic_file(tmp_path / f"level{index}.txt", pin)) for index, pin in enumerate(levels)]


def test_intercept_at_lowest_level(tmp_path):
    figures = dict(im3.intercept(cubic_levels(tmp_path), min_gain_db=10))
    assert figures["pin_dbm"] == pytest.approx(-50.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.1)
    assert figures["im3_dbc"] == pytest.approx(-60.0, abs=0.2)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.05)


def test_intercept_level_order(tmp_path):
    levels = cubic_levels(tmp_path)
    assert im3.intercept(levels, 10) == im3.intercept(levels[::-1], 10)


@pytest.mark.parametrize("power", [2, 4])
def test_slope_off_three_fails(tmp_path, power):
    levels = []
    for index, pin in enumerate((-50.0, -45.0)):
        product = 1e-5 * (amplitude(pin) / amplitude(-50.0)) ** power
        levels.append(measure(lines_file(tmp_path / f"l{index}.txt", pin, product, product)))
    with pytest.raises(im3.Im3Error, match="not small-signal"):
        im3.intercept(levels, 10)


def test_one_level_fails(tmp_path):
    with pytest.raises(im3.Im3Error, match="at least two"):
        im3.intercept(cubic_levels(tmp_path, (-45.0,)), 10)


def test_close_levels_fail(tmp_path):
    with pytest.raises(im3.Im3Error, match="less than 1 dB apart"):
        im3.intercept(cubic_levels(tmp_path, (-45.0, -44.5)), 10)


def test_low_gain_fails(tmp_path):
    with pytest.raises(im3.Im3Error, match="not biased"):
        im3.intercept(cubic_levels(tmp_path), min_gain_db=20)


# ------------------------------------------------------------------------------
#  Missing, garbled and wrong inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, reason", GARBLED.items(), ids=list(GARBLED))
def test_garbled_waveform_fails(name, reason):
    with pytest.raises(im3.rf.RfError, match=reason):
        measure(CASES / name)


def test_absent_fundamental_fails(tmp_path):
    fundamental = A1 * amplitude(-45.0)
    path = lines_file(tmp_path / "lines.txt", -45.0, 1e-3 * fundamental, 1e-3 * fundamental, gain=0.0)
    with pytest.raises(im3.Im3Error, match="absent"):
        measure(path)


def test_no_product_fails(tmp_path):
    with pytest.raises(im3.Im3Error, match="no IM3 product"):
        measure(lines_file(tmp_path / "lines.txt", -45.0, 0.0, 0.0, gain=0.0))


def test_tone_at_product_frequency_fails(tmp_path):
    # A tone named at 6.4 GHz in place of 6.6 GHz finds no source tone there.
    path = cubic_file(tmp_path / "cubic.txt", -45.0)
    with pytest.raises(im3.Im3Error, match="differ by"):
        measure(path, F1, LOWER)


def test_unequal_source_tones_fail(tmp_path):
    path = lines_file(tmp_path / "lines.txt", -45.0, 1e-4, 1e-4, tones=(1.0, 0.5))
    with pytest.raises(im3.Im3Error, match="differ by -?6.02 dB"):
        measure(path)


def test_swapped_vectors_fail(tmp_path):
    path = cubic_file(tmp_path / "cubic.txt", -45.0)
    with pytest.raises(im3.Im3Error, match="not a clean two-tone source"):
        measure(path, source=OUTPUT, output=SOURCE)


def test_nonpositive_resistance_fails(tmp_path):
    path = cubic_file(tmp_path / "cubic.txt", -45.0)
    with pytest.raises(im3.Im3Error, match="source resistance"):
        im3.level(path, F1, F2, SOURCE, OUTPUT, 0.0, RL)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

ARGUMENTS = ["--f1", F1, "--f2", F2, "--source", SOURCE, "--output", OUTPUT,
             "--rs", RS, "--rl", RL, "--min-gain-db", 10]


def test_command_prints_figures(tmp_path, run_module):
    low = cubic_file(tmp_path / "low.txt", -50.0)
    high = cubic_file(tmp_path / "high.txt", -45.0)
    result = run_module("ikal.im3", low, high, *ARGUMENTS)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["pin_dbm", "gain_db", "im3_dbc", "iip3_dbm", "im3_slope"]
    assert float(figures["iip3_dbm"]) == pytest.approx(IIP3_DBM, abs=0.1)
    assert run_module("ikal.im3", high, low, *ARGUMENTS).stdout == result.stdout


def test_command_fails_on_missing_file(tmp_path, run_module):
    result = run_module("ikal.im3", cubic_file(tmp_path / "low.txt", -50.0), tmp_path / "absent.txt", *ARGUMENTS)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("ikal.im3:") and "cannot read" in result.stderr
