# ==============================================================================
#  noiseshare.py  --  device shares of output noise
# ==============================================================================

import math
import re
import sys

from ikal import cli
from ikal.rf import RfError

DEVICE_LINE = re.compile(r"^onoise_(\w)\.(\S+) = (\S+)\s*$")
TOTAL_LINE = re.compile(r"^onoise_spectrum = (\S+)\s*$")


class ShareError(RfError):
    pass


def read_shares(path):
    """Per-device output noise (V/rtHz) and the total from an ngspice `print all` summary."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ShareError(f"{path}: {error.strerror}") from None

    devices, total = {}, None
    for line in lines:
        if match := TOTAL_LINE.match(line):
            total = _value(match[1], path)
        elif match := DEVICE_LINE.match(line):
            name = match[2]
            # Sub-terms (nr1_body, qnpn13g2_ib) share their device's prefix.
            if "_" in name.rsplit(".", 1)[-1]:
                continue
            devices[name] = _value(match[3], path)

    if total is None:
        raise ShareError(f"{path}: no onoise_spectrum line")
    if not devices:
        raise ShareError(f"{path}: no device lines")
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if not math.isclose(summed, total, rel_tol=0.02):
        raise ShareError(f"{path}: device terms add to {summed:.4g}, not the total {total:.4g}")
    return devices, total


def _value(text, path):
    try:
        value = float(text)
    except ValueError:
        raise ShareError(f"{path}: '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise ShareError(f"{path}: invalid noise value {text}")
    return value


def shares_pct(devices, total):
    """Power share of each device in percent, largest first."""
    return sorted(((name, 100 * value ** 2 / total ** 2) for name, value in devices.items()),
                  key=lambda item: -item[1])


def short_name(name):
    parts = [part for part in name.split(".") if part != "xdut"]
    return "_".join(parts[:-1] if len(parts) > 1 else parts)


def figures(label, path, floor_pct):
    devices, total = read_shares(path)
    rows, rest = [], 0.0
    for name, share in shares_pct(devices, total):
        if share >= floor_pct:
            rows.append((f"share_{label}_{short_name(name)}_pct", share))
        else:
            rest += share
    rows.append((f"share_{label}_rest_pct", rest))
    return rows


def report(arguments):
    rows = []
    for item in arguments.summary:
        label, _, path = item.partition("=")
        if not label or not path:
            raise ShareError(f"'{item}' is not LABEL=FILE")
        rows += figures(label, path, arguments.floor_pct)
    for name, value in rows:
        print(f"{name} = {value:.2f}")


def main(argv=None):
    parser = cli.Parser("ikal.noiseshare")
    parser.add_argument("summary", nargs="+", help="LABEL=FILE, a print-all summary of a one-point .noise")
    parser.add_argument("--floor-pct", type=float, required=True)
    arguments = parser.parse_args(argv)
    return parser.run(report, arguments, RfError)


if __name__ == "__main__":
    sys.exit(main())
