import re
from pathlib import Path

import pytest

from odlet import char

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "tie_start.sp"
NETLIST = "build/extracted/odlet_tie.spice"
CORNERS = {"typ": ("mos_tt", 1.2, 25), "slow": ("mos_ss", 1.08, 125)}


def run_deck(folder, corner):
    netlist = ROOT / NETLIST
    assert netlist.is_file(), f"{NETLIST} is missing, run make first"
    section, vdd, temp = CORNERS[corner]

    text = DECK.read_text().replace(NETLIST, str(netlist))
    text = text.replace("SECTION", section).replace("VDD", f"{vdd:g}").replace("TEMP", f"{temp:g}")
    text = text.replace("HALF", f"{vdd / 2:g}")
    log = char.run_deck(str(folder), text, "deck.sp")

    assert "failed" not in log, log[-2000:]
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    assert {"hi_up", "lo_down", "hi_end", "lo_end", "supply_end"} <= set(found), log[-2000:]
    return found, vdd


def liberty_leakage_pw(corner):
    text = (ROOT / "cells" / "odlet_tie" / f"odlet_tie_{corner}.lib").read_text()
    match = re.search(r"cell_leakage_power\s*:\s*([-+0-9.eE]+)", text)
    assert match, f"odlet_tie_{corner}.lib has no cell_leakage_power"
    return float(match.group(1))


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_tie_recovers_and_its_leakage_matches_liberty(tmp_path, corner):
    found, vdd = run_deck(tmp_path, corner)
    print(corner, found)

    # the outputs reach their rails from the wrong state
    assert found["hi_end"] > 0.99 * vdd
    assert found["lo_end"] < 0.01 * vdd
    assert found["hi_up"] < 9e-3 and found["lo_down"] < 9e-3

    # a settled transient against the operating point that the Liberty figure comes from
    settled_pw = found["supply_end"] * vdd * 1e12
    library_pw = liberty_leakage_pw(corner)
    assert abs(settled_pw - library_pw) <= 0.2 * library_pw, (settled_pw, library_pw)
