# ==============================================================================
#  touchstone.py  --  Touchstone file from an sp bench run
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import skrf

from ikal import cli, rf

Z0 = 50.0

# wrdata vector of each S-matrix element, by row and column
ELEMENTS = {(0, 0): "S_1_1", (1, 0): "S_2_1", (0, 1): "S_1_2", (1, 1): "S_2_2"}


class TouchstoneError(rf.RfError):
    """An sp bench output that cannot become a Touchstone file."""


def network(path, name=None):
    """Two-port skrf.Network from an sp.txt written by the sp bench."""
    frequency, vectors = rf.read_wrdata(path, tuple(ELEMENTS.values()))
    if np.any(frequency <= 0):
        raise TouchstoneError(f"{path}: frequency must be positive")

    s = np.empty((frequency.size, 2, 2), dtype=complex)
    for (row, column), element in ELEMENTS.items():
        if not np.iscomplexobj(vectors[element]):
            raise TouchstoneError(f"{path}: {element} must be a complex vector (two columns)")
        s[:, row, column] = vectors[element]

    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0,
                        name=name or Path(path).stem)


def write(path, out, comments=()):
    """Write out (a .s2p file) from path; returns the network written."""
    out = Path(out)
    if out.suffix.lower() != ".s2p":
        raise TouchstoneError(f"{out}: a two-port Touchstone file must end in .s2p")
    two_port = network(path, name=out.stem)
    two_port.comments = "\n".join(comments)
    out.parent.mkdir(parents=True, exist_ok=True)
    two_port.write_touchstone(filename=out.with_suffix(""), form="ri", skrf_comment=False)
    return two_port


def convert(args):
    two_port = write(args.file, args.out, args.comment)
    print(f"wrote {args.out}: {two_port.frequency.npoints} points, "
          f"{two_port.frequency.start / 1e9:g} to {two_port.frequency.stop / 1e9:g} GHz")


def main(argv=None):
    parser = cli.Parser("ikal.touchstone", description="Touchstone file from the sp.txt of an sp bench run.")
    parser.add_argument("file", help="sp.txt with S_1_1, S_2_1, S_1_2 and S_2_2")
    parser.add_argument("out", help="the .s2p file to write")
    parser.add_argument("--comment", action="append", default=[], help="a comment line, repeatable")
    args = parser.parse_args(argv)
    return parser.run(convert, args, rf.RfError)


if __name__ == "__main__":
    sys.exit(main())
