# ==============================================================================
#  noiseshare.py  --  device shares of output noise
# ==============================================================================

import math
import re
import sys

from ikal import cli
from ikal.netlist import NetlistError, netlist_lines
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


# ------------------------------------------------------------------------------
#  Later stages
# ------------------------------------------------------------------------------
# A device of ikal_core belongs to stages 2 and 3 when one of its nodes does;
# the DAC biases only those stages. Names follow the extracted core (x2_e2)
# and the schematic core (instances x2 and x3).

LATER_NODES  = {"c2", "ref2", "ref3", "rfout"}
LATER_PREFIX = ("x2_", "x3_")


def core_instances(netlist):
    """Node lists of the instances of the ikal_core subcircuit, by lower-case name."""
    try:
        lines = netlist_lines(netlist)
    except NetlistError as error:
        raise ShareError(str(error)) from None
    instances, inside = {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "ikal_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            instances[words[0].lower()] = [word for word in words[1:] if "=" not in word][:-1]
        elif inside and words[0][0] in "rRcClL":
            instances[words[0].lower()] = words[1:3]
    if not instances:
        raise ShareError(f"{netlist}: no ikal_core subcircuit with instances")
    return instances


def is_later(name, instances):
    """Whether a device of the share summary belongs to stages 2 and 3."""
    parts = name.lower().split(".")
    if parts[:1] == ["xdut"]:
        parts = parts[1:]
    if not parts or parts[0] != "xcore":
        return parts[:1] == ["xdac"]
    if len(parts) < 2 or parts[1] not in instances:
        raise ShareError(f"{name}: no instance {parts[1] if len(parts) > 1 else ''} in ikal_core")
    instance = parts[1]
    if instance in ("x2", "x3"):
        return True
    return any(node in LATER_NODES or node.startswith(LATER_PREFIX) for node in instances[instance])


def later_share_pct(devices, total, instances):
    return sum(100 * value ** 2 / total ** 2 for name, value in devices.items() if is_later(name, instances))


def later_cost_db(nf_db, share_pct):
    """Noise figure less the noise figure without the later stages' share of the added noise."""
    if not (math.isfinite(nf_db) and nf_db >= 0 and 0 <= share_pct <= 100):
        raise ShareError(f"noise figure {nf_db} dB or share {share_pct} % out of range")
    added = 10 ** (nf_db / 10) - 1
    return nf_db - 10 * math.log10(1 + added * (1 - share_pct / 100))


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
        if arguments.netlist:
            devices, total = read_shares(path)
            rows.append((f"later_{label}_pct", later_share_pct(devices, total, core_instances(arguments.netlist))))
    for name, value in rows:
        print(f"{name} = {value:.2f}")


def main(argv=None):
    parser = cli.Parser("ikal.noiseshare")
    parser.add_argument("summary", nargs="+", help="LABEL=FILE, a print-all summary of a one-point .noise")
    parser.add_argument("--floor-pct", type=float, required=True)
    parser.add_argument("--netlist", help="cells of the run; prints the share of stages 2 and 3")
    arguments = parser.parse_args(argv)
    return parser.run(report, arguments, RfError)


if __name__ == "__main__":
    sys.exit(main())
