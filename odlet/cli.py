"""The odlet command."""

import argparse
import glob
import math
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
    stray = [key for key in families.PSC_DEFAULTS if getattr(args, key, None) is not None]
    if stray and args.family != "psc":
        raise families.FamilyError(f"--{stray[0].replace('_', '-')} sizes a psc, not {args.family}")
    if args.family == "inv":
        return families.inv(args.drive)
    if args.family == "buf":
        return families.buf(args.drive)
    if args.family == "tap":
        return families.tap()
    if args.family == "tie":
        return families.tie()
    if args.family == "fill":
        return families.fill(args.drive)
    if args.family in ("nand", "nor"):
        if args.inputs is None:
            raise families.FamilyError(f"{args.family} needs --inputs")
        return getattr(families, args.family)(args.inputs, args.drive)
    if args.family == "psc":
        return families.psc(**{key: getattr(args, key) for key in families.PSC_DEFAULTS})
    if args.family in ("aoi", "oai"):
        example = {"aoi": "2,1", "oai": "2,1,1"}[args.family]
        if args.groups is None:
            raise families.FamilyError(f"{args.family} needs --groups, for example --groups {example}")
        try:
            groups = [int(size) for size in args.groups.split(",")]
        except ValueError:
            raise families.FamilyError(f"cannot read --groups {args.groups}") from None
        return getattr(families, args.family)(groups, args.drive)
    raise families.FamilyError(f"family {args.family} is not built yet")


def family_of_name(name, cells="cells"):
    """The generator call that makes a cell of this name; a psc takes the sizes of its committed
    layout source."""
    description = families.describe(name)
    if description.family == "psc":
        return families.psc(**families.psc_sizes(committed_origin(cells, name)))
    drive = int(name.rsplit("_", 1)[1]) if name.rsplit("_", 1)[-1].isdigit() else 1
    if description.family == "inv":
        return families.inv(drive)
    if description.family == "buf":
        return families.buf(drive)
    if description.family == "tie":
        return families.tie()
    if description.family in ("nand", "nor"):
        return getattr(families, description.family)(len(description.inputs), drive)
    if description.family in ("aoi", "oai"):
        return getattr(families, description.family)([len(group) for group in description.groups], drive)
    raise families.FamilyError(f"{name} has no devices to solve")


def cell_model(name, family, sizes, pins):
    text, subckt = families.schematic(name, family, sizes)
    fingers = {kind: rows.fingers_of(subckt, kind) for kind in ("nmos", "pmos")}
    return text, model.CellModel(name, fingers, pins, rows.terminal_counts(subckt), subckt.ports)


def solve_cell(name, family, sizes, pins, work_limit):
    if family in ("tap", "fill"):
        text, _ = families.schematic(name, family, sizes)
        return text, None, geometry.tap_cell(name) if family == "tap" else geometry.fill_cell(name)
    text, problem = cell_model(name, family, sizes, pins)
    solution = model.solve(problem, work_limit)
    return text, solution, geometry.logic_cell(solution)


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
    if solution.extra["solver"] == "z3":
        work = f"z3 rlimit {solution.work:.0f}"
    else:
        work = f"CP-SAT deterministic time {solution.work:.3f}"
    print(f"{solution.name}: {solution.sites} sites ({solution.width / 100:.2f} um), {solution.proof}, "
          f"{work}, {solution.wall:.2f} s")


def row_text(items):
    words = []
    for item in items:
        if item.kind == "diff" and item.new_island and words:
            words.append("|")
        if item.kind == "gate":
            words.append(f"[{item.net}]")
        else:
            words.append(item.net if item.contacted else f"({item.net})")
    return " ".join(words)


def describe_solution(solution):
    lines = ["diffusion order, left to right ([gate], (node without contact), | break):"]
    for kind in ("pmos", "nmos"):
        lines.append(f"  {kind.upper()}  {row_text(solution.orders[kind])}")
    tops, nears, bars = [], [], []
    for kind in ("pmos", "nmos"):
        for index, item in enumerate(solution.orders[kind]):
            x = solution.values[f"{kind}.{index}.x"]
            if solution.values.get(f"{kind}.{index}.top"):
                tops.append(f"{item.net} at {x / 100:.2f}")
            if solution.values.get(f"{kind}.{index}.near"):
                nears.append(f"{item.net} {kind.upper()} at {x / 100:.2f}")
            if item.kind == "gate" and solution.values.get(f"{kind}.{index}.off"):
                pad = solution.values[f"{kind}.{index}.pad"]
                bars.append(f"{item.net} {kind.upper()} gate at {x / 100:.2f}, pad at {pad / 100:.2f}")
    if tops:
        lines.append(f"contacts at the top of the PMOS Activ (x in um): {', '.join(tops)}")
    if nears:
        lines.append(f"contacts next to the pads, passed by the lane or top line (x in um): {', '.join(nears)}")
    if bars:
        lines.append(f"pads off their gates on GatPoly bars (centres in um): {'; '.join(bars)}")
    lines.append("Metal1 by level, top to bottom (x in um):")
    for name, y0, y1 in reversed(solution.levels):
        pieces = sorted((left, right, net) for level, net, left, right, _ in solution.segments if level == name)
        text = "  ".join(f"{net} {left / 100:.2f}-{right / 100:.2f}" for left, right, net in pieces) or "free"
        lines.append(f"  {name:5} y {y0 / 100:.2f}-{y1 / 100:.2f}  {text}")
    names = [name for name, _, _ in solution.levels]
    pairs = sorted({(low, high) for low, high, *_ in solution.crossings},
                   key=lambda pair: (names.index(pair[0]), names.index(pair[1])))
    for lower, upper in pairs:
        pieces = sorted((left, right, net, track) for low, high, net, left, right, track in solution.crossings
                        if (low, high) == (lower, upper))
        if pieces:
            text = "  ".join(f"{net} {left / 100:.2f}-{right / 100:.2f}" + (f" (access, track {track})" if track else "")
                             for left, right, net, track in pieces)
            lines.append(f"  {lower}-{upper} crossings  {text}")
    lines.append("access points (x, y in um):")
    for net, (x, y) in sorted(solution.access.items()):
        lines.append(f"  {net}  {x / 100:.2f}, {y / 100:.2f}")
    return "\n".join(lines)


def command_solve(args):
    try:
        name, family, sizes, pins = family_of_name(args.name)
        _, problem = cell_model(name, family, sizes, pins)
        solution = model.solve(problem, args.timeout, sites=args.sites, solver=args.solver)
    except (FoldError, families.FamilyError, rows.RowError, model.ModelError, ValueError) as error:
        return fail(str(error))
    report(solution)
    print(describe_solution(solution))
    return 0


def committed_source(folder, name):
    """The lines of a committed layout source."""
    path = os.path.join(folder, name, f"{name}.py")
    try:
        with open(path) as handle:
            return path, handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None


def committed_origin(folder, name):
    """The family and sizes on the first line of a committed layout source."""
    path, lines = committed_source(folder, name)
    first = lines[0] if lines else ""
    if not first.startswith("# generated by odlet gen (") or ")" not in first:
        raise ValueError(f"{path} does not begin with the line odlet gen writes")
    return first[len("# generated by odlet gen ("):first.rindex(")")]


def committed_sites(folder, name):
    """The width in sites of a committed layout source, from its WIDTH line."""
    path, lines = committed_source(folder, name)
    for line in lines:
        if line.startswith("WIDTH = "):
            return int(line.split("=")[1]) // round(rules.SITE_WIDTH * 1000)
    raise ValueError(f"{path} has no WIDTH line")


def command_prove(args):
    names = args.names or sorted(os.path.basename(os.path.dirname(p))
                                 for p in glob.glob(os.path.join(args.cells, "*", "*.py")))
    logic = [name for name in names if families.describe(name).functions]
    if not logic:
        return fail(f"no logic cells under {args.cells}")
    failures = 0
    for name in logic:
        try:
            committed = committed_sites(args.cells, name)
            _, problem = cell_model(*family_of_name(name, args.cells))
            solution = model.solve(problem, args.timeout, solver=args.solver)
        except (FoldError, families.FamilyError, rows.RowError, model.ModelError, ValueError) as error:
            print(f"odlet: {name}: {error}", file=sys.stderr)
            failures += 1
            continue
        report(solution)
        if solution.sites != committed:
            print(f"odlet: {name}: {model.SOLVERS[args.solver]} gives {solution.sites} sites, "
                  f"the committed layout has {committed}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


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


def command_compare(args):
    from . import compare
    return compare.main(args.rest)


def command_spacing(args):
    from . import spacing
    return spacing.main(args.rest)


def command_picture(args):
    from . import picture
    try:
        picture.draw(args.gds, args.png, args.cell)
    except picture.PictureError as error:
        return fail(str(error))
    print(f"odlet: drew {args.png}")
    return 0


def command_site(args):
    write(args.path, lef.site())
    return 0


def work_limit(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive work limit")
    return value


# commands with their own argument parsers
PASSED_ON = {"compare": command_compare, "spacing": command_spacing}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv and argv[0] in PASSED_ON:
        return PASSED_ON[argv[0]](argparse.Namespace(rest=argv[1:]))
    parser = argparse.ArgumentParser(prog="odlet")
    sub = parser.add_subparsers(dest="command", required=True)

    gen = sub.add_parser("gen", help="generate one cell")
    gen.add_argument("family")
    gen.add_argument("--drive", type=int, default=1)
    gen.add_argument("--inputs", type=int)
    gen.add_argument("--groups")
    gen.add_argument("--kit", default=rules.KIT)
    gen.add_argument("--out", default="cells")
    for key, default in families.PSC_DEFAULTS.items():
        gen.add_argument("--" + key.replace("_", "-"), dest=key, help=f"psc size in um (default {default})")
    gen.add_argument("--timeout", "--work-limit", dest="work_limit", type=work_limit, default=model.WORK_LIMIT,
                     help="CP-SAT deterministic time of each run")
    gen.set_defaults(handler=command_gen)

    solve = sub.add_parser("solve", help="solve one cell and print its rows and Metal1")
    solve.add_argument("name")
    solve.add_argument("--timeout", type=work_limit, default=model.WORK_LIMIT,
                       help="CP-SAT deterministic time of each run")
    solve.add_argument("--sites", type=int, help="solve at this width only")
    solve.add_argument("--solver", choices=sorted(model.SOLVERS), default="cpsat")
    solve.set_defaults(handler=command_solve)

    prove = sub.add_parser("prove", help="solve every committed cell again and compare its width")
    prove.add_argument("names", nargs="*")
    prove.add_argument("--solver", choices=sorted(model.SOLVERS), default="z3")
    prove.add_argument("--timeout", type=work_limit, default=model.WORK_LIMIT,
                       help="CP-SAT deterministic time of each run; z3's rlimit is scaled from it")
    prove.add_argument("--cells", default="cells")
    prove.set_defaults(handler=command_prove)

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

    compare = sub.add_parser("compare", help="print delays, slews, capacitance and area beside the kit's cells",
                             add_help=False)
    compare.add_argument("rest", nargs=argparse.REMAINDER)
    compare.set_defaults(handler=command_compare)

    spacing = sub.add_parser("spacing", help="recompute the rule table from built GDS", add_help=False)
    spacing.add_argument("rest", nargs=argparse.REMAINDER)
    spacing.set_defaults(handler=command_spacing)

    picture = sub.add_parser("picture", help="draw a built GDS to a PNG with the kit's layer colours")
    picture.add_argument("gds")
    picture.add_argument("png")
    picture.add_argument("--cell")
    picture.set_defaults(handler=command_picture)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except ValueError as error:
        return fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
