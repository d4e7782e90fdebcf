import argparse
import glob
import os
import sys

import klayout.db as db


def main():
    parser = argparse.ArgumentParser(description="Stream the routed block with its cells' layouts.")
    parser.add_argument("--def", dest="def_file", default="build/block/first.def")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--top", default="first")
    parser.add_argument("--out", default="build/block/first.gds")
    args = parser.parse_args()

    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    cells = os.path.join(kit, "libs.ref", "sg13g2_stdcell")
    klayout_tech = os.path.join(kit, "libs.tech", "klayout", "tech")

    technology = db.Technology()
    technology.load(os.path.join(klayout_tech, "sg13g2.lyt"))
    options = technology.load_layout_options
    config = options.lefdef_config
    config.map_file = os.path.join(klayout_tech, "sg13g2.map")
    config.read_lef_with_def = False
    config.lef_files = [
        os.path.join(cells, "lef", "sg13g2_tech.lef"),
        os.path.join(cells, "lef", "sg13g2_stdcell.lef"),
    ] + sorted(glob.glob(os.path.join(os.path.abspath(args.lef_dir), "*.lef")))

    layout = db.Layout()
    layout.read(args.def_file, options)

    # the macros are FOREIGN stubs until the cell layouts are read over them by name
    for cell in layout.each_cell():
        if cell.name != args.top and not cell.name.startswith("VIA_"):
            cell.clear()
    layout.read(os.path.join(cells, "gds", "sg13g2_stdcell.gds"))
    for path in sorted(glob.glob(os.path.join(args.gds_dir, "*.gds"))):
        layout.read(path)

    top = layout.cell(args.top)
    if top is None:
        sys.exit(f"merge: no top cell {args.top} in {args.def_file}")

    # every placed master must have come in with geometry
    errors = 0
    used = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if not name.startswith("VIA_"):
            used[name] = used.get(name, 0) + 1
    for name in sorted(used):
        cell = layout.cell(name)
        if cell.is_empty() or cell.bbox().empty():
            print(f"merge: {name} ({used[name]} instances) has no geometry")
            errors += 1
        else:
            print(f"merge: {name}, {used[name]} instances, {cell.dbbox()}")
    for cell in layout.each_cell():
        if cell.is_empty() and top.is_parent_of(cell.cell_index()):
            print(f"merge: empty cell {cell.name}")
            errors += 1

    # only the top cell's tree goes out, without the unused kit cells
    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(args.top).copy_tree(top)
    result.write(args.out)
    print(f"merge: wrote {args.out} with {len(used)} masters, {errors} errors")
    sys.exit(1 if errors else 0)


if __name__ == "__main__":
    main()
