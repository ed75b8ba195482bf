#!/usr/bin/env python3
# ==============================================================================
#  gain_code.py  --  gain at 6.5 GHz against trim code
# ==============================================================================

import argparse

import plotting
from plotting import rf

CODES     = range(16)
POINT_HZ  = 6.5e9
TARGET_DB = 17.5
LIMITS_DB = (16.0, 19.0)
# the trim point of each process: 27 C and 1.5 V in that process corner
PROCESSES = (("tt", "tt"), ("ss", "ss_cold"), ("ff", "ff_cold"))
TRIM_POINT = {"temp": "27.0", "vdd": "1.5", "vdig": "1.2"}


def gains(folder, corner):
    values = []
    for code in CODES:
        run = plotting.run_folder(folder, "sp", corner, code=f"{float(code)}", **TRIM_POINT)
        plotting.require_extracted(run)
        frequency, vectors = rf.read_wrdata(run / "sp.txt", ("S_2_1",))
        values.append(rf.value_at(frequency, rf.db20(vectors["S_2_1"]), POINT_HZ))
    return values


def draw(arguments):
    figure, (axis,) = plotting.figure()
    for process, corner in PROCESSES:
        axis.plot(list(CODES), gains(arguments.runs, corner), marker="o", markersize=3.5, linewidth=1.2,
                  color=plotting.COLOURS[process], label=process)

    axis.set_xlim(-0.5, 15.5)
    axis.set_xticks(list(CODES))
    plotting.limit(axis, TARGET_DB, "17.5 dB trim target", colour="k", style="--")
    for value in LIMITS_DB:
        plotting.limit(axis, value, "16 and 19 dB after trim" if value == LIMITS_DB[0] else None, colour="0.4")
    axis.axvline(8, color="0.6", linewidth=0.8)
    axis.set_xlabel("Trim code (8 is the measuring code)", fontsize=9)
    axis.set_ylabel("|S21| at 6.5 GHz (dB)", fontsize=9)
    axis.legend(fontsize=7, loc="lower right")

    plotting.finish(figure, "IKAL gain at 6.5 GHz against trim code, 27 C and 1.5 V, extracted core",
                    f"{plotting.EXTRACTED}. Run: {plotting.command(arguments.runs)}", arguments.png)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Gain at 6.5 GHz against trim code at tt, ss and ff.")
    parser.add_argument("runs", help="folder of the code sweep")
    parser.add_argument("png")
    arguments = parser.parse_args()
    raise SystemExit(plotting.main(lambda: draw(arguments)))
