import math
import re
from pathlib import Path

import pytest

from odlet import char

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = "build/extracted/odlet_psc.spice"
SCHEMATIC = ROOT / "cells" / "odlet_psc" / "odlet_psc.sp"
CORNERS = {"typ": ("mos_tt", 1.2, 25), "slow": ("mos_ss", 1.08, 125)}
LOW_GATE = 0.8
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(log, names):
    complaint = re.search(r"^.*(?:error|failed).*$", log, re.MULTILINE | re.IGNORECASE)
    assert not complaint, f"ngspice complained: {complaint.group(0)}"
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER})?\s*$", log, re.MULTILINE)
        assert match, f"no {name} in the ngspice log:\n{log[-2000:]}"
        found[name] = float(match.group(1))
    return found


def schematic_size(device):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC.relative_to(ROOT)} is missing"
    match = re.search(rf"^{device}\s.*\bw=([0-9.]+)u\s+l=([0-9.]+)u\b", SCHEMATIC.read_text(), re.MULTILINE)
    assert match, f"no size of {device} in {SCHEMATIC.name}"
    return float(match.group(1)), float(match.group(2))


def run(folder, deck, corner, names, swaps=()):
    section, vdd, temp = CORNERS[corner]
    text = (CASES / deck).read_text()
    for old, new in [("SECTION", section), ("VDD", f"{vdd:g}"), ("TEMP", f"{temp:g}"), *swaps]:
        text = text.replace(old, new)
    return figures(char.run_deck(str(folder / deck.removesuffix(".sp")), text, deck), names)


def square_law(low, high, low_gate, high_gate):
    """Threshold and k (A/V^2) of Id = k/2 (Vgs - Vt)^2 through two saturation points."""
    root_low, root_high = math.sqrt(low), math.sqrt(high)
    threshold = (low_gate * root_high - high_gate * root_low) / (root_high - root_low)
    k = 2 * ((root_high - root_low) / (high_gate - low_gate)) ** 2
    return threshold, k


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_threshold_skew_follows_the_first_inverter(tmp_path, corner):
    netlist = ROOT / NETLIST
    assert netlist.is_file(), f"{NETLIST} is missing, run make first"
    vdd = CORNERS[corner][1]

    # measured on the extracted cell
    sweep = run(tmp_path, "psc_threshold.sp", corner, ["psc_threshold", "y_low", "y_high"],
                [(NETLIST, str(netlist))])
    threshold = sweep["psc_threshold"]
    assert sweep["y_low"] < 0.1 * vdd and sweep["y_high"] > 0.9 * vdd, sweep
    assert 0 < threshold < vdd, threshold
    measured = threshold - vdd / 2

    # square-law fit of lone devices at the sizes of MN0 and MP0
    n_width, n_length = schematic_size("MN0")
    p_width, p_length = schematic_size("MP0")
    sizes = [("MN0_W", f"{n_width:g}u"), ("MN0_L", f"{n_length:g}u"),
             ("MP0_W", f"{p_width:g}u"), ("MP0_L", f"{p_length:g}u")]
    currents = run(tmp_path, "psc_devices.sp", corner, ["n_low", "n_high", "p_low", "p_high"], sizes)
    n_threshold, n_k = square_law(currents["n_low"], currents["n_high"], LOW_GATE, vdd)
    p_threshold, p_k = square_law(currents["p_low"], currents["p_high"], LOW_GATE, vdd)
    n_prime = n_k * n_length / n_width
    p_prime = p_k * p_length / p_width

    # the estimate is the first inverter's threshold alone and neglects the
    # second stage, because the first has so much gain there that mid passes
    # the second inverter's threshold within a few tens of mV of the first
    # one's, and it neglects velocity saturation
    r = math.sqrt((p_prime * p_width / p_length) / (n_prime * n_width / n_length))
    estimate = (n_threshold + r * (vdd - p_threshold)) / (1 + r)
    estimated = estimate - vdd / 2

    print(f"\n{corner}: Vtn {n_threshold:.3f} V, k'n {n_prime * 1e6:.1f} uA/V^2, "
          f"|Vtp| {p_threshold:.3f} V, k'p {p_prime * 1e6:.1f} uA/V^2")
    print(f"{corner}: threshold {threshold:.4f} V, skew {measured * 1e3:+.1f} mV measured, "
          f"{estimated * 1e3:+.1f} mV estimated (VM {estimate:.4f} V), ratio {measured / estimated:.2f}")

    assert measured < 0 and estimated < 0, (measured, estimated)
    assert 0.5 <= measured / estimated <= 2, (measured, estimated)


def test_a_truncated_log_fails():
    whole = "psc_threshold       =   5.05520e-01\ny_low               =  8.558594e-07\n"
    assert figures(whole, ["psc_threshold", "y_low"]) == {"psc_threshold": 0.50552, "y_low": 8.558594e-07}
    with pytest.raises(AssertionError, match="no y_low"):
        figures(whole[:50], ["psc_threshold", "y_low"])
    with pytest.raises(AssertionError, match="no psc_threshold"):
        figures("psc_threshold       =   5.05e\n", ["psc_threshold"])
    with pytest.raises(AssertionError, match="complained"):
        figures(whole + " .meas dc y_high find v(y) at=1.2 failed!\n", ["psc_threshold"])
