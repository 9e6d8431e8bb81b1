"""Write one IHP SG13G2 PCell, or one cell of the kit's sg13g2_pr library, as a flat cell in its own GDS.

usage: pcells.py OUT.gds CELL PCELL [name=value ...]
       pcells.py OUT.gds CELL --library LIBCELL

Prints the cell's bounding box in um (left bottom right top).
"""
import atexit
import os
import shutil
import sys
import tempfile

import pya

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"


def load_library():
    tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    base = os.path.join(os.environ.get("KLAYOUT_PATH", tech), "python")
    sys.path[0:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
    # The library writes its preprocessed modules under the temporary folder and deletes them,
    # so parallel runs sharing /tmp race each other. Give each run a folder of its own.
    tempfile.tempdir = tempfile.mkdtemp(prefix="pcells.")
    atexit.register(shutil.rmtree, tempfile.tempdir, True)
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    return pya.Library.library_by_name("SG13_dev")


def pcell(layout, pcell_name, params):
    library = load_library()
    declaration = library.layout().pcell_declaration(pcell_name)
    if declaration is None:
        raise SystemExit(f"no PCell {pcell_name} in SG13_dev")
    known = {p.name for p in declaration.get_parameters()}
    unknown = set(params) - known
    if unknown:
        raise SystemExit(f"{pcell_name} has no parameter {', '.join(sorted(unknown))}")
    return layout.create_cell(pcell_name, "SG13_dev", params)


def library_cell(layout, name):
    kit = pya.Layout()
    kit.read(os.path.join(os.environ["PDK_ROOT"], KIT_GDS))
    source = kit.cell(name)
    if source is None:
        raise SystemExit(f"no cell {name} in {KIT_GDS}")
    cell = layout.create_cell(name + "_copy")
    cell.copy_tree(source)
    return cell


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    out, name, what = argv[0], argv[1], argv[2]
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001

    if what == "--library":
        device = library_cell(layout, argv[3])
    else:
        params = dict(arg.split("=", 1) for arg in argv[3:])
        device = pcell(layout, what, params)

    # one flat cell under the caller's name, so that variants never share a cell name
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        raise SystemExit(f"{name}: the PCell drew nothing")

    options = pya.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(out, options)
    box = top.dbbox()
    print(f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
