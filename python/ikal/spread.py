# ==============================================================================
#  spread.py  --  gain spread at 6.5 GHz before and after trim
# ==============================================================================

import re
import sys
import tomllib
from pathlib import Path

from ikal import cli
from ikal.trim import TrimError, reading, spread

LOG          = "command.log"
UNTRIMMED    = "untrimmed_db"
TRIMMED      = "gain_6g5_db"
TRIM_FIGURES = ("trim.gain_6g5_db", "trim.gain_min_db")
ALL          = "all"

LINE     = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*")
RUN_NAME = re.compile(r"(.+?)(?:_sample_([1-9][0-9]*))?")


class SpreadError(ValueError):
    """Trim runs that cannot give a spread."""


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def read_run(folder):
    """(corner, sample, untrimmed dB, trimmed dB) from one trim run folder."""
    folder = Path(folder)
    corner, sample = RUN_NAME.fullmatch(folder.name).groups()
    log = folder / LOG
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise SpreadError(f"{log}: cannot read ({error.strerror or error})") from None

    found = {}
    for number, line in enumerate(lines, 1):
        match = LINE.fullmatch(line)
        if not match or match.group(1) not in (UNTRIMMED, TRIMMED):
            continue
        name, text = match.groups()
        if name in found:
            raise SpreadError(f"{log}:{number}: {name} is repeated")
        try:
            found[name] = reading(text, f"{log}:{number}: {name}")
        except TrimError as error:
            raise SpreadError(str(error)) from None

    for name in (UNTRIMMED, TRIMMED):
        if name not in found:
            raise SpreadError(f"{log}: no {name} line")
    return corner, int(sample) if sample else 0, found[UNTRIMMED], found[TRIMMED]


def collect(root):
    """Every run under the trim bench's folder, in name order."""
    root = Path(root)
    if not root.is_dir():
        raise SpreadError(f"{root}: no trim run folder")
    folders = sorted(path for path in root.iterdir() if path.is_dir())
    if not folders:
        raise SpreadError(f"{root}: no trim runs")
    return [read_run(folder) for folder in folders]


# ------------------------------------------------------------------------------
#  Expected runs
# ------------------------------------------------------------------------------

def read_config(path, seen=None):
    """Corner names and spec rows of a configuration and its includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return [], []
    seen.add(path.resolve())
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise SpreadError(f"{path}: cannot read ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise SpreadError(f"{path}: not a TOML file ({error})") from None

    includes = data.get("include", [])
    corners = [corner["name"] for corner in data.get("corner", [])]
    rows = list(data.get("spec", []))
    # Included paths are relative to the project root, where make runs.
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = read_config(include, seen)
        corners += more_corners
        rows += more_rows
    return corners, rows


def expected_runs(config):
    """Run folder names that a whole sign-off run gives the trim bench."""
    corners, rows = read_config(config)
    if not corners:
        raise SpreadError(f"{config}: no corners")
    names = set()
    for row in rows:
        if row.get("figure") not in TRIM_FIGURES:
            continue
        row_corners = row.get("corners", corners)
        samples = int(row.get("samples", 0))
        for corner in row_corners:
            if samples:
                names.update(f"{corner}_sample_{sample}" for sample in range(1, samples + 1))
            else:
                names.add(corner)
    if not names:
        raise SpreadError(f"{config}: no row on the trim bench")
    return corners, names


def check_complete(runs, names):
    present = {corner if not sample else f"{corner}_sample_{sample}" for corner, sample, _, _ in runs}
    missing = sorted(names - present)
    if missing:
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise SpreadError(f"missing trim runs: {', '.join(missing[:3])}{more}")
    unknown = sorted(present - names)
    if unknown:
        raise SpreadError(f"trim runs outside the configuration: {', '.join(unknown[:3])}")


# ------------------------------------------------------------------------------
#  Spread
# ------------------------------------------------------------------------------

def summarise(runs, order=None):
    """{corner or 'all': (runs, (least, greatest, spread) untrimmed, same trimmed)}"""
    runs = list(runs)
    if not runs:
        raise SpreadError("no trim runs")
    corners = sorted({run[0] for run in runs})
    if order:
        corners = [corner for corner in order if corner in corners] + \
                  [corner for corner in corners if corner not in order]

    def group(selected):
        return (len(selected),
                spread(run[2] for run in selected),
                spread(run[3] for run in selected))

    summary = {corner: group([run for run in runs if run[0] == corner]) for corner in corners}
    summary[ALL] = group(runs)
    return summary


def format_table(summary, source):
    lines = [f"Gain at 6.5 GHz before and after trim, dB ({source})",
             f"{'':10} {'':>5}  {'untrimmed at 27 C, 1.5 V':^26}  {'trimmed at the corner':^26}",
             f"{'corner':10} {'runs':>5}  {'least':>8} {'greatest':>8} {'spread':>8}"
             f"  {'least':>8} {'greatest':>8} {'spread':>8}"]
    for corner, (count, before, after) in summary.items():
        lines.append(f"{corner:10} {count:5d}  " + " ".join(f"{value:8.3f}" for value in before)
                     + "  " + " ".join(f"{value:8.3f}" for value in after))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def report(args):
    runs = collect(args.folder)
    order = None
    if args.config:
        order, names = expected_runs(args.config)
        check_complete(runs, names)
    summary = summarise(runs, order)
    print(format_table(summary, args.folder))


def main(argv=None):
    parser = cli.Parser("ikal.spread", description="Gain spread at 6.5 GHz before and after trim.")
    parser.add_argument("folder", help="the trim bench's run folders, such as build/signoff/ikal/spec/trim")
    parser.add_argument("--config", help="sign-off configuration whose corners and samples must all be present")
    args = parser.parse_args(argv)
    return parser.run(report, args, (SpreadError, TrimError))


if __name__ == "__main__":
    sys.exit(main())
