import itertools
import os

import pytest

from odlet import char, cli, liberty

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "extracted", "odlet_inv_1.spice")
TYP = char.Corner("typ", "tt", 1.2, 25.0)


def test_inverter_arc_is_negative_unate():
    arcs = char.arcs_of(["A"], {"Y": "!A"})
    assert [(a.pin, a.output, a.sense, a.side) for a in arcs] == [("A", "Y", "negative_unate", {})]


def test_side_states_of_a_nand2():
    arcs = char.arcs_of(["A", "B"], {"Y": "!(A&B)"})
    assert {(a.pin, tuple(a.side.items())) for a in arcs} == {("A", (("B", 1),)), ("B", (("A", 1),))}


@pytest.mark.parametrize("candidates", [[("one", 3.0), ("two", 5.0)], [("two", 5.0), ("one", 3.0)]])
def test_slowest_side_state_in_either_order(candidates):
    assert char.slowest(candidates)[0] == "two"


@pytest.mark.parametrize("states", [[("!A", 22.7), ("A", 52.4)], [("A", 52.4), ("!A", 22.7)]])
def test_worst_leakage_in_either_order(states):
    assert char.worst_leakage(states) == ("A", 52.4)


def test_picks_refuse_nothing_to_pick():
    with pytest.raises(char.CharError):
        char.slowest([])
    with pytest.raises(char.CharError):
        char.worst_leakage([])


def deck_parts():
    arcs = char.arcs_of(["A"], {"Y": "!A"})
    ports = ["A", "Y", "VDD", "VNW", "VSS", "VSUB"]
    return char.deck("odlet_inv_1", TYP, "x.spice", ports, ["A"], ["Y"], arcs, [0.0186], [0.001])


def good_log():
    _, copies, states = deck_parts()
    lines = ["odlet: leak 0 1.9e-11 1.8e-11", "odlet: leak 1 4.4e-11 3.2e-11"]
    lines.append("odlet: point 31p 0 1e-11 2e-11 1e-11 1e-11 1e-15 -1e-16 3e-15 -3e-15")
    lines.append("odlet: done")
    return "\n".join(lines), copies, states


def test_parse_reads_a_complete_log():
    log, copies, states = good_log()
    leakage, points = char.parse(log, copies, states, [0.0186])
    assert leakage == {0: (1.9e-11, 1.8e-11), 1: (4.4e-11, 3.2e-11)}
    assert points[(31.0, 0)][0] == 1e-11


@pytest.mark.parametrize("damage", [
    lambda log: log.replace("odlet: point 31p 0 1e-11", "odlet: point 31p 0 "),      # failed measure
    lambda log: log.replace("odlet: leak 1 4.4e-11 3.2e-11\n", ""),                   # a state missing
    lambda log: log.replace(" 3.2e-11", ""),                                          # VDD share missing
    lambda log: log.replace("odlet: done", ""),                                       # stopped early
    lambda log: "Error: measure  delay_in_rise_0  (TRIG) : out of interval\n" + log,
    lambda log: log + "\n meas tran slew_in_rise_0 trig v(out0) val=0.24 fall=1 failed!",
    lambda log: log.replace("2e-11", "2e-1x"),
])
def test_parse_refuses_a_damaged_log(damage):
    log, copies, states = good_log()
    with pytest.raises(char.CharError):
        char.parse(damage(log), copies, states, [0.0186])


def test_missing_netlist_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "char"
    code = cli.main(["char", "--cells", "odlet_inv_1", "--corner", "typ", "--views", os.path.join(ROOT, "cells"),
                     "--extracted", str(tmp_path / "none"), "--work", str(tmp_path / "runs"), "--out", str(out),
                     "--limits", os.path.join(ROOT, "signoff", "odlet.limits.toml")])
    assert code != 0
    assert not out.exists()


def test_unknown_corner_fails():
    with pytest.raises(char.CharError, match="no corner fast"):
        char.read_corners(os.path.join(ROOT, "signoff", "odlet.limits.toml"), ["fast"])


def damaged_netlist(tmp_path, old, new):
    with open(NETLIST) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "odlet_inv_1.spice"
    path.write_text(text.replace(old, new))
    return str(path)


def test_ngspice_error_fails(tmp_path):
    netlist = damaged_netlist(tmp_path, "sg13_lv_nmos", "sg13_lv_nmos_none")
    with pytest.raises(char.CharError):
        char.characterise("odlet_inv_1", TYP, netlist, str(tmp_path / "run"), [0.0186], [0.001])


def test_output_that_never_switches_fails(tmp_path):
    # the pull-down drives a floating node, so Y never falls and a measure fails
    netlist = damaged_netlist(tmp_path, "X1 Y A VSS VSUB", "X1 n1 A VSS VSUB")
    with pytest.raises(char.CharError):
        char.characterise("odlet_inv_1", TYP, netlist, str(tmp_path / "run"), [0.0186], [0.001])


def test_writer_refuses_an_empty_row():
    rows = [[0.1] * 7 for _ in range(7)]
    rows[3] = []
    with pytest.raises(liberty.LibertyError, match="row"):
        liberty.table_text(rows)


def test_writer_refuses_a_missing_row():
    with pytest.raises(liberty.LibertyError, match="rows"):
        liberty.table_text([[0.1] * 7 for _ in range(6)])


def test_leakage_and_transients_in_separate_decks():
    decks, copies, states = deck_parts()
    assert sorted(decks) == ["char.sp", "leak.sp"]
    assert "xleak" not in decks["char.sp"] and "tran " in decks["char.sp"]
    assert "xleak" in decks["leak.sp"] and "tran " not in decks["leak.sp"]
    assert "odlet: done" in decks["char.sp"] and "odlet: done" in decks["leak.sp"]


def test_parse_needs_the_end_of_every_deck():
    log, copies, states = good_log()
    char.parse(log + "\nodlet: done", copies, states, [0.0186], decks=2)
    with pytest.raises(char.CharError, match="end of a deck"):
        char.parse(log, copies, states, [0.0186], decks=2)


AOI21_NETLIST = os.path.join(ROOT, "build", "extracted", "odlet_aoi21_1.spice")


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_each_timing_table_takes_its_own_slowest_side_state(tmp_path, monkeypatch, order):
    """B1 of odlet_aoi21_1 has three side states. The made-up figures make one state slowest for
    cell_rise and fall_transition, one for rise_transition and one for cell_fall, in every order;
    each table must come from its own state, every later row from the second deck's copy of it,
    and each energy table from the state of its edge's delay."""
    assert os.path.exists(AOI21_NETLIST), "build/extracted/odlet_aoi21_1.spice is missing, run make first"
    slews, loads = [0.0186, 0.0966, 0.174], [0.001, 0.0234]
    arcs = char.arcs_of(["A1", "A2", "B1"], {"Y": "!(A1&A2|B1)"})
    b1 = [index for index, arc in enumerate(arcs) if arc.pin == "B1"]
    first, second, third = (b1[position] for position in order)
    wanted = {"cell_rise": first, "rise_transition": second, "cell_fall": third, "fall_transition": first}
    needed = sorted({index for index, arc in enumerate(arcs) if arc.pin != "B1"} | set(wanted.values()))
    decks = []

    def run_deck(folder, text, name="char.sp"):
        decks.append(name)
        return name

    def parse(log, copies, states, deck_slews, count=1):
        leakage = {state["index"]: (1e-12, 1e-12) for state in states}
        points = {}
        for slew in deck_slews:
            ramp = char.ramp_key(slew)
            for copy in copies:
                if log.startswith("leak"):
                    # B1 is negative unate: the input rise gives the output fall
                    scale = 1e-11 * (1 + copy["load_index"])
                    big = {name: 3 if copy["arc"] == index else 1 for name, index in wanted.items()}
                    values = [scale * big["cell_fall"], scale * big["cell_rise"],
                              scale * big["fall_transition"], scale * big["rise_transition"], 0.0, 0.0]
                else:
                    # the second deck: figures that name their slew, load, arc and table
                    base = 1e-12 * (1000 * slews.index(slew) + 100 * copy["arc"] + copy["load_index"])
                    charge = 1e-15 * (1 + copy["arc"])
                    values = [base, base + 50e-12, base + 20e-12, base + 70e-12, charge, 10 * charge]
                points[(ramp, copy["index"])] = values + [1e-15, -1e-15]
        return leakage, points

    monkeypatch.setattr(char, "run_deck", run_deck)
    monkeypatch.setattr(char, "parse", parse)
    result = char.characterise("odlet_aoi21_1", TYP, AOI21_NETLIST, str(tmp_path), slews, loads)
    assert decks == ["leak.sp", "char.sp", "rest.sp"]
    table = next(table for table in result.arcs if table.pin == "B1")
    assert {name: arc.side for name, arc in table.sides.items()} == {
        name: arcs[index].side for name, index in wanted.items()}
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        assert getattr(table, name)[0] == [0.03, 0.06]
    offsets = {"cell_rise": 50, "rise_transition": 70, "cell_fall": 0, "fall_transition": 20}
    window = (char.EDGE_GAP_NS - 0.5) * 1e-9
    for row in (1, 2):
        for name, offset in offsets.items():
            base = 1000 * row + 100 * needed.index(wanted[name]) + offset
            assert getattr(table, name)[row] == [pytest.approx((base + load) * 1e-3) for load in (0, 1)], name
        rise_charge = 10e-15 * (1 + needed.index(wanted["cell_rise"]))
        fall_charge = 1e-15 * (1 + needed.index(wanted["cell_fall"]))
        assert table.rise_power[row] == [
            pytest.approx((TYP.vdd * (rise_charge - 1e-12 * window) - load * 1e-12 * TYP.vdd ** 2) * 1e12)
            for load in loads]
        assert table.fall_power[row] == [pytest.approx(TYP.vdd * (fall_charge - 1e-12 * window) * 1e12)] * 2
    assert [table.pin for table in result.arcs] == ["A1", "A2", "B1"]


def made_up_points(figures):
    """Figures at one ramp of one copy for each (input rise delay, input fall delay, input rise slew, input fall slew)."""
    return {(31.0, index): [*values, 0.0, 0.0, 0.0, 0.0] for index, values in enumerate(figures)}


def test_table_states_follow_the_sense():
    arcs = [char.Arc("A", "Y", "positive_unate", {"B": 0}), char.Arc("A", "Y", "positive_unate", {"B": 1})]
    copies = [{"index": 0, "arc": 0}, {"index": 1, "arc": 1}]
    points = made_up_points([(2e-11, 1e-11, 1e-11, 2e-11), (1e-11, 2e-11, 2e-11, 1e-11)])

    # a positive unate pin rises on the input rise
    assert char.table_states(arcs, copies, points, 31.0) == [
        {"cell_rise": 0, "rise_transition": 1, "cell_fall": 1, "fall_transition": 0}]
    negative = [char.Arc(a.pin, a.output, "negative_unate", a.side) for a in arcs]
    assert char.table_states(negative, copies, points, 31.0) == [
        {"cell_rise": 1, "rise_transition": 0, "cell_fall": 0, "fall_transition": 1}]


def test_table_states_refuse_a_pin_of_both_senses():
    arcs = [char.Arc("A", "Y", "positive_unate", {"B": 0}), char.Arc("A", "Y", "negative_unate", {"B": 1})]
    copies = [{"index": 0, "arc": 0}, {"index": 1, "arc": 1}]
    with pytest.raises(char.CharError, match="not unate"):
        char.table_states(arcs, copies, made_up_points([(1e-11,) * 4] * 2), 31.0)
