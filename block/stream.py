import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
PIN, DRAWING = 16, 20
METALS = (67, 68, 69, 70, 71, 72)


def main(argv):
    lib, out = argv
    out = Path(out).resolve()
    flow = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd"
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    top_name = f"slice_{lib}"

    # routed block from DEF
    tech = db.Technology()
    tech.load(str(flow / "sky130hd.lyt"))
    options = tech.load_layout_options
    config = options.lefdef_config
    lefs = [kit / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"]
    if lib == "t7":
        lefs.append(ROOT / "build" / "t7" / "lef" / "targe_t7site.lef")
    cells = sorted((ROOT / "build" / lib / "lef").glob(f"targe_{lib}__*.lef"))
    if not cells:
        raise SystemExit(f"stream: no cell LEF under build/{lib}/lef; run make all")
    lefs += cells
    config.lef_files = [str(path) for path in lefs]
    config.read_lef_with_def = False
    config.map_file = ""
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(out / "6_final.def"), options)
    top = layout.cell(top_name)

    # cells as drawn, in place of their abstracts
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
            cell.clear()
    for gds in sorted((ROOT / "build" / lib / "gds").glob(f"targe_{lib}__*.gds")):
        layout.read(str(gds))
    empty = [cell.name for cell in layout.each_cell() if cell.is_empty() and cell.name != top_name]
    if empty:
        sys.exit(f"stream: no layout for {' '.join(empty)}")

    # block pins come on datatype 16 alone, so draw their metal too
    for metal in METALS:
        pins = layout.find_layer(metal, PIN)
        if pins is not None:
            shapes = db.Region(top.shapes(pins))
            top.shapes(layout.layer(metal, DRAWING)).insert(shapes)

    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(top_name).copy_tree(top)
    result.write(str(out / "6_final.gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
