# ==============================================================================
#  returngain.py  --  6.5 GHz gain with and without the drawn returns
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from ikal import cli, rf

POINT   = 6.5e9
SP_FILE = "sp.txt"
LOG     = "run.log"
DECK    = "sp_returns.sp"
VIEWS   = ("with", "without")

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
# The header must set these, since the deck holds defaults for them.
SET_BY_HEADER = ("vdd", "vdig", "code")

INCLUDE = re.compile(r"""(?i)^\s*\.inc\w*\s+["']?([^"'\s]+)["']?\s*$""")
PARAM   = re.compile(r"(?i)^\s*\.param\s+(.*)$")
# Lines of an ngspice log that void the run, as a failed power-up try does
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|"
                     r"unable to open|powerup: no profile")
GUARD   = re.compile(r"(?m)^guard: .*$")


class BenchError(RuntimeError):
    """A bench input or result that stops the run."""


RUN_ERRORS = (BenchError, rf.RfError, OSError)


# ------------------------------------------------------------------------------
#  Measurement
# ------------------------------------------------------------------------------

def gain_db(path, point=POINT):
    """|S21| in dB at point from a wrdata file of the sp deck."""
    frequency, vectors = rf.read_wrdata(path, ("S_2_1",))
    return rf.value_at(frequency, rf.db20(vectors["S_2_1"]), point)


def compare(with_path, without_path, point=POINT):
    """Gain with the returns, without them, and the magnitude of the difference (dB)."""
    with_db = gain_db(with_path, point)
    without_db = gain_db(without_path, point)
    return with_db, without_db, abs(with_db - without_db)


# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------

def swap_core(netlist, core, other, root):
    """The cell netlist text with its include of core replaced by an include of other."""
    core = Path(core).resolve()
    lines, found = [], 0
    for line in netlist.splitlines():
        match = INCLUDE.match(line)
        if match and (root / match[1]).resolve() == core:
            line = f'.include "{Path(other).resolve()}"'
            found += 1
        lines.append(line)
    if found != 1:
        raise BenchError(f"the cell netlist includes {core} {found} times, expected once")
    return "\n".join(lines) + "\n"


def header_parameters(header):
    """Names that the header sets with .param."""
    names = set()
    for line in header.splitlines():
        match = PARAM.match(line)
        if match:
            names |= {name.lower() for name in re.findall(r"(\w+)\s*=", match[1])}
    return names


def sp_deck(title, deck, header, cells):
    """The sp deck with the corner header and cells, its includes made absolute.

    The deck's own defaults of the header's parameters are taken out, so that
    each is defined once.
    """
    deck = Path(deck).resolve()
    given = header_parameters(Path(header).read_text())
    if missing := [name for name in SET_BY_HEADER if name not in given]:
        raise BenchError(f"the header {header} does not set {', '.join(missing)}")
    lines = [title, f'.include "{Path(header).resolve()}"', f'.include "{Path(cells).resolve()}"']
    for line in deck.read_text().splitlines()[1:]:
        include = INCLUDE.match(line)
        param = PARAM.match(line)
        if include and not Path(include[1]).is_absolute():
            line = f'.include "{(deck.parent / include[1]).resolve()}"'
        elif param:
            kept = [word for word in re.findall(r"\w+\s*=\s*(?:\{[^}]*\}|'[^']*'|\S+)", param[1])
                    if re.match(r"\w+", word)[0].lower() not in given]
            line = ".param " + " ".join(kept) if kept else ""
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    """One batch ngspice run of text in folder; the path of its S-parameter file."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SP_FILE).unlink(missing_ok=True)
    (folder / DECK).write_text(text)
    done = subprocess.run(["ngspice", "-b", "-o", LOG, DECK], cwd=folder, capture_output=True, text=True)
    log = (folder / LOG).read_text(errors="replace") if (folder / LOG).is_file() else ""
    if done.returncode:
        raise BenchError(f"ngspice exited {done.returncode} in {folder}")
    if failure := FAILURE.search(log):
        raise BenchError(f"{folder / LOG}: {failure[0].strip()}")
    if guard := GUARD.search(log):
        raise BenchError(f"{folder / LOG}: {guard[0]}")
    if not (folder / SP_FILE).is_file():
        raise BenchError(f"{folder} holds no {SP_FILE}")
    return folder / SP_FILE


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------

def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment variables not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in ENVIRONMENT}


def bench(args):
    values = environment()
    folder = Path(values["SIGNOFF_DIR"])
    for path, label in ((args.deck, "deck"), (args.with_returns, "core with returns"),
                        (args.without_returns, "core without returns")):
        if not Path(path).is_file():
            raise BenchError(f"{label} {path} is not a file")

    netlist = Path(values["SIGNOFF_NETLIST"]).read_text()
    cells = {"with": netlist,
             "without": swap_core(netlist, args.with_returns, args.without_returns, Path.cwd())}
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    results = {}
    for view in VIEWS:
        run = folder / view
        run.mkdir(parents=True, exist_ok=True)
        (run / "cells.spice").write_text(cells[view])
        title = f"IKAL S-parameters {view} the drawn returns, corner {corner}"
        text = sp_deck(title, args.deck, values["SIGNOFF_HEADER"], run / "cells.spice")
        results[view] = simulate(run, text)

    with_db, without_db, delta_db = compare(results["with"], results["without"], args.point)
    print(f"s21_with_db = {with_db:.4f}")
    print(f"s21_without_db = {without_db:.4f}")
    print(f"s21_delta_db = {delta_db:.4f}")


def main(argv=None):
    parser = cli.Parser("ikal.returngain",
                        description="S21 at 6.5 GHz on the core with and without its drawn returns.")
    parser.add_argument("--deck", required=True, help="sp deck that writes sp.txt")
    parser.add_argument("--with", dest="with_returns", required=True,
                        help="core netlist with the returns, as the cell netlist includes it")
    parser.add_argument("--without", dest="without_returns", required=True, help="core netlist without them")
    parser.add_argument("--point", type=float, default=POINT, help="frequency, Hz")
    args = parser.parse_args(argv)
    return parser.run(bench, args, RUN_ERRORS, one_line=True)


if __name__ == "__main__":
    sys.exit(main())
