"""Characterisation of extracted cells in ngspice, one process per cell and corner."""

import itertools
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from . import families, spice
from .families import ENVIRONMENT

# the kit's index points
SLEWS_NS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS_PF = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
SLEW_LOW, SLEW_HIGH, DELAY_AT = 0.2, 0.8, 0.5

RISE_AT_NS = 1.0
EDGE_GAP_NS = 20.0
MAX_STEP_PS = 10
# each timing table and the output edge and figure it reads; an energy table takes its edge's delay state
TIMING_TABLES = {"cell_rise": (True, 0), "rise_transition": (True, 1), "cell_fall": (False, 0),
                 "fall_transition": (False, 1)}
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class CharError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Arc:
    pin: str
    output: str
    sense: str            # positive_unate or negative_unate
    side: dict            # the other inputs, held


@dataclass
class ArcTables:
    sides: dict           # table name -> the arc whose side state it takes
    cell_rise: list = field(default_factory=list)
    cell_fall: list = field(default_factory=list)
    rise_transition: list = field(default_factory=list)
    fall_transition: list = field(default_factory=list)
    rise_power: list = field(default_factory=list)
    fall_power: list = field(default_factory=list)

    @property
    def pin(self):
        return self.sides["cell_rise"].pin

    @property
    def output(self):
        return self.sides["cell_rise"].output

    @property
    def sense(self):
        return self.sides["cell_rise"].sense


@dataclass
class Result:
    cell: str
    corner: Corner
    arcs: list                      # ArcTables, one for each pin and output
    capacitance: dict               # pin -> (rise, fall) in pF
    leakage: list                   # (when, pW)
    seconds: float = 0.0


def read_corners(path, names=None):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read corners from {path}: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    if not corners:
        raise CharError(f"{path} names no corner")
    if names is None:
        return list(corners.values())
    missing = [name for name in names if name not in corners]
    if missing:
        raise CharError(f"no corner {', '.join(missing)} in {path}")
    return [corners[name] for name in names]


def evaluate(function, values):
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(expression, {"__builtins__": {}}, dict(values)))


def arcs_of(inputs, functions):
    """Every input to output arc with each side state that lets the input through."""
    found = []
    for output, function in functions.items():
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            for held in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, held))
                low = evaluate(function, {**side, pin: 0})
                high = evaluate(function, {**side, pin: 1})
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    found.append(Arc(pin, output, sense, side))
    return found


def slowest(candidates):
    """The side state whose arc is slowest: the largest figure, summed over the loads."""
    if not candidates:
        raise CharError("no side state to choose from")
    return max(candidates, key=lambda item: item[1])


def worst_leakage(states):
    if not states:
        raise CharError("no leakage state")
    return max(states, key=lambda item: item[1])


def when_of(values):
    return "&".join(name if value else f"!{name}" for name, value in values)


def node_map(ports, inputs, outputs, pin, side, index, leak=False):
    nodes = []
    for port in ports:
        if port == "VDD":
            nodes.append(f"leakvdd{index}" if leak else f"vdd{index}")
        elif port == "VNW":
            nodes.append(f"leakvnw{index}" if leak else "vnw")
        elif port in ("VSS", "VSUB"):
            nodes.append(port.lower())
        elif port == pin:
            nodes.append(f"in{index}")
        elif port in side and leak and side[port]:
            nodes.append(f"leakin{index}_{port}")
        elif port in side:
            nodes.append("high" if side[port] else "low")
        elif port in outputs:
            nodes.append(f"out{index}" if not leak else f"leakout{index}_{port.lower()}")
        else:
            raise CharError(f"port {port} is neither a supply, an input nor an output")
    return " ".join(nodes)


def deck(cell, corner, netlist, ports, inputs, outputs, arcs, slews=SLEWS_NS, loads=LOADS_PF):
    copies = []
    for arc_index, arc in enumerate(arcs):
        rising = arc.sense == "positive_unate"
        for load_index, load in enumerate(loads):
            index = len(copies)
            after_rise = "rise" if rising else "fall"
            after_fall = "fall" if rising else "rise"
            low, high = SLEW_LOW * corner.vdd, SLEW_HIGH * corner.vdd
            copies.append({
                "index": index, "arc": arc_index, "load": load, "load_index": load_index,
                "nodes": node_map(ports, inputs, outputs, arc.pin, arc.side, index),
                "after_rise": after_rise, "after_fall": after_fall,
                "first_rise": f"{low if rising else high:.6g}", "second_rise": f"{high if rising else low:.6g}",
                "first_fall": f"{high if rising else low:.6g}", "second_fall": f"{low if rising else high:.6g}",
            })
    states = []
    for index, values in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        side = dict(zip(inputs, values))
        states.append({"index": index, "values": list(zip(inputs, values)),
                       "high": [pin for pin, value in zip(inputs, values) if value],
                       "current": " + ".join([f"i(vleak{index})", f"i(vleaknw{index})"] +
                                             [f"i(vleakin{index}_{pin})" for pin, value in zip(inputs, values) if value]),
                       "nodes": node_map(ports, inputs, outputs, None, side, index, leak=True)})
    # the leakage copies sit in a deck of their own, because in the transients
    # they only enlarge the matrix
    decks = {"leak.sp": render_deck(cell, corner, netlist, [], states, slews),
             "char.sp": render_deck(cell, corner, netlist, copies, [], slews)}
    return decks, copies, states


def render_deck(cell, corner, netlist, copies, states, slews):
    fall_at = RISE_AT_NS + EDGE_GAP_NS
    ramps = [f"{ramp_key(slew):g}p" for slew in slews] if copies else []
    return ENVIRONMENT.get_template("char.sp.j2").render(
        cell=cell, corner=corner, section=SECTIONS[corner.process], netlist=netlist,
        copies=copies, states=states, ramps=ramps, half=f"{DELAY_AT * corner.vdd:.6g}",
        rise_at=f"{RISE_AT_NS:g}", fall_at=f"{fall_at:g}",
        rise_end=f"{fall_at - 0.5:g}", fall_end=f"{fall_at + EDGE_GAP_NS - 0.5:g}",
        stop=f"{fall_at + EDGE_GAP_NS:g}", max_step=MAX_STEP_PS)


def ramp_key(slew_ns):
    """The full 0 to 100% ramp in ps whose 20% to 80% time is the slew, as the deck prints it."""
    return float(f"{slew_ns / (SLEW_HIGH - SLEW_LOW) * 1000:.6g}")


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(log, copies, states, slews, decks=1):
    """Read the echoed figures of every deck; a missing or unreadable one fails the run."""
    complaint = re.search(r"^\s*(Error.*|.*failed!)$", log, re.MULTILINE | re.IGNORECASE)
    if complaint:
        raise CharError(f"ngspice reported: {complaint.group(0).strip()}")
    if len(re.findall(r"^odlet: done$", log, re.MULTILINE)) != decks:
        raise CharError("ngspice stopped before the end of a deck")
    leakage = {}
    points = {}
    for line in log.splitlines():
        if not line.startswith("odlet: "):
            continue
        words = line.split()[1:]
        if words[0] == "leak":
            if len(words) != 4 or not all(re.fullmatch(NUMBER, w) for w in words[2:]):
                raise CharError(f"unreadable leakage line: {line}")
            leakage[int(words[1])] = (float(words[2]), float(words[3]))
        elif words[0] == "point":
            if len(words) != 11 or not all(re.fullmatch(NUMBER, w) for w in words[3:]):
                raise CharError(f"unreadable measure line: {line}")
            points[(float(words[1].rstrip("p")), int(words[2]))] = [float(w) for w in words[3:]]
        elif words[0] != "done":
            raise CharError(f"unexpected line: {line}")
    if sorted(leakage) != [s["index"] for s in states]:
        raise CharError("a leakage state is missing")
    expected = {(ramp_key(slew), c["index"]) for slew in slews for c in copies}
    if set(points) != expected:
        raise CharError(f"{len(expected - set(points))} table points are missing")
    return leakage, points


def run_deck(folder, text, name="char.sp"):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    init = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.exists(init):
        raise CharError(f"the kit's .spiceinit is missing ({init})")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on PATH")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name.replace(".sp", ".log")), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise CharError(f"ngspice exited with {result.returncode} in {folder}")
    return log


def characterise(cell, corner, netlist, folder, slews=SLEWS_NS, loads=LOADS_PF):
    """Tables of one cell at one corner from its extracted netlist.

    The fastest slew is run with every side state of every arc, which gives the
    input capacitance and, for each input, the slowest side state of each timing
    table; the other slews are run with those states alone.
    """
    start = time.monotonic()
    if not os.path.exists(netlist):
        raise CharError(f"no extracted netlist {netlist}; run signoff extract first")
    family = families.describe(cell)
    if not family.functions:
        return Result(cell, corner, [], {}, [], time.monotonic() - start)
    ports = netlist_ports(netlist, cell)
    netlist = os.path.abspath(netlist)
    outputs = list(family.functions)
    arcs = arcs_of(family.inputs, family.functions)
    decks, copies, states = deck(cell, corner, netlist, ports, family.inputs, outputs, arcs, slews[:1], loads)
    if not copies:
        del decks["char.sp"]
    log = "".join(run_deck(folder, text, name) for name, text in decks.items())
    leakage, points = parse(log, copies, states, slews[:1], len(decks))

    # the slowest side state of each table of each input, from its values at the fastest slew
    first = ramp_key(slews[0])
    chosen = table_states(arcs, copies, points, first)
    needed = sorted({index for states_of in chosen for index in states_of.values()})
    if needed and slews[1:]:
        rest, rest_copies, _ = deck(cell, corner, netlist, ports, family.inputs, outputs,
                                    [arcs[index] for index in needed], slews[1:], loads)
        rest_log = run_deck(folder, rest["char.sp"], "rest.sp")
        _, rest_points = parse(rest_log, rest_copies, [], slews[1:])

        # the rest deck numbers its copies from zero, in the order of the needed arcs
        for (ramp, index), values in rest_points.items():
            copy = rest_copies[index]
            points[(ramp, arc_copies(copies, needed[copy["arc"]])[copy["load_index"]])] = values

    tables = []
    window = (EDGE_GAP_NS - 0.5) * 1e-9
    for states_of in chosen:
        table = ArcTables({name: arcs[index] for name, index in states_of.items()})
        rising = table.sense == "positive_unate"

        # only VDD's leakage comes off the VDD charge of an edge
        leak_high = leakage_current(leakage, states, table.sides["cell_rise"], high_output=True)[1]
        leak_low = leakage_current(leakage, states, table.sides["cell_fall"], high_output=False)[1]
        columns = {name: arc_copies(copies, index) for name, index in states_of.items()}
        for slew in slews:
            ramp = ramp_key(slew)
            rows = {name: [] for name in (*TIMING_TABLES, "rise_power", "fall_power")}
            for load_index, load in enumerate(loads):
                edges = {name: output_edge(points[(ramp, column[load_index])], rising, TIMING_TABLES[name][0])
                         for name, column in columns.items()}
                for name, (_, figure) in TIMING_TABLES.items():
                    rows[name].append(edges[name][figure] * 1e9)
                energy = corner.vdd * (edges["cell_rise"][2] - leak_high * window) - load * 1e-12 * corner.vdd ** 2
                rows["rise_power"].append(energy * 1e12)
                rows["fall_power"].append(corner.vdd * (edges["cell_fall"][2] - leak_low * window) * 1e12)
            for name, row in rows.items():
                getattr(table, name).append(row)
        tables.append(table)

    # input capacitance, charge over swing at the fastest slew, mean over every side state and load
    capacitance = {}
    for pin in family.inputs:
        charges_rise, charges_fall = [], []
        for arc_index, arc in enumerate(arcs):
            if arc.pin != pin:
                continue
            for copy in copies:
                if copy["arc"] == arc_index:
                    values = points[(first, copy["index"])]
                    charges_rise.append(values[6])
                    charges_fall.append(-values[7])
        if not charges_rise:
            raise CharError(f"{cell}: input {pin} has no arc")
        capacitance[pin] = (sum(charges_rise) / len(charges_rise) / corner.vdd * 1e12,
                            sum(charges_fall) / len(charges_fall) / corner.vdd * 1e12)

    leaks = []
    for state in states:
        values = state["values"]
        outputs_now = [(name, int(evaluate(fn, dict(values)))) for name, fn in family.functions.items()]
        when = when_of(values + outputs_now) if family.inputs else ""
        leaks.append((when, leakage[state["index"]][0] * corner.vdd * 1e12))
    return Result(cell, corner, tables, capacitance, leaks, time.monotonic() - start)


def output_edge(values, rising, output_rise):
    """Delay, slew and VDD charge of one output edge from a copy's figures, which follow the input edges."""
    d_in_rise, d_in_fall, s_in_rise, s_in_fall, q_in_rise, q_in_fall, _, _ = values
    if output_rise == rising:
        return d_in_rise, s_in_rise, q_in_rise
    return d_in_fall, s_in_fall, q_in_fall


def table_states(arcs, copies, points, ramp):
    """For each pin and output, the arc whose side state is slowest for each timing table.

    Each table is judged by its own figure summed over the loads at one slew, so
    the delay and the transition of one edge, and the two edges, can come from
    different side states.
    """
    groups = {}
    for arc_index, arc in enumerate(arcs):
        groups.setdefault((arc.pin, arc.output), []).append(arc_index)
    chosen = []
    for (pin, output), group in groups.items():
        if len({arcs[index].sense for index in group}) != 1:
            raise CharError(f"{pin} to {output} is not unate, and one timing group cannot hold both senses")
        rising = arcs[group[0]].sense == "positive_unate"
        states_of = {}
        for name, (output_rise, figure) in TIMING_TABLES.items():
            totals = [(index, sum(output_edge(points[(ramp, c["index"])], rising, output_rise)[figure]
                                  for c in copies if c["arc"] == index)) for index in group]
            states_of[name] = slowest(totals)[0]
        chosen.append(states_of)
    return chosen


def arc_copies(copies, arc_index):
    """The copies of one arc, in the order of the loads."""
    return [copy["index"] for copy in copies if copy["arc"] == arc_index]


def leakage_current(leakage, states, arc, high_output):
    """Leakage currents (all sources, VDD alone) of the state that the arc leaves the cell in."""
    for state in states:
        values = dict(state["values"])
        if all(values[name] == level for name, level in arc.side.items()):
            pin_level = values[arc.pin]
            output_high = (pin_level == 1) == (arc.sense == "positive_unate")
            if output_high == high_output:
                return leakage[state["index"]]
    raise CharError("no leakage state for the arc's end")


def netlist_ports(path, cell):
    cells = spice.read_file(path)
    if cell not in cells:
        raise CharError(f"{path} has no subckt {cell}")
    return cells[cell].ports


def workers_available():
    return len(os.sched_getaffinity(0))


def run_all(jobs, workers):
    """Characterise (cell, corner, netlist, folder) jobs in parallel, one ngspice each."""
    workers = max(1, min(workers, len(jobs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(characterise, *job) for job in jobs]
        return [future.result() for future in futures]
