import os
import sys

import klayout.db as db


def read_def(def_path, lef_paths):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    technology = db.Technology()
    technology.load(os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.lyt"))
    options = technology.load_layout_options
    config = options.lefdef_config
    config.map_file = os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.map")
    config.read_lef_with_def = False
    config.lef_files = [
        os.path.join(kit, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    ] + [os.path.abspath(path) for path in lef_paths]
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(def_path, options)
    return layout


def merge(def_path, gds_folder, lef_paths, out_path):
    layout = read_def(def_path, lef_paths)
    top = layout.top_cell()

    # The DEF reader draws each macro from its LEF, which holds pins and
    # obstructions only, so each such cell is emptied and filled with the
    # cell's own GDS, where ThickGateOx covers the whole cell.
    missing = []
    for cell in list(layout.each_cell()):
        if cell.cell_index() == top.cell_index() or cell.name.startswith("VIA_"):
            continue
        gds_path = os.path.join(gds_folder, cell.name + ".gds")
        if not os.path.isfile(gds_path):
            missing.append(cell.name)
            continue
        source = db.Layout()
        source.read(gds_path)
        if not source.has_cell(cell.name):
            missing.append(cell.name)
            continue
        cell.clear()
        cell.copy_tree(source.cell(cell.name))
    if missing:
        sys.exit("merge: no GDS for " + ", ".join(sorted(missing)) + " in " + gds_folder)

    # top cell only, so that no orphan cell reaches the GDS
    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(top.name).copy_tree(top)
    result.write(out_path)
    print(f"merge: wrote {out_path} with {result.cells()} cells")


if __name__ == "__main__":
    if len(sys.argv) < 5:
        sys.exit("usage: merge.py ROUTED.def GDS_FOLDER OUT.gds LEF...")
    merge(sys.argv[1], sys.argv[2], sys.argv[4:], sys.argv[3])
