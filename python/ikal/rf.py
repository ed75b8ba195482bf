# ==============================================================================
#  rf.py  --  wrdata reader, stability factors and noise figure
# ==============================================================================

import math
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

T0 = 290.0

# Window edges get a relative slack because wrdata prints frequencies to a
# limited number of digits.
FREQUENCY_RTOL = 1e-9


class RfError(ValueError):
    """A measurement that cannot be computed from its input."""


class WrdataError(RfError):
    """A wrdata file that cannot be read as written by ngspice."""


# ------------------------------------------------------------------------------
#  Reader
# ------------------------------------------------------------------------------

def _columns(names, where):
    groups = []
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            groups.append((name, index, True))
            index += 2
        else:
            groups.append((name, index, False))
            index += 1

    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise WrdataError(f"{where}: vector {name!r} appears more than once in the header")
        seen.add(name)
    return groups


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise WrdataError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WrdataError(f"{where}: {text!r} is not finite")
    return value


def read_wrdata(path, names=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns (scale, vectors), where vectors maps each name to a real or
    complex array. Every name in names must be present.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WrdataError(f"{path}: cannot read ({error.strerror or error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WrdataError(f"{path}: file is empty")

    header_line, header = lines[0]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise WrdataError(f"{path}:{header_line}: no header of vector names (set wr_vecnames)")
    if len(header) < 2:
        raise WrdataError(f"{path}:{header_line}: header names a scale and no vector")
    groups = _columns(header, f"{path}:{header_line}")

    rows = lines[1:]
    if not rows:
        raise WrdataError(f"{path}: header and no data rows")

    table = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        where = f"{path}:{number}"
        if len(fields) != len(header):
            raise WrdataError(f"{where}: {len(fields)} fields, header has {len(header)}")
        table[row] = [_number(field, where) for field in fields]

    scale = table[:, 0].copy()
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WrdataError(f"{path}:{rows[row][0]}: scale {header[0]!r} is not strictly increasing")

    vectors = {}
    for name, column, is_complex in groups:
        if is_complex:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column].copy()

    missing = [name for name in names if name not in vectors]
    if missing:
        raise WrdataError(f"{path}: missing vector {', '.join(missing)}; header has {' '.join(header)}")
    return scale, vectors


# ------------------------------------------------------------------------------
#  Level helpers
# ------------------------------------------------------------------------------

def _finite(value, label):
    array = np.asarray(value)
    if array.size == 0:
        raise RfError(f"{label} is empty")
    if not np.all(np.isfinite(array)):
        raise RfError(f"{label} is not finite")
    return array


def db20(value):
    """20 log10 of a magnitude; zero and non-finite values are refused."""
    magnitude = np.abs(_finite(value, "db20 input"))
    if np.any(magnitude == 0):
        raise RfError("db20 of zero")
    return 20.0 * np.log10(magnitude)


def db10(value):
    """10 log10 of a power ratio, which must be positive."""
    array = _finite(value, "db10 input")
    if np.iscomplexobj(array) or np.any(array <= 0):
        raise RfError("db10 needs a positive real power ratio")
    return 10.0 * np.log10(array)


# ------------------------------------------------------------------------------
#  Stability
# ------------------------------------------------------------------------------

def stability(s11, s21, s12, s22):
    """Rollett K and B1 of a two-port, element by element.

    Returns (k, b1). A zero |S12 S21| is refused rather than giving inf.
    """
    s11, s21, s12, s22 = np.broadcast_arrays(
        *(_finite(np.asarray(value, dtype=complex), name)
          for value, name in ((s11, "S11"), (s21, "S21"), (s12, "S12"), (s22, "S22"))))

    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise RfError("|S12 S21| is zero, so K is undefined")

    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    b1 = 1 + np.abs(s11) ** 2 - np.abs(s22) ** 2 - np.abs(delta) ** 2
    return k, b1


# ------------------------------------------------------------------------------
#  Worst case over a window
# ------------------------------------------------------------------------------

def _sorted(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or values.shape != frequency.shape:
        raise RfError("frequency and values must be one-dimensional and of equal length")
    _finite(frequency, "frequency")
    _finite(values, "values")
    if np.iscomplexobj(values):
        raise RfError("values must be real")

    steps = np.diff(frequency)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise RfError("frequency axis is not strictly monotonic")

    order = np.argsort(frequency)
    frequency = frequency[order]
    slack = FREQUENCY_RTOL * max(abs(frequency[0]), abs(frequency[-1]))
    return frequency, values[order], slack


def _window(frequency, values, fmin, fmax):
    frequency, values, slack = _sorted(frequency, values)
    if not (math.isfinite(fmin) and math.isfinite(fmax)) or fmin > fmax:
        raise RfError(f"window {fmin:g} to {fmax:g} Hz is not a finite rising range")
    if fmin < frequency[0] - slack or fmax > frequency[-1] + slack:
        raise RfError(f"window {fmin:g} to {fmax:g} Hz is not covered by data "
                      f"from {frequency[0]:g} to {frequency[-1]:g} Hz")

    inside = (frequency >= fmin - slack) & (frequency <= fmax + slack)
    if not np.any(inside):
        raise RfError(f"no frequency point between {fmin:g} and {fmax:g} Hz")
    return frequency[inside], values[inside]


def worst_min(frequency, values, fmin, fmax):
    """Least value between fmin and fmax and its frequency (lowest on a tie)."""
    frequency, values = _window(frequency, values, fmin, fmax)
    index = int(np.argmin(values))
    return float(values[index]), float(frequency[index])


def worst_max(frequency, values, fmin, fmax):
    """Greatest value between fmin and fmax and its frequency (lowest on a tie)."""
    frequency, values = _window(frequency, values, fmin, fmax)
    index = int(np.argmax(values))
    return float(values[index]), float(frequency[index])


def greatest_departure(frequency, values, point, fmin, fmax):
    """Greatest magnitude of values - value at point between fmin and fmax, and its frequency."""
    reference = value_at(frequency, values, point)
    frequency, values = _window(frequency, values, fmin, fmax)
    departure = np.abs(values - reference)
    index = int(np.argmax(departure))
    return float(departure[index]), float(frequency[index])


def value_at(frequency, values, point):
    """Value at one frequency, interpolated linearly inside the data."""
    frequency, values, slack = _sorted(frequency, values)
    if not math.isfinite(point) or point < frequency[0] - slack or point > frequency[-1] + slack:
        raise RfError(f"{point:g} Hz is outside data from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(point, frequency, values))


# ------------------------------------------------------------------------------
#  Noise figure
# ------------------------------------------------------------------------------

def noise_figure_db(output_noise_v2_per_hz, transfer_magnitude, source_resistance, t0=T0):
    """Noise figure in dB from a .noise run with noiseless source and load.

    output_noise_v2_per_hz is the output noise power density and
    transfer_magnitude the magnitude of the voltage transfer from the
    open-circuit source voltage to the output, both from the same run.
    """
    noise = _finite(output_noise_v2_per_hz, "output noise")
    transfer = _finite(transfer_magnitude, "transfer magnitude")
    resistance = _finite(source_resistance, "source resistance")
    temperature = _finite(t0, "reference temperature")
    for array, label in ((noise, "output noise"), (transfer, "transfer magnitude"),
                         (resistance, "source resistance"), (temperature, "reference temperature")):
        if np.iscomplexobj(array):
            raise RfError(f"{label} must be real (pass the magnitude of a complex transfer)")
        if np.any(array <= 0):
            raise RfError(f"{label} must be positive")

    source_noise = 4 * BOLTZMANN * temperature * resistance
    factor = 1 + noise / (transfer ** 2 * source_noise)
    return 10.0 * np.log10(factor)
