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
import numpy as np

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("devices", ROOT / "layout" / "ikal_core" / "devices.py")
devices = importlib.util.module_from_spec(spec)
spec.loader.exec_module(devices)

GDS       = Path("build/layout/ikal_core.gds")
CELLS     = Path("build/layout/devices")
SCHEMATIC = Path("build/xschem/ikal_core.spice")
EXTRACTED = Path("build/extracted/ikal_core.spice")
VARIANT   = Path("build/returns/ikal_core.spice")
CONFIG    = Path("tools/returns.toml")
LIMITS    = Path("signoff/ikal.limits.toml")
ITF       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
SUPPLIES  = ("gnd", "vcc")
TOP       = "ikal_core"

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

# Terminals by model, in the schematic's order. Only the metal ones are moved
# behind their returns; an rppd body, a MOS body and an HBT substrate stay on
# the port. Terminals in one group may be exchanged by the extraction.
MOS_TERMINALS = ("drain", "gate", "source", "body tap")
MODELS = {
    "npn13g2":      {"names": ("collector", "base", "emitter", "substrate"), "metal": 3, "swap": (),
                     "sizes": ("nx",)},
    "rppd":         {"names": ("end 1", "end 2", "body"), "metal": 2, "swap": (0, 1), "sizes": ("w", "l")},
    "cap_cmim":     {"names": ("top plate", "bottom plate"), "metal": 2, "swap": (), "sizes": ("w", "l")},
    "sg13_hv_nmos": {"names": MOS_TERMINALS, "metal": 3, "swap": (0, 2), "sizes": ("w", "l")},
    "sg13_hv_pmos": {"names": MOS_TERMINALS, "metal": 3, "swap": (0, 2), "sizes": ("w", "l")},
}
# sizes agree within the 1 % that LVS allows
SIZE_TOLERANCE = 0.01

# A loop of inductors is singular at ngspice's operating point, so each piece
# that closes a loop gets this resistance in series.
LOOP_OHM = 1e-3

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CODES   = (0, 15)
MARGIN_DB    = 3.0
GAIN_STEP_DB = 0.5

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


def inside(point, box):
    return box[0] - 1e-3 <= point[0] <= box[2] + 1e-3 and box[1] - 1e-3 <= point[1] <= box[3] + 1e-3


def has_via(vias, a, b):
    """Whether a via of the given list lies where boxes a and b overlap."""
    x1, y1, x2, y2 = max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3])
    return any(via[0] >= x1 - 1e-3 and via[2] <= x2 + 1e-3 and via[1] >= y1 - 1e-3 and via[3] <= y2 + 1e-3
               for via in vias)


class Layout:
    """Top-level routing, labels and device terminals of the drawn core."""

    def __init__(self, gds, netlist, cells):
        self.gds = gds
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

        nets = {path: (nodes, model) for path, nodes, model, _ in devices.flatten(devices.read_netlist(netlist), TOP)}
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
            rules = MODELS.get(model.lower())
            for index, (net, layer, box) in enumerate(found):
                if net in SUPPLIES:
                    self.terminals.append({"device": name, "index": index, "net": net, "layer": layer,
                                           "box": (box.left + dx, box.bottom + dy, box.right + dx, box.top + dy),
                                           "returned": rules is not None and index < rules["metal"]})

    def joined(self, box, layer, via):
        """Boxes of a layer that meet box through a via of the given number."""
        return [other for other in self.metal[layer]
                if other != box and overlaps(other, box) and has_via(self.vias[via], other, box)]

    def route(self, net):
        """Verticals, tracks, drops and pin points of a supply net.

        Starting from the Metal4 shapes under the net's labels, every Metal3
        track joined to them is followed, and every Metal4 or Metal2 shape joined
        to a track is a drop when it reaches a terminal, a pad when it lies on
        the track, and otherwise a vertical that is followed in turn."""
        labels = [(x, y) for layer, x, y in self.labels.get(net, []) if layer == "m4"]
        if not labels:
            raise ReturnsError(f"{self.gds}: no Metal4 label {net}")
        holders = []
        for point in labels:
            found = [box for box in self.metal["m4"] if inside(point, box)]
            if len(found) != 1:
                raise ReturnsError(f"{self.gds}: label {net} at {point} is not on one Metal4 shape")
            holders.append(found[0])

        tracks, kinds, drops = [], {}, []
        frontier = list(dict.fromkeys(holders))
        while frontier:
            box = frontier.pop()
            if box in kinds:
                continue
            kind, joined, terminal = self.classify(net, box)
            kinds[box] = kind
            if kind == "drop":
                drops.append({"layer": "m4", "box": box, "track": joined[0], "terminal": terminal})
            for track in joined:
                if track in tracks:
                    continue
                tracks.append(track)
                frontier += self.joined(track, "m4", 3)
                for box2 in self.joined(track, "m2", 2):
                    terminal = self.terminal_of(net, "m2", box2, track)
                    if terminal is None:
                        raise ReturnsError(f"{self.gds}: the Metal2 drop at {box2} on the {net} track reaches "
                                           f"no terminal")
                    drops.append({"layer": "m2", "box": box2, "track": track, "terminal": terminal})

        pins = []
        for point, holder in zip(labels, holders):
            if kinds[holder] == "vertical":
                pins.append({"strip": holder, "position": point[1], "point": point})
                continue
            under = [track for track in tracks if inside(point, track) and overlaps(track, holder)]
            if len(under) != 1:
                raise ReturnsError(f"{self.gds}: the {net} pin at {point} does not lie over its track")
            pins.append({"strip": under[0], "position": point[0], "point": point})

        verticals = [box for box, kind in kinds.items() if kind == "vertical"]
        unreached = [t["device"] for t in self.terminals if t["net"] == net and
                     not any(drop["terminal"] is t for drop in drops)]
        if unreached:
            raise ReturnsError(f"{self.gds}: no drop to a {net} track from {', '.join(unreached)}")
        return verticals, tracks, drops, pins

    def classify(self, net, box):
        """Kind of a Metal4 shape of a supply net, the tracks it joins and the terminal it reaches.

        A drop also meets the Metal3 of its via stack at the device, so of the
        Metal3 shapes it meets, its track is the one whose far side reaches a
        terminal."""
        joined = self.joined(box, "m3", 3)
        if not joined:
            raise ReturnsError(f"{self.gds}: the {net} Metal4 shape {box} meets no Metal3 track")
        if len(joined) == 1 and joined[0][1] - 1e-3 <= box[1] and box[3] <= joined[0][3] + 1e-3:
            return "pad", joined, None
        reaching = [(track, terminal) for track in joined
                    for terminal in [self.terminal_of(net, "m4", box, track)] if terminal is not None]
        if len(reaching) > 1:
            raise ReturnsError(f"{self.gds}: the {net} Metal4 shape {box} reaches several terminals")
        if reaching:
            return "drop", [reaching[0][0]], reaching[0][1]
        return "vertical", joined, None

    def terminal_of(self, net, layer, drop, track):
        """The one supply terminal whose stub reaches the far end of a drop, or None."""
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
        if len(found) > 1:
            names = ", ".join(terminal["device"] for terminal in found)
            raise ReturnsError(f"{self.gds}: the {layer} drop at {drop} reaches {names}")
        return found[0] if found else None


# ------------------------------------------------------------------------------
#  Return network
# ------------------------------------------------------------------------------
# Each straight strip (edge vertical, channel track) is cut where drops, pins
# and other strips join it. A piece takes the rise of the strip's L over the
# run from the strip's nearest reference (a pin on it, or for a track the
# vertical), so a path from a reference outward sees the self inductance of
# its whole run. Between two references the strip is cut at their midpoint.
# Every pin is the port node itself, so the pieces form a graph whose loops
# pass through the port; a terminal's path L is its driving-point inductance
# to the port, solved as a resistive network.

class Network:
    def __init__(self, thickness):
        self.thickness = thickness
        self.pieces = []
        self.parent = {}
        self.terminals = {}
        self.midpoints = 0

    def node(self, name):
        while name in self.parent:
            name = self.parent[name]
        return name

    def merge(self, a, b):
        """Join two nodes; a supply net's port name wins."""
        a, b = self.node(a), self.node(b)
        if a == b:
            return
        if b in SUPPLIES:
            a, b = b, a
        if b in SUPPLIES:
            raise ReturnsError(f"the ports {a} and {b} meet")
        self.parent[b] = a

    def add(self, a, b, inductance, about, layer="m3", length=0.0, width=0.0, kind="strip"):
        self.pieces.append({"a": a, "b": b, "inductance": inductance, "about": about, "layer": layer,
                            "length": length, "width": width, "kind": kind})

    def rise(self, layer, width, start, end):
        """Rise of a strip's self inductance from a run of start um to one of end um."""
        def whole(run):
            return strip_inductance(run * 1e-6, width * 1e-6, self.thickness[layer] * 1e-6)
        return abs(whole(end) - whole(start))

    def strip(self, name, layer, width, points, references):
        """Pieces along one strip between points (position, node), measured from the references (positions)."""
        if not references:
            raise ReturnsError(f"{name} has no reference")
        ordered = []
        for position, node in sorted(points):
            if ordered and position - ordered[-1][0] < 1e-3:
                self.merge(ordered[-1][1], node)
            else:
                ordered.append((position, node))

        def nearest(position):
            return min(references, key=lambda reference: (abs(position - reference), reference))

        for (p, node_p), (q, node_q) in zip(ordered, ordered[1:]):
            near_p, near_q = nearest(p), nearest(q)
            about = f"{name}, {METALS[layer][2]} {width:.2f} um wide"
            if near_p == near_q:
                self.add(node_p, node_q, self.rise(layer, width, abs(p - near_p), abs(q - near_p)),
                         f"{about}, {p:.2f} to {q:.2f} um", layer, q - p, width)
                continue
            middle = (near_p + near_q) / 2
            self.midpoints += 1
            node_m = f"{name.split()[0]}_mid{self.midpoints}"
            for (start, node_start, near), (end, node_end, _) in (((p, node_p, near_p), (middle, node_m, near_p)),
                                                                  ((middle, node_m, near_q), (q, node_q, near_q))):
                if end - start < 1e-3:
                    self.merge(node_start, node_end)
                    continue
                self.add(node_start, node_end, self.rise(layer, width, abs(start - near), abs(end - near)),
                         f"{about}, {start:.2f} to {end:.2f} um", layer, end - start, width)

    def resolved(self):
        """Pieces with their nodes joined, leaving out those from a port to itself."""
        found = []
        for piece in self.pieces:
            a, b = self.node(piece["a"]), self.node(piece["b"])
            if a != b:
                found.append({**piece, "a": a, "b": b})
        return found

    def driving_point(self, nodes, port):
        """Driving-point inductance in H from each node to port, with every piece as a resistance."""
        pieces = self.resolved()
        reached, frontier = {port}, [port]
        while frontier:
            current = frontier.pop()
            for piece in pieces:
                for here, there in ((piece["a"], piece["b"]), (piece["b"], piece["a"])):
                    if here == current and there not in reached:
                        reached.add(there)
                        frontier.append(there)
        wanted = [self.node(node) for node in nodes]
        missing = [node for node, resolved in zip(nodes, wanted) if resolved not in reached]
        if missing:
            raise ReturnsError(f"no path from {', '.join(missing)} to {port}")
        inner = sorted(reached - {port})
        index = {node: k for k, node in enumerate(inner)}
        laplacian = np.zeros((len(inner), len(inner)))
        for piece in pieces:
            if piece["a"] not in reached:
                continue
            if piece["inductance"] <= 0:
                raise ReturnsError(f"piece {piece['about']} has no inductance")
            conductance = 1 / piece["inductance"]
            ends = [index.get(piece["a"]), index.get(piece["b"])]
            for k in ends:
                if k is not None:
                    laplacian[k, k] += conductance
            if None not in ends:
                laplacian[ends[0], ends[1]] -= conductance
                laplacian[ends[1], ends[0]] -= conductance
        found = {}
        for node, resolved in zip(nodes, wanted):
            if resolved == port:
                found[node] = 0.0
                continue
            drive = np.zeros(len(inner))
            drive[index[resolved]] = 1.0
            found[node] = float(np.linalg.solve(laplacian, drive)[index[resolved]])
        return found

    def loop_closers(self):
        """Resolved pieces, and the indices of those that close a loop; the rest form a tree."""
        pieces = self.resolved()
        tree = {}
        closers = []
        for k, piece in enumerate(pieces):
            a, b = piece["a"], piece["b"]
            root_a, root_b = self._root(tree, a), self._root(tree, b)
            if root_a == root_b:
                closers.append(k)
            else:
                tree[root_b] = root_a
        return pieces, closers

    @staticmethod
    def _root(tree, node):
        while node in tree:
            node = tree[node]
        return node


def build(layout, thickness):
    network = Network(thickness)
    for net in SUPPLIES:
        verticals, tracks, drops, pins = layout.route(net)
        vertical_points = {vertical: [] for vertical in verticals}
        track_points = {track: [] for track in tracks}
        track_references = {track: [] for track in tracks}
        for k, vertical in enumerate(verticals):
            x = (vertical[0] + vertical[2]) / 2
            for j, track in enumerate(tracks):
                if overlaps(vertical, track) and has_via(layout.vias[3], vertical, track):
                    joint = f"{net}_v{k}t{j}"
                    vertical_points[vertical].append(((track[1] + track[3]) / 2, joint))
                    track_points[track].append((x, joint))
                    track_references[track].append(x)
        vertical_references = {vertical: [] for vertical in verticals}
        for pin in pins:
            if pin["strip"] in vertical_points:
                vertical_points[pin["strip"]].append((pin["position"], net))
                vertical_references[pin["strip"]].append(pin["position"])
            else:
                track_points[pin["strip"]].append((pin["position"], net))
                track_references[pin["strip"]].append(pin["position"])

        for j, track in enumerate(tracks):
            y = (track[1] + track[3]) / 2
            for i, drop in enumerate(drop for drop in drops if drop["track"] == track):
                terminal = drop["terminal"]
                if not terminal["returned"]:
                    continue
                junction = f"{net}_t{j}_{i}"
                track_points[track].append(((drop["box"][0] + drop["box"][2]) / 2, junction))
                device_node = f"{net}_{terminal['device']}_{terminal['index']}"
                width = drop["box"][2] - drop["box"][0]
                far = drop["box"][1] + width / 2 if drop["box"][1] < track[1] - 1e-3 else drop["box"][3] - width / 2
                length = abs(far - y)
                network.add(junction, device_node,
                            strip_inductance(length * 1e-6, width * 1e-6, thickness[drop["layer"]] * 1e-6),
                            f"{terminal['device']} drop, {METALS[drop['layer']][2]} {length:.2f} um, "
                            f"{width:.2f} um wide", drop["layer"], length, width, "drop")
                network.terminals[(terminal["device"], terminal["index"], net)] = device_node

        for k, vertical in enumerate(verticals):
            references = vertical_references[vertical] or [position for position, _ in vertical_points[vertical]]
            network.strip(f"{net} vertical {k}", "m4", vertical[2] - vertical[0], vertical_points[vertical],
                          references)
        for j, track in enumerate(tracks):
            network.strip(f"{net} track {j}", "m3", track[3] - track[1], track_points[track],
                          track_references[track])
    return network


# ------------------------------------------------------------------------------
#  Extracted and schematic devices
# ------------------------------------------------------------------------------

def logical_lines(path):
    """Lines of a SPICE file with continuations joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def read_extracted(path, top=TOP):
    """Ports, the subckt's lines, and its devices as dicts with the index of their line."""
    lines = logical_lines(path)
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", top]]
    if len(starts) != 1:
        raise ReturnsError(f"{path}: no single .subckt {top}")
    start = starts[0]
    ends = [k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")]
    if not ends:
        raise ReturnsError(f"{path}: .subckt {top} has no .ends")
    end = ends[0]
    ports = lines[start].split()[2:]
    found = []
    for k in range(start + 1, end):
        words = lines[k].split(";")[0].split()
        if not words or words[0][0] not in "xX":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        found.append({"name": words[0], "nodes": [node.lower() for node in plain[:-1]],
                      "model": plain[-1].lower(), "params": params, "line": k})
    return ports, lines[start:end + 1], found, start


def schematic_units(netlist, top=TOP):
    """Leaf devices of the schematic, each MOS finger as a unit of its own."""
    units = []
    for name, nodes, model, params in devices.flatten(devices.read_netlist(netlist), top):
        model = model.lower()
        nodes = [node.lower() for node in nodes]
        fingers = int(params.get("ng", "1")) if model in MODELS and MODELS[model]["swap"] == (0, 2) else 1
        sizes = dict(params)
        if fingers > 1:
            sizes["w"] = repr(devices.number(params["w"]) / fingers)
        for finger in range(fingers):
            units.append({"name": name, "finger": finger, "nodes": nodes, "model": model, "params": sizes})
    return units


def same_sizes(a, b):
    rules = MODELS.get(a["model"])
    if rules is None or a["model"] != b["model"]:
        return False
    for key in rules["sizes"]:
        if key not in a["params"] or key not in b["params"]:
            return False
        x, y = devices.number(a["params"][key]), devices.number(b["params"][key])
        if abs(x - y) > SIZE_TOLERANCE * max(abs(x), abs(y)):
            return False
    return True


def orders(model):
    """Terminal orders an extraction may give a device: schematic index -> extracted index."""
    rules = MODELS[model]
    count = len(rules["names"])
    plain = list(range(count))
    if not rules["swap"]:
        return [plain]
    i, j = rules["swap"]
    swapped = list(plain)
    swapped[i], swapped[j] = j, i
    return [plain, swapped]


def match(units, extracted):
    """{extracted name: (schematic unit, order)} by model, sizes and the nets of the metal terminals.

    Nets named alike in both netlists are the same net. A unit whose every
    possible partner gives the same net pairs is matched to the first of them,
    since identical devices on identical nets are interchangeable, and its
    new net pairs help match the rest. A unit or an extracted device left over,
    or one whose partners still differ at the end, stops the run."""
    for device in extracted:
        if device["model"] not in MODELS:
            raise ReturnsError(f"extracted {device['name']}: no terminal rules for {device['model']}")
        if "ng" in device["params"] and device["params"]["ng"] != "1":
            raise ReturnsError(f"extracted {device['name']} has ng={device['params']['ng']}")
    for unit in units:
        if unit["model"] not in MODELS:
            raise ReturnsError(f"schematic {unit['name']}: no terminal rules for {unit['model']}")

    schematic_nets = {node for unit in units for node in unit["nodes"]}
    extracted_nets = {node for device in extracted for node in device["nodes"]}
    forward = {net: net for net in schematic_nets & extracted_nets}
    backward = dict(forward)

    def pairs(unit, device, order):
        """Net pairs that matching unit to device in this order implies, or None."""
        found = {}
        for index in range(MODELS[unit["model"]]["metal"]):
            mine, theirs = unit["nodes"][index], device["nodes"][order[index]]
            if mine in forward:
                if forward[mine] != theirs:
                    return None
            elif theirs in backward:
                return None
            if found.get(mine, theirs) != theirs or (theirs in found.values() and found.get(mine) != theirs):
                return None
            found[mine] = theirs
        return frozenset(found.items())

    pending = list(units)
    free = list(extracted)
    result = {}
    while pending:
        progress = False
        for unit in list(pending):
            options = [(device, order, found) for device in free if same_sizes(unit, device)
                       for order in orders(unit["model"])
                       for found in [pairs(unit, device, order)] if found is not None]
            if not options:
                raise ReturnsError(f"schematic {unit['name']} ({unit['model']} on "
                                   f"{' '.join(unit['nodes'])}) matches no extracted device")
            if len({found for _, _, found in options}) > 1:
                continue
            device, order, found = options[0]
            for mine, theirs in found:
                forward[mine] = theirs
                backward[theirs] = mine
            result[device["name"]] = (unit, order)
            free.remove(device)
            pending.remove(unit)
            progress = True
        if not progress:
            names = ", ".join(sorted({unit["name"] for unit in pending}))
            raise ReturnsError(f"ambiguous match for {names}")
    if free:
        raise ReturnsError(f"extracted {', '.join(device['name'] for device in free)} match no schematic device")
    return result


def supply_moves(extracted, matched, terminals):
    """{(extracted name, extracted index): return node} for every metal terminal on a supply."""
    moves = {}
    for device in extracted:
        unit, order = matched[device["name"]]
        for index in range(MODELS[device["model"]]["metal"]):
            position = order[index]
            net = device["nodes"][position]
            if net not in SUPPLIES:
                continue
            key = (unit["name"], index, net)
            if key not in terminals:
                raise ReturnsError(f"extracted {device['name']} ({unit['name']} "
                                   f"{MODELS[device['model']]['names'][index]}) on {net} has no drawn return")
            moves[(device["name"], position)] = terminals[key]
    return moves


# ------------------------------------------------------------------------------
#  Variant netlist
# ------------------------------------------------------------------------------

def header_lines(extracted_path):
    return ["* " + "=" * 78,
            "*  ikal_core.spice  --  extracted ikal_core with drawn return inductance",
            "* " + "=" * 78,
            f"* Written by tools/returns.py from {extracted_path}, {GDS} and {SCHEMATIC}.",
            "* Each device's gnd or vcc metal terminal sits behind its drawn return; the",
            "* parasitic capacitors stay where the extraction put them."]


def write_variant(network, extracted_path, schematic_path, out):
    _, lines, extracted, start = read_extracted(extracted_path)
    matched = match(schematic_units(schematic_path), extracted)
    moves = supply_moves(extracted, matched, network.terminals)
    pieces, closers = network.loop_closers()
    nets = {node for device in extracted for node in device["nodes"]}
    clashes = sorted(nets & {node for piece in pieces for node in (piece["a"], piece["b"])} - set(SUPPLIES))
    if clashes:
        raise ReturnsError(f"return nodes named like extracted nets: {', '.join(clashes)}")

    by_line = {device["line"]: device for device in extracted}
    text = [*header_lines(extracted_path), lines[0]]
    for k, line in enumerate(lines[1:-1], start + 1):
        device = by_line.get(k)
        if device is None:
            text.append(line)
            continue
        words = line.split(";")[0].split()
        plain = [word for word in words[1:] if "=" not in word]
        nodes = [moves.get((device["name"], position), node) for position, node in enumerate(plain[:-1])]
        sizes = [word for word in words[1:] if "=" in word]
        text.append(" ".join([words[0], *nodes, plain[-1], *sizes]))

    text += ["", "* returns"]
    for k, piece in enumerate(pieces, 1):
        value = f"{piece['inductance'] * 1e12:.4f}p ; {piece['about']}"
        if k - 1 in closers:
            text.append(f"lret{k} {piece['a']} ret_loop{k} {value}")
            text.append(f"rret{k} ret_loop{k} {piece['b']} {LOOP_OHM:g}")
        else:
            text.append(f"lret{k} {piece['a']} {piece['b']} {value}")
    text += [lines[-1], ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return matched, moves


def stage_of(device):
    prefix = device.split("_")[0]
    return prefix[1:] if re.fullmatch(r"x\d+", prefix) and "_" in device else "core"


def path_table(network, thickness, models):
    lines = [f"Strip formula: {FORMULA}",
             "Metal thickness t from the kit's sg13g2_typ.itf: " +
             ", ".join(f"{METALS[metal][2]} {thickness[metal]:.3g} um" for metal in ("m2", "m3", "m4")) + ".",
             "",
             "| Stage | Terminal | Net | Drop layer | Drop l x w (um) | Drop L (pH) | Path L (pH) |",
             "|---|---|---|---|---|---|---|"]
    drops = {piece["b"]: piece for piece in network.pieces if piece["kind"] == "drop"}
    keys = sorted(network.terminals, key=lambda key: (stage_of(key[0]) == "core", key[0], key[2], key[1]))
    paths = {}
    for net in SUPPLIES:
        wanted = [network.terminals[key] for key in keys if key[2] == net]
        paths.update(network.driving_point(wanted, net))
    for device, index, net in keys:
        node = network.terminals[(device, index, net)]
        drop = drops[node]
        names = MODELS[models[device]]["names"]
        lines.append(f"| {stage_of(device)} | {device} {names[index]} | {net} | {METALS[drop['layer']][2]} | "
                     f"{drop['length']:.1f} x {drop['width']:.2f} | {drop['inductance'] * 1e12:.1f} | "
                     f"{paths[node] * 1e12:.1f} |")
    return lines, {key: paths[network.terminals[key]] for key in keys}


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
    lines += [f"| Corner | Code | {heading} | Gain step (dB) |",
              "|---|---|" + "---|---|" * len(FIGURES) + "---|"]
    worst, step = None, None
    for corner in CORNERS:
        for code in CODES:
            cells = []
            for name, bench, _ in FIGURES:
                for figures in (without, present):
                    cells.append(f"{figures[(bench, corner, code, name)]:.4g}")
            change = present[("sp", corner, code, "s21_6g5_db")] - without[("sp", corner, code, "s21_6g5_db")]
            lines.append(f"| {corner} | {code} | {' | '.join(cells)} | {change:+.2f} |")
            s11 = present[("sp", corner, code, "s11_max_db")]
            if worst is None or s11 > worst[0]:
                worst = (s11, corner, code)
            if step is None or abs(change) > abs(step[0]):
                step = (change, corner, code)
    s11, corner, code = worst
    s11_met = s11 <= limit - MARGIN_DB
    side = "inside" if s11 <= limit else "above"
    change, step_corner, step_code = step
    step_met = abs(change) <= GAIN_STEP_DB
    lines += ["",
              f"Greatest S11 with the returns: {s11:.2f} dB at {corner}, code {code}, "
              f"{abs(limit - s11):.2f} dB {side} the {limit:g} dB limit of s11_band. "
              f"A margin of at least {MARGIN_DB:g} dB is {'met' if s11_met else 'missed'}.",
              f"Greatest change of the gain at 6.5 GHz with the returns: {change:+.2f} dB at {step_corner}, "
              f"code {step_code}. At most {GAIN_STEP_DB:g} dB is {'met' if step_met else 'missed'}.", ""]
    return s11_met and step_met


def prepare(variant=VARIANT):
    """Thickness, return network and device models; writes the variant netlist."""
    thickness = thicknesses()
    network = build(Layout(GDS, SCHEMATIC, CELLS), thickness)
    models = {name: model.lower() for name, _, model, _ in devices.flatten(devices.read_netlist(SCHEMATIC), TOP)}
    write_variant(network, EXTRACTED, SCHEMATIC, variant)
    return thickness, network, models


def run(out):
    thickness, network, models = prepare()

    lines = ["Generated by make returns, which runs python3 tools/returns.py --out",
             f"doc/runs/returns.txt. It reads the gnd and vcc returns of the drawn core from",
             f"{GDS} and writes {VARIANT}: the extracted core",
             f"{EXTRACTED} with each device's gnd or vcc metal terminal behind",
             "an inductor network of those returns. The two signoff sim calls below run the",
             "sp and noise benches on the extracted core without and with that network.",
             "",
             "Each supply terminal of a device reaches a Metal3 track of its stage through a",
             "drop from the via stack beside the device. The tracks meet on the edge",
             "verticals, and each stage's tracks carry Metal4 pins of the gnd and vcc ports",
             "beside its emitter bypass, load resistor and decoupling caps, where the",
             "supply planes of the macro land. Every pin is the port node. Each strip is",
             "cut where drops, pins and other strips join it, and a piece takes the rise of",
             "the strip's self inductance over the run from its nearest pin or vertical.",
             "A terminal's path L is the driving-point inductance from its drop to the port",
             "through the whole network, loops included. Mutual inductance between runs,",
             "series resistance, the stubs inside the device outlines and the substrate",
             "are left out, so the variant's bias equals the extracted core's (each piece",
             f"that closes a loop carries {LOOP_OHM * 1e3:g} mohm, since a loop of inductors is singular at the",
             "operating point). The bodies of the rppd and MOS devices and the substrate",
             "terminals of the HBTs stay on the gnd or vcc port, and so do the parasitic",
             "capacitors. The extracted devices are matched to the schematic's by model,",
             "sizes and nets, each MOS finger taking its device's return.",
             "",
             "signoff sim also judges the rows of signoff/ikal.limits.toml that the two",
             "benches carry, at codes 0 and 15 and at every corner of the run, and exits 1",
             "when one of them misses there. Those row lines gate nothing here. The",
             f"requirements checked here are S11 at least {MARGIN_DB:g} dB inside the s11_band limit with",
             f"the returns, and the gain at 6.5 GHz within {GAIN_STEP_DB:g} dB of the extracted core's,",
             "at every corner and code of the run.",
             ""]
    table, _ = path_table(network, thickness, models)
    lines += table
    lines.append("")
    views = {"without": simulate("without", EXTRACTED, lines), "with": simulate("with", VARIANT, lines)}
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
    parser.add_argument("--variant", type=Path, help="write only the variant netlist to this file")
    parser.add_argument("--paths", action="store_true", help="with --variant, also print the path table")
    arguments = parser.parse_args()
    try:
        if arguments.variant:
            thickness, network, models = prepare(arguments.variant)
            if arguments.paths:
                print("\n".join(path_table(network, thickness, models)[0]))
            return 0
        met = run(arguments.out)
    except (ReturnsError, OSError) as error:
        print(f"returns.py: {error}", file=sys.stderr)
        return 1
    if not met:
        print(f"returns.py: a requirement of the run is missed; see {arguments.out}", file=sys.stderr)
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
