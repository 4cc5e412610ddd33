"""The row cells that the detector netlist and the routed block use, against the library's list."""

import argparse
import re
import sys
import tomllib

# the flow places these itself
PLACED_BY_FLOW = {"odlet_tap", "odlet_fill_1"}


class UseError(RuntimeError):
    pass


def library_cells(config):
    try:
        with open(config, "rb") as handle:
            cells = tomllib.load(handle)["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise UseError(f"cannot read the library's cells from {config}: {error}") from None
    if not cells:
        raise UseError(f"{config} lists no cells")
    return set(cells)


def netlist_cells(text):
    text = re.sub(r"//.*", "", text)
    found = set(re.findall(r"^\s*(odlet_\w+)\s+\w+\s*\(", text, re.MULTILINE))
    if not found:
        raise UseError("the netlist instantiates no odlet cell")
    return found


def def_cells(text):
    match = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise UseError("the DEF has no COMPONENTS section")
    found = re.findall(r"^\s*-\s+\S+\s+(\S+)", match.group(2), re.MULTILINE)
    if len(found) != int(match.group(1)):
        raise UseError(f"the DEF lists {match.group(1)} components and holds {len(found)}")
    return set(found)


def missing_from_netlist(config, verilog):
    with open(verilog) as handle:
        used = netlist_cells(handle.read())
    return sorted(library_cells(config) - PLACED_BY_FLOW - used)


def missing_from_block(config, def_path):
    with open(def_path) as handle:
        used = def_cells(handle.read())
    return sorted(library_cells(config) - used)


def main(argv=None):
    parser = argparse.ArgumentParser(description="check that the block uses every row cell")
    parser.add_argument("config")
    parser.add_argument("--netlist")
    parser.add_argument("--def", dest="def_path")
    args = parser.parse_args(argv)
    if not args.netlist and not args.def_path:
        parser.error("give --netlist, --def or both")
    try:
        missing = []
        if args.netlist:
            missing += missing_from_netlist(args.config, args.netlist)
        if args.def_path:
            missing += missing_from_block(args.config, args.def_path)
    except (OSError, UseError) as error:
        print(f"uses: {error}", file=sys.stderr)
        return 1
    if missing:
        print(f"uses: not in the block: {', '.join(sorted(set(missing)))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
