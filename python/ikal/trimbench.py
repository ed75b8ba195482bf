# ==============================================================================
#  trimbench.py  --  gain trim at 27 C, then gain at the corner
# ==============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ikal import cli, rf, trim
from ikal.decks import compose_deck
from ikal.session import AnalysisError, NgspiceError, Session

TRIM_TEMP   = 27.0
TRIM_VDD    = 1.5
TRIM_VDIG   = 1.2
SWEEP       = "sp lin 241 0.1e9 12.1e9"
BAND        = (3.1e9, 9.0e9)
TRIM_POINT  = 6.5e9
GAIN_POINTS = (
    ("gain_6g5_db", 6.5e9),
    ("gain_3g1_db", 3.1e9),
    ("gain_9g_db",  9.0e9),
)
SUPPLY      = "vcc"
DECK        = "trimbench.sp"
LOG         = "run.log"

# A sweep point counts as one of the named frequencies within this fraction,
# which covers the rounding of the linear sweep steps.
GRID_RTOL = 1e-9

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
               "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDIG")


class BenchError(RuntimeError):
    """A bench input or result that stops the run."""


# Errors of the benches reported without their type name
RUN_ERRORS = (BenchError, NgspiceError, trim.TrimError, rf.RfError, OSError, ValueError)


# ------------------------------------------------------------------------------
#  Guard
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Guard:
    """Supply-current window and 6.5 GHz gain floor against the trim code.

    The window is low + low_step code to high + high_step code mA, and the
    floor is floor_db, less floor_step_db for each code below the mid code.
    """
    low:           float
    low_step:      float
    high:          float
    high_step:     float
    floor_db:      float
    floor_step_db: float

    def __post_init__(self):
        for code in trim.CODES:
            low, high = self.window(code)
            if not low < high:
                raise BenchError(f"supply window at code {code} is empty ({low:g} to {high:g} mA)")

    def window(self, code):
        return self.low + self.low_step * code, self.high + self.high_step * code

    def floor(self, code):
        return self.floor_db - self.floor_step_db * max(0, trim.MID_CODE - code)


# the guard of benches/sp.sp
SP_GUARD = Guard(low=4.0, low_step=0.1, high=16.0, high_step=1.3, floor_db=10.0, floor_step_db=0.5)


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

def existing(path, label):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{label} {path} is not a file")
    return path.resolve()


# ------------------------------------------------------------------------------
#  Measurements
# ------------------------------------------------------------------------------

# ngspice falls back to a transient operating point when Newton and source
# stepping fail, as they do at 85 C and above, and it cannot be turned off.
# The small-signal analysis then takes the matrix of the last time step, with
# each capacitor as C/h: 10 ns steps read up to 2 dB low, 0.2 us steps read
# S21 within 0.008 dB of 0.7 us steps. Gmin stepping is skipped. The fallback
# is a real power-up: supplies ramped over 10 us, run to 100 us in steps of at
# most 0.2 us (longer steps stopped in Q3 at ss_hot). It must follow reset.
# Each analysis starts from its own reset: after a fallback, the next
# analysis once took a Newton point at once in the bias core's zero-current
# state (S21 -75 dB at ff_cold).
# Where that power-up itself stops on a time step, the circuit is reset and the
# next profile is tried. Which step size stops is erratic, so five are kept.
# The supply window still rejects a power-up that ends with the core off.
OPTRAN = "optran 1 0 1 200n 100u 10u"
OPTRAN_RETRIES = tuple(f"optran 1 0 1 {step} 100u 10u" for step in ("150n", "100n", "300n", "500n", "700n"))


def set_point(session, temperature, vdd, vdig, code):
    session.set_temperature(temperature)
    session.alter_parameter("vdd", vdd)
    session.alter_parameter("vdig", vdig)
    session.alter_parameter("code", code)


def run_from_reset(session, command, profiles=(OPTRAN, *OPTRAN_RETRIES)):
    """One analysis after a reset, with the next power-up profile on a failure."""
    for profile in profiles:
        # A failed power-up leaves its state behind, and a retry from it once
        # ended with the core off, so every try starts from a reset.
        session.reset()
        session.command(profile)
        try:
            session.run(command)
            return
        except AnalysisError as error:
            if "Transient op failed" not in str(error) or profile == profiles[-1]:
                raise


def supply_current_ma(session, low, high, where):
    """Supply current from an operating point, checked against its window (mA)."""
    run_from_reset(session, "op")
    branch = session.vector(f"{SUPPLY}#branch", real=True)
    if branch.size != 1:
        raise BenchError(f"{where}: {SUPPLY}#branch has {branch.size} values, expected 1")

    # The branch current flows into the positive terminal, so a supply that
    # delivers current reads negative.
    current = -1e3 * float(branch[0])
    if not low <= current <= high:
        raise BenchError(f"{where}: supply current {current:.3f} mA is outside "
                         f"{low:g} to {high:g} mA")
    return current


def gain_curve(session, where, floor_db):
    """Frequency and |S21| in dB from one sweep, refused under the gain floor."""
    run_from_reset(session, SWEEP)
    frequency = session.vector("frequency", real=True)
    s21 = session.vector("S_2_1")
    if s21.shape != frequency.shape:
        raise BenchError(f"{where}: S_2_1 and frequency differ in length")

    for point in (TRIM_POINT, *BAND):
        if np.min(np.abs(frequency - point)) > GRID_RTOL * point:
            raise BenchError(f"{where}: the sweep has no point at {point / 1e9:g} GHz")
    gain = rf.db20(s21)
    at_trim_point = rf.value_at(frequency, gain, TRIM_POINT)
    if at_trim_point < floor_db:
        raise BenchError(f"{where}: S21 is {at_trim_point:.2f} dB at 6.5 GHz, below its "
                         f"floor of {floor_db:g} dB: the core is off or half biased")
    return frequency, gain


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def window(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not finite")
    return value


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if len(missing) == 1:
        raise BenchError(f"environment variable {missing[0]} is not set")
    if missing:
        raise BenchError(f"environment variables {', '.join(missing)} are not set")
    values = {}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDIG"):
        try:
            values[name] = trim.reading(os.environ[name], name)
        except trim.TrimError as error:
            raise BenchError(str(error)) from None
    return values


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


def bench(args):
    values = environment()
    header = existing(os.environ["SIGNOFF_HEADER"], "SIGNOFF_HEADER")
    netlist = existing(os.environ["SIGNOFF_NETLIST"], "SIGNOFF_NETLIST")
    fixture = existing(args.fixture, "fixture")
    table = trim.load_table(args.table)

    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = os.environ.get("SIGNOFF_SEED", "")
    title = f"IKAL trim bench, corner {corner or 'unnamed'}" + (f", mismatch seed {seed}" if seed else "")

    session = Session()
    try:
        session.load(folder / DECK, compose_deck(title, header, netlist, fixture))

        # trim point
        set_point(session, TRIM_TEMP, TRIM_VDD, TRIM_VDIG, trim.MID_CODE)
        supply_current_ma(session, *args.guard.window(trim.MID_CODE), "trim point")
        frequency, gain = gain_curve(session, "trim point", args.guard.floor(trim.MID_CODE))
        untrimmed = rf.value_at(frequency, gain, TRIM_POINT)
        # A part beyond the trim range keeps its end code, as on a tester;
        # the code itself is judged by its own row.
        code, predicted = trim.choose_code(table, untrimmed, clamp=True)
        figure("untrimmed_db", untrimmed)
        figure("predicted_db", predicted)
        print(f"code = {code}", flush=True)

        # corner
        set_point(session, values["SIGNOFF_TEMP"], values["SIGNOFF_VDD"], values["SIGNOFF_VDIG"], code)
        supply_current_ma(session, *args.guard.window(code), "corner")
        frequency, gain = gain_curve(session, "corner", args.guard.floor(code))
        figures = [(name, rf.value_at(frequency, gain, point)) for name, point in GAIN_POINTS]
        least, least_at = rf.worst_min(frequency, gain, *BAND)
        figures += [("gain_min_db", least), ("gain_min_at_ghz", least_at / 1e9)]
        flatness, flatness_at = rf.greatest_departure(frequency, gain, TRIM_POINT, *BAND)
        figures += [("flatness_db", flatness), ("flatness_at_ghz", flatness_at / 1e9)]
        for name, value in figures:
            figure(name, value)
    finally:
        session.write_log(folder / LOG)


def main(argv=None):
    parser = cli.Parser("ikal.trimbench",
                        description="Gain trim at 27 C and 1.5 V, then gain at the sign-off corner.")
    parser.add_argument("--fixture", required=True, help="fixture netlist around ikal_lna")
    parser.add_argument("--table", required=True, help="code,gain_db CSV file")
    parser.add_argument("--icc-min-ma", type=window, default=SP_GUARD.low,
                        help="least supply current at code 0, mA")
    parser.add_argument("--icc-min-step-ma", type=window, default=SP_GUARD.low_step, help="added to it per code, mA")
    parser.add_argument("--icc-max-ma", type=window, default=SP_GUARD.high,
                        help="greatest supply current at code 0, mA")
    parser.add_argument("--icc-max-step-ma", type=window, default=SP_GUARD.high_step, help="added to it per code, mA")
    parser.add_argument("--floor-db", type=window, default=SP_GUARD.floor_db,
                        help="least |S21| at 6.5 GHz from the mid code up, dB")
    parser.add_argument("--floor-step-db", type=window, default=SP_GUARD.floor_step_db,
                        help="taken off it per code below the mid code, dB")
    args = parser.parse_args(argv)
    try:
        args.guard = Guard(args.icc_min_ma, args.icc_min_step_ma, args.icc_max_ma, args.icc_max_step_ma,
                           args.floor_db, args.floor_step_db)
    except BenchError as error:
        parser.error(str(error))
    return parser.run(bench, args, RUN_ERRORS, one_line=True)


if __name__ == "__main__":
    sys.exit(main())
