import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from odlet import char, spice

ROOT = Path(__file__).resolve().parent.parent
CELL = "odlet_aoi22_2"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LOAD_FF = 1.0
SLEW_NS = 0.0186
LOAD_PF = 0.001
TOLERANCE, FLOOR_PS = 0.05, 2.0

# every side state that lets A1 or A2 through, with the other A input high
SIDES = [{"B1": 0, "B2": 0}, {"B1": 1, "B2": 0}, {"B1": 0, "B2": 1}]
PINS = {"A1": "A2", "A2": "A1"}
CORNERS = {corner.name: corner for corner in char.read_corners(ROOT / "signoff" / "odlet.limits.toml")}


def liberty_point(text, pin, table):
    """One value of a table of the timing group of a pin, at the fastest slew and the first load."""
    slews = [float(x) for x in re.search(r'index_1 \("([^"]*)"\)', text).group(1).split(",")]
    loads = [float(x) for x in re.search(r'index_2 \("([^"]*)"\)', text).group(1).split(",")]
    groups = re.findall(r'timing \(\) \{\s*related_pin : "(\w+)";(.*?)\n      \}', text, re.S)
    bodies = [body for related, body in groups if related == pin]
    assert len(bodies) == 1, f"{len(bodies)} timing groups of {pin}"
    values = re.search(table + r" \(\w+\) \{\s*values \((.*?)\);", bodies[0], re.S)
    assert values, f"no {table} for {pin}"
    rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', values.group(1))]
    return rows[slews.index(SLEW_NS)][loads.index(LOAD_PF)] * 1000


def deck_text(corner, ports):
    half = corner.vdd / 2
    ramp = SLEW_NS / 0.6 * 1000
    lines = [f"{CELL} cell_rise and cell_fall from A1 and A2 in every side state ({corner.name})",
             f".lib cornerMOSlv.lib {char.SECTIONS[corner.process]}",
             f".include {NETLIST}",
             f".temp {corner.temp}",
             ".option reltol=1e-4",
             f"vvdd vdd 0 {corner.vdd}",
             f"vvnw vnw 0 {corner.vdd}",
             "vvss vss 0 0",
             "vvsub vsub 0 0",
             f"vhigh high 0 {corner.vdd}",
             "vlow low 0 0",
             f"vin in 0 pwl(0 0 100p 0 {100 + ramp:.4g}p {corner.vdd} 1100p {corner.vdd} {1100 + ramp:.4g}p 0)"]
    measures = []
    for pin, other in PINS.items():
        for index, side in enumerate(SIDES):
            name = f"{pin}_{index}"
            levels = {pin: "in", other: "high", **{key: "high" if value else "low" for key, value in side.items()}}
            levels.update({"Y": f"y_{name}", "VDD": "vdd", "VNW": "vnw", "VSS": "vss", "VSUB": "vsub"})
            lines.append(f"x_{name} {' '.join(levels[port] for port in ports)} {CELL}")
            lines.append(f"c_{name} y_{name} 0 {LOAD_FF}f")
            measures.append(f"meas tran fall_{name} trig v(in) val={half} rise=1 targ v(y_{name}) val={half} fall=1")
            measures.append(f"meas tran rise_{name} trig v(in) val={half} fall=1 targ v(y_{name}) val={half} rise=1")
    lines += [".control", "set num_threads=1", "tran 1p 2.1n 0 1p", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, corner):
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} is missing, run make first"
    assert shutil.which("ngspice"), "ngspice is not on the path"
    ports = spice.read_file(NETLIST)[CELL].ports
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck_text(corner, ports))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                         timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    assert "failed" not in log, log[-2000:]
    found = {name: float(value) * 1e12 for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    delays = {}
    for pin in PINS:
        for edge in ("rise", "fall"):
            names = [f"{edge}_{pin}_{index}".lower() for index in range(len(SIDES))]
            assert all(name in found for name in names), log[-2000:]
            delays[(pin, edge)] = [found[name] for name in names]
    return delays


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    results = {}

    def run(corner):
        if corner not in results:
            results[corner] = simulate(tmp_path_factory.mktemp(corner), CORNERS[corner])
        return results[corner]
    return run


# cell_fall tables of A1 and A2 come from the side state of the slowest rise
FALL_FROM_THE_RISE_STATE = pytest.mark.xfail(
    reason="the characteriser takes both edges' tables from the state of the larger summed delay", strict=True)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("pin", list(PINS))
@pytest.mark.parametrize("edge", ["rise", pytest.param("fall", marks=FALL_FROM_THE_RISE_STATE)])
def test_liberty_holds_the_slowest_side_state(simulated, corner, pin, edge):
    text = (ROOT / "cells" / CELL / f"{CELL}_{corner}.lib").read_text()
    library = liberty_point(text, pin, f"cell_{edge}")
    delays = simulated(corner)[(pin, edge)]
    worst = max(delays)
    states = ", ".join(f"B1={s['B1']} B2={s['B2']}: {d:.1f} ps" for s, d in zip(SIDES, delays))
    print(f"{corner} {pin} cell_{edge}: liberty {library:.1f} ps; {states}")

    # the side states must differ, or the case does not tell the slowest from another
    assert max(delays) - min(delays) > FLOOR_PS
    assert abs(library - worst) <= max(TOLERANCE * worst, FLOOR_PS)


def test_reader_refuses_a_liberty_without_the_pin():
    text = (ROOT / "cells" / CELL / f"{CELL}_typ.lib").read_text().replace('related_pin : "A1"', 'related_pin : "C1"')
    with pytest.raises(AssertionError, match="0 timing groups of A1"):
        liberty_point(text, "A1", "cell_fall")
