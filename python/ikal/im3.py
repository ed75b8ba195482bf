# ==============================================================================
#  im3.py  --  third-order intercept from two-tone waveforms
# ==============================================================================

import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from ikal import cli, rf

# IIP3 taken at a level moves by (3 - slope)/2 dB per dB of level, so a slope
# within 0.2 of 3 keeps the intercepts from two levels 5 dB apart within 0.5 dB.
SLOPE_TOLERANCE = 0.2

POINTS_PER_PERIOD = 20
BIN_RTOL          = 1e-6
TONE_BALANCE_DB   = 0.5
SOURCE_PURITY_DBC = -60.0
TONE_OVER_IM3_DB  = 10.0
LEVEL_STEP_MIN_DB = 1.0


class Im3Error(rf.RfError):
    """A two-tone measurement that cannot be made from its input."""


@dataclass(frozen=True)
class Level:
    pin_dbm:     float
    gain_db:     float
    im3_dbc:     float
    im3_out_dbm: float
    iip3_dbm:    float
    where:       str


# ------------------------------------------------------------------------------
#  Spectral lines
# ------------------------------------------------------------------------------

def products(f1, f2):
    """Lower tone, upper tone, lower and upper IM3 products, in Hz."""
    for value in (f1, f2):
        if not (math.isfinite(value) and value > 0):
            raise Im3Error(f"tone frequency {value!r} is not a positive number")
    low, high = sorted((float(f1), float(f2)))
    if high == low:
        raise Im3Error(f"the two tones are both at {low:g} Hz")
    if 2 * low - high <= 0:
        raise Im3Error(f"tones at {low:g} and {high:g} Hz put the lower IM3 product at or below 0 Hz")
    return low, high, 2 * low - high, 2 * high - low


def line_amplitudes(time, signal, frequencies, period):
    """Peak amplitude of each frequency over the last period of a waveform.

    The waveform is resampled by a cubic spline onto a uniform grid spanning
    exactly one period, and each frequency must fall on a bin of that window.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    if time.ndim != 1 or signal.shape != time.shape:
        raise Im3Error("time and signal must be one-dimensional and of equal length")
    if np.iscomplexobj(signal):
        raise Im3Error("signal must be a real waveform")
    if time.size < 4:
        raise Im3Error(f"waveform has {time.size} points, too few to resample")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise Im3Error("waveform is not finite")
    if np.any(np.diff(time) <= 0):
        raise Im3Error("time is not strictly increasing")

    bins = []
    for frequency in frequencies:
        exact = frequency * period
        index = round(exact)
        if index < 1 or abs(exact - index) > BIN_RTOL * exact:
            raise Im3Error(f"{frequency / 1e9:g} GHz does not fall on a bin of a {period * 1e9:g} ns window")
        bins.append(index)

    end = time[-1]
    start = end - period
    span = end - time[0]
    if span < period * (1 - 1e-9):
        raise Im3Error(f"waveform covers {span * 1e9:.4g} ns, less than the {period * 1e9:g} ns window")

    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    window = time[first:]
    step = float(np.max(np.diff(window)))
    finest = 1 / (POINTS_PER_PERIOD * max(frequencies))
    if step > finest * (1 + 1e-9):
        raise Im3Error(f"waveform steps up to {step * 1e12:.4g} ps, coarser than the "
                       f"{finest * 1e12:.4g} ps that {max(frequencies) / 1e9:g} GHz needs")

    count = max(window.size, 8 * max(bins))
    count += count % 2
    grid = start + period * np.arange(count) / count
    uniform = CubicSpline(window, signal[first:])(grid)
    spectrum = np.abs(np.fft.rfft(uniform)) * 2 / count
    return [float(spectrum[index]) for index in bins]


# ------------------------------------------------------------------------------
#  One input level
# ------------------------------------------------------------------------------

def _ratio_db(numerator, denominator):
    return 20 * math.log10(numerator / denominator)


def level(path, f1, f2, source, output, source_resistance, load_resistance):
    """Input level, gain, worst IM3 and intercept from one wrdata waveform."""
    for value, label in ((source_resistance, "source resistance"), (load_resistance, "load resistance")):
        if not (math.isfinite(value) and value > 0):
            raise Im3Error(f"{label} {value!r} is not a positive number")

    low, high, im3_low, im3_high = frequencies = products(f1, f2)
    period = 1 / (high - low)
    time, vectors = rf.read_wrdata(path, (source, output))
    try:
        tone_source = line_amplitudes(time, vectors[source], frequencies, period)
        tone_output = line_amplitudes(time, vectors[output], frequencies, period)
    except Im3Error as error:
        raise Im3Error(f"{path}: {error}") from None

    source_low, source_high, *source_products = tone_source
    if min(source_low, source_high) <= 0:
        raise Im3Error(f"{path}: {source} has no tone at {low / 1e9:g} or {high / 1e9:g} GHz")
    balance = _ratio_db(source_low, source_high)
    if abs(balance) > TONE_BALANCE_DB:
        raise Im3Error(f"{path}: {source} tones at {low / 1e9:g} and {high / 1e9:g} GHz differ "
                       f"by {balance:.3g} dB, so the level per tone is not defined")
    weaker = min(source_low, source_high)
    if max(source_products) > weaker * 10 ** (SOURCE_PURITY_DBC / 20):
        raise Im3Error(f"{path}: {source} carries IM3 products above {SOURCE_PURITY_DBC:g} dBc, "
                       f"so it is not a clean two-tone source")

    output_low, output_high, *output_products = tone_output
    worst = max(output_products)
    if worst <= 0:
        raise Im3Error(f"{path}: {output} has no IM3 product, so the intercept is not defined")
    for frequency, amplitude in ((low, output_low), (high, output_high)):
        if amplitude <= worst * 10 ** (TONE_OVER_IM3_DB / 20):
            raise Im3Error(f"{path}: {output} tone at {frequency / 1e9:g} GHz is absent or within "
                           f"{TONE_OVER_IM3_DB:g} dB of the IM3 products")

    available = [amplitude ** 2 / (8 * source_resistance) for amplitude in (source_low, source_high)]
    delivered = [amplitude ** 2 / (2 * load_resistance) for amplitude in (output_low, output_high)]
    pin_dbm = 10 * math.log10(sum(available) / 2 / 1e-3)
    gain_db = 10 * math.log10(sum(delivered) / sum(available))
    im3_dbc = 10 * math.log10(worst ** 2 / (2 * load_resistance) / (sum(delivered) / 2))
    im3_out_dbm = 10 * math.log10(worst ** 2 / (2 * load_resistance) / 1e-3)
    return Level(pin_dbm, gain_db, im3_dbc, im3_out_dbm, pin_dbm - im3_dbc / 2, str(path))


# ------------------------------------------------------------------------------
#  Intercept over levels
# ------------------------------------------------------------------------------

def intercept(levels, min_gain_db, slope_tolerance=SLOPE_TOLERANCE):
    """Figures at the lowest level and the IM3 slope between levels."""
    if len(levels) < 2:
        raise Im3Error(f"{len(levels)} input level given; the IM3 slope needs at least two")
    levels = sorted(levels, key=lambda item: item.pin_dbm)

    for lower, upper in zip(levels, levels[1:]):
        step = upper.pin_dbm - lower.pin_dbm
        if step < LEVEL_STEP_MIN_DB:
            raise Im3Error(f"levels {lower.pin_dbm:.3f} dBm ({lower.where}) and {upper.pin_dbm:.3f} dBm "
                           f"({upper.where}) are less than {LEVEL_STEP_MIN_DB:g} dB apart")
        slope = (upper.im3_out_dbm - lower.im3_out_dbm) / step
        if abs(slope - 3) > slope_tolerance:
            raise Im3Error(f"IM3 rises {slope:.3f} dB per dB from {lower.pin_dbm:.2f} to {upper.pin_dbm:.2f} dBm, "
                           f"not 3 within {slope_tolerance:g}, so the levels are not small-signal")

    lowest, highest = levels[0], levels[-1]
    if lowest.gain_db < min_gain_db:
        raise Im3Error(f"gain {lowest.gain_db:.3f} dB at {lowest.pin_dbm:.2f} dBm is below the "
                       f"{min_gain_db:g} dB floor, so the amplifier is not biased")

    slope = (highest.im3_out_dbm - lowest.im3_out_dbm) / (highest.pin_dbm - lowest.pin_dbm)
    return [
        ("pin_dbm",   lowest.pin_dbm),
        ("gain_db",   lowest.gain_db),
        ("im3_dbc",   lowest.im3_dbc),
        ("iip3_dbm",  lowest.iip3_dbm),
        ("im3_slope", slope),
    ]


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def report(args):
    levels = [level(path, args.f1, args.f2, args.source, args.output, args.rs, args.rl)
              for path in args.files]
    figures = intercept(levels, args.min_gain_db, args.slope_tolerance)
    for name, value in figures:
        print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = cli.Parser("ikal.im3", description="IIP3 from two-tone wrdata waveforms.")
    parser.add_argument("files", nargs="+", help="one wrdata file for each input level")
    parser.add_argument("--f1", type=float, required=True, help="first tone, Hz")
    parser.add_argument("--f2", type=float, required=True, help="second tone, Hz")
    parser.add_argument("--source", required=True, help="open-circuit source voltage vector")
    parser.add_argument("--output", required=True, help="output voltage vector")
    parser.add_argument("--rs", type=float, required=True, help="source resistance, ohm")
    parser.add_argument("--rl", type=float, required=True, help="load resistance, ohm")
    parser.add_argument("--min-gain-db", type=float, required=True, help="least gain of a biased amplifier")
    parser.add_argument("--slope-tolerance", type=float, default=SLOPE_TOLERANCE, help="dB per dB")
    args = parser.parse_args(argv)
    return parser.run(report, args, rf.RfError)


if __name__ == "__main__":
    sys.exit(main())
