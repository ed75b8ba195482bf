# ==============================================================================
#  plotting.py  --  shared look and run lookup of the datasheet plots
# ==============================================================================

import io
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "python"))
from ikal import rf, spread  # noqa: E402

SIZE_IN   = (8.0, 5.0)
DPI       = 100
MAX_BYTES = 100_000
BAND_GHZ  = (3.1, 9.0)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = {"tt": "C0", "ss_cold": "C1", "ss_hot": "C3", "ff_cold": "C2",
           "ss": "C1", "ff": "C2", "model": "C4"}

EXTRACTED_MARK = "extracted by Magic"
EXTRACTED      = "Extracted core (ikal_bias and ikal_dac from their schematics)"


class PlotError(RuntimeError):
    """A run folder that cannot give the plot its data."""


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def command(folder):
    """The signoff sim command that filled a run folder (make plots notes it)."""
    path = Path(folder) / "command.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing: run make plots")
    return " ".join(path.read_text().split())


def run_folder(folder, bench, corner, **conditions):
    """One run of a signoff sim call, named as signoff names it (tt_code_8.0)."""
    name = "_".join([corner, *(f"{key}_{value}" for key, value in conditions.items())])
    path = Path(folder) / "spec" / bench / name
    if not path.is_dir():
        raise PlotError(f"no run {path}")
    return path


def require_extracted(run):
    """Refuse a run whose netlist holds the core from its schematic."""
    path = Path(run) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror or error})") from None
    if EXTRACTED_MARK not in text or ".subckt ikal_stage1" in text.lower():
        raise PlotError(f"{path} does not hold the extracted ikal_core")


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    axes = list(axes[:, 0])
    for axis in axes:
        axis.grid(True, color="0.85", linewidth=0.5)
        axis.tick_params(labelsize=8)
    return figure, axes


def shade_band(axis):
    axis.axvspan(*BAND_GHZ, color="0.93", zorder=0)


def limit(axis, value, label, colour="k", start=None, stop=None, style=":"):
    start, stop = (start, stop) if start is not None else axis.get_xlim()
    axis.hlines(value, start, stop, colors=colour, linestyles=style, linewidth=1.0, label=label)


def finish(figure, title, caption, path, colours=256):
    """Title, a caption naming the run, and the PNG, which must stay small."""
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.012, caption, fontsize=6.5, color="0.3", wrap=True)
    figure.tight_layout(rect=(0, 0.065, 1, 1))
    path = Path(path)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # A palette keeps the PNG small. The layout's stipples need fewer colours.
    buffer.seek(0)
    picture = Image.open(buffer).convert("RGB")
    picture.quantize(colors=colours, dither=Image.Dither.NONE).save(path, optimize=True)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path} ({size} bytes)")


def main(draw):
    """Run a drawing function; a missing or bad input ends with one line."""
    try:
        draw()
    except (PlotError, rf.RfError, spread.SpreadError, OSError) as error:
        print(f"{Path(sys.argv[0]).name}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0
