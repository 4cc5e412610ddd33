"""Merge a routed DEF with the cells' GDS into one GDS, with KLayout."""

import argparse
import os
import sys

import klayout.db as db


class MergeError(RuntimeError):
    pass


def kit_file(*parts):
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", *parts)
    if not os.path.exists(path):
        raise MergeError(f"the kit's {parts[-1]} is missing ({path})")
    return path


def merge(def_path, lefs, gds_files, out, top="detector"):
    if not os.path.isfile(def_path):
        raise MergeError(f"no DEF {def_path}")
    for path in lefs + gds_files:
        if not os.path.isfile(path):
            raise MergeError(f"no file {path}")

    # the cells as drawn, for the DEF's components to take by name
    cells = db.Layout()
    for path in gds_files:
        cells.read(path)

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = kit_file("libs.tech", "klayout", "tech", "sg13g2.map")
    config.lef_files = [os.path.abspath(path) for path in lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layouts = [cells]
    layout = db.Layout()
    try:
        layout.read(def_path, options)
    except RuntimeError as error:
        raise MergeError(f"cannot read {def_path}: {error}") from None

    cell = layout.cell(top)
    if cell is None:
        raise MergeError(f"{def_path} has no design {top}")
    missing = sorted(layout.cell(index).name for index in cell.each_child_cell()
                     if layout.cell(index).is_ghost_cell() or layout.cell(index).is_empty())
    if missing:
        raise MergeError(f"no GDS for {', '.join(missing)}")

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge a routed DEF with the cells' GDS")
    parser.add_argument("def_path")
    parser.add_argument("out")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--top", default="detector")
    args = parser.parse_args(argv)
    try:
        merge(args.def_path, args.lef, args.gds, args.out, args.top)
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    print(f"merge: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
