# ==============================================================================
#  test_trim.py  --  trim code choice and its failures
# ==============================================================================

import math

import pytest

from ikal import trim

TABLES = ["trim_table_rising.csv", "trim_table_falling.csv"]

GARBLED = {
    "trim_table_repeated.csv":     "repeated",
    "trim_table_missing.csv":      "missing code 11",
    "trim_table_header.csv":       "header",
    "trim_table_nonmonotonic.csv": "does not rise from code 9",
    "trim_table_code_range.csv":   "from 0 to 15",
    "trim_table_gain_text.csv":    "not a number",
    "trim_table_gain_empty.csv":   "empty",
    "trim_table_gain_invalid.csv": "invalid",
}

# End-code reach with the case table, measured at code 8 against 17.5 dB.
# Code 15 is 1.75 dB above code 8 with a last step of 0.22 dB, so a
# measurement below 17.5 - 1.75 - 0.11 = 15.64 dB fails. Code 0 is 2.60 dB
# below code 8 with a first step of 0.36 dB, so above 17.5 + 2.60 + 0.18 =
# 20.28 dB fails.
BAD_GAINS = [
    (float("nan"),  "not finite"),
    ("nan",         "not finite"),
    (float("inf"),  "not finite"),
    ("-inf",        "not finite"),
    ("",            "empty"),
    ("   ",         "empty"),
    (9.91e37,       "invalid"),
    ("9.91E37",     "invalid"),
    ("-9.91E37",    "invalid"),
    ("17.1 dB",     "not a number"),
    ("abc",         "not a number"),
    (None,          "not a number"),
    (13.5,          "above the reach of code 15"),
    (15.63,         "above the reach of code 15"),
    (21.5,          "below the reach of code 0"),
    (20.29,         "below the reach of code 0"),
]


@pytest.fixture(params=TABLES)
def table(request, cases):
    return trim.load_table(cases / request.param)


# ------------------------------------------------------------------------------
#  Known codes
# ------------------------------------------------------------------------------

def test_known_code(table):
    # 17.1 dB measured at code 8 (17.00 dB in the table) predicts
    # 17.1 + table[code] - 17.00. Code 9 (17.28) predicts 17.38 dB, 0.12 dB
    # short of 17.5. Code 10 (17.55) predicts 17.65 dB, 0.15 dB over, so
    # code 9 is chosen.
    code, predicted = trim.choose_code(table, 17.1)
    assert code == 9
    assert predicted == pytest.approx(17.38, abs=1e-9)


def test_exact_hit(table):
    # 16.2 + 18.30 - 17.00 = 17.50 dB at code 13
    code, predicted = trim.choose_code(table, "16.2")
    assert (code, predicted) == (13, pytest.approx(17.5, abs=1e-9))


def test_other_target(table):
    # 17.1 + 18.53 - 17.00 = 18.63 dB at code 14, nearest 18.6 dB
    assert trim.choose_code(table, 17.1, 18.6)[0] == 14


def test_end_codes_within_half_step(table):
    assert trim.choose_code(table, 15.65)[0] == 15
    assert trim.choose_code(table, 20.27)[0] == 0


def test_clamp_keeps_end_codes(table):
    # Beyond reach by the cases above, a clamped choice keeps the end code and
    # its prediction: 13.5 + (table[15] - table[8]) = 13.5 + 1.75 dB.
    code, predicted = trim.choose_code(table, 13.5, clamp=True)
    assert code == 15
    assert predicted == pytest.approx(15.25, abs=1e-9)
    code, predicted = trim.choose_code(table, 21.5, clamp=True)
    assert code == 0
    assert predicted == pytest.approx(18.9, abs=1e-9)


def test_clamp_leaves_codes_in_range(table):
    assert trim.choose_code(table, 17.1, clamp=True) == trim.choose_code(table, 17.1)
    assert trim.choose_code(table, 15.65, clamp=True)[0] == 15
    assert trim.choose_code(table, 20.27, clamp=True)[0] == 0


@pytest.mark.parametrize("gain", [float("nan"), "", 9.91e37, "abc"], ids=repr)
def test_clamp_still_fails_bad_measurement(table, gain):
    with pytest.raises(trim.TrimError):
        trim.choose_code(table, gain, clamp=True)


def test_row_order_does_not_matter(cases):
    rising = trim.load_table(cases / "trim_table_rising.csv")
    falling = trim.load_table(cases / "trim_table_falling.csv")
    assert rising == falling

    for step in range(451):
        measured = 15.70 + 0.01 * step
        assert trim.choose_code(rising, measured) == trim.choose_code(falling, measured)


def test_tie_returns_lower_code(table):
    # 17.085 dB predicts 17.365 dB at code 9 and 17.635 dB at code 10, both
    # 0.135 dB from the target.
    assert trim.choose_code(table, 17.085)[0] == 9
    assert trim.choose_code(table, 17.080)[0] == 10
    assert trim.choose_code(table, 17.090)[0] == 9

    # Rounding leaves some ties a few 1e-15 dB in favour of the higher code
    # (18.56 dB between codes 4 and 5 is one), so every tie is checked.
    for code in range(15):
        measured = round(17.5 + table[8] - (table[code] + table[code + 1]) / 2, 6)
        assert trim.choose_code(table, measured)[0] == code
        assert trim.choose_code(table, measured - 0.005)[0] == code + 1


# ------------------------------------------------------------------------------
#  Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, reason", BAD_GAINS, ids=[repr(gain) for gain, _ in BAD_GAINS])
def test_bad_measurement_fails(table, gain, reason):
    with pytest.raises(trim.TrimError, match=reason):
        trim.choose_code(table, gain)


@pytest.mark.parametrize("target", [float("nan"), "", "inf", 9.91e37], ids=repr)
def test_bad_target_fails(table, target):
    with pytest.raises(trim.TrimError):
        trim.choose_code(table, 17.1, target)


@pytest.mark.parametrize("name, reason", GARBLED.items(), ids=list(GARBLED))
def test_garbled_table_fails(cases, name, reason):
    with pytest.raises(trim.TrimError, match=reason):
        trim.load_table(cases / name)


@pytest.mark.parametrize("gain", ["nan", "inf", "-inf"])
def test_non_finite_table_gain_fails(cases, tmp_path, gain):
    rows = (cases / "trim_table_rising.csv").read_text().splitlines()
    rows[6] = f"5,{gain}"
    path = tmp_path / "table.csv"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(trim.TrimError, match="not finite"):
        trim.load_table(path)


def test_empty_and_missing_table_fail(tmp_path):
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(trim.TrimError, match="empty"):
        trim.load_table(tmp_path / "empty.csv")
    with pytest.raises(trim.TrimError, match="cannot read"):
        trim.load_table(tmp_path / "absent.csv")


def test_trim_error_is_value_error():
    assert issubclass(trim.TrimError, ValueError)


# ------------------------------------------------------------------------------
#  Spread
# ------------------------------------------------------------------------------

def test_spread():
    low, high, width = trim.spread([17.2, 16.8, 18.1])
    assert (low, high) == (16.8, 18.1)
    assert width == pytest.approx(1.3, abs=1e-12)


@pytest.mark.parametrize("gains", [[], [17.0, math.nan], [17.0, 9.91e37]], ids=repr)
def test_spread_fails(gains):
    with pytest.raises(trim.TrimError):
        trim.spread(gains)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", TABLES)
def test_command_line(cases, run_module, name):
    result = run_module("ikal.trim", "--table", cases / name, "--gain", "17.1")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "code = 9\npredicted_db = 17.380\n"

    result = run_module("ikal.trim", "--table", cases / name, "--gain=17.1", "--target=18.6")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "code = 14"


@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("gain", ["nan", "", "inf", "9.91E37", "-9.91E37", "abc", "13.5", "21.5"])
def test_command_line_bad_gain_fails(cases, run_module, name, gain):
    result = run_module("ikal.trim", "--table", cases / name, f"--gain={gain}")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("name", [*GARBLED, "absent.csv"])
def test_command_line_garbled_table_fails(cases, run_module, name):
    result = run_module("ikal.trim", "--table", cases / name, "--gain", "17.1")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_generator_comment_is_skipped(cases):
    commented = trim.load_table(cases / "trim_table_commented.csv")
    assert commented == trim.load_table(cases / "trim_table_rising.csv")
