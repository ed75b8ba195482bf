#!/usr/bin/env python3
# ==============================================================================
#  results.py  --  typical results table from signoff sim runs
# ==============================================================================

import argparse
import sys
from pathlib import Path


def main():
    parser = argparse.ArgumentParser(description="Join the spec tables of signoff sim runs.")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", default="ikal")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    header, rows = None, []
    for bench in arguments.benches:
        table = Path("build/signoff") / f"{arguments.config}.sim.{bench}" / "spec" / "table.md"
        if not table.is_file():
            print(f"results.py: no table for bench {bench} ({table})", file=sys.stderr)
            return 1
        lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
        if len(lines) < 2:
            print(f"results.py: {table} holds no rows", file=sys.stderr)
            return 1
        header = header or lines[:2]
        rows += lines[2:]

    text = "\n".join(header + rows) + "\n"
    Path(arguments.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
