# ==============================================================================
#  powerup.py  --  bias core start figures from a power-up transient
# ==============================================================================

import sys
from dataclasses import dataclass

import numpy as np

from ikal import cli, rf

# supply current window in mA, equal to the bias guard of benches/sp.sp
WINDOW_LOW_MA       = 4.0
WINDOW_LOW_PER_CODE = 0.10
WINDOW_TOP_MA       = 16.0
WINDOW_TOP_PER_CODE = 1.30

SUPPLY_LOW_FRACTION  = 0.01
SUPPLY_TOP_FRACTION  = 0.99
SUPPLY_HELD_FRACTION = 0.9999
SUPPLY_UP_V          = 1.0
SETTLE_TOLERANCE     = 0.02
FINAL_WINDOW_S       = 20e-6


class PowerupError(rf.RfError):
    """A power-up transient that cannot be judged."""


@dataclass(frozen=True)
class Start:
    icc_ma:       float
    in_window:    bool
    settled:      bool
    ramp_end_us:  float
    settle_us:    float
    vcc_start_v:  float
    vcc_settle_v: float
    held_ma:      float

    @property
    def started(self):
        return self.in_window and self.settled


# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

def window_ma(code):
    """Supply current window in mA at a trim code."""
    if not (isinstance(code, int) and 0 <= code <= 15):
        raise PowerupError(f"trim code {code!r} is not an integer from 0 to 15")
    return (WINDOW_LOW_MA + WINDOW_LOW_PER_CODE * code,
            WINDOW_TOP_MA + WINDOW_TOP_PER_CODE * code)


def _crossing(time, values, index, level):
    """Time at which values pass level between samples index and index + 1."""
    before, after = values[index], values[index + 1]
    if after == before:
        return float(time[index + 1])
    share = (level - before) / (after - before)
    return float(time[index] + share * (time[index + 1] - time[index]))


def _mean(time, values):
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


# ------------------------------------------------------------------------------
#  Start figures
# ------------------------------------------------------------------------------

def judge(time, supply, icc, code, final_window=FINAL_WINDOW_S, tolerance=SETTLE_TOLERANCE):
    """Start figures of the last supply rise in a transient.

    time in s, supply in V and icc (current drawn from the supply) in A.
    """
    time, supply, icc = (np.asarray(vector, dtype=float) for vector in (time, supply, icc))
    if not (time.shape == supply.shape == icc.shape and time.ndim == 1):
        raise PowerupError("time, supply and current must be one-dimensional and of equal length")
    if time.size < 3:
        raise PowerupError(f"{time.size} samples are too few for a power-up")
    for vector, name in ((time, "time"), (supply, "supply"), (icc, "current")):
        if not np.all(np.isfinite(vector)):
            raise PowerupError(f"{name} is not finite")
    if np.any(np.diff(time) <= 0):
        raise PowerupError("time is not strictly increasing")
    low_ma, top_ma = window_ma(code)

    # last rise of the supply
    final_supply = supply[-1]
    if final_supply < SUPPLY_UP_V:
        raise PowerupError(f"supply ends at {final_supply:.4g} V, below {SUPPLY_UP_V} V")
    down = np.flatnonzero(supply < SUPPLY_LOW_FRACTION * final_supply)
    if down.size == 0:
        raise PowerupError("supply never starts from 0 V")
    rise = int(down[-1])
    top = SUPPLY_TOP_FRACTION * final_supply
    reached = rise + int(np.argmax(supply[rise:] >= top))
    ramp_end = _crossing(time, supply, reached - 1, top)

    # final current
    start_final = time[-1] - final_window
    if start_final <= ramp_end:
        raise PowerupError(f"run ends {1e6 * (time[-1] - ramp_end):.4g} us after the ramp, "
                           f"within the {1e6 * final_window:.4g} us final window")
    later = time > start_final
    tail_time = np.concatenate(([start_final], time[later]))
    tail_icc = np.concatenate(([np.interp(start_final, time, icc)], icc[later]))
    final = _mean(tail_time, tail_icc)
    band = tolerance * abs(final)
    in_window = low_ma <= 1e3 * final <= top_ma
    settled = bool(final > 0 and np.all(np.abs(tail_icc - final) <= band))

    # settling and the supply at which the core comes up
    settle_us = vcc_start_v = vcc_settle_v = float("nan")
    if in_window and settled:
        outside = np.flatnonzero(np.abs(icc[rise:] - final) > band)
        settle = time[rise]
        if outside.size:
            last = rise + int(outside[-1])
            edge = final + band if icc[last] > final else final - band
            settle = _crossing(time, icc, last, edge)
        settle_us = 1e6 * (settle - ramp_end)
        vcc_settle_v = float(np.interp(settle, time, supply))

        half = rise + int(np.argmax(icc[rise:] >= 0.5 * final))
        start = time[rise] if half == rise else _crossing(time, icc, half - 1, 0.5 * final)
        vcc_start_v = float(np.interp(start, time, supply))

    # current before a dip, at the last sample of full supply ahead of the last rise
    held_ma = float("nan")
    before = np.flatnonzero(supply[:rise] >= SUPPLY_HELD_FRACTION * final_supply)
    if before.size:
        held_ma = 1e3 * float(icc[before[-1]])

    return Start(icc_ma=1e3 * final, in_window=bool(in_window), settled=settled,
                 ramp_end_us=1e6 * ramp_end, settle_us=settle_us, vcc_start_v=vcc_start_v,
                 vcc_settle_v=vcc_settle_v, held_ma=held_ma)


def read(path):
    """time, supply, icc and the trim code from a wrdata file of the power-up deck."""
    time, vectors = rf.read_wrdata(path, ("supply", "icc", "code"))
    for name in ("supply", "icc", "code"):
        if np.iscomplexobj(vectors[name]):
            raise PowerupError(f"{path}: {name} must be a real vector")

    levels = np.unique(vectors["code"])
    if levels.size != 1 or levels[0] != round(levels[0]):
        raise PowerupError(f"{path}: code is not one integer through the run")
    return time, vectors["supply"], vectors["icc"], int(round(levels[0]))


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def report(args):
    time, supply, icc, code = read(args.file)
    start = judge(time, supply, icc, code)
    print(f"started = {int(start.started)}")
    print(f"icc_ma = {start.icc_ma:.4f}")
    print(f"ramp_end_us = {start.ramp_end_us:.4f}")
    if start.started:
        print(f"settle_us = {start.settle_us:.4f}")
        print(f"vcc_start_v = {start.vcc_start_v:.4f}")
        print(f"vcc_settle_v = {start.vcc_settle_v:.4f}")
    if np.isfinite(start.held_ma):
        print(f"held_ma = {start.held_ma:.4f}")


def main(argv=None):
    parser = cli.Parser("ikal.powerup", description="Bias core start figures from a power-up transient.")
    parser.add_argument("file", help="wrdata file with the vectors supply, icc and code")
    args = parser.parse_args(argv)
    return parser.run(report, args, rf.RfError)


if __name__ == "__main__":
    sys.exit(main())
