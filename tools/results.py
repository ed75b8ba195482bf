#!/usr/bin/env python3
# ==============================================================================
#  results.py  --  typical results table from signoff sim runs
# ==============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

BENCHES = Path("benches/ikal_benches.toml")

# A bench that runs ikal_lna simulates the drawn core as extracted; the bias
# core and the DAC are schematics until they are drawn.
FIXTURES = ("fixture_ac.inc", "fixture_tran.inc", "trim_fixture.inc")
EXTRACTED = "extracted ikal_core, schematic ikal_bias and ikal_dac"
SCHEMATIC = "schematic ikal_bias and ikal_dac"

# Every status of signoff's spec tables: a row with a limit is met or missed,
# a stretch row may have none (measured), and a row that no run gave a value
# is not measured. "on the schematic" follows when a cell had no layout.
STATUS = re.compile(r"^(?:(met|missed|measured)(?: on the schematic)?|(not measured))( \(stretch\))?$")


def bench_sources(path):
    """Source of each bench's figures, from the deck or command it runs."""
    benches = tomllib.loads(path.read_text())["bench"]
    sources = {}
    for bench in benches:
        text = bench.get("command", "")
        if "deck" in bench:
            text += Path(bench["deck"]).read_text()
        sources[bench["name"]] = EXTRACTED if any(name in text for name in FIXTURES) else SCHEMATIC
    return sources


def main():
    parser = argparse.ArgumentParser(description="Join the spec tables of signoff sim runs.")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", default="ikal")
    parser.add_argument("--runs", default="build/signoff", help="folder of the signoff sim runs")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    sources = bench_sources(BENCHES)
    header, rows = None, []
    for bench in arguments.benches:
        if bench not in sources:
            print(f"results.py: bench {bench} is not in {BENCHES}", file=sys.stderr)
            return 1
        table = Path(arguments.runs) / f"{arguments.config}.sim.{bench}" / "spec" / "table.md"
        if not table.is_file():
            print(f"results.py: no table for bench {bench} ({table})", file=sys.stderr)
            return 1
        lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
        if len(lines) < 2:
            print(f"results.py: {table} holds no rows", file=sys.stderr)
            return 1

        # The source column says which netlist each figure comes from, so
        # "on the schematic" leaves the status.
        header = header or [lines[0] + " Source |", lines[1] + "---|"]
        for line in lines[2:]:
            cells = re.split(r"(?<!\\)\|", line.strip().strip("|"))
            status = cells[-1].strip()
            found = STATUS.match(status)
            if not found:
                print(f"results.py: {table}: unknown status {status!r}", file=sys.stderr)
                return 1
            cells[-1] = f" {found.group(1) or found.group(2)}{found.group(3) or ''} "
            rows.append("|" + "|".join(cells) + f"| {sources[bench]} |")

    text = "\n".join(header + rows) + "\n"
    Path(arguments.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
