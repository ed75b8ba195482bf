# ==============================================================================
#  trim.py  --  gain trim code from one measurement at code 8
# ==============================================================================

import csv
import math
import re
import sys
from pathlib import Path

from ikal import cli

CODES        = range(16)
MID_CODE     = 8
TARGET_DB    = 17.5
HEADER       = ("code", "gain_db")
CODE_PATTERN = re.compile(r"[0-9]+")

# Instruments return 9.91E37 for an invalid reading.
INVALID_ABOVE = 1e30

# Errors within TIE_DB of the best count as a tie, because rounding in the
# table subtraction can split an exact tie by a few 1e-15 dB.
TIE_DB = 1e-9


class TrimError(ValueError):
    """A measurement or table that cannot give a trim code."""


# ------------------------------------------------------------------------------
#  Readings
# ------------------------------------------------------------------------------

def reading(value, label="gain"):
    """A finite, valid gain in dB from a number or a text field."""
    if isinstance(value, str):
        text = value.strip()
        if not text:
            raise TrimError(f"{label} is empty")
        try:
            number = float(text)
        except ValueError:
            raise TrimError(f"{label} {value!r} is not a number") from None
    elif isinstance(value, bool) or value is None:
        raise TrimError(f"{label} {value!r} is not a number")
    else:
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise TrimError(f"{label} {value!r} is not a number") from None

    if not math.isfinite(number):
        raise TrimError(f"{label} {value!r} is not finite")
    if abs(number) > INVALID_ABOVE:
        raise TrimError(f"{label} {value!r} is an invalid instrument reading")
    return number


# ------------------------------------------------------------------------------
#  Table
# ------------------------------------------------------------------------------

def load_table(path):
    """Gain at 6.5 GHz for each code from a code,gain_db CSV file."""
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            reader = csv.reader(stream)
            rows = [(reader.line_num, row) for row in reader]
    except OSError as error:
        raise TrimError(f"{path}: cannot read ({error.strerror or error})") from None
    except csv.Error as error:
        raise TrimError(f"{path}: not a CSV file ({error})") from None

    # Comment lines carry the generator's note in data/trim_table.csv.
    rows = [(number, row) for number, row in rows
            if any(field.strip() for field in row) and not row[0].lstrip().startswith("#")]
    if not rows:
        raise TrimError(f"{path}: table is empty")

    number, header = rows[0]
    if tuple(field.strip().lstrip("\ufeff") for field in header) != HEADER:
        raise TrimError(f"{path}:{number}: header must be {','.join(HEADER)}, found {','.join(header)}")

    table = {}
    for number, row in rows[1:]:
        where = f"{path}:{number}"
        if len(row) != 2:
            raise TrimError(f"{where}: {len(row)} fields, expected 2")
        code_text = row[0].strip()
        if not CODE_PATTERN.fullmatch(code_text) or int(code_text) not in CODES:
            raise TrimError(f"{where}: code {row[0]!r} is not an integer from 0 to 15")
        code = int(code_text)
        if code in table:
            raise TrimError(f"{where}: code {code} is repeated")
        table[code] = reading(row[1], f"{where}: gain of code {code}")

    missing = [str(code) for code in CODES if code not in table]
    if missing:
        raise TrimError(f"{path}: missing code {', '.join(missing)}")

    for code in CODES[1:]:
        if table[code] <= table[code - 1]:
            raise TrimError(f"{path}: gain does not rise from code {code - 1} "
                            f"({table[code - 1]:g} dB) to code {code} ({table[code]:g} dB)")
    return table


# ------------------------------------------------------------------------------
#  Code choice
# ------------------------------------------------------------------------------

def choose_code(table, measured_db, target_db=TARGET_DB, clamp=False):
    """Code whose predicted gain is nearest the target, and that gain.

    measured_db is the gain at 6.5 GHz, 27 C and code 8. The lower code
    wins a tie. A target more than half a step beyond an end code raises,
    unless clamp is set, when that end code is returned.
    """
    measured = reading(measured_db, "measured gain")
    target = reading(target_db, "target")

    predicted = {code: measured + table[code] - table[MID_CODE] for code in CODES}

    low, high = CODES[0], CODES[-1]
    low_step = table[low + 1] - table[low]
    high_step = table[high] - table[high - 1]
    if target < predicted[low] - low_step / 2:
        if clamp:
            return low, predicted[low]
        raise TrimError(f"target {target:g} dB is below the reach of code {low} "
                        f"({predicted[low]:.3f} dB predicted, step {low_step:.3f} dB)")
    if target > predicted[high] + high_step / 2:
        if clamp:
            return high, predicted[high]
        raise TrimError(f"target {target:g} dB is above the reach of code {high} "
                        f"({predicted[high]:.3f} dB predicted, step {high_step:.3f} dB)")

    error = {code: abs(predicted[code] - target) for code in CODES}
    best = min(error.values())
    code = min(code for code in CODES if error[code] <= best + TIE_DB)
    return code, predicted[code]


def spread(gains):
    """Least gain, greatest gain and their difference."""
    values = [reading(gain) for gain in gains]
    if not values:
        raise TrimError("no gains for a spread")
    low, high = min(values), max(values)
    return low, high, high - low


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def report(args):
    table = load_table(args.table)
    code, predicted = choose_code(table, args.gain, args.target)
    print(f"code = {code}")
    print(f"predicted_db = {predicted:.3f}")


def main(argv=None):
    parser = cli.Parser("ikal.trim", description="Gain trim code from one measurement at code 8.")
    parser.add_argument("--table", required=True, help="code,gain_db CSV file")
    parser.add_argument("--gain", required=True, help="measured gain at 6.5 GHz and code 8, dB")
    parser.add_argument("--target", default=str(TARGET_DB), help="target gain, dB")
    args = parser.parse_args(argv)
    return parser.run(report, args, TrimError)


if __name__ == "__main__":
    sys.exit(main())
