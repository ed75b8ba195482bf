# ==============================================================================
#  devices.py  --  ikal_core devices drawn by the kit's KLayout PCells
# ==============================================================================

# Usage: devices.py NETLIST OUTDIR, or devices.py --one OUT.gds CELL PCELL key=value ...
# Each device of the flattened ikal_core becomes a GDS cell named after its
# sizes, drawn in a process of its own because the kit's PCells are made one
# at a time. OUTDIR/devices.tcl gives the layout script each device's cell,
# outline and terminals, so every size comes from the netlist.

import os
import re
import subprocess
import sys

import klayout.db as pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# ------------------------------------------------------------------------------
#  One PCell
# ------------------------------------------------------------------------------


def draw_one(out, name, pcell, pairs):
    sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]
    if not pya.Technology.has_technology("sg13g2"):
        pya.Technology.create_technology("sg13g2").load(os.path.join(KIT, "tech/sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

    pairs = (pair.split("=", 1) for pair in pairs)
    params = {key: (int(value) if key in ("Nx", "ng") else value) for key, value in pairs}
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"no PCell {pcell} in SG13_dev")
    top = layout.create_cell(name)
    top.copy_tree(variant)
    top.flatten(True)
    layout.delete_cells([cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != top.cell_index()])
    layout.write(out)


# ------------------------------------------------------------------------------
#  MOS straps
# ------------------------------------------------------------------------------
# The kit's MOS PCells leave every finger open: a Metal1 strip on each source
# and drain and a bare poly gate. The straps join the sources in a Metal1 bar
# below the active area, the drains in one above it, and the gates in a poly
# bar under the drain strips with a contact pad on the left. The body tap
# (ptap1, or ntap1 in one NWell with a PMOS) runs along the right side.

STRAP_BAR   = 0.3  # Metal1 bars of the sources and drains
STRAP_GAP   = 0.3  # from a strip's end to the bar of the other terminal
DRAIN_LEVEL = 0.8  # drain bar above the active area, clear of the poly bar
TAP_SPACE   = 0.3  # tap active outside the thick-gate oxide (TGO.b)

LAYERS = {"activ": (1, 0), "poly": (5, 0), "contact": (6, 0), "metal1": (8, 0), "nwell": (31, 0),
          "buried": (32, 0), "oxide": (44, 0)}


def strap_mos(path, tap):
    layout = pya.Layout()
    layout.read(path)
    cell = layout.top_cell()
    index = {name: layout.layer(*layer) for name, layer in LAYERS.items()}

    def boxes(name):
        return [shape.dbbox() for shape in cell.shapes(index[name]).each() if not shape.is_text()]

    def add(name, left, bottom, right, top):
        cell.shapes(index[name]).insert(pya.DBox(left, bottom, right, top))

    gates = sorted(boxes("poly"), key=lambda box: box.left)
    active = max((box for box in boxes("activ") if box.overlaps(gates[0])), key=lambda box: box.area())
    strips = sorted((box for box in boxes("metal1") if box.height() >= active.height() - 1e-6),
                    key=lambda box: box.left)
    oxide = max(boxes("oxide"), key=lambda box: box.area())
    wells = boxes("nwell")
    low, high = strips[0].left, strips[-1].right

    # sources down, drains up
    source_top = active.bottom - STRAP_GAP
    add("metal1", low, source_top - STRAP_BAR, high, source_top)
    for strip in strips[0::2]:
        add("metal1", strip.left, source_top - STRAP_BAR, strip.right, strip.bottom)
    drain_bottom = active.top + DRAIN_LEVEL
    add("metal1", low, drain_bottom, high, drain_bottom + STRAP_BAR)
    for strip in strips[1::2]:
        add("metal1", strip.left, strip.top, strip.right, drain_bottom + STRAP_BAR)

    # gates and their pad
    add("poly", active.left - 1.0, active.top + 0.1, gates[-1].right, active.top + 0.5)
    add("contact", active.left - 0.8, active.top + 0.22, active.left - 0.64, active.top + 0.38)
    add("metal1", active.left - 0.95, active.top + 0.12, active.left - 0.49, active.top + 0.48)

    # body tap
    tap_layout = pya.Layout()
    tap_layout.read(tap)
    tap_cell = tap_layout.top_cell()
    tap_active = max((shape.dbbox() for shape in tap_cell.shapes(tap_layout.layer(*LAYERS["activ"])).each()
                      if not shape.is_text()), key=lambda box: box.area())
    shift = pya.DVector(oxide.right + TAP_SPACE - tap_active.left, active.bottom - tap_active.bottom)
    placed = layout.create_cell("tap")
    placed.copy_tree(tap_cell)
    for layer in layout.layer_indexes():
        for shape in [shape for shape in placed.shapes(layer).each() if shape.is_text()]:
            placed.shapes(layer).erase(shape)
    cell.insert(pya.DCellInstArray(placed.cell_index(), pya.DTrans(shift)))
    cell.flatten(True)
    # A wide NWell generates its own nBuLay, and the tap's drawn one beside it
    # would leave a notch (NBL.a).
    cell.shapes(index["buried"]).clear()
    if wells:
        every = boxes("nwell")
        add("nwell", min(box.left for box in every), min(box.bottom for box in every),
            max(box.right for box in every), max(box.top for box in every))
    layout.write(path)


# ------------------------------------------------------------------------------
#  Netlist
# ------------------------------------------------------------------------------


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    return float(match.group(1)) * SCALE[match.group(2).lower()[:1]]


def read_netlist(path):
    """{subckt: (ports, [(name, nodes, model, params)])}"""
    lines, subckts, current = [], {}, None
    for raw in open(path):
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            subckts[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            rest = [word for word in words[1:] if "=" not in word]
            subckts[current][1].append((words[0], rest[:-1], rest[-1], {k.lower(): v for k, v in params.items()}))
    return subckts


def flatten(subckts, top):
    """Leaf devices of top, with nets named as Magic's extraction names them (x1_n)."""
    devices = []

    def walk(cell, prefix, nets):
        for name, nodes, model, params in subckts[cell][1]:
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in subckts:
                walk(model, f"{prefix}{name.lower()}_", dict(zip(subckts[model][0], mapped)))
            else:
                devices.append((f"{prefix}{name.lower()}", mapped, model, params))

    walk(top, "", {port: port for port in subckts[top][0]})
    return devices


# ------------------------------------------------------------------------------
#  Cells and terminals
# ------------------------------------------------------------------------------


def microns(value):
    # An rppd drawn at 2.503u has its heads off the 5 nm grid (DRC 3.1), and
    # 2.505u is 0.1% away, well inside the 1% that LVS allows.
    return f"{round(value * 1e6 / 0.005) * 0.005:.4g}u"


MOS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def pcell_of(model, params):
    if model in MOS:
        width, length, fingers = microns(number(params["w"])), microns(number(params["l"])), params.get("ng", "1")
        tag = f"w{width[:-1]}_l{length[:-1]}_ng{fingers}".replace(".", "p")
        return f"{MOS[model].lower()}_{tag}", MOS[model], [f"w={width}", f"l={length}", f"ng={fingers}"]
    if model == "npn13G2":
        if not 1 <= int(params["nx"]) <= 10:
            sys.exit(f"npn13G2 Nx={params['nx']}: the kit's PCell draws 1 to 10, so split the device")
        return f"npn13G2_nx{params['nx']}", "npn13G2", [f"Nx={params['nx']}"]
    if model not in ("rppd", "cap_cmim"):
        sys.exit(f"no PCell for {model}")
    width, length = microns(number(params["w"])), microns(number(params["l"]))
    if model == "cap_cmim" and max(number(params["w"]), number(params["l"])) > 75e-6:
        sys.exit(f"cap_cmim {width} x {length}: at most 75 um a side, so split the cap")
    tag = f"w{width[:-1]}_l{length[:-1]}".replace(".", "p")
    if model == "rppd":
        return f"rppd_{tag}", "rppd", [f"w={width}", f"l={length}", f"b={params.get('b', '0')}"]
    return f"cmim_{tag}", "cmim", [f"w={width}", f"l={length}"]


def tap_of(model, params):
    """Body tap of a MOS device, as long as one finger is wide."""
    finger = microns(number(params["w"]) / int(params.get("ng", "1")))
    kind = "ntap1" if model == "sg13_hv_pmos" else "ptap1"
    return f"{kind}_w1_l{finger[:-1]}".replace(".", "p"), kind, ["w=1u", f"l={finger}"]


def terminals(gds, model, nodes):
    """Outline and [(net, layer, box)] in the netlist's terminal order."""
    layout = pya.Layout()
    layout.read(gds)
    cell = layout.top_cell()

    def boxes(layer):
        index = layout.find_layer(layer, 0)
        return [] if index is None else [shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()]

    if model == "npn13G2":
        metal1 = sorted(boxes(8), key=lambda box: box.top)
        found = [("m1", metal1[-1]), ("m1", metal1[0]), ("m2", max(boxes(10), key=lambda box: box.area()))]
    elif model == "rppd":
        found = [("m1", box) for box in sorted(boxes(8), key=lambda box: box.bottom)]
    elif model in MOS:
        # drain bar on top, gate pad on the left, source bar at the bottom, body tap on the right
        metal1 = boxes(8)
        found = [("m1", max(metal1, key=lambda box: (box.top, box.width()))),
                 ("m1", min(metal1, key=lambda box: box.left)),
                 ("m1", min(metal1, key=lambda box: (box.bottom, -box.width()))),
                 ("m1", max(metal1, key=lambda box: box.right))]
    elif model == "ptap1":
        found = [("m1", max(boxes(8), key=lambda box: box.area()))]
    elif model == "cap_cmim":
        found = [("m6", max(boxes(126), key=lambda box: box.area())), ("m5", max(boxes(67), key=lambda box: box.area()))]
    else:
        sys.exit(f"no terminals known for {model}")
    return cell.dbbox(), [(net, layer, box) for net, (layer, box) in zip(nodes, found)]


def tcl_box(box):
    return f"{{{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}}}"


def entry(model, cell, gds, nodes):
    outline, found = terminals(gds, model, nodes)
    pins = " ".join(f"{{{net} {layer} {tcl_box(box)}}}" for net, layer, box in found)
    return f"{{model {model} cell {cell} file {gds} bbox {tcl_box(outline)} pins {{{pins}}}}}"


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------


def main(netlist, outdir, top="ikal_core"):
    os.makedirs(outdir, exist_ok=True)
    subckts = read_netlist(netlist)
    drawn, lines = set(), []

    # The kit's PCell library writes its preprocessed modules under a fixed
    # name in the temporary folder and deletes them, so two builds at once
    # (the faults check builds several copies) removed each other's files.
    # Each build keeps its own temporary folder inside its output folder.
    scratch = os.path.join(os.path.abspath(outdir), "tmp")
    os.makedirs(scratch, exist_ok=True)
    environment = {**os.environ, "TMPDIR": scratch}

    def draw(cell, pcell, args, tap=None):
        gds = os.path.join(outdir, cell + ".gds")
        if cell not in drawn:
            subprocess.run([sys.executable, __file__, "--one", gds, cell, pcell, *args], check=True,
                           env=environment)
            if tap:
                strap_mos(gds, draw(*tap))
            drawn.add(cell)
        return gds

    for path, nodes, model, params in flatten(subckts, top):
        if params.get("m", "1") != "1":
            sys.exit(f"{path}: m={params['m']}, so draw it as separate devices")
        cell, pcell, args = pcell_of(model, params)
        gds = draw(cell, pcell, args, tap_of(model, params) if model in MOS else None)
        lines.append(f"dict set dev {path} {entry(model, cell, gds, nodes)}")

    # one substrate tap, placed wherever the rows ask for it
    gds = draw("ptap1_w1_l1", "ptap1", ["w=1u", "l=1u"])
    lines.append(f"set tap {entry('ptap1', 'ptap1_w1_l1', gds, ['gnd'])}")
    lines.append(f"set ports {{{' '.join(subckts[top][0])}}}")
    with open(os.path.join(outdir, "devices.tcl"), "w") as out:
        out.write(f"# written by layout/ikal_core/devices.py from {netlist}\nset dev [dict create]\n")
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if sys.argv[1] == "--one":
        draw_one(sys.argv[2], sys.argv[3], sys.argv[4], sys.argv[5:])
    else:
        main(*sys.argv[1:])
