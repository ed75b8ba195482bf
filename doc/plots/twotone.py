#!/usr/bin/env python3
# ==============================================================================
#  twotone.py  --  fundamental and IM3 against input power
# ==============================================================================

import argparse

import numpy as np

import plotting
from ikal import im3

TONES_HZ    = (6.5e9, 6.6e9)
SOURCE_OHM  = 50.0
LOAD_OHM    = 50.0
MIN_GAIN_DB = 10.0
START_DBM   = -55.0


def levels(files, source):
    found = [im3.level(path, *TONES_HZ, source, "v(rfout)", SOURCE_OHM, LOAD_OHM) for path in files]
    im3.intercept(found, MIN_GAIN_DB)
    return sorted(found, key=lambda item: item.pin_dbm)


def draw_source(axis, found, colour, label, size, below):
    pin = np.array([item.pin_dbm for item in found])
    fundamental = pin + np.array([item.gain_db for item in found])
    products = np.array([item.im3_out_dbm for item in found])
    iip3 = found[0].iip3_dbm
    oip3 = iip3 + found[0].gain_db

    line = np.array([START_DBM, iip3])
    axis.plot(line, fundamental[0] + (line - pin[0]), color=colour, linewidth=1.0)
    axis.plot(line, products[0] + 3 * (line - pin[0]), color=colour, linewidth=1.0, linestyle="--")
    axis.plot(pin, fundamental, "o", color=colour, markersize=size, label=f"{label}, fundamental")
    axis.plot(pin, products, "s", color=colour, markersize=size, markerfacecolor="none", label=f"{label}, IM3")
    axis.plot([iip3], [oip3], "x", color=colour, markersize=8, markeredgewidth=1.5)
    axis.annotate(f"IIP3 {iip3:.1f} dBm\nOIP3 {oip3:.1f} dBm", (iip3, oip3), xytext=(6, -24 if below else 6),
                  textcoords="offset points", ha="left", fontsize=8, color=colour)
    return iip3, oip3, products[0] + 3 * (START_DBM - pin[0])


def draw(arguments):
    transistor_run = plotting.run_folder(arguments.transistors, "twotone", "tt", code="8")
    plotting.require_extracted(transistor_run)
    model_run = plotting.run_folder(arguments.model, "model", "tt")
    plotting.require_extracted(model_run)
    transistors = levels([transistor_run / "twotone_low.txt", transistor_run / "twotone_high.txt"], "v(tonesrc)")
    model = levels([model_run / "model_twotone_45dbm.txt", model_run / "model_twotone_40dbm.txt"], "v(vsrc)")

    figure, (axis,) = plotting.figure()
    intercepts = [draw_source(axis, transistors, "C0", "extracted core", 7, True),
                  draw_source(axis, model, plotting.COLOURS["model"], "model", 4, False)]
    axis.set_xlim(START_DBM, max(iip3 for iip3, _, _ in intercepts) + 8)
    axis.set_ylim(10 * np.floor(min(floor for _, _, floor in intercepts) / 10),
                  max(oip3 for _, oip3, _ in intercepts) + 15)
    axis.set_xlabel("Input power per tone (dBm)", fontsize=9)
    axis.set_ylabel("Output power per tone (dBm)", fontsize=9)
    axis.legend(fontsize=7, loc="upper left")

    plotting.finish(
        figure, "IKAL two-tone at 6.5 and 6.6 GHz, tt, code 8, extracted core and model",
        f"Solid 1:1 and dashed 3:1 lines from the lowest level. {plotting.EXTRACTED}, run: "
        f"{plotting.command(arguments.transistors)}. Model: Verilog-A stages fitted to the extracted core at tt, run: "
        f"{plotting.command(arguments.model)}", arguments.png)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Two-tone output powers on the extracted core and the model.")
    parser.add_argument("transistors", help="folder of the twotone run")
    parser.add_argument("model", help="folder of the model run")
    parser.add_argument("png")
    arguments = parser.parse_args()
    raise SystemExit(plotting.main(lambda: draw(arguments)))
