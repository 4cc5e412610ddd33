import re
from pathlib import Path

import pytest

from odlet import char, spice

ROOT = Path(__file__).resolve().parent.parent
LOAD_FF = 1.0
SLEW_NS = 0.0186
LOAD_PF = 0.001
TOLERANCE, FLOOR_PS = 0.05, 2.0
CORNERS = {corner.name: corner for corner in char.read_corners(ROOT / "signoff" / "odlet.limits.toml")}

# each pin with the inputs that its side states hold, one dict a state
SIDES = {
    "odlet_aoi22_2": {
        "A1": [{"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 1, "B2": 0}, {"A2": 1, "B1": 0, "B2": 1}],
        "A2": [{"A1": 1, "B1": 0, "B2": 0}, {"A1": 1, "B1": 1, "B2": 0}, {"A1": 1, "B1": 0, "B2": 1}],
    },
    "odlet_oai211_1": {
        "B1": [{"A1": 0, "A2": 1, "C1": 1}, {"A1": 1, "A2": 0, "C1": 1}, {"A1": 1, "A2": 1, "C1": 1}],
        "C1": [{"A1": 0, "A2": 1, "B1": 1}, {"A1": 1, "A2": 0, "B1": 1}, {"A1": 1, "A2": 1, "B1": 1}],
    },
}
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def liberty_point(text, pin, table):
    """One value in ps of a table of the timing group of a pin, at the fastest slew and the first load."""
    slews = [float(x) for x in re.search(r'index_1 \("([^"]*)"\)', text).group(1).split(",")]
    loads = [float(x) for x in re.search(r'index_2 \("([^"]*)"\)', text).group(1).split(",")]
    groups = re.findall(r'timing \(\) \{\s*related_pin : "(\w+)";(.*?)\n      \}', text, re.S)
    bodies = [body for related, body in groups if related == pin]
    assert len(bodies) == 1, f"{len(bodies)} timing groups of {pin}"
    values = re.search(table + r" \(\w+\) \{\s*values \((.*?)\);", bodies[0], re.S)
    assert values, f"no {table} for {pin}"
    rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', values.group(1))]
    return rows[slews.index(SLEW_NS)][loads.index(LOAD_PF)] * 1000


def deck_text(cell, corner, netlist, ports):
    vdd = corner.vdd
    low, half, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    ramp = SLEW_NS / 0.6 * 1000
    lines = [f"{cell} delays and transitions of every side state ({corner.name})",
             f".lib cornerMOSlv.lib {char.SECTIONS[corner.process]}",
             f".include {netlist}",
             f".temp {corner.temp}",
             ".option reltol=1e-4",
             f"vvdd vdd 0 {vdd}",
             f"vvnw vnw 0 {vdd}",
             "vvss vss 0 0",
             "vvsub vsub 0 0",
             f"vhigh high 0 {vdd}",
             "vlow low 0 0",
             f"vin in 0 pwl(0 0 100p 0 {100 + ramp:.4g}p {vdd} 1100p {vdd} {1100 + ramp:.4g}p 0)"]
    measures = []

    # every pin here is negative unate: the output falls on the input rise
    for pin, sides in SIDES[cell].items():
        for index, side in enumerate(sides):
            name = f"{pin}_{index}"
            out = f"y_{name}"
            levels = {pin: "in", "Y": out, "VDD": "vdd", "VNW": "vnw", "VSS": "vss", "VSUB": "vsub",
                      **{key: "high" if value else "low" for key, value in side.items()}}
            lines.append(f"x_{name} {' '.join(levels[port] for port in ports)} {cell}")
            lines.append(f"c_{name} {out} 0 {LOAD_FF}f")
            measures += [
                f"meas tran cell_fall_{name} trig v(in) val={half} rise=1 targ v({out}) val={half} fall=1",
                f"meas tran cell_rise_{name} trig v(in) val={half} fall=1 targ v({out}) val={half} rise=1",
                f"meas tran fall_transition_{name} trig v({out}) val={high} fall=1 targ v({out}) val={low} fall=1",
                f"meas tran rise_transition_{name} trig v({out}) val={low} rise=1 targ v({out}) val={high} rise=1"]
    lines += [".control", "set num_threads=1", "tran 1p 2.1n 0 1p", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, cell, corner):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist.relative_to(ROOT)} is missing, run make first"
    ports = spice.read_file(netlist)[cell].ports
    log = char.run_deck(str(folder), deck_text(cell, corner, netlist, ports), "deck.sp")
    assert "failed" not in log, log[-2000:]
    found = {name: float(value) * 1e12 for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    figures = {}
    for pin, sides in SIDES[cell].items():
        for table in TABLES:
            names = [f"{table}_{pin}_{index}".lower() for index in range(len(sides))]
            assert all(name in found for name in names), log[-2000:]
            figures[(pin, table)] = [found[name] for name in names]
    return figures


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    results = {}

    def run(cell, corner):
        if (cell, corner) not in results:
            results[(cell, corner)] = simulate(tmp_path_factory.mktemp(f"{cell}_{corner}"), cell, CORNERS[corner])
        return results[(cell, corner)]
    return run


CASES = [(cell, pin, table) for cell, pins in SIDES.items() for pin in pins for table in TABLES]


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell, pin, table", CASES)
def test_liberty_holds_the_slowest_side_state(simulated, cell, pin, table, corner):
    text = (ROOT / "cells" / cell / f"{cell}_{corner}.lib").read_text()
    library = liberty_point(text, pin, table)
    figures = simulated(cell, corner)[(pin, table)]
    worst = max(figures)
    states = ", ".join(f"{side}: {figure:.1f} ps" for side, figure in zip(SIDES[cell][pin], figures))
    print(f"{cell} {corner} {pin} {table}: liberty {library:.1f} ps; {states}")
    assert abs(library - worst) <= max(TOLERANCE * worst, FLOOR_PS)


def test_the_cases_tell_the_side_states_apart(simulated):
    # the slowest state of each figure below is more than the tolerance above another state's
    spread = {("odlet_aoi22_2", "A1", "cell_fall"), ("odlet_aoi22_2", "A1", "cell_rise"),
              ("odlet_aoi22_2", "A1", "fall_transition"), ("odlet_oai211_1", "B1", "rise_transition")}
    for cell, pin, table in spread:
        for corner in CORNERS:
            figures = simulated(cell, corner)[(pin, table)]
            assert max(figures) - min(figures) > max(TOLERANCE * max(figures), FLOOR_PS), (cell, pin, table, corner)


def test_reader_refuses_a_liberty_without_the_pin():
    text = (ROOT / "cells" / "odlet_aoi22_2" / "odlet_aoi22_2_typ.lib").read_text()
    with pytest.raises(AssertionError, match="0 timing groups of A1"):
        liberty_point(text.replace('related_pin : "A1"', 'related_pin : "C1"'), "A1", "cell_fall")
