"""Delay, slew, input capacitance and area of odlet cells beside their nearest kit cells.

Both sides are read from Liberty at an input slew of 18.6 ps, the first of the
kit's grid, and a load of 23.4 fF.  The kit scales its load grid with the drive
(sg13g2_inv_4's second load is 93.6 fF), so each table is interpolated linearly
in load between the two grid points around 23.4 fF.  For a cell with several
inputs the slowest arc of each figure is taken, on both sides.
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
    "odlet_inv_4": "sg13g2_inv_4",
    "odlet_buf_2": "sg13g2_buf_2",
    "odlet_oai211_1": "sg13g2_o21ai_1",
    "odlet_aoi22_2": "sg13g2_a22oi_1",
    "odlet_psc": "sg13g2_buf_1",
}
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_NS, LOAD_PF = 0.0186, 0.0234
INDEX = re.compile(r"\b(index_[12])\s*\(\s*\"([^\"]*)\"\s*\)")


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


def numbers(text):
    return [float(value) for value in text.replace(" ", "").split(",") if value]


def templates(text):
    """The index_1 and index_2 of every lu_table_template of a library."""
    found = {}
    for match in re.finditer(r"\blu_table_template\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)\}", text, re.S):
        found[match.group(1)] = dict(INDEX.findall(match.group(2)))
    return found


def table_point(block, figure, grids=None):
    """The value at 18.6 ps and 23.4 fF of every table of this figure in the block, in ns."""
    values = []
    for match in re.finditer(r"\b%s\s*\(\s*\"?(\w*)\"?\s*\)\s*\{(.*?)\}" % figure, block, re.S):
        body = match.group(2)
        indexes = dict((grids or {}).get(match.group(1), {}))
        indexes.update(INDEX.findall(body))
        rows = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
        if not rows:
            raise CompareError(f"a {figure} table without values")
        if "index_1" not in indexes or "index_2" not in indexes:
            raise CompareError(f"a {figure} table without its index_1 and index_2")
        slews, loads = numbers(indexes["index_1"]), numbers(indexes["index_2"])
        if abs(slews[0] - SLEW_NS) > 1e-9:
            raise CompareError(f"a {figure} table starts at {slews[0]} ns, not {SLEW_NS} ns")
        row = numbers(re.findall(r"\"([^\"]*)\"", rows.group(1))[0])
        if len(row) != len(loads):
            raise CompareError(f"a {figure} table has {len(row)} values for {len(loads)} loads")
        values.append(interpolated(loads, row, LOAD_PF, figure))
    if not values:
        raise CompareError(f"no {figure} table")
    return values


def interpolated(points, values, at, figure):
    for low, high, low_value, high_value in zip(points, points[1:], values, values[1:]):
        if low <= at <= high:
            return low_value + (high_value - low_value) * (at - low) / (high - low)
    raise CompareError(f"{at} pF lies outside the loads of a {figure} table ({points[0]} to {points[-1]} pF)")


def figures(text, name):
    block = cell_block(text, name)
    grids = templates(text)
    result = {figure: max(table_point(block, figure, grids)) * 1000 for figure in FIGURES}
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
