import importlib.util
from pathlib import Path

import pytest

from odlet import cli, description, families, geometry, levels, model, placement, rows, spice, writer
from solving import TWO_COPIES, model_of

ROOT = Path(__file__).resolve().parents[1]
PINS = ["A", "B", "Y"]

# the same stack written as one stack of doubled devices, whose inner node joins both copies
JOINED = """.subckt odlet_nand2_2 A B Y VDD VNW VSS VSUB
MN0 Y A n1 VSUB sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MN1 n1 B VSS VSUB sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MP0 Y A VDD VNW sg13_lv_pmos w=1.44u l=0.13u ng=1 m=1
MP1 Y B VDD VNW sg13_lv_pmos w=1.44u l=0.13u ng=1 m=1
.ends
"""


@pytest.fixture(scope="module")
def two_copies():
    return model.solve(model_of(TWO_COPIES, PINS), max_sites=8)


def test_two_copies_keep_their_inner_nodes_apart(two_copies):
    inner = [item for item in two_copies.orders["nmos"] if item.kind == "diff" and item.net in ("n1", "n2")]
    assert sorted(item.net for item in inner) == ["n1", "n2"]
    assert not any(item.contacted for item in inner)
    drawn = {net for _, net, *_ in two_copies.segments} | {net for _, _, net, *_ in two_copies.crossings}
    assert not drawn & {"n1", "n2"}


@pytest.mark.parametrize("text, device", [
    (JOINED, "MN0 and MN1"),
    (JOINED.replace("MN0 Y A n1 VSUB sg13_lv_nmos w=1.00u", "MN0 Y A n1 VSUB sg13_lv_nmos w=0.50u"), "MN1"),
    (TWO_COPIES.replace("w=0.50u l=0.13u ng=1 m=1\nMN2", "w=0.50u l=0.13u ng=1 m=2\nMN2"), "MN1"),
])
def test_a_stack_with_its_copies_joined_is_refused(text, device):
    with pytest.raises(model.ModelError, match=f"joins the folded {device} in one series stack"):
        model_of(text, PINS)


def test_copy_symmetry_finds_the_same_width_in_fewer_subproblems(two_copies):
    unpruned = model_of(TWO_COPIES, PINS, symmetry=False)
    assert model.solve(unpruned, max_sites=8).sites == two_copies.sites == 7
    pruned = model_of(TWO_COPIES, PINS)
    assert 0 < len(pruned.subproblems(7)) < len(unpruned.subproblems(7))


def test_copies_of_a_stack_are_found_and_told_apart_from_other_stacks():
    fingers = model_of(TWO_COPIES, PINS).fingers
    assert rows.copies_of(fingers["nmos"], {"A", "B", "Y", "VDD", "VNW", "VSS", "VSUB"}) == [["n1", "n2"]]
    assert rows.copies_of(fingers["pmos"], {"A", "B", "Y", "VDD", "VNW", "VSS", "VSUB"}) == []

    # a copy whose inner node sits between other gates is not a copy of the first
    odd = TWO_COPIES.replace("MN2 Y A n2", "MN2 Y B n2").replace("MN3 n2 B VSS", "MN3 n2 A VSS")
    fingers = model_of(odd, PINS).fingers
    assert rows.copies_of(fingers["nmos"], {"A", "B", "Y", "VDD", "VNW", "VSS", "VSUB"}) == []


def test_rows_with_renamed_copies_are_one_order():
    fingers = model_of(TWO_COPIES, PINS).fingers["nmos"]
    counts = rows.terminal_counts(next(iter(spice.read_text(TWO_COPIES).values())))
    ports = {"A", "B", "Y", "VDD", "VNW", "VSS", "VSUB"}
    pruned = rows.orders(fingers, counts, ports, lambda items: True)
    keys = {rows.signature(rows.canonical(items, [["n1", "n2"]])) for _, items in pruned}
    assert len(keys) == len(pruned)
    every = rows.orders(fingers, counts, ports, lambda items: True, identical=False)
    assert {rows.signature(rows.canonical(items, [["n1", "n2"]])) for _, items in every} == keys


@pytest.mark.parametrize("groups, drive, message", [
    ([2, 2], 1, "aoi groups 2,2 are built at drive 2 only, not drive 1"),
    ([2, 1], 2, "aoi groups 2,1 are built at drive 1 only, not drive 2"),
    ([2, 3], 2, "aoi groups 2,3 are not built"),
])
def test_aoi_shapes_not_built_are_refused(groups, drive, message):
    with pytest.raises(families.FamilyError, match=message):
        families.aoi(groups, drive)


def test_aoi22_2_schematic_is_two_copies_of_each_stack():
    name, family, sizes, pins = families.aoi([2, 2], 2)
    _, subckt = families.schematic(name, family, sizes)
    assert (name, pins) == ("odlet_aoi22_2", ["A1", "A2", "B1", "B2", "Y"])
    nmos = sorted((device.drain, device.gate, device.source) for device in subckt.devices
                  if device.model == "sg13_lv_nmos")
    assert nmos == sorted([("Y", "A1", "n1_1"), ("n1_1", "A2", "VSS"), ("Y", "A1", "n1_2"), ("n1_2", "A2", "VSS"),
                           ("Y", "B1", "n2_1"), ("n2_1", "B2", "VSS"), ("Y", "B1", "n2_2"), ("n2_2", "B2", "VSS")])
    assert {device.params["w"] for device in subckt.devices if device.model == "sg13_lv_pmos"} == {"1.44u"}


# the first of two merged A bars may not reach past the second to the B gate beyond it
@pytest.mark.parametrize("reach, status", [(0, "optimal"), (1, "infeasible")])
def test_merged_bars_stay_in_their_order(reach, status):
    items = [rows.Item("diff", "VSS", width=0.5, new_island=True), rows.Item("gate", "A", width=0.5, length=0.13),
             rows.Item("diff", "Y", width=0.5), rows.Item("gate", "A", width=0.5, length=0.13),
             rows.Item("diff", "n1", contacted=False, width=0.5), rows.Item("gate", "B", width=0.5, length=0.13),
             rows.Item("diff", "VSS", width=0.5)]
    row_model = description.Description()
    variables = {}

    def var(name, low, high):
        variables[name] = row_model.NewIntVar(low, high, name)
        return variables[name]

    placement.place_rows(row_model, var, {"nmos": items}, 12 * levels.SITE)
    row_model.Add(variables["nmos.1.bar_r"] == variables["nmos.3.bar_r"] + reach)
    row_model.Minimize(variables["nmos.5.x"])
    assert description.solve_cpsat(row_model, 5, 1).status == status


# odlet_aoi22_2

@pytest.fixture(scope="module")
def aoi22():
    return model.solve(cli.cell_model(*cli.family_of_name("odlet_aoi22_2"))[1])


def test_aoi22_2_is_no_wider_than_the_hand_drawing(aoi22):
    spec = importlib.util.spec_from_file_location("drawing", ROOT / "tests" / "cases" / "odlet_aoi22_2_drawing.py")
    drawing = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(drawing)
    assert aoi22.width * 10 <= drawing.WIDTH
    assert aoi22.extra["tried"][aoi22.sites - 1] == ("infeasible", 0)


def test_aoi22_2_keeps_the_inner_nodes_of_its_copies_apart(aoi22):
    inner = sorted(item.net for item in aoi22.orders["nmos"] if item.kind == "diff" and item.net.startswith("n"))
    assert inner == ["n1_1", "n1_2", "n2_1", "n2_2"]
    drawn = {net for _, net, *_ in aoi22.segments} | {net for _, _, net, *_ in aoi22.crossings}
    assert not drawn & set(inner)


def test_aoi22_2_layout_source_comes_out_as_committed(aoi22):
    name, family, sizes, _ = families.aoi([2, 2], 2)
    origin = f"{family} {' '.join(f'{key}={value}' for key, value in sizes.items())}"
    committed = (ROOT / "cells" / name / f"{name}.py").read_text()
    assert writer.layout_source(geometry.logic_cell(aoi22), origin) == committed
