#!/usr/bin/env python3
# ==============================================================================
#  runs.py  --  recorded runs outside CI, written to doc/runs
# ==============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

CODES = ",".join(str(code) for code in range(16))
TRIM_POINT = ["--at", "temp=27", "--at", "vdd=1.5", "--at", "vdig=1.2"]

# each block's shortest benches at the four crossings
CROSSINGS = [
    ("tools/crossings.toml", ["sp", "bias_startup", "dac_codes"], ["--corner", corner])
    for corner in ("ff_bcs_hot_low", "ss_wcs_hot_high")
] + [
    ("tools/crossings.toml", ["sp", "bias_startup", "dac_codes"],
     ["--corner", "hbt_bcs_passive_wcs_cold_high", "--at", "code=15"]),
    ("tools/crossings.toml", ["sp", "bias_startup", "dac_codes"],
     ["--corner", "hbt_wcs_passive_bcs_hot_low", "--at", "code=0"]),
]

# name, (config, benches, extra arguments) for each signoff sim call
RUNS = {
    "trim_sweep": [
        ("signoff/ikal.toml", ["sp"], ["--corner", corner, "--at", f"code={CODES}", *TRIM_POINT])
        for corner in ("tt", "ss_cold", "ff_cold")
    ],
    "mismatch_spread": [
        ("signoff/ikal.toml", ["sp"], ["--corner", "tt", "--samples", "20", "--at", "code=8"]),
        ("signoff/ikal.toml", ["stage1_loop"], ["--corner", "tt", "--samples", "20"]),
    ],
    "stage1_loop": [
        ("signoff/ikal.toml", ["stage1_loop"], ["--corner", "tt,ss_cold,ss_hot,ff_cold"]),
        ("tools/crossings.toml", ["stage1_loop"], []),
    ],
    "noise_breakdown": [
        ("signoff/ikal.toml", ["noise"], ["--corner", corner]) for corner in ("tt", "ss_hot")
    ],
    "transients": [
        ("signoff/ikal.toml", ["tone", "startup", "power"], ["--corner", corner])
        for corner in ("tt", "ss_cold", "ff_cold")
    ],
    "crossings": CROSSINGS,
    "crossings_schematic": [(config, benches, [*extra, "--schematic"]) for config, benches, extra in CROSSINGS],
    "supply_feed": [
        ("signoff/ikal.toml", ["sp_feed"], ["--corner", "ff_cold", "--at", "code=0,15"]),
    ],
    "powerup": [
        ("signoff/ikal.toml", ["powerup"], ["--corner", corner, *extra, "-j", "2"])
        for corner in ("tt", "ss_cold", "ss_hot", "ff_cold")
        for extra in (["--at", "tramp=10u,1m,10m"], ["--at", "dip=1"])
    ],
}

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# points of the model comparison table, on the model bench's 0.1 GHz grid
COMPARE_GHZ = (3.1, 4.0, 5.0, 6.5, 8.0, 9.0)

# benches that carry the rows of signoff/ikal.toml
ROW_BENCHES = ["tone", "trim", "trim_steps", "sp", "noise", "startup", "power", "bias_loop", "stage1_loop", "twotone", "dac_codes",
               "headroom"]

# notes under a run's header
NOTES = {
    "iip3_trimmed": ["For each corner the trim bench chooses the code (no mismatch sample), and",
                     "the two-tone bench runs at that code from tones of -45 and -40 dBm, once",
                     "with breakpoints every 5 ps and once every 2.5 ps. signoff sim judges",
                     "iip3_tt at every corner it runs, so a corner other than tt may exit 1",
                     "on that row alone."],
    "schematic_extracted": ["Both calls run every row bench over the rows' corners and samples: the",
                            "first on the drawn core as extracted, the second on its schematic",
                            "(--schematic). Both use data/trim_table.csv, simulated on the extracted core."],
    "crossings_schematic": ["The four crossings of the crossings run, with ikal_core simulated from its",
                            "schematic (--schematic) instead of its extracted netlist."],
    "stage_temperature": ["For tt, ss_hot and ff_cold the trim bench chooses the code at 27 C and",
                          "1.5 V (no mismatch sample), and the stages bench runs at that code at",
                          "-40, 27 and 125 C on the corner's supply. Each stage's gain is its own",
                          "node-to-node ratio, so the drift after trim is shown stage by stage."],
    "stage1_loop": ["The stage-1 loop bench at the four corners and at the four crossings of",
                    "tools/crossings.toml. cm_margin_v is the tail node of the input pair less",
                    "0.1 V, the saturation of its weak-inversion tail device, and out_margin_v",
                    "the amplifier's output above the tail less the same 0.1 V."],
    "supply_feed": ["sp_feed is the sp bench with 1 nH and 1 ohm in series between the supply",
                    "source and vcc. It has no row, so K and B1 are read from its printed figures."],
    "model_compare": ["The model bench fits the stage models at tt and runs them between the same",
                      "coils, pad, ladder capacitors and load; the twotone bench runs two tones of",
                      "-45 and -40 dBm on the transistors."],
    "powerup": ["The powerup bench has no row. It ramps vcc from 0 V in tramp at code 0 and holds",
                "it 100 us. With dip=1 the 10 us ramp is followed by a fall to 0 V in 1 us, 20 us at",
                "0 V and the same ramp back. started = 1 when the supply current over the last",
                "20 us lies in the AC decks' bias window and within 2 % of its mean. settle_us runs",
                "from the end of the last ramp (99 % of vcc) until the current stays within 2 % of",
                "its final value, and is negative where it settles while vcc still rises.",
                "vcc_start_v is the supply at which the current reaches half its final value,",
                "vcc_settle_v the supply where it settles, held_ma the current before the dip."],
}


def simulate(config, benches, extra, lines):
    """One signoff sim call, recorded in lines; its output and whether it failed."""
    command = ["signoff", "sim", config, *benches, *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    lines += ["$ " + " ".join(command), *result.stdout.rstrip().splitlines()]
    if result.returncode:
        lines += [f"(exit {result.returncode})", *result.stderr.rstrip().splitlines()]
    lines.append("")
    return result.stdout, result.returncode != 0


def trimmed_code(corner, lines):
    """The code that the trim bench chooses at a corner (no mismatch sample), or None."""
    output, failed = simulate("signoff/ikal.toml", ["trim"], ["--corner", corner, "--samples", "0"], lines)
    found = re.search(rf"^trim {corner}: .*\bcode=(\d+)", output, re.MULTILINE)
    if failed or not found:
        lines += [f"no trim code at {corner}", ""]
        return None
    return found.group(1)


def trimmed_two_tone(lines):
    failed = False
    for corner in CORNERS:
        code = trimmed_code(corner, lines)
        if code is None:
            failed = True
            continue
        for spacing in ("5p", "2.5p"):
            _, tone_failed = simulate("signoff/ikal.toml", ["twotone"],
                                      ["--corner", corner, "--at", f"code={code}",
                                       "--at", f"breakpoint={spacing}"], lines)
            failed = failed or tone_failed
    return failed


def trimmed_stage_temperature(lines):
    failed = False
    for corner in ("tt", "ss_hot", "ff_cold"):
        code = trimmed_code(corner, lines)
        if code is None:
            failed = True
            continue
        _, stage_failed = simulate("signoff/ikal.toml", ["stages"],
                                   ["--corner", corner, "--at", f"code={code}", "--at", "temp=-40,27,125"], lines)
        failed = failed or stage_failed
    return failed


def spec_table(folder):
    """Rows of a spec/table.md as {row: (limit, worst, unit, where, status)}."""
    table = Path(folder) / "spec" / "table.md"
    if not table.is_file():
        raise SystemExit(f"runs.py: no table at {table}")
    rows = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"runs.py: {table}: cannot read row {line!r}")
        row, limit, worst, unit, where, _, _, status = cells
        rows[row] = (limit, worst, unit, where, status)
    return rows


def schematic_against_extracted(lines):
    folders = {"extracted": Path("build/runs/extracted"), "schematic": Path("build/runs/schematic")}
    failed = False
    for view, folder in folders.items():
        extra = ["--out", str(folder)] + (["--schematic"] if view == "schematic" else [])
        _, call_failed = simulate("signoff/ikal.toml", ROW_BENCHES, extra, lines)
        failed = failed or call_failed
    extracted, schematic = (spec_table(folders[view]) for view in ("extracted", "schematic"))
    lines += ["| Row | Limit | Schematic | Where | Extracted core | Where |", "|---|---|---|---|---|---|"]
    for row, (limit, worst, unit, where, status) in extracted.items():
        other = schematic.get(row, ("", "", "", "", "not run"))
        shown = [f"{value} {unit}".strip() if value else state
                 for value, state in ((other[1], other[4]), (worst, status))]
        lines.append(f"| {row} | {limit} | {shown[0]} | {other[3]} | {shown[1]} | {where} |")
    lines.append("")
    return failed


def model_against_transistors(lines):
    folders = {"model": Path("build/runs/model_compare"), "twotone": Path("build/runs/model_compare_twotone")}
    output, failed = {}, False
    for bench, folder in folders.items():
        output[bench], call_failed = simulate("signoff/ikal.toml", [bench],
                                              ["--corner", "tt", "--out", str(folder)], lines)
        failed = failed or call_failed

    curves = folders["model"] / "spec" / "model" / "tt" / "model_curves.csv"
    if not curves.is_file():
        lines += [f"no curves at {curves}", ""]
        return True
    rows = [line.split(",") for line in curves.read_text().splitlines()[1:]]
    lines += ["S21 and noise figure at tt, code 8, from the model bench (its model_curves.csv):", "",
              "| Frequency (GHz) | S21 transistors (dB) | S21 model (dB) | NF transistors (dB) | NF model (dB) |",
              "|---|---|---|---|---|"]
    lines += [f"| {' | '.join(row)} |" for row in rows if float(row[0]) in COMPARE_GHZ]
    difference = [abs(float(row[2]) - float(row[1])) for row in rows]
    lines += ["", f"Greatest S21 difference from 3.1 to 9 GHz: {max(difference):.3f} dB", ""]

    intercepts = {}
    for bench, text in output.items():
        found = re.search(r"\biip3_dbm=(-?[\d.]+)", text)
        intercepts[bench] = found.group(1) if found else "none"
    lines += ["IIP3 at 6.5 GHz, tt, code 8:", "",
              "| Source | IIP3 (dBm) |", "|---|---|",
              f"| model bench, two tones on the model | {intercepts['model']} |",
              f"| twotone bench, two tones on the transistors | {intercepts['twotone']} |", ""]
    return failed


def dac_law(lines):
    """Bias and DAC benches at the four corners, and the DAC's code-to-current law."""
    folder = Path("build/runs/bias_dac")
    _, failed = simulate("signoff/ikal.toml", ["bias_startup", "dac_codes", "bias_loop"],
                         ["--corner", ",".join(CORNERS), "--out", str(folder)], lines)
    figures = {}
    for corner in CORNERS:
        log = folder / "spec" / "dac_codes" / corner / "run.log"
        found = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE)) if log.is_file() else {}
        if "lsb_np" not in found:
            lines += [f"no DAC figures at {corner} in {log}", ""]
            failed = True
            continue
        figures[corner] = found
    if not figures:
        return True

    lines += ["Reference currents (uA) against code, from dac_codes:", "",
              "| Code | " + " | ".join(f"{corner} iref1 | iref2 | iref3" for corner in figures) + " |",
              "|---|" + "---|---|---|" * len(figures)]
    for code in range(16):
        cells = [f"{float(found[f'iref{n}_ua_{code}']):.1f}" for found in figures.values() for n in (1, 2, 3)]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    lines += ["", "Law of iref2 and iref3 (ln of each adjacent ratio, neper):", "",
              "| Corner | lsb_np | step_min_np | step_max_np | range_ratio | monotonic |", "|---|---|---|---|---|---|"]
    for corner, found in figures.items():
        lines.append(f"| {corner} | {found['lsb_np']} | {found['step_min_np']} | {found['step_max_np']} | "
                     f"{found['range_ratio']} | {found['monotonic']} |")
    lines.append("")
    return failed

def noise_breakdown(lines):
    """The noise runs, then the later stages' share of the noise figure in dB."""
    sys.path.insert(0, "python")
    from ikal.noiseshare import later_cost_db

    failed, rows = False, []
    for config, benches, extra in RUNS["noise_breakdown"]:
        output, call_failed = simulate(config, benches, extra, lines)
        failed = failed or call_failed
        found = re.search(r"^noise (\S+) code=\S+: (.*)$", output, re.MULTILINE)
        figures = dict(re.findall(r"(\w+)=([-\d.eE+]+)", found.group(2))) if found else {}
        needed = ("nf_max_db", "nf_max_at_ghz", "nf_6g5_db", "later_6g5_pct", "nf_3g1_db", "later_3g1_pct")
        if not all(name in figures for name in needed):
            lines += [f"no later-stage figures in the call with {' '.join(extra)}", ""]
            failed = True
            continue
        value = {name: float(figures[name]) for name in needed}
        rows.append(f"| {found.group(1)} | {value['nf_max_db']:.2f} dB at {value['nf_max_at_ghz']:g} GHz | "
                    f"{value['nf_6g5_db']:.2f} dB | {value['later_6g5_pct']:.1f} % | "
                    f"{later_cost_db(value['nf_6g5_db'], value['later_6g5_pct']):.2f} dB | "
                    f"{later_cost_db(value['nf_3g1_db'], value['later_3g1_pct']):.2f} dB |")
    lines += ["Stages 2 and 3 (with the DAC, which biases only them) against the noise figure, code 8.",
              "The share is of the added output noise; the cost in dB is the noise figure less the",
              "noise figure without that share (python/ikal/noiseshare.py, later_cost_db).", "",
              "| Corner | Greatest NF | NF 6.5 GHz | Later share 6.5 GHz | Later cost 6.5 GHz | Later cost 3.1 GHz |",
              "|---|---|---|---|---|---|", *rows, ""]
    return failed


def dac_crossings(lines):
    """dac_codes at the four crossings, with its compliance figures read from each run's log."""
    folder = Path("build/runs/dac_crossings")
    corners = ("ff_bcs_hot_low", "ss_wcs_hot_high", "hbt_bcs_passive_wcs_cold_high", "hbt_wcs_passive_bcs_hot_low")
    _, failed = simulate("tools/crossings.toml", ["dac_codes"], ["--corner", ",".join(corners), "--out", str(folder)],
                         lines)
    names = ("loss_code15_pct", "compliance_020_pct", "ref2_v_15", "ref3_v_15")
    lines += ["| Crossing | Loss at code 15 into the stage loads (%) | Loss at 0.20 V under vcc (%) | ref2 (V) | ref3 (V) |",
              "|---|---|---|---|---|"]
    for corner in corners:
        log = folder / "spec" / "dac_codes" / corner / "run.log"
        text = log.read_text() if log.is_file() else ""
        values = [re.search(rf"^{name} = (\S+)", text, re.MULTILINE) for name in names]
        if not all(values):
            lines.append(f"| {corner} | not printed in {log} | | | |")
            failed = True
            continue
        lines.append(f"| {corner} | " + " | ".join(f"{float(value.group(1)):.3g}" for value in values) + " |")
    lines.append("")
    return failed


def touchstone_s22(lines):
    """make touchstone once, and S22 at tt, code 8 read back from its file in scikit-rf."""
    import numpy as np
    import skrf

    result = subprocess.run(["make", "touchstone"], capture_output=True, text=True)
    lines += ["$ make touchstone", *result.stdout.rstrip().splitlines()]
    if result.returncode:
        lines += [f"(exit {result.returncode})", *result.stderr.rstrip().splitlines(), ""]
        return True
    network = skrf.Network("build/touchstone/ikal_tt_code8.s2p")
    frequency = network.f
    band = (frequency >= 3.1e9 * (1 - 1e-9)) & (frequency <= 9e9 * (1 + 1e-9))
    s22 = np.abs(network.s[band, 1, 1])
    worst = int(np.argmax(s22))
    read = 20 * np.log10(s22[worst])
    log = Path("build/touchstone/run_tt_code8.log").read_text()
    found = re.search(r"^sp tt code=8(?:\.0)?: .*?s22_max_db=(\S+?),", log, re.MULTILINE)
    bench = found.group(1) if found else "not printed"
    lines += ["", "Greatest S22 from 3.1 to 9 GHz at tt, code 8:", "",
              "| Source | S22 (dB) | At (GHz) |", "|---|---|---|",
              f"| build/touchstone/ikal_tt_code8.s2p, read by scikit-rf {skrf.__version__} | {read:.3f} | "
              f"{frequency[band][worst] / 1e9:.2f} |",
              f"| sp bench post (s22_max_db, build/touchstone/run_tt_code8.log) | {bench} | |", ""]
    return not found


SPECIAL = {"bias_dac": dac_law, "iip3_trimmed": trimmed_two_tone, "stage_temperature": trimmed_stage_temperature,
           "schematic_extracted": schematic_against_extracted,
           "model_compare": model_against_transistors, "touchstone": touchstone_s22,
           "noise_breakdown": noise_breakdown, "dac_crossings": dac_crossings}


def run(name, out):
    lines = [f"Generated by tools/runs.py {name}; each block below is one signoff sim call.",
             "signoff sim judges every row of its benches at the chosen corner, also rows that",
             "the specification holds at tt alone, and exits 1 when one of them misses there.",
             *NOTES.get(name, []), ""]
    if name in SPECIAL:
        failed = SPECIAL[name](lines)
    else:
        failed = False
        for config, benches, extra in RUNS[name]:
            failed = simulate(config, benches, extra, lines)[1] or failed
    (out / f"{name}.txt").write_text("\n".join(lines))
    return failed


def main():
    parser = argparse.ArgumentParser(description="Recorded runs of IKAL outside CI.")
    names = list(dict.fromkeys([*RUNS, *SPECIAL]))
    parser.add_argument("names", nargs="*", help=f"runs to make, from {', '.join(names)}; all by default")
    parser.add_argument("--out", default="doc/runs")
    arguments = parser.parse_args()

    unknown = [name for name in arguments.names if name not in names]
    if unknown:
        parser.error(f"unknown run {', '.join(unknown)}")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = [name for name in arguments.names or names if run(name, out)]
    if failed:
        print(f"runs.py: a call failed in {', '.join(failed)}; see {out}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
