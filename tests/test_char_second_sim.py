import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "inv_single_load.sp"
NETLIST = "build/extracted/odlet_inv_1.spice"
LIBERTY = ROOT / "cells" / "odlet_inv_1" / "odlet_inv_1_typ.lib"
SLEW = 0.0186
LOAD = 0.0234
ARCS = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def liberty_point(text, arc):
    slews = [float(x) for x in re.search(r'index_1 \("([^"]*)"\)', text).group(1).split(",")]
    loads = [float(x) for x in re.search(r'index_2 \("([^"]*)"\)', text).group(1).split(",")]
    body = re.search(arc + r"\s*\(\w+\)\s*\{\s*values\s*\((.*?)\);", text, re.S).group(1)
    rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', body)]
    return rows[slews.index(SLEW)][loads.index(LOAD)]


def run_deck(folder):
    netlist = ROOT / NETLIST
    assert netlist.is_file(), f"{NETLIST} is missing, run make first"
    assert shutil.which("ngspice"), "ngspice is not on the path"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"

    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(DECK.read_text().replace(NETLIST, str(netlist)))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr

    assert run.returncode == 0, log[-2000:]
    assert "failed" not in log, log[-2000:]
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M))
    assert set(ARCS) <= set(found), log[-2000:]
    return {arc: float(found[arc]) * 1e9 for arc in ARCS}


def test_liberty_matches_plain_deck(tmp_path):
    assert LIBERTY.is_file(), f"{LIBERTY.relative_to(ROOT)} is missing"
    text = LIBERTY.read_text()
    library = {arc: liberty_point(text, arc) for arc in ARCS}
    deck = run_deck(tmp_path)

    for arc in ARCS:
        print(f"{arc}: liberty {library[arc]:.4f} ns, deck {deck[arc]:.4f} ns")
        assert abs(library[arc] - deck[arc]) <= 0.05 * deck[arc], arc

    # swapped edges
    assert abs(library["cell_rise"] - library["cell_fall"]) > 0.15 * library["cell_fall"]
    assert abs(library["cell_rise"] - deck["cell_fall"]) > 0.05 * deck["cell_fall"]
    assert abs(library["cell_fall"] - deck["cell_rise"]) > 0.05 * deck["cell_rise"]
