#!/usr/bin/env python3
# ==============================================================================
#  plots.py  --  datasheet plots from the typical runs
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from ikal import rf  # noqa: E402

SP   = Path("build/signoff/ikal.sim.sp/spec/sp/tt_code_8/sp.txt")
NF   = Path("build/signoff/ikal.sim.noise/spec/noise/tt_code_8/noise.txt")
BAND = (3.1, 9.0)


def band(axis):
    axis.axvspan(*BAND, color="0.92", zorder=0)
    axis.grid(True, color="0.8", linewidth=0.5)


def main():
    parser = argparse.ArgumentParser(description="Gain, S11 and noise figure plots at typical.")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # S-parameters
    frequency, vectors = rf.read_wrdata(SP, ("S_1_1", "S_2_1"))
    ghz = frequency / 1e9
    keep = ghz <= 14
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    band(axis)
    axis.plot(ghz[keep], rf.db20(vectors["S_2_1"][keep]), label="S21")
    axis.plot(ghz[keep], rf.db20(vectors["S_1_1"][keep]), label="S11")
    axis.axhline(-7, color="C1", linestyle=":", linewidth=0.8)
    axis.axhline(15, color="C0", linestyle=":", linewidth=0.8)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("IKAL S21 and S11, tt, 1.5 V, 27 C, code 8 (schematic)", fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "sparameters_tt.png")

    # noise figure
    frequency, vectors = rf.read_wrdata(NF, ("onoise_spectrum", "h"))
    nf = rf.noise_figure_db(vectors["onoise_spectrum"] ** 2, np.abs(vectors["h"]), 50.0)
    figure, axis = plt.subplots(figsize=(5.5, 3.0), dpi=100)
    band(axis)
    axis.plot(frequency / 1e9, nf, color="C2")
    axis.axhline(6, color="C2", linestyle=":", linewidth=0.8)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_ylim(0, 7)
    axis.set_title("IKAL noise figure, tt, 1.5 V, 27 C, code 8 (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "noise_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
