"""Delay, slew, input capacitance and area of odlet cells beside their nearest kit cells.

Both sides are read from Liberty at the first input slew and the second load of
the kit's grid (18.6 ps, 23.4 fF).  For a cell with several inputs the slowest
arc of each figure is taken, on both sides.
"""

import argparse
import os
import re
import sys

KIT_CELLS = {
    "odlet_inv_1": "sg13g2_inv_1",
    "odlet_nand4_1": "sg13g2_nand4_1",
    "odlet_nor4_1": "sg13g2_nor4_1",
    "odlet_aoi21_1": "sg13g2_a21oi_1",
}
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_INDEX, LOAD_INDEX = 0, 1


class CompareError(RuntimeError):
    pass


def cell_block(text, name):
    match = re.search(r"\bcell\s*\(\s*\"?%s\"?\s*\)\s*\{" % re.escape(name), text)
    if not match:
        raise CompareError(f"no cell {name}")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[match.end():position]
    raise CompareError(f"cell {name} is not closed")


def table_point(block, figure):
    """The value at the chosen grid point of every table of this figure in the block, in ns."""
    values = []
    for match in re.finditer(r"\b%s\s*\(\s*[\w\"]*\s*\)\s*\{(.*?)\}" % figure, block, re.S):
        body = match.group(1)
        rows = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
        if not rows:
            raise CompareError(f"a {figure} table without values")
        lines = re.findall(r"\"([^\"]*)\"", rows.group(1))
        values.append(float(lines[SLEW_INDEX].split(",")[LOAD_INDEX]))
    if not values:
        raise CompareError(f"no {figure} table")
    return values


def figures(text, name):
    block = cell_block(text, name)
    result = {figure: max(table_point(block, figure)) * 1000 for figure in FIGURES}
    area = re.search(r"\barea\s*:\s*([\d.]+)", block)
    if not area:
        raise CompareError(f"{name} has no area")
    result["area_um2"] = float(area.group(1))
    pins = re.findall(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)\bcapacitance\s*:\s*([\d.eE+-]+)", block, re.S)
    inputs = [float(capacitance) for _, body, capacitance in pins if re.search(r"direction\s*:\s*\"?input", body)]
    result["capacitance_ff"] = max(inputs) * 1000 if inputs else 0.0
    return result


def kit_library():
    return os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                        "sg13g2_stdcell_typ_1p20V_25C.lib")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odlet compare")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--kit", default=kit_library())
    args = parser.parse_args(argv)
    try:
        with open(args.kit) as handle:
            kit = handle.read()
    except OSError as error:
        print(f"odlet compare: {error}", file=sys.stderr)
        return 1
    print("| Cell | Figure | odlet | Kit cell | Kit | Ratio |")
    print("| --- | --- | --- | --- | --- | --- |")
    for cell, kit_cell in KIT_CELLS.items():
        try:
            with open(os.path.join(args.cells, cell, f"{cell}_typ.lib")) as handle:
                ours = figures(handle.read(), cell)
            theirs = figures(kit, kit_cell)
        except (OSError, CompareError) as error:
            print(f"odlet compare: {cell}: {error}", file=sys.stderr)
            return 1
        for figure in FIGURES + ("capacitance_ff", "area_um2"):
            print(f"| {cell} | {figure} | {ours[figure]:.1f} | {kit_cell} | {theirs[figure]:.1f} | "
                  f"{ours[figure] / theirs[figure]:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
