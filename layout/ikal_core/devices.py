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

    params = {key: (int(value) if key == "Nx" else value) for key, value in (pair.split("=", 1) for pair in pairs)}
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


def pcell_of(model, params):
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
    elif model == "ptap1":
        found = [("m1", max(boxes(8), key=lambda box: box.area()))]
    else:
        found = [("m6", max(boxes(126), key=lambda box: box.area())), ("m5", max(boxes(67), key=lambda box: box.area()))]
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

    def draw(cell, pcell, args):
        gds = os.path.join(outdir, cell + ".gds")
        if cell not in drawn:
            subprocess.run([sys.executable, __file__, "--one", gds, cell, pcell, *args], check=True)
            drawn.add(cell)
        return gds

    for path, nodes, model, params in flatten(subckts, top):
        if params.get("m", "1") != "1":
            sys.exit(f"{path}: m={params['m']}, so draw it as separate devices")
        cell, pcell, args = pcell_of(model, params)
        lines.append(f"dict set dev {path} {entry(model, cell, draw(cell, pcell, args), nodes)}")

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
