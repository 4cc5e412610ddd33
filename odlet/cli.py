"""The odlet command."""

import argparse
import glob
import os
import shutil
import subprocess
import sys
import tempfile

from . import families, geometry, lef, model, rows, rules, writer
from .folding import FoldError


def fail(message):
    print(f"odlet: {message}", file=sys.stderr)
    return 1


def family_of(args):
    if args.family == "inv":
        return families.inv(args.drive)
    if args.family == "tap":
        return families.tap()
    raise families.FamilyError(f"family {args.family} is not built yet")


def solve_cell(name, family, sizes, pins, work_limit):
    text, subckt = families.schematic(name, family, sizes)
    if family == "tap":
        return text, None, geometry.tap_cell(name)
    arranged = {kind: rows.arrange(rows.fingers_of(subckt, kind)) for kind in ("nmos", "pmos")}
    cell_model = model.CellModel(name, arranged, pins)
    solution = model.solve(cell_model, work_limit)
    return text, solution, geometry.logic_cell(solution, cell_model)


def build_gds(source, gds):
    os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
    result = subprocess.run([sys.executable, source, gds], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(gds):
        raise RuntimeError(f"{source} failed: {result.stderr.strip()}")


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def command_gen(args):
    rules.check_kit(args.kit)
    try:
        name, family, sizes, pins = family_of(args)
        text, solution, cell = solve_cell(name, family, sizes, pins, args.work_limit)
    except (FoldError, families.FamilyError, rows.RowError, model.ModelError, ValueError) as error:
        return fail(str(error))
    folder = os.path.join(args.out, name)
    with tempfile.TemporaryDirectory() as scratch:
        staged = os.path.join(scratch, name)
        write(os.path.join(staged, f"{name}.sp"), text)
        source = os.path.join(staged, f"{name}.py")
        write(source, writer.layout_source(cell, f"{family} {' '.join(f'{k}={v}' for k, v in sizes.items())}".strip()))
        gds = os.path.join(scratch, f"{name}.gds")
        try:
            build_gds(source, gds)
            write(os.path.join(staged, f"{name}.lef"), lef.library(gds, name, f"{name}.py"))
        except (RuntimeError, lef.LefError) as error:
            return fail(str(error))
        os.makedirs(folder, exist_ok=True)
        for view in sorted(os.listdir(staged)):
            shutil.copy(os.path.join(staged, view), os.path.join(folder, view))
    if solution is not None:
        report(solution)
    print(f"odlet: wrote {folder}")
    return 0


def report(solution):
    print(f"{solution.name}: {solution.sites} sites ({solution.width / 100:.2f} um), "
          f"{solution.proof}, CP-SAT {solution.wall:.2f} s")
    for net, track in sorted(solution.tracks.items()):
        print(f"  {net}: Metal1 column on Metal2 track {track} (x = {rules.m2_track_x(track):.2f} um)")


def command_build(args):
    sources = sorted(glob.glob(os.path.join(args.cells, "*", "*.py")))
    if not sources:
        return fail(f"no layout sources under {args.cells}")
    for source in sources:
        name = os.path.splitext(os.path.basename(source))[0]
        gds = os.path.join(args.out, "gds", f"{name}.gds")
        try:
            build_gds(source, gds)
            write(os.path.join(args.out, "lef", f"{name}.lef"), lef.library(gds, name, f"{name}.py"))
        except (RuntimeError, lef.LefError) as error:
            return fail(str(error))
        print(f"odlet: built {gds}")
    return 0


def command_char(args):
    from . import char, liberty
    try:
        corners = char.read_corners(args.limits, args.corner.split(","))
    except char.CharError as error:
        return fail(str(error))
    names = args.cells or sorted(os.path.basename(os.path.dirname(p))
                                 for p in glob.glob(os.path.join(args.views, "*", "*.py")))
    if not names:
        return fail(f"no cells under {args.views}")
    jobs = []
    for name in names:
        netlist = os.path.join(args.extracted, f"{name}.spice")
        for corner in corners:
            jobs.append((name, corner, netlist, os.path.join(args.work, name, corner.name)))
    workers = args.jobs or char.workers_available()
    try:
        results = char.run_all(jobs, workers)
    except (char.CharError, ValueError) as error:
        return fail(str(error))
    views = {}
    for result in results:
        try:
            with open(os.path.join(args.views, result.cell, f"{result.cell}.lef")) as handle:
                area = liberty.lef_area(handle.read())
            netlist = os.path.join(args.extracted, f"{result.cell}.spice")
            views[f"{result.cell}_{result.corner.name}.lib"] = (result, liberty.library(result, area, netlist))
            if result.corner.name == "typ":
                views[f"{result.cell}.v"] = (result, liberty.verilog(result))
        except (OSError, liberty.LibertyError) as error:
            return fail(f"{result.cell} at {result.corner.name}: {error}")

    # nothing is written until every view is made
    for view, (result, text) in views.items():
        write(os.path.join(args.out, result.cell, view), text)
    for result in results:
        print(f"odlet: {result.cell} at {result.corner.name} in {result.seconds:.1f} s")
    return 0


def command_site(args):
    write(args.path, lef.site())
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odlet")
    sub = parser.add_subparsers(dest="command", required=True)

    gen = sub.add_parser("gen", help="generate one cell")
    gen.add_argument("family")
    gen.add_argument("--drive", type=int, default=1)
    gen.add_argument("--kit", default=rules.KIT)
    gen.add_argument("--out", default="cells")
    gen.add_argument("--work-limit", type=float, default=model.WORK_LIMIT,
                     help="CP-SAT deterministic time for each width tried")
    gen.set_defaults(handler=command_gen)

    build = sub.add_parser("build", help="build GDS and LEF of every committed cell")
    build.add_argument("--cells", default="cells")
    build.add_argument("--out", default="build")
    build.set_defaults(handler=command_build)

    characterise = sub.add_parser("char", help="characterise every committed cell from its extracted netlist")
    characterise.add_argument("--corner", default="typ,slow")
    characterise.add_argument("--cells", nargs="*")
    characterise.add_argument("--views", default="cells")
    characterise.add_argument("--extracted", default="build/extracted")
    characterise.add_argument("--work", default="build/char/runs")
    characterise.add_argument("--out", default="build/char")
    characterise.add_argument("--limits", default="signoff/odlet.limits.toml")
    characterise.add_argument("--jobs", type=int, default=0, help="parallel ngspice runs (default: the cores)")
    characterise.set_defaults(handler=command_char)

    site = sub.add_parser("site", help="write the site LEF")
    site.add_argument("path")
    site.set_defaults(handler=command_site)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except ValueError as error:
        return fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
