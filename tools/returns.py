#!/usr/bin/env python3
# ==============================================================================
#  returns.py  --  drawn supply and ground return inductance of ikal_core
# ==============================================================================

import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as pya

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("devices", ROOT / "layout" / "ikal_core" / "devices.py")
devices = importlib.util.module_from_spec(spec)
spec.loader.exec_module(devices)

GDS       = Path("build/layout/ikal_core.gds")
CELLS     = Path("build/layout/devices")
NETLIST   = Path("build/xschem/ikal_core.spice")
VARIANT   = Path("build/returns/ikal_core.spice")
CONFIG    = Path("tools/returns.toml")
LIMITS    = Path("signoff/ikal.limits.toml")
ITF       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
SUPPLIES  = ("gnd", "vcc")

# Magic's metal name, GDS layer, label layer and the kit's conductor name
METALS = {
    "m1": ((8, 0),   (8, 25),   "Metal1"),
    "m2": ((10, 0),  (10, 25),  "Metal2"),
    "m3": ((30, 0),  (30, 25),  "Metal3"),
    "m4": ((50, 0),  (50, 25),  "Metal4"),
    "m5": ((67, 0),  (67, 25),  "Metal5"),
    "m6": ((126, 0), (126, 25), "TopMetal1"),
}
VIA2 = (29, 0)
VIA3 = (49, 0)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CODES   = (0, 15)
MARGIN_DB = 3.0

# figure of the run, its bench and its heading
FIGURES = (
    ("s21_6g5_db", "sp",    "Gain 6.5 GHz (dB)"),
    ("s11_max_db", "sp",    "S11 max (dB)"),
    ("nf_max_db",  "noise", "NF max (dB)"),
    ("k_min",      "sp",    "K min"),
    ("b1_min",     "sp",    "B1 min"),
)

FORMULA = "L = 2e-7 * l * [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l]  (H, lengths in m)"


class ReturnsError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Strip inductance and the kit's metals
# ------------------------------------------------------------------------------

def strip_inductance(length, width, thickness):
    """Flat-strip self inductance in H, all lengths in m."""
    # Below the 1 nm grid a run is a joint, and the formula's last term would
    # still give it about 0.2 pH.
    if length < 1e-9:
        return 0.0
    spread = width + thickness
    return 2e-7 * length * (math.log(2 * length / spread) + 0.5 + 0.2235 * spread / length)


def thicknesses(itf=ITF):
    """Conductor thickness in um by Magic's metal name, from the kit's ITF stack."""
    found = {}
    for line in Path(itf).read_text().splitlines():
        match = re.match(r"\s*CONDUCTOR\s+(\w+)\s*\{[^}]*THICKNESS\s*=\s*([\d.]+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [kit for _, _, kit in METALS.values() if kit not in found]
    if missing:
        raise ReturnsError(f"{itf}: no thickness for {', '.join(missing)}")
    return {metal: found[kit] for metal, (_, _, kit) in METALS.items()}


# ------------------------------------------------------------------------------
#  Drawn geometry
# ------------------------------------------------------------------------------

def microns(box):
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def dbu_region(box):
    return pya.Region(pya.Box(*(round(value * 1000) for value in box)))


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def has_via(vias, a, b):
    """Whether a via of the given list lies where boxes a and b overlap."""
    x1, y1, x2, y2 = max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3])
    return any(via[0] >= x1 - 1e-3 and via[2] <= x2 + 1e-3 and via[1] >= y1 - 1e-3 and via[3] <= y2 + 1e-3
               for via in vias)


class Layout:
    """Top-level routing, labels and device terminals of the drawn core."""

    def __init__(self, gds, netlist, cells):
        self.layout = pya.Layout()
        self.layout.read(str(gds))
        top = self.layout.top_cell()

        def region(layer, merged=True):
            index = self.layout.find_layer(*layer)
            found = pya.Region() if index is None else pya.Region(top.shapes(index))
            return found.merged() if merged else found

        # Routing pieces are boxes in um, and stubs stay regions: Magic's stubs
        # merge with their via stacks into shapes that are not rectangles.
        self.region = {name: region(gds_layer) for name, (gds_layer, _, _) in METALS.items()}
        self.metal = {name: [microns(polygon.bbox()) for polygon in self.region[name].each() if polygon.is_box()]
                      for name in ("m2", "m3", "m4")}
        self.vias = {number: [microns(polygon.bbox()) for polygon in region(layer, merged=False).each()]
                     for number, layer in ((2, VIA2), (3, VIA3))}
        self.labels = {}
        for name, (_, text_layer, _) in METALS.items():
            index = self.layout.find_layer(*text_layer)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    point = shape.dtext.position()
                    self.labels.setdefault(shape.text_string, []).append((name, point.x, point.y))

        nets = {path: (nodes, model) for path, nodes, model, _ in devices.flatten(devices.read_netlist(netlist),
                                                                                 "ikal_core")}
        self.terminals = []
        for instance in top.each_inst():
            name = instance.property(61)
            transform = instance.dcplx_trans
            if transform.angle != 0 or transform.is_mirror() or transform.mag != 1:
                raise ReturnsError(f"{gds}: {name} is rotated or mirrored")
            cell = instance.cell.name
            if cell.startswith("ptap1"):
                nodes, model = ["gnd"], "ptap1"
            elif name in nets:
                nodes, model = nets[name]
            else:
                raise ReturnsError(f"{gds}: instance {name} of {cell} is not in {netlist}")
            _, found = devices.terminals(str(Path(cells) / f"{cell}.gds"), model, nodes)
            dx, dy = transform.disp.x, transform.disp.y
            for index, (net, layer, box) in enumerate(found):
                if net in SUPPLIES:
                    self.terminals.append({"device": name, "index": index, "net": net, "layer": layer,
                                           "box": (box.left + dx, box.bottom + dy, box.right + dx, box.top + dy),
                                           "tap": model == "ptap1"})

    def pin(self, net):
        """The port label of net and the Metal4 edge vertical that holds it."""
        labels = [label for label in self.labels.get(net, []) if label[0] == "m4"]
        if len(labels) != 1:
            raise ReturnsError(f"{GDS}: {len(labels)} Metal4 labels {net}, expected one on its edge vertical")
        _, x, y = labels[0]
        verticals = [box for box in self.metal["m4"] if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        if len(verticals) != 1:
            raise ReturnsError(f"{GDS}: label {net} at ({x}, {y}) is not on one Metal4 shape")
        return (x, y), verticals[0]

    def route(self, net):
        """Pin, vertical, tracks and drops of a supply net, each drop with its terminal."""
        point, vertical = self.pin(net)
        tracks = [box for box in self.metal["m3"] if overlaps(box, vertical) and has_via(self.vias[3], box, vertical)]
        if not tracks:
            raise ReturnsError(f"{GDS}: no Metal3 track joins the {net} vertical")
        drops = []
        for track in tracks:
            for layer, via in (("m4", 3), ("m2", 2)):
                for box in self.metal[layer]:
                    if box == vertical or not overlaps(box, track) or not has_via(self.vias[via], box, track):
                        continue
                    drops.append({"layer": layer, "box": box, "track": track,
                                  "terminal": self.terminal_of(net, layer, box, track)})
        unreached = [f"{t['device']}" for t in self.terminals if t["net"] == net and
                     not any(drop["terminal"] is t for drop in drops)]
        if unreached:
            raise ReturnsError(f"{GDS}: no drop to the {net} track from {', '.join(unreached)}")
        return point, vertical, tracks, drops

    def terminal_of(self, net, layer, drop, track):
        """The one supply terminal whose stub reaches the far end of a drop."""
        width = drop[2] - drop[0]
        below = drop[1] < track[1] - 1e-3
        far = (drop[0], drop[1], drop[2], drop[1] + width) if below else (drop[0], drop[3] - width, drop[2], drop[3])
        found = []
        for terminal in self.terminals:
            if terminal["net"] != net:
                continue
            stubs = self.region[terminal["layer"]].overlapping(dbu_region(terminal["box"]))
            if not stubs.overlapping(dbu_region(far)).is_empty():
                found.append(terminal)
        if len(found) != 1:
            names = ", ".join(terminal["device"] for terminal in found) or "no terminal"
            raise ReturnsError(f"{GDS}: the {layer} drop at {drop} reaches {names}")
        return found[0]


# ------------------------------------------------------------------------------
#  Return network
# ------------------------------------------------------------------------------
# Each straight strip (edge vertical, channel track) is cut where drops and
# tracks join it, and the pieces are chained outward from its root (the pin
# on the vertical, the vertical on a track). A piece takes the rise of L over
# the run from the root, so every path from a device to the pin sees the self
# inductance of its whole runs, and a run that paths share stays one inductor.

class Network:
    def __init__(self, thickness):
        self.thickness = thickness
        self.pieces = []
        self.parent = {}
        self.paths = {}

    def add(self, a, b, axis, root, start, end, width, layer, about):
        """Piece from node a (at start) to node b (at end) along axis x or y, on a strip rooted at root."""
        run = [strip_inductance(abs(position - root) * 1e-6, width * 1e-6, self.thickness[layer] * 1e-6)
               for position in (start, end)]
        self.pieces.append({"a": a, "b": b, "axis": axis, "length": abs(end - start), "width": width,
                            "layer": layer, "inductance": run[1] - run[0], "about": about})
        self.parent[b] = (len(self.pieces) - 1, a)

    def strip(self, name, layer, axis, width, root_node, root, points):
        """Chain pieces from the root outward to the points, (position, node) each."""
        for side in (-1, 1):
            previous_node, previous = root_node, root
            for position, node in sorted((point for point in points if (point[0] - root) * side > 1e-3),
                                         key=lambda point: abs(point[0] - root)):
                self.add(previous_node, node, axis, root, previous, position, width, layer,
                         f"{name}, {METALS[layer][2]} {abs(previous - root):.2f} to {abs(position - root):.2f} um "
                         f"from its root, {width:.2f} um wide")
                previous_node, previous = node, position

    def path(self, node, root):
        """Indices of the pieces from node to root."""
        walk = []
        while node != root:
            if node not in self.parent:
                raise ReturnsError(f"node {node} has no path to {root}")
            index, node = self.parent[node]
            walk.append(index)
        return walk


def build(layout, thickness):
    network = Network(thickness)
    for net in SUPPLIES:
        (_, pin_y), vertical, tracks, drops = layout.route(net)
        vertical_x = (vertical[0] + vertical[2]) / 2
        vertical_width = vertical[2] - vertical[0]
        tracks = sorted(tracks, key=lambda box: -box[3])
        track_nodes = {}
        for k, track in enumerate(tracks):
            y = (track[1] + track[3]) / 2
            track_nodes[track] = net if abs(y - pin_y) < 1e-3 else f"{net}_v{k}"
        network.strip(f"{net} vertical", "m4", "y", vertical_width, net, pin_y,
                      [((track[1] + track[3]) / 2, track_nodes[track]) for track in tracks])

        for k, track in enumerate(tracks):
            y = (track[1] + track[3]) / 2
            reached = sorted((drop for drop in drops if drop["track"] == track and not drop["terminal"]["tap"]),
                             key=lambda drop: drop["box"][0])
            points = []
            for drop in reached:
                x = (drop["box"][0] + drop["box"][2]) / 2
                junction = f"{net}_t{k}_{len(points)}"
                points.append((x, junction))
            network.strip(f"{net} track {k}", "m3", "x", track[3] - track[1], track_nodes[track], vertical_x,
                          points)
            for drop, (x, junction) in zip(reached, points):
                terminal = drop["terminal"]
                device_node = f"{net}_{terminal['device']}_{terminal['index']}"
                width = drop["box"][2] - drop["box"][0]
                far = drop["box"][1] + width / 2 if drop["box"][1] < track[1] - 1e-3 else drop["box"][3] - width / 2
                network.add(junction, device_node, "y", y, y, far, width, drop["layer"],
                            f"{terminal['device']} drop {METALS[drop['layer']][2]} {abs(far - y):.2f} um, "
                            f"{width:.2f} um wide")
                network.paths[(terminal["device"], terminal["index"], net)] = device_node
    return network


# ------------------------------------------------------------------------------
#  Variant netlist
# ------------------------------------------------------------------------------

def write_variant(network, netlist, out):
    subckts = devices.read_netlist(netlist)
    ports = subckts["ikal_core"][0]
    lines = ["* " + "=" * 78,
             "*  ikal_core.spice  --  ikal_core schematic with drawn return inductances",
             "* " + "=" * 78,
             f"* Generated by tools/returns.py from {netlist} and {GDS}; analysis only.",
             f".subckt ikal_core {' '.join(ports)}", "", "* devices"]
    nodes = network.paths
    for name, mapped, model, params in devices.flatten(subckts, "ikal_core"):
        metal_terminals = {"npn13G2": 3, "rppd": 2, "cap_cmim": 2, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4}[model]
        terminals = []
        for index, node in enumerate(mapped):
            if node in SUPPLIES and index < metal_terminals:
                if (name, index, node) not in nodes:
                    raise ReturnsError(f"{name} terminal {index + 1} on {node} has no drawn return")
                node = nodes[(name, index, node)]
            terminals.append(node)
        values = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"{name} {' '.join(terminals)} {model} {values}")
    lines += ["", "* returns"]
    for i, piece in enumerate(network.pieces, 1):
        lines.append(f"lret{i} {piece['a']} {piece['b']} {piece['inductance'] * 1e12:.4f}p ; {piece['about']}")
    lines += [".ends ikal_core", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))


def path_table(network, thickness, models):
    lines = [f"Strip formula: {FORMULA}",
             "Metal thickness t from the kit's sg13g2_typ.itf: " +
             ", ".join(f"{METALS[metal][2]} {thickness[metal]:.3g} um" for metal in ("m2", "m3", "m4")) + ".",
             "",
             "| Stage | Terminal | Net | Drop layer | Drop l x w (um) | Drop L (pH) | Track l x w (um) | Track L (pH) "
             "| Vertical l x w (um) | Vertical L (pH) | Path L (pH) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    stage_names = {"x1": "1", "x2": "2", "x3": "3"}
    mos = ("drain", "gate", "source", "body tap")
    terminal_names = {"npn13G2": ("collector", "base", "emitter"), "rppd": ("end 1", "end 2"),
                      "cap_cmim": ("top plate", "bottom plate"), "sg13_hv_nmos": mos, "sg13_hv_pmos": mos}
    order = sorted(network.paths, key=lambda key: (key[0].split("_")[0] not in stage_names, key[0], key[2]))
    for device, index, net in order:
        walk = [network.pieces[k] for k in network.path(network.paths[(device, index, net)], net)]
        groups = [walk[:1], [piece for piece in walk[1:] if piece["axis"] == "x"],
                  [piece for piece in walk[1:] if piece["axis"] == "y"]]
        cells = []
        for group in groups:
            size = f"{sum(piece['length'] for piece in group):.1f} x {group[0]['width']:.2f}" if group else "none"
            cells += [size, f"{sum(piece['inductance'] for piece in group) * 1e12:.1f}"]
        stage = stage_names.get(device.split("_")[0], "core")
        lines.append(f"| {stage} | {device} {terminal_names[models[device]][index]} | {net} | "
                     f"{METALS[walk[0]['layer']][2]} | {' | '.join(cells)} | "
                     f"{sum(piece['inductance'] for piece in walk) * 1e12:.1f} |")
    return lines


# ------------------------------------------------------------------------------
#  Runs with and without the returns
# ------------------------------------------------------------------------------

def simulate(view, core, lines):
    """One signoff sim call, recorded in lines; its figures."""
    command = ["signoff", "sim", str(CONFIG), "sp", "noise", "--corner", ",".join(CORNERS),
               "--at", "code=" + ",".join(str(code) for code in CODES), "-j", "2",
               "--out", f"build/returns/{view}", "-D", f"core={core}"]
    result = subprocess.run(command, capture_output=True, text=True)
    lines += ["$ " + " ".join(command), *result.stdout.rstrip().splitlines()]
    if result.returncode:
        lines.append(f"(exit {result.returncode})")
    lines.append("")
    return read_figures(result.stdout)


def read_figures(text):
    """{(bench, corner, code, name): value} from the lines signoff sim prints for each run."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"(sp|noise) (\S+) code=(\d+)(?:\.0)?: (.*)$", line)
        if not match:
            continue
        bench, corner, code, rest = match.groups()
        for pair in rest.split(", "):
            name, equals, value = pair.partition("=")
            if not equals:
                continue
            try:
                figures[(bench, corner, int(code), name)] = float(value)
            except ValueError:
                raise ReturnsError(f"cannot read {pair!r} in {line!r}")
    return figures


def missing_figures(figures):
    return [f"{bench}.{name} at {corner} code {code}" for corner in CORNERS for code in CODES
            for name, bench, _ in FIGURES if not math.isfinite(figures.get((bench, corner, code, name), math.nan))]


def s11_limit():
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    limits = [row["max"] for row in rows if row.get("name") == "s11_band"]
    if len(limits) != 1:
        raise ReturnsError(f"{LIMITS}: no single s11_band row")
    return limits[0]


def comparison(without, present, lines):
    limit = s11_limit()
    heading = " | ".join(f"{title} without | with" for _, _, title in FIGURES)
    lines += [f"| Corner | Code | {heading} |", "|---|---|" + "---|---|" * len(FIGURES)]
    worst = None
    for corner in CORNERS:
        for code in CODES:
            cells = []
            for name, bench, _ in FIGURES:
                for figures in (without, present):
                    cells.append(f"{figures[(bench, corner, code, name)]:.4g}")
            lines.append(f"| {corner} | {code} | {' | '.join(cells)} |")
            s11 = present[("sp", corner, code, "s11_max_db")]
            if worst is None or s11 > worst[0]:
                worst = (s11, corner, code)
    s11, corner, code = worst
    met = s11 <= limit - MARGIN_DB
    side = "inside" if s11 <= limit else "above"
    lines += ["", f"Greatest S11 with the returns: {s11:.2f} dB at {corner}, code {code}, "
                  f"{abs(limit - s11):.2f} dB {side} the {limit:g} dB limit of s11_band. "
                  f"A margin of at least {MARGIN_DB:g} dB is {'met' if met else 'missed'}.", ""]
    return met


def prepare():
    """Thickness, return network and device models; writes the variant netlist."""
    thickness = thicknesses()
    network = build(Layout(GDS, NETLIST, CELLS), thickness)
    models = {name: model for name, _, model, _ in devices.flatten(devices.read_netlist(NETLIST), "ikal_core")}
    write_variant(network, NETLIST, VARIANT)
    return thickness, network, models


def run(out):
    thickness, network, models = prepare()

    lines = ["Generated by make returns, which runs python3 tools/returns.py --out",
             "doc/runs/returns.txt. It reads the gnd and vcc returns of the drawn core from",
             f"{GDS} and writes {VARIANT},",
             "the schematic ikal_core with an inductor for each piece of those returns. The",
             "two signoff sim calls below run the sp and noise benches on the schematic core",
             "without and with the inductors.",
             "",
             "Each supply terminal of a device reaches a track of its stage through a drop",
             "from the via stack beside the device. The track runs to the edge vertical,",
             "and the vertical to the port label. The benches tie the source, the pad, the",
             "load and the bias blocks to the core's gnd port, so that port is the input's",
             "ground reference. A path's L is the sum of the self inductances of its drop",
             "and of the track and vertical runs it takes, each run as one strip. A run",
             "that two paths share is shared in the variant too. Mutual inductance between",
             "runs, series resistance, the stubs inside the device outlines and the",
             "substrate are left out, so the variant's bias equals the schematic's, and",
             "the substrate and body terminals stay on the gnd port.",
             "",
             "signoff sim also judges the rows of signoff/ikal.limits.toml that the two",
             "benches carry, at codes 0 and 15 and at every corner of the run, and exits 1",
             "when one of them misses there. Those row lines gate nothing here. The",
             f"requirement checked here is S11 at least {MARGIN_DB:g} dB inside the s11_band limit with",
             "the returns, at every corner and code of the run.",
             ""]
    lines += path_table(network, thickness, models)
    lines.append("")
    views = {"without": simulate("without", NETLIST, lines), "with": simulate("with", VARIANT, lines)}
    missing = {view: missing_figures(figures) for view, figures in views.items()}
    if any(missing.values()):
        lines += [f"No figure {view}: {', '.join(names)}" for view, names in missing.items() if names]
        met = False
    else:
        met = comparison(views["without"], views["with"], lines)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    if any(missing.values()):
        raise ReturnsError(f"figures missing; see {out}")
    return met


def main():
    parser = argparse.ArgumentParser(description="Return inductance of the drawn ikal_core and its run.")
    parser.add_argument("--out", type=Path, default=Path("doc/runs/returns.txt"))
    parser.add_argument("--netlist-only", action="store_true", help="write the variant netlist and print the paths")
    arguments = parser.parse_args()
    try:
        if arguments.netlist_only:
            thickness, network, models = prepare()
            print("\n".join(path_table(network, thickness, models)))
            return 0
        met = run(arguments.out)
    except (ReturnsError, OSError) as error:
        print(f"returns.py: {error}", file=sys.stderr)
        return 1
    if not met:
        print(f"returns.py: S11 with the returns lies within {MARGIN_DB:g} dB of its limit; see {arguments.out}",
              file=sys.stderr)
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
