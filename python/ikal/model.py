# ==============================================================================
#  model.py  --  stage model from block runs, then model against transistors
# ==============================================================================

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ikal import cli, im3, model_fit, noiseshare, rf, trim
from ikal.decks import dc_deck, model_card, model_deck, transistor_deck
from ikal.netlist import NetlistError, logical_lines, netlist_lines
from ikal.session import Session, VectorError
from ikal.trimbench import (RUN_ERRORS, BenchError, environment, existing, run_from_reset,
                            set_point, supply_current_ma)

FREQUENCY   = 6.5e9
OMEGA       = 2 * math.pi * FREQUENCY
POINT       = f"lin 1 {FREQUENCY:g} {FREQUENCY:g}"
BAND        = "lin 60 3.1e9 9e9"
TONES       = (6.5e9, 6.6e9)
LEVELS_DBM  = (-45.0, -40.0)
SOURCE_OHM  = 50.0
LOAD_OHM    = 50.0
CODE        = trim.MID_CODE
MIN_GAIN_DB = 10.0

# Base sweep of each stage around its operating point
SWEEP_HALF_V = 0.010
SWEEP_STEP_V = 0.0005
# The sweep at the operating point must give the power-up output voltage.
CENTRE_TOLERANCE_V = 1e-3

# Two-tone run on the model: settle, then one beat period
SETTLE   = 20e-9
MAX_STEP = 2e-12

# A .dc sweep whose first point falls back to the transient operating point
# returns zero at every later point (ngspice 45). The sweeps therefore use
# gmin and source stepping, which converge at every corner once the three
# bases are held, and the centre check rejects a sweep that lost the bias.
# At ss_cold the first plain Newton iteration sent the sweep into the
# transient fallback, where Q3 stopped on a time step, and at ss_hot its
# absence did, so a sweep that stops is run again from a reset with the
# next profile.
OPTRAN_DC = ("optran 0 1 1 100n 10u 0", "optran 1 1 1 100n 10u 0")

LADDER_NETS   = ("rfin", "lad", "vb1")
GROUND_NETS   = ("gnd", "vcc")
CAPACITORS    = ("cap_cmim", "cparasitic")
COIL_CELL     = "ikal_coil"
FIXTURE_CELLS = ("ikal_pad", "cparasitic")

TRANSISTOR_DECK = "model_transistors.sp"
DC_DECK         = "model_dc.sp"
MODEL_DECK      = "model_stages.sp"
CURVES          = "model_curves.csv"
PARAMETERS      = "model_parameters.txt"
LOG             = "run.log"


@dataclass(frozen=True)
class Stage:
    number:  int
    net_in:  str     # input net in the amplifier
    net_out: str     # output net, the next stage's input
    base:    str     # transistor base, held for the .dc sweep
    dc_out:  str     # collector, the .dc output
    node_in: str     # nodes of the model deck
    node_out: str
    members: tuple   # nets of the extracted core that belong to the stage


STAGES = (
    Stage(1, "xdut.b1", "xdut.xcore.c1", "xdut.b1", "xdut.xcore.c1", "b1", "c1",
          ("b1", "c1", "vb1")),
    Stage(2, "xdut.xcore.c1", "xdut.xcore.c2", "xdut.xcore.x2_b2", "xdut.xcore.c2", "c1", "c2",
          ("c2", "ref2", "x2_")),
    Stage(3, "xdut.xcore.c2", "rfout", "xdut.xcore.x3_b3", "xdut.xcore.x3_c3", "c2", "rfout",
          ("rfout", "ref3", "x3_")),
)
COIL_INTO_STAGE1 = "l.xdut.xl2.lcoil#branch"
# The bias is held at its operating point for the .dc sweeps: pbias of the
# bias core, and the stage-1 loop at its amplifier's output and its output
# stage. With b1 held the loop would rail, and its Newton solution then put
# steps of 20 uV into the stage-2 curve at ss_cold; at ss_hot gmin and source
# stepping converged only with pbias held.
FROZEN_NODES     = ("xdut.pbias", "xdut.xcore.x1_amp", "xdut.xcore.x1_drv")
LOAD_CAPACITOR   = "@c.xcmix.c1[capacitance]"

# Nets of the core that a cross capacitor reaches, and the model node that
# stands for each: a base stands for its stage input, the stage-3 collector
# for rfout.
CROSS_NODES = {"b1": "b1", "c1": "c1", "c2": "c2", "rfout": "rfout",
               "x2_b2": "c1", "x3_b3": "c2", "x3_c3": "rfout"}


class ModelError(BenchError):
    """A block run or model run that gives no valid model."""


# ------------------------------------------------------------------------------
#  Netlists
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Element:
    name:  str
    nets:  tuple
    cell:  str
    line:  str


def element(line):
    """Name, nets and cell of an X, C, L or R line; None for other lines."""
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind in "clr" and len(tokens) >= 4:
        return Element(tokens[0].lower(), (tokens[1].lower(), tokens[2].lower()), kind, line)
    if kind == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) >= 2:
            return Element(tokens[0].lower(), tuple(net.lower() for net in positional[:-1]),
                           positional[-1].lower(), line)
    return None


def core_elements(path):
    """Elements of the ikal_core subcircuit, by lower-case name."""
    inside, elements = False, {}
    try:
        lines = netlist_lines(path)
    except NetlistError as error:
        raise ModelError(str(error)) from None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == "ikal_core":
            inside = True
        elif words[0] == ".ends" and inside:
            break
        elif inside and (found := element(line)):
            elements[found.name] = found
    if not elements:
        raise ModelError(f"{path} holds no ikal_core subcircuit")
    return elements


def return_network(elements):
    """Inductors of drawn supply returns and the resistors among their nodes.

    A core written with its returns has each device's gnd or vcc terminal on a
    node of its own behind inductors; the ladder keeps that network.
    """
    inductors = [item for item in elements.values() if item.cell == "l"]
    nodes = {net for item in inductors for net in item.nets} | set(GROUND_NETS)
    resistors = [item for item in elements.values() if item.cell == "r" and set(item.nets) <= nodes]
    return nodes, inductors + resistors


def ladder_elements(elements):
    """Capacitors of the core that lie on the ladder nets and ground alone, with any return network."""
    nodes, network = return_network(elements)
    allowed = set(LADDER_NETS) | nodes
    ladder = [item for item in elements.values()
              if item.cell in ("c", *CAPACITORS) and set(item.nets) <= allowed
              and set(item.nets) & set(LADDER_NETS)]
    if network:
        ladder += network
    if not any(item.cell == "cap_cmim" and set(item.nets) == {"rfin", "lad"} for item in ladder):
        raise ModelError("the core netlist has no cap_cmim from rfin to lad (CB); "
                         "the model bench needs the extracted core")
    return {item.name: item for item in ladder}


def cross_capacitors(elements):
    """Plain capacitors from a ladder net to a net that the model deck holds.

    Each is returned as (ladder net, model node, farads). Stage 1 drives the
    ladder back through them with its full gain, so they stay in the model.
    Capacitors to other nets of the core are below 0.1 fF and are left out.
    """
    found = []
    for item in elements.values():
        if item.cell != "c":
            continue
        first, second = item.nets
        for ladder_net, other in ((first, second), (second, first)):
            if ladder_net in LADDER_NETS and other in CROSS_NODES:
                found.append((ladder_net, other, capacitance(item)))
    return found


def capacitance(item):
    text = item.line.split()[3].lower()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    try:
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        raise ModelError(f"capacitor {item.name} has value {text!r}, not a number") from None


def full_net(net):
    """Name of a core net in the amplifier deck."""
    if net in ("rfin", "rfout"):
        return net
    if net in ("lad", "vb1", "b1"):
        return f"xdut.{net}"
    return f"xdut.xcore.{net}"


def coupling_capacitor(elements, net_in, base):
    """The cap_cmim from a stage input to its base, with its plus terminal."""
    found = [item for item in elements.values()
             if item.cell == "cap_cmim" and set(item.nets) == {net_in, base}]
    if len(found) != 1:
        raise ModelError(f"expected one cap_cmim from {net_in} to {base}, found {len(found)}")
    return found[0], found[0].nets[0] == net_in


def cell_lines(path, cells):
    """Instance lines of the given cells, and the files the netlist includes."""
    path = Path(path)
    lines, includes = [], []
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".include":
            includes.append((path.parent / words[1].strip("'\"")).resolve())
        elif (found := element(line)) and found.cell in cells:
            lines.append(line)
    return lines, includes


def stage_of(device, elements, ladder, coils):
    """Stage whose input a device's noise is referred to; None where the model keeps it.

    Bias core, DAC and trim-pin noise is referred to the stage-1 input, which
    is exact at the extraction frequency and small elsewhere.
    """
    parts = device.split(".")
    if len(parts) >= 2 and parts[0] == "xdut" and parts[1] in coils:
        return None
    if len(parts) >= 3 and parts[:2] == ["xdut", "xcore"]:
        name = parts[2]
        if name in ladder:
            return None
        if name in elements:
            nets = elements[name].nets
            for stage in reversed(STAGES):
                if any(net == member or (member.endswith("_") and net.startswith(member))
                       for net in nets for member in stage.members):
                    return stage.number
    return 1


# ------------------------------------------------------------------------------
#  Small-signal runs
# ------------------------------------------------------------------------------

def injection_nets():
    """Nets of the four test currents: each stage input, then rfout."""
    return [stage.net_in for stage in STAGES] + [STAGES[-1].net_out]


def point(session, names, reset=True):
    """Complex values at the extraction frequency after one AC point."""
    if reset:
        run_from_reset(session, f"ac {POINT}")
    else:
        session.run(f"ac {POINT}")
    values = {}
    for name in names:
        vector = session.vector(name)
        if vector.size != 1:
            raise ModelError(f"{name} has {vector.size} values at {FREQUENCY / 1e9:g} GHz, expected 1")
        values[name] = complex(vector[0])
    return values


def excite(session, active):
    for name in ("drive", "inject1", "inject2", "inject3", "inject4"):
        session.alter_parameter(name, 1 if name == active else 0)


def scalar(session, expression, label):
    session.command(f"let model_scalar = {expression}")
    value = session.vector("model_scalar", real=True)
    if value.size != 1 or not math.isfinite(value[0]):
        raise ModelError(f"{label} ({expression}) is not one finite number")
    return float(value[0])


def has_vector(session, plot, name):
    try:
        session.vector(name, plot=plot)
    except VectorError:
        return False
    return True


def band(session, source, reset=True):
    """Frequency, S21 and noise figure over the band from one AC and one noise run."""
    if reset:
        run_from_reset(session, f"ac {BAND}")
    else:
        session.run(f"ac {BAND}")
    frequency = session.vector("frequency", real=True)
    transfer = session.vector("v(rfout)") / session.vector("v(vsrc)")
    before = set(session.plots())
    if reset:
        run_from_reset(session, f"noise v(rfout) {source} {BAND}")
    else:
        session.run(f"noise v(rfout) {source} {BAND}")

    # A noise run makes a spectrum plot and a plot of integrated noise.
    spectra = [plot for plot in session.plots() if plot not in before and has_vector(session, plot, "frequency")]
    if len(spectra) != 1:
        raise ModelError(f"the noise run made {len(spectra)} spectrum plots, expected 1")
    noise_frequency = session.vector(f"{spectra[0]}.frequency", real=True)
    spectrum = session.vector(f"{spectra[0]}.onoise_spectrum", real=True)
    if noise_frequency.shape != frequency.shape or not np.allclose(noise_frequency, frequency):
        raise ModelError("the noise and AC sweeps have different frequencies")
    gain = rf.db20(2 * transfer)
    figure = rf.noise_figure_db(spectrum ** 2, np.abs(transfer), SOURCE_OHM)
    return frequency, gain, figure


def noise_shares(session, folder, source, name):
    """Output noise density (V^2/Hz) of each device at the extraction frequency."""
    run_from_reset(session, f"noise v(rfout) {source} {POINT} 1")
    path = folder / name
    path.unlink(missing_ok=True)
    session.command(f"print all > {path}")
    devices, _ = noiseshare.read_shares(path)
    return {device: value ** 2 for device, value in devices.items()}


# ------------------------------------------------------------------------------
#  Block runs on the transistors
# ------------------------------------------------------------------------------

def transistor_runs(session, elements, ladder, cross, coils, folder):
    """Model parameters of each stage and the transistor S-parameters."""
    couplings = {stage.number: coupling_capacitor(elements, stage.net_in.split(".")[-1],
                                                  stage.base.split(".")[-1])
                 for stage in STAGES[1:]}

    # operating point
    operating = {}
    for name in {stage.base for stage in STAGES} | {stage.dc_out for stage in STAGES} | set(FROZEN_NODES):
        operating[name] = float(session.vector(f"v({name})", real=True)[0])

    # driven from the source
    excite(session, "drive")
    inner = {number: f"v(xdut.xcore.{capacitor.name}.1)" for number, (capacitor, _) in couplings.items()}
    probes = sorted({"v(vsrc)", "v(rfin)", "v(rfout)", COIL_INTO_STAGE1, *inner.values(),
                     *(f"v({full_net(net)})" for net in LADDER_NETS),
                     *(f"v({stage.net_in})" for stage in STAGES),
                     *(f"v({stage.base})" for stage in STAGES)})
    driven = point(session, probes)
    resistance = {number: scalar(session, f"@r.xdut.xcore.{capacitor.name}.r1[resistance]",
                                 f"series resistance of {capacitor.name}")
                  for number, (capacitor, _) in couplings.items()}
    load = 1 / LOAD_OHM + 1j * OMEGA * scalar(session, LOAD_CAPACITOR, "mixer load capacitance")

    # node admittances and transimpedances to rfout
    node, transfer = {}, {}
    for index, net in enumerate(injection_nets(), start=1):
        excite(session, f"inject{index}")
        values = point(session, [f"v({net})", "v(rfout)"])
        node[index] = 1 / values[f"v({net})"]
        transfer[index] = values["v(rfout)"]

    # input admittances
    voltage = {stage.number: driven[f"v({stage.net_in})"] for stage in STAGES}
    voltage[4] = driven["v(rfout)"]
    # Stage 1 takes the coil current and the current of the cross capacitors
    # on b1, which the model deck holds as capacitors of their own.
    into_b1 = driven[COIL_INTO_STAGE1] + sum(
        1j * OMEGA * farads * (driven[f"v({full_net(net)})"] - voltage[1])
        for net, other, farads in cross if other == "b1")
    admittance_in = {1: into_b1 / voltage[1]}
    # The coupling capacitor's current is read across the kit's series
    # resistor, between its plus terminal and the inner node.
    for number, (capacitor, plus_at_input) in couplings.items():
        if not plus_at_input:
            raise ModelError(f"{capacitor.name} has its plus terminal on the base side")
        current = (voltage[number] - driven[inner[number]]) / resistance[number]
        admittance_in[number] = current / voltage[number]

    # noise
    excite(session, "drive")
    densities = noise_shares(session, folder, "vs", "model_noise_transistors.txt")
    per_stage = {stage.number: 0.0 for stage in STAGES}
    for device, density in densities.items():
        number = stage_of(device, elements, ladder, coils)
        if number is not None:
            per_stage[number] += density

    parameters = {}
    for stage in STAGES:
        number = stage.number
        following = admittance_in.get(number + 1, load)
        output = node[number + 1] - following
        forward = -voltage[number + 1] / voltage[number] * node[number + 1]
        gain_ratio = voltage[number + 1] / voltage[number]
        parameters[number] = {
            "g11": admittance_in[number].real, "c11": admittance_in[number].imag / OMEGA,
            "g22": output.real,                "c22": output.imag / OMEGA,
            "g21": forward.real,               "c21": forward.imag / OMEGA,
            "in2": per_stage[number] / abs(transfer[number]) ** 2,
            "gain_db": 20 * math.log10(abs(gain_ratio)),
            "base_ratio": abs(driven[f"v({stage.base})"] / voltage[number]),
        }

    s21 = 2 * driven["v(rfout)"] / driven["v(vsrc)"]
    s11 = 2 * driven["v(rfin)"] / driven["v(vsrc)"] - 1
    return operating, parameters, s21, s11


# ------------------------------------------------------------------------------
#  Transfer curves
# ------------------------------------------------------------------------------

def transfer_curves(session, operating, folder):
    """a3 of each stage at its base, from a .dc sweep with the other bases held."""
    found = {}
    session.command("set wr_singlescale")
    session.command("set wr_vecnames")
    for stage in STAGES:
        centre = operating[stage.base]
        low, high = centre - SWEEP_HALF_V, centre + SWEEP_HALF_V
        count = int(round(2 * SWEEP_HALF_V / SWEEP_STEP_V))
        run_from_reset(session, f"dc vhold{stage.number} {low!r} {high!r} {(high - low) / count!r}", OPTRAN_DC)
        path = folder / f"model_dc_stage{stage.number}.txt"
        path.unlink(missing_ok=True)
        session.command(f"wrdata {path} v({stage.dc_out})")
        sweep, values = model_fit.read_curve(path, f"v({stage.dc_out})")
        fit = model_fit.fit_a3(sweep, values, centre)
        if abs(fit.output - operating[stage.dc_out]) > CENTRE_TOLERANCE_V:
            raise ModelError(f"stage {stage.number}: the .dc sweep gives {fit.output:.4f} V at the "
                             f"operating point, the power-up gives {operating[stage.dc_out]:.4f} V")
        found[stage.number] = fit
    return found


# ------------------------------------------------------------------------------
#  Model runs
# ------------------------------------------------------------------------------

def model_point(session):
    values = point(session, ["v(vsrc)", "v(rfin)", "v(rfout)"], reset=False)
    s21 = 2 * values["v(rfout)"] / values["v(vsrc)"]
    s11 = 2 * values["v(rfin)"] / values["v(vsrc)"] - 1
    return s21, s11


def two_tone(session, folder):
    period = 1 / abs(TONES[1] - TONES[0])
    stop = SETTLE + period
    levels = []
    for level in LEVELS_DBM:
        session.alter_parameter("pin_dbm", level)
        session.reset()
        session.run(f"tran {MAX_STEP!r} {stop!r} {SETTLE / 2!r} {MAX_STEP!r}")
        path = folder / f"model_twotone_{-level:g}dbm.txt"
        path.unlink(missing_ok=True)
        session.command(f"wrdata {path} v(vsrc) v(rfout)")
        levels.append(im3.level(path, *TONES, "v(vsrc)", "v(rfout)", SOURCE_OHM, LOAD_OHM))
    return dict(im3.intercept(levels, MIN_GAIN_DB))


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------

def figure(name, value, digits=4):
    return f"{name} = {value:.{digits}f}"


def bench(args):
    values = environment()
    header = existing(os.environ["SIGNOFF_HEADER"], "SIGNOFF_HEADER")
    netlist = existing(os.environ["SIGNOFF_NETLIST"], "SIGNOFF_NETLIST")
    fixture = existing(args.fixture, "fixture")
    lna = existing(args.lna, "amplifier netlist")
    osdi = existing(args.osdi, "compiled model")
    source = existing(args.source, "model source")
    if osdi.stat().st_mtime < source.stat().st_mtime:
        raise ModelError(f"{args.osdi} is older than {args.source}: run make model")

    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "") or "unnamed"
    seed = os.environ.get("SIGNOFF_SEED", "")
    where = f"corner {corner}" + (f", mismatch seed {seed}" if seed else "")

    elements = core_elements(netlist)
    ladder = ladder_elements(elements)
    cross = cross_capacitors(elements)
    coils, lna_includes = cell_lines(lna, (COIL_CELL,))
    coil_names = {element(line).name for line in coils}
    fixture_lines, fixture_includes = cell_lines(fixture, FIXTURE_CELLS)
    includes = [path for path in [*lna_includes, *fixture_includes] if path.resolve() != lna.resolve()]
    if len(coils) != 2 or not fixture_lines:
        raise ModelError(f"expected two {COIL_CELL} lines in {lna} and the pad and load in {fixture}")

    session = Session()
    try:
        corner_point = (values["SIGNOFF_TEMP"], values["SIGNOFF_VDD"], values["SIGNOFF_VDIG"], CODE)

        # block runs on the transistors
        session.load(folder / TRANSISTOR_DECK,
                     transistor_deck(f"IKAL model bench, transistors, {where}", header, netlist, fixture,
                                     CODE, injection_nets(), SOURCE_OHM, LOAD_OHM))
        set_point(session, *corner_point)
        current = supply_current_ma(session, args.icc_min_ma, args.icc_max_ma, "block runs")
        operating, parameters, s21, s11 = transistor_runs(session, elements, ladder, cross,
                                                          coil_names, folder)
        if 20 * math.log10(abs(s21)) < MIN_GAIN_DB:
            raise ModelError(f"transistor S21 is {20 * math.log10(abs(s21)):.2f} dB at 6.5 GHz, "
                             f"below {MIN_GAIN_DB:g} dB: the core is not biased")
        excite(session, "drive")
        frequency, gain_transistors, nf_transistors = band(session, "vs")

        session.load(folder / DC_DECK,
                     dc_deck(f"IKAL model bench, transfer curves, {where}", header, netlist, fixture,
                             CODE, STAGES, {stage.number: operating[stage.base] for stage in STAGES},
                             SOURCE_OHM, LOAD_OHM, frozen=[(node, operating[node]) for node in FROZEN_NODES]))
        set_point(session, *corner_point)
        fits = transfer_curves(session, operating, folder)
        for stage in STAGES:
            parameters[stage.number]["a3"] = fits[stage.number].a3 * parameters[stage.number]["base_ratio"] ** 2


        # the same ladder, pad and load around the model stages
        session.command(f"osdi {osdi}")
        model_cross = [(net, CROSS_NODES[other], farads) for net, other, farads in cross]
        deck = model_deck(f"IKAL model bench, model stages, {where}", header, includes, ladder,
                          model_cross, coils, fixture_lines, STAGES, parameters, TONES,
                          SOURCE_OHM, LOAD_OHM)
        session.load(folder / MODEL_DECK, deck)
        session.set_temperature(values["SIGNOFF_TEMP"])
        session.reset()
        s21_model, s11_model = model_point(session)
        _, gain_model, nf_model = band(session, "vtone1", reset=False)
        intercept = two_tone(session, folder)
    finally:
        session.write_log(folder / LOG)

    # records for the comparison run
    (folder / PARAMETERS).write_text("\n".join(
        model_card(stage, parameters[stage.number]) for stage in STAGES) + "\n")
    rows = ["frequency_ghz,s21_transistors_db,s21_model_db,nf_transistors_db,nf_model_db"]
    rows += [f"{f / 1e9:.4f},{a:.4f},{b:.4f},{c:.4f},{d:.4f}"
             for f, a, b, c, d in zip(frequency, gain_transistors, gain_model, nf_transistors, nf_model)]
    (folder / CURVES).write_text("\n".join(rows) + "\n")

    gain_db = 20 * math.log10(abs(s21))
    gain_model_db = 20 * math.log10(abs(s21_model))
    lines = [
        figure("icc_ma", current, 3),
        figure("s21_db", gain_db),
        figure("s21_model_db", gain_model_db),
        figure("s11_db", 20 * math.log10(abs(s11))),
        figure("s11_model_db", 20 * math.log10(abs(s11_model))),
        figure("nf_db", rf.value_at(frequency, nf_transistors, FREQUENCY)),
        figure("nf_model_db", rf.value_at(frequency, nf_model, FREQUENCY)),
        *[figure(f"stage{stage.number}_gain_db", parameters[stage.number]["gain_db"]) for stage in STAGES],
        *[figure(f"stage{stage.number}_a3", parameters[stage.number]["a3"], 2) for stage in STAGES],
        figure("im3_slope", intercept["im3_slope"], 3),
        figure("gain_err_db", abs(gain_model_db - gain_db)),
        figure("iip3_dbm", intercept["iip3_dbm"], 3),
    ]
    print("\n".join(lines), flush=True)


def main(argv=None):
    parser = cli.Parser("ikal.model",
                        description="Stage model from block runs at the corner, then model against transistors.")
    parser.add_argument("--fixture", required=True, help="AC fixture around ikal_lna")
    parser.add_argument("--lna", required=True, help="ikal_lna netlist, for its coils")
    parser.add_argument("--osdi", required=True, help="compiled stage model")
    parser.add_argument("--source", required=True, help="Verilog-A source of the stage model")
    parser.add_argument("--icc-min-ma", type=float, required=True, help="least supply current, mA")
    parser.add_argument("--icc-max-ma", type=float, required=True, help="greatest supply current, mA")
    args = parser.parse_args(argv)
    return parser.run(bench, args, RUN_ERRORS, one_line=True)


if __name__ == "__main__":
    sys.exit(main())
