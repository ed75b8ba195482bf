#!/usr/bin/env python3
# ==============================================================================
#  trim_spread.py  --  gain at 6.5 GHz before and after trim
# ==============================================================================

import argparse
from pathlib import Path

import plotting
from ikal import spread

SAMPLES   = 20
LIMITS_DB = (16.0, 19.0)
TARGET_DB = 17.5
OFFSET    = 0.18


def corner_runs(folder, corner):
    """Nominal and mismatch-sample gains of one trim run, as (before, after) pairs."""
    nominal = plotting.run_folder(folder, "trim", corner)
    plotting.require_extracted(nominal)
    samples = sorted(Path(folder, "spec", "trim").glob(f"{corner}_sample_*"))
    if len(samples) != SAMPLES:
        raise plotting.PlotError(f"{folder} holds {len(samples)} samples at {corner}, expected {SAMPLES}")
    pairs = []
    for run in (nominal, *samples):
        _, _, untrimmed, trimmed = spread.read_run(run)
        pairs.append((untrimmed, trimmed))
    return pairs[0], pairs[1:]


def caption(folders):
    commands = [plotting.command(folder) for folder in folders]
    for corner, text in zip(plotting.CORNERS, commands):
        expected = commands[0].replace(f"--corner {plotting.CORNERS[0]} ", f"--corner {corner} ")
        expected = expected.replace(f"trim_{plotting.CORNERS[0]}", f"trim_{corner}")
        if text != expected:
            raise plotting.PlotError(f"the {corner} run was made by '{text}', not like the others")
    generic = commands[0].replace(f"--corner {plotting.CORNERS[0]} ", "--corner C ")
    generic = generic.replace(f"trim_{plotting.CORNERS[0]}", "trim_C")
    return (f"{plotting.EXTRACTED}. Before: code 8 at 27 C and 1.5 V. After: the trimmed code at the "
            f"corner's supply and temperature. Runs: {generic}, for C = {', '.join(plotting.CORNERS)}")


def draw(arguments):
    if len(arguments.runs) != len(plotting.CORNERS):
        raise plotting.PlotError(f"give one trim run folder for each of {', '.join(plotting.CORNERS)}")
    figure, (axis,) = plotting.figure()

    for index, (corner, folder) in enumerate(zip(plotting.CORNERS, arguments.runs)):
        (nominal_before, nominal_after), samples = corner_runs(folder, corner)
        colour = plotting.COLOURS[corner]
        for before, after in samples:
            axis.plot([index - OFFSET, index + OFFSET], [before, after], color="0.75", linewidth=0.6, zorder=1)
        axis.scatter([index - OFFSET] * len(samples), [pair[0] for pair in samples], s=12,
                     facecolors="none", edgecolors=colour, zorder=2)
        axis.scatter([index + OFFSET] * len(samples), [pair[1] for pair in samples], s=12,
                     color=colour, zorder=2)
        axis.scatter([index - OFFSET, index + OFFSET], [nominal_before, nominal_after], marker="D", s=22,
                     color="k", zorder=3, label="without mismatch" if index == 0 else None)

        befores = [pair[0] for pair in samples]
        afters = [pair[1] for pair in samples]
        axis.annotate(f"{min(befores):.2f} to {max(befores):.2f}", (index - OFFSET, max(befores)),
                      xytext=(0, 6), textcoords="offset points", ha="center", fontsize=7)
        axis.annotate(f"{min(afters):.2f} to {max(afters):.2f}", (index + OFFSET, min(afters)),
                      xytext=(0, -12), textcoords="offset points", ha="center", fontsize=7)

    axis.set_xlim(-0.6, len(plotting.CORNERS) - 0.4)
    axis.set_xticks(range(len(plotting.CORNERS)))
    axis.set_xticklabels([f"{corner}\nbefore   after" for corner in plotting.CORNERS], fontsize=8)
    for value in LIMITS_DB:
        plotting.limit(axis, value, "16 and 19 dB after trim" if value == LIMITS_DB[0] else None)
    plotting.limit(axis, TARGET_DB, "17.5 dB target", colour="0.4", style="--")
    axis.set_ylabel("|S21| at 6.5 GHz (dB)", fontsize=9)
    low, high = axis.get_ylim()
    axis.set_ylim(min(low, LIMITS_DB[0] - 0.3), high + 0.4)
    axis.legend(fontsize=7, loc="lower left")

    plotting.finish(figure, f"IKAL gain at 6.5 GHz before and after trim, {SAMPLES} mismatch samples "
                    "per corner, extracted core", caption(arguments.runs), arguments.png)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Gain at 6.5 GHz before and after trim at every corner and sample.")
    parser.add_argument("runs", nargs="+", help="trim run folders, in the order tt, ss_cold, ss_hot, ff_cold")
    parser.add_argument("png")
    arguments = parser.parse_args()
    raise SystemExit(plotting.main(lambda: draw(arguments)))
