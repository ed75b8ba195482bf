# ==============================================================================
#  post.py  --  figures from ngspice wrdata files
# ==============================================================================

import sys

import numpy as np

from ikal import cli, rf

NOISE_POINTS = (
    ("nf_3g1_db", 3.1e9),
    ("nf_6g5_db", 6.5e9),
    ("nf_9g_db",  9.0e9),
)


# ------------------------------------------------------------------------------
#  S-parameters
# ------------------------------------------------------------------------------

def sp_figures(path, fmin, fmax, kmin, kmax):
    frequency, vectors = rf.read_wrdata(path, ("S_1_1", "S_2_1", "S_1_2", "S_2_2"))
    s11, s21, s12, s22 = (vectors[name] for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2"))

    s11_max, s11_at = rf.worst_max(frequency, np.abs(s11), fmin, fmax)
    s22_max, s22_at = rf.worst_max(frequency, np.abs(s22), fmin, fmax)
    k, b1 = rf.stability(s11, s21, s12, s22)
    k_min, k_at = rf.worst_min(frequency, k, kmin, kmax)
    b1_min, b1_at = rf.worst_min(frequency, b1, kmin, kmax)

    return [
        ("s11_max_db",     float(rf.db20(s11_max))),
        ("s11_max_at_ghz", s11_at / 1e9),
        ("s22_max_db",     float(rf.db20(s22_max))),
        ("s22_max_at_ghz", s22_at / 1e9),
        ("k_min",          k_min),
        ("k_min_at_ghz",   k_at / 1e9),
        ("b1_min",         b1_min),
        ("b1_min_at_ghz",  b1_at / 1e9),
    ]


# ------------------------------------------------------------------------------
#  Noise figure
# ------------------------------------------------------------------------------

def noise_figures(path, source_resistance, fmin, fmax):
    frequency, vectors = rf.read_wrdata(path, ("onoise_spectrum", "h"))
    density = vectors["onoise_spectrum"]
    if np.iscomplexobj(density):
        raise rf.RfError(f"{path}: onoise_spectrum must be a real vector")

    nf = rf.noise_figure_db(density ** 2, np.abs(vectors["h"]), source_resistance)
    nf_max, nf_at = rf.worst_max(frequency, nf, fmin, fmax)

    figures = [("nf_max_db", nf_max), ("nf_max_at_ghz", nf_at / 1e9)]
    for name, point in NOISE_POINTS:
        figures.append((name, rf.value_at(frequency, nf, point)))
    return figures


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def report(args):
    if args.command == "sp":
        figures = sp_figures(args.file, args.fmin, args.fmax, args.kmin, args.kmax)
    else:
        figures = noise_figures(args.file, args.rs, args.fmin, args.fmax)
    for name, value in figures:
        print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = cli.Parser("ikal.post", description="Figures from ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)

    sp = commands.add_parser("sp", help="S11, S22, Rollett K and B1")
    sp.add_argument("file")
    sp.add_argument("--fmin", type=float, required=True, help="S11 window start, Hz")
    sp.add_argument("--fmax", type=float, required=True, help="S11 window end, Hz")
    sp.add_argument("--kmin", type=float, required=True, help="K and B1 window start, Hz")
    sp.add_argument("--kmax", type=float, required=True, help="K and B1 window end, Hz")

    noise = commands.add_parser("noise", help="noise figure")
    noise.add_argument("file")
    noise.add_argument("--rs", type=float, required=True, help="source resistance, ohm")
    noise.add_argument("--fmin", type=float, required=True, help="window start, Hz")
    noise.add_argument("--fmax", type=float, required=True, help="window end, Hz")

    args = parser.parse_args(argv)
    return parser.run(report, args, rf.RfError)


if __name__ == "__main__":
    sys.exit(main())
