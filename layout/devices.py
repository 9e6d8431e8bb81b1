"""Draw every device of one cell's SPICE netlist as a kit PCell, and list its outline and terminals.

usage: devices.py CELL.spice OUT.gds OUT.tcl [INSTANCE=PIECES ...]

A MOS instance given as INSTANCE=PIECES is drawn as that many equal PCells in parallel,
named INSTANCE_1 and on, which LVS merges back into the one instance of the netlist.
"""
import atexit
import os
import re
import shutil
import sys
import tempfile

UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# SPICE model, PCell, the parameters passed on, and the terminal order of the SPICE line
MODELS = {
    "npn13G2": ("npn13G2", ["Nx"], ["c", "b", "e", "s"]),
    "rppd": ("rppd", ["w", "l"], ["1", "2", "body"]),
    "rsil": ("rsil", ["w", "l"], ["1", "2", "body"]),
    "cap_cmim": ("cmim", ["w", "l"], ["top", "bottom"]),
    "sg13_hv_nmos": ("nmosHV", ["w", "l", "ng"], ["d", "g", "s", "b"]),
    "sg13_hv_pmos": ("pmosHV", ["w", "l", "ng"], ["d", "g", "s", "b"]),
    "ptap1": ("ptap1", ["w", "l"], ["sub"]),
}

# substrate tie for gnd, a wire to LVS
TAP = ("tap", "ptap1", ["gnd"], {"w": "1u", "l": "1u"})

LAYERS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal5": (67, 0),
    "topmetal1": (126, 0),
    "poly": (5, 0),
    "activ": (1, 0),
}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * UNIT.get(match.group(2), 1.0)


def read_netlist(path):
    """Return the subcircuit's name, its ports, and its devices as (name, model, nodes, params)."""
    with open(path) as handle:
        lines = []
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip():
                lines.append(line.strip())
    name, ports, devices = None, None, []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head.startswith("*"):
            continue
        elif head == ".subckt":
            if name is not None:
                raise ValueError(f"{path}: more than one .subckt")
            name, ports = words[1], words[2:]
        elif head.startswith(".ends"):
            continue
        elif name is None:
            raise ValueError(f"{path}: cannot read line outside the subcircuit: {line}")
        elif name and head.startswith("x"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1]
            if model not in MODELS:
                raise ValueError(f"{path}: unknown model {model} on {words[0]}")
            devices.append((words[0], model, plain[:-1], params))
        elif name and head[0] in "crlvi":
            raise ValueError(f"{path}: {words[0]} is an ideal element, which cannot be drawn")
        elif name:
            raise ValueError(f"{path}: cannot read line: {line}")
    if name is None:
        raise ValueError(f"{path}: no .subckt")
    return name, ports, devices


def split(devices, pieces):
    """Replace each MOS named in pieces by equal parallel copies, with w and ng divided."""
    result = []
    for instance, model, nodes, params in devices:
        count = pieces.pop(instance, 1)
        if count == 1:
            result.append((instance, model, nodes, params))
            continue
        if not model.startswith("sg13_") or int(params.get("ng", 1)) % count:
            raise ValueError(f"{instance}: cannot draw as {count} pieces")
        part = dict(params, w="%gu" % round(number(params["w"]) * 1e6 / count, 4),
                    ng=str(int(params["ng"]) // count))
        result.extend((f"{instance}_{index}", model, nodes, part) for index in range(1, count + 1))
    if pieces:
        raise ValueError(f"no such instance to split: {' '.join(pieces)}")
    return result


def load_library():
    # imported here, so that the netlist reader runs without KLayout
    global pya
    import pya
    base = os.path.join(os.environ["KLAYOUT_PATH"], "python")
    sys.path[0:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
    # The library writes preprocessed modules under the temporary folder and deletes them, so
    # two builds at once race for the same files. Each run gets a folder of its own.
    tempfile.tempdir = tempfile.mkdtemp(prefix="devices.")
    atexit.register(shutil.rmtree, tempfile.tempdir, True)
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    return pya.Library.library_by_name("SG13_dev")


def pcell_params(model, params):
    pcell, keys, _ = MODELS[model]
    values = {}
    for key in keys:
        if key not in params:
            raise ValueError(f"{model} needs {key}")
        if key in ("Nx", "ng"):
            values[key] = int(params[key]) if key == "Nx" else params[key]
        else:
            values[key] = "%gu" % round(number(params[key]) * 1e6, 4)
    if model in ("rppd", "rsil"):
        values["b"] = "0"
    return pcell, values


def shapes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((box.to_dtype(layout.dbu) for box in (p.bbox() for p in region.each())),
                  key=lambda b: (b.left, b.bottom))


def terminals(layout, cell, model):
    """Terminal rectangles of one device, in the PCell's own coordinates, by terminal name."""
    if model == "npn13G2":
        metal1 = sorted(shapes(layout, cell, "metal1"), key=lambda b: b.bottom)
        base, collector = metal1[0], metal1[-1]
        return {"c": [("metal1", collector)], "b": [("metal1", base)],
                "e": [("metal2", b) for b in shapes(layout, cell, "metal2")]}
    if model in ("rppd", "rsil"):
        ends = sorted(shapes(layout, cell, "metal1"), key=lambda b: b.bottom)
        return {"1": [("metal1", ends[0])], "2": [("metal1", ends[-1])]}
    if model == "cap_cmim":
        return {"top": [("topmetal1", b) for b in shapes(layout, cell, "topmetal1")],
                "bottom": [("metal5", b) for b in shapes(layout, cell, "metal5")]}
    if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        strips = sorted(shapes(layout, cell, "metal1"), key=lambda b: b.left)
        return {"s": [("metal1", b) for b in strips[0::2]],
                "d": [("metal1", b) for b in strips[1::2]],
                "g": [("poly", b) for b in shapes(layout, cell, "poly")],
                "activ": [("activ", b) for b in shapes(layout, cell, "activ")]}
    if model == "ptap1":
        return {"sub": [("metal1", b) for b in shapes(layout, cell, "metal1")]}
    raise ValueError(model)


def tcl_box(box):
    return "{%.3f %.3f %.3f %.3f}" % (box.left, box.bottom, box.right, box.top)


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    netlist, gds, table = argv[:3]
    name, ports, devices = read_netlist(netlist)
    pieces = {}
    for word in argv[3:]:
        instance, _, count = word.partition("=")
        if not count.isdigit() or int(count) < 1:
            raise SystemExit(f"bad split {word}")
        pieces[instance] = int(count)
    devices = split(devices, pieces)
    library = load_library()

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    lines = [f"# written by layout/devices.py from {netlist}", f"set ports {{{' '.join(ports)}}}"]

    # one PCell at a time, each copied into a static cell named after its instance
    for instance, model, nodes, params in devices + [TAP]:
        pcell, values = pcell_params(model, params)
        if library.layout().pcell_declaration(pcell) is None:
            raise SystemExit(f"no PCell {pcell} in SG13_dev")
        variant = layout.create_cell(pcell, "SG13_dev", values)
        if variant is None:
            raise SystemExit(f"PCell {pcell} refused {values}")
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = f"{name}_{instance}"
        outline = static.dbbox()
        if outline.empty() or outline.width() == 0:
            raise SystemExit(f"{instance}: empty PCell for {values}")
        order = MODELS[model][2]
        lines.append(f"dict set devices {instance} cell {static.name}")
        lines.append(f"dict set devices {instance} model {model}")
        lines.append(f"dict set devices {instance} outline {tcl_box(outline)}")
        lines.append(f"dict set devices {instance} nets {{{' '.join(f'{t} {n}' for t, n in zip(order, nodes))}}}")
        for terminal, rects in terminals(layout, static, model).items():
            text = " ".join(f"{{{layer} {tcl_box(box)}}}" for layer, box in rects)
            lines.append(f"dict set devices {instance} terminals {terminal} {{{text}}}")

    # keep the static cells only
    keep = {f"{name}_{d[0]}" for d in devices + [TAP]}
    for cell in list(layout.each_cell()):
        if cell.name not in keep and cell.is_top():
            layout.delete_cell(cell.cell_index())
    layout.cleanup()
    layout.write(gds)
    with open(table, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
