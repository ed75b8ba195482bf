#!/usr/bin/env python3
# ==============================================================================
#  noise_corners.py  --  noise figure at the four corners
# ==============================================================================

import argparse

import numpy as np

import plotting
from plotting import rf

SOURCE_OHM  = 50.0
NF_MAX_DB   = 6.0
NF_TYP_DB   = 4.5


def draw(arguments):
    figure, (axis,) = plotting.figure()
    for corner in plotting.CORNERS:
        run = plotting.run_folder(arguments.runs, "noise", corner, code="8.0")
        plotting.require_extracted(run)
        frequency, vectors = rf.read_wrdata(run / "noise.txt", ("onoise_spectrum", "h"))
        nf = rf.noise_figure_db(vectors["onoise_spectrum"] ** 2, np.abs(vectors["h"]), SOURCE_OHM)
        axis.plot(frequency / 1e9, nf, color=plotting.COLOURS[corner], linewidth=1.2, label=corner)

    axis.set_xlim(*plotting.BAND_GHZ)
    axis.set_ylim(0, 7)
    plotting.limit(axis, NF_MAX_DB, "6 dB greatest, every corner", colour="k")
    plotting.limit(axis, NF_TYP_DB, "4.5 dB greatest at typical (stretch)", colour="C0", style="--")
    axis.set_xlabel("Frequency (GHz)", fontsize=9)
    axis.set_ylabel("Noise figure (dB, from .noise)", fontsize=9)
    axis.legend(fontsize=7, ncol=3, loc="lower center")

    plotting.finish(figure, "IKAL noise figure, code 8 (untrimmed), four corners, extracted core",
                    f"{plotting.EXTRACTED}. Referred to 290 K. Run: {plotting.command(arguments.runs)}",
                    arguments.png)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Noise figure at the four corners, code 8.")
    parser.add_argument("runs", help="folder of the noise run")
    parser.add_argument("png")
    arguments = parser.parse_args()
    raise SystemExit(plotting.main(lambda: draw(arguments)))
