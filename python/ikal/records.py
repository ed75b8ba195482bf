# ==============================================================================
#  records.py  --  printed figures and intercept lines for plots
# ==============================================================================

import math
import re
from pathlib import Path

from ikal import rf

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RecordError(rf.RfError):
    """A run record that does not hold the figures asked for."""


# ------------------------------------------------------------------------------
#  Printed figures
# ------------------------------------------------------------------------------

def printed_figures(path, names):
    """Values of 'name = number' lines in a bench log, for every name asked.

    A name that is missing, printed twice, or not a finite number fails.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror or error})") from None

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text_value = match.groups()
        if name in found:
            raise RecordError(f"{path}:{number}: {name} is printed twice")
        try:
            value = float(text_value)
        except ValueError:
            raise RecordError(f"{path}:{number}: {name} = {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {name} = {text_value!r} is not finite")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)} printed")
    return found


# ------------------------------------------------------------------------------
#  Third-order intercept
# ------------------------------------------------------------------------------

def intercept_point(pin_dbm, fundamental_dbm, im3_dbm):
    """Input and output intercept of the 1:1 and 3:1 lines through one level.

    Every power is per tone in dBm. The IM3 product must lie below the
    fundamental, or the lines meet below the level and no intercept exists.
    """
    for value, label in ((pin_dbm, "input power"), (fundamental_dbm, "fundamental"), (im3_dbm, "IM3 product")):
        if not math.isfinite(value):
            raise RecordError(f"{label} {value!r} dBm is not finite")
    if im3_dbm >= fundamental_dbm:
        raise RecordError(f"IM3 product {im3_dbm:.2f} dBm is not below the fundamental "
                          f"{fundamental_dbm:.2f} dBm")
    half = (fundamental_dbm - im3_dbm) / 2
    return pin_dbm + half, fundamental_dbm + half
