#!/usr/bin/env python3
# ==============================================================================
#  sparameters_corners.py  --  S21, S11 and S22 at the four corners
# ==============================================================================

import argparse

import numpy as np

import plotting
from plotting import rf

SPAN_GHZ = (1.0, 12.0)
S21_BAND_MIN_DB = 15.0
S11_BAND_MAX_DB = -7.0
S22_BAND_MAX_DB = -8.0


def draw(arguments):
    figure, (upper, lower, output) = plotting.figure(rows=3)
    for corner in plotting.CORNERS:
        run = plotting.run_folder(arguments.runs, "sp", corner, code="8.0")
        plotting.require_extracted(run)
        frequency, vectors = rf.read_wrdata(run / "sp.txt", ("S_1_1", "S_2_1", "S_2_2"))
        ghz = frequency / 1e9
        keep = (ghz >= SPAN_GHZ[0] - 1e-6) & (ghz <= SPAN_GHZ[1] + 1e-6)
        if np.count_nonzero(keep) < 10:
            raise plotting.PlotError(f"{run / 'sp.txt'} has too few points from 1 to 12 GHz")
        colour = plotting.COLOURS[corner]
        upper.plot(ghz[keep], rf.db20(vectors["S_2_1"][keep]), color=colour, linewidth=1.2, label=corner)
        lower.plot(ghz[keep], rf.db20(vectors["S_1_1"][keep]), color=colour, linewidth=1.2, label=corner)
        output.plot(ghz[keep], rf.db20(vectors["S_2_2"][keep]), color=colour, linewidth=1.2, label=corner)

    for axis in (upper, lower, output):
        axis.set_xlim(*SPAN_GHZ)
        plotting.shade_band(axis)
    plotting.limit(upper, S21_BAND_MIN_DB, "15 dB least in band, after trim", start=3.1, stop=9.0)
    plotting.limit(lower, S11_BAND_MAX_DB, "-7 dB greatest in band", start=3.1, stop=9.0)
    plotting.limit(output, S22_BAND_MAX_DB, "-8 dB greatest in band", start=3.1, stop=9.0)
    upper.set_ylabel("|S21| (dB)", fontsize=9)
    lower.set_ylabel("|S11| (dB)", fontsize=9)
    output.set_ylabel("|S22| (dB)", fontsize=9)
    output.set_xlabel("Frequency (GHz)", fontsize=9)
    upper.legend(fontsize=7, ncol=5, loc="lower center")
    lower.legend(fontsize=7, ncol=5, loc="lower center")
    output.legend(fontsize=7, ncol=5, loc="upper left")

    plotting.finish(figure, "IKAL |S21|, |S11| and |S22|, code 8 (untrimmed), four corners, extracted core",
                    f"{plotting.EXTRACTED}. Run: {plotting.command(arguments.runs)}", arguments.png)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="S21, S11 and S22 at the four corners, code 8.")
    parser.add_argument("runs", help="folder of the sp run")
    parser.add_argument("png")
    arguments = parser.parse_args()
    raise SystemExit(plotting.main(lambda: draw(arguments)))
