"""Devices of ikal_core from the LVS netlist, each drawn by the kit's KLayout PCell.

    devices.py NETLIST OUTDIR          writes OUTDIR/<cell>.gds and OUTDIR/devices.tcl
    devices.py --one OUT.gds CELL PCELL key=value ...   (one PCell, one process)

The netlist's top subcircuit (ikal_core) is flattened; every npn13G2, rppd and
cap_cmim becomes a GDS cell named after its sizes, drawn once in a process of
its own (the kit's PCells are made one at a time). devices.tcl tells the
layout script, for each device, its cell, outline and terminals:
    dict set dev NAME {cell C file F bbox {x1 y1 x2 y2} pins {{NET LAYER {x1 y1 x2 y2}} ...}}
Sizes thus come from the netlist alone; the layout script only places.
"""
import os
import re
import subprocess
import sys

import klayout.db as pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")


def one(out, name, pcell, pairs):
    sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]
    if not pya.Technology.has_technology("sg13g2"):
        pya.Technology.create_technology("sg13g2").load(os.path.join(KIT, "tech/sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
    params = {k: (int(v) if k == "Nx" else v) for k, v in (p.split("=", 1) for p in pairs)}
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"no PCell {pcell} in SG13_dev")
    top = layout.create_cell(name)
    top.copy_tree(variant)
    top.flatten(True)
    layout.delete_cells([c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()])
    layout.write(out)


def value(text):
    """SPICE number: 38.42e-6 or 2u -> float in SI units."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}[m.group(2).lower()[:1]]
    return float(m.group(1)) * scale


def read(path):
    """{subckt: (ports, [(name, nodes, model, params)])} of a SPICE file."""
    lines, subs, cur = [], {}, None
    for raw in open(path):
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            cur = words[1]
            subs[cur] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            cur = None
        elif cur and words[0][0] in "xX":
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            rest = [w for w in words[1:] if "=" not in w]
            subs[cur][1].append((words[0], rest[:-1], rest[-1], {k.lower(): v for k, v in params.items()}))
    return subs


def flatten(subs, top):
    """[(path, nodes, model, params)] of the leaf devices of top, nets named as in extraction (x1_n)."""
    out = []

    def walk(cell, prefix, nets):
        ports, elements = subs[cell]
        for name, nodes, model, params in elements:
            mapped = [nets.get(n, prefix + n) for n in nodes]
            if model in subs:
                walk(model, f"{prefix}{name.lower()}_", dict(zip(subs[model][0], mapped)))
            else:
                out.append((f"{prefix}{name.lower()}", mapped, model, params))

    ports = subs[top][0]
    walk(top, "", {p: p for p in ports})
    return out


def um(x):
    """Microns on the kit's 5 nm drawing grid: a PCell drawn at 2.503u puts its
    heads off the grid (DRC 3.1); 2.505u is 0.1% away, inside LVS's 1%."""
    return f"{round(x * 1e6 / 0.005) * 0.005:.4g}u"


def cellname(model, params):
    if model == "npn13G2":
        return f"npn13G2_nx{params['nx']}", "npn13G2", [f"Nx={params['nx']}"]
    w, l = um(value(params["w"])), um(value(params["l"]))
    tag = f"w{w[:-1]}_l{l[:-1]}".replace(".", "p")
    if model == "rppd":
        return f"rppd_{tag}", "rppd", [f"w={w}", f"l={l}", f"b={params.get('b', '0')}"]
    if model == "cap_cmim":
        return f"cmim_{tag}", "cmim", [f"w={w}", f"l={l}"]
    sys.exit(f"no PCell for {model}")


def pins(gds, model, nodes):
    """(bbox, [(net, layer, box)]) of a drawn device, terminals in the netlist's order."""
    layout = pya.Layout()
    layout.read(gds)
    cell = layout.top_cell()

    def boxes(layer, datatype=0):
        index = layout.find_layer(layer, datatype)
        return [] if index is None else [s.dbbox() for s in cell.shapes(index).each() if not s.is_text()]

    if model == "npn13G2":  # c b e sub: collector bar on top, base bar below, emitters joined on Metal2
        m1 = sorted(boxes(8), key=lambda b: b.top)
        found = [("m1", m1[-1]), ("m1", m1[0]), ("m2", max(boxes(10), key=lambda b: b.area()))]
    elif model == "rppd":  # two Metal1 heads, lower first
        found = [("m1", b) for b in sorted(boxes(8), key=lambda b: b.bottom)]
    elif model == "ptap1":
        found = [("m1", max(boxes(8), key=lambda b: b.area()))]
    else:  # cap_cmim: top plate on TopMetal1, bottom plate on Metal5
        found = [("m6", max(boxes(126), key=lambda b: b.area())), ("m5", max(boxes(67), key=lambda b: b.area()))]
    return cell.dbbox(), [(net, layer, box) for net, (layer, box) in zip(nodes, found)]


def tcl_box(b):
    return f"{{{b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f}}}"


def main(netlist, outdir, top="ikal_core"):
    os.makedirs(outdir, exist_ok=True)
    lines, made = [], {}
    for path, nodes, model, params in flatten(read(netlist), top):
        if params.get("m", "1") != "1":
            sys.exit(f"{path}: m={params['m']}; draw such a device as several")
        name, pcell, args = cellname(model, params)
        gds = os.path.join(outdir, name + ".gds")
        if name not in made:
            subprocess.run([sys.executable, __file__, "--one", gds, name, pcell, *args], check=True)
            made[name] = gds
        bbox, found = pins(gds, model, nodes)
        text = " ".join(f"{{{net} {layer} {tcl_box(b)}}}" for net, layer, b in found)
        lines.append(f"dict set dev {path} {{model {model} cell {name} file {gds} bbox {tcl_box(bbox)} pins {{{text}}}}}")
    # one substrate tap (ptap1 to gnd), placed where the layout script asks
    gds = os.path.join(outdir, "ptap1_w1_l1.gds")
    subprocess.run([sys.executable, __file__, "--one", gds, "ptap1_w1_l1", "ptap1", "w=1u", "l=1u"], check=True)
    bbox, found = pins(gds, "ptap1", ["gnd"])
    lines.append(f"set tap {{model ptap1 cell ptap1_w1_l1 file {gds} bbox {tcl_box(bbox)} pins {{{{gnd m1 {tcl_box(found[0][2])}}}}}}}")
    lines.append(f"set ports {{{' '.join(read(netlist)[top][0])}}}")
    with open(os.path.join(outdir, "devices.tcl"), "w") as f:
        f.write("# written by layout/ikal_core/devices.py from " + netlist + "\nset dev [dict create]\n")
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if sys.argv[1] == "--one":
        one(sys.argv[2], sys.argv[3], sys.argv[4], sys.argv[5:])
    else:
        main(*sys.argv[1:])
