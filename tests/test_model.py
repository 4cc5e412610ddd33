import pytest

from odlet import cli, description, families, levels, model, placement, rows, spice
from solving import CONTACT, CONTACT_TO_GATE, cell_model, contacts_at_cnt_f, model_of

CELLS = ["odlet_inv_1", "odlet_nand4_1", "odlet_nor4_1", "odlet_aoi21_1"]


@pytest.fixture(scope="module")
def solutions():
    return {name: model.solve(cell_model(name)) for name in CELLS}


def gates(items):
    return [item.net for item in items if item.kind == "gate"]


def test_nor4_nmos_row_is_one_activ_piece(solutions):
    items = solutions["odlet_nor4_1"].orders["nmos"]
    assert items[0].new_island
    assert not any(item.new_island for item in items[1:])
    assert len(gates(items)) == 4


def test_nand4_stack_shares_uncontacted_inner_nodes(solutions):
    items = solutions["odlet_nand4_1"].orders["nmos"]
    assert not any(item.new_island for item in items[1:])
    assert len(gates(items)) == 4
    inner = [item for item in items[1:-1] if item.kind == "diff"]
    assert sorted(item.net for item in inner) == ["n1", "n2", "n3"]
    assert not any(item.contacted for item in inner)


def test_sharing_found_from_a_bad_order():
    name, family, sizes, pins = cli.family_of_name("odlet_nor4_1")
    _, subckt = families.schematic(name, family, sizes)
    counts = rows.terminal_counts(subckt)
    bad = [finger if finger.left == "VSS" else finger.flipped() for finger in rows.fingers_of(subckt, "nmos")]
    assert rows.breaks(rows.chain(bad, counts, subckt.ports)) == 3

    found = rows.orders(bad, counts, subckt.ports, lambda items: True)
    assert min(rows.breaks(items) for _, items in found) == 0

    fingers = {"nmos": bad, "pmos": rows.fingers_of(subckt, "pmos")}
    solution = model.solve(model.CellModel(name, fingers, pins, counts, subckt.ports))
    assert rows.breaks(solution.orders["nmos"]) == 0


def pads_over_gates(sub):
    for _, _, off in sub.bars:
        sub.model.Add(off == 0)


def no_top_contacts(sub):
    for v in sub.slot_list:
        if "top" in v:
            sub.model.Add(v["top"] == 0)


def one_height_and_pads_over_gates(sub):
    pads_over_gates(sub)
    no_top_contacts(sub)


def test_aoi21_fails_with_every_contact_at_cnt_f_one_height_and_pads_over_gates():
    def hook(sub):
        contacts_at_cnt_f(sub)
        one_height_and_pads_over_gates(sub)

    with pytest.raises(model.ModelError, match="no solution up to 8 sites"):
        model.solve(cell_model("odlet_aoi21_1"), hook=hook, max_sites=8)


def test_nor4_routes_with_every_contact_at_cnt_f():
    solution = model.solve(cell_model("odlet_nor4_1"), hook=contacts_at_cnt_f, max_sites=8)
    assert solution.sites == 7

    # the hook held in the final run
    items = solution.orders["nmos"]
    x = [solution.values[f"nmos.{index}.x"] for index in range(len(items))]
    for index in range(len(items) - 1):
        if items[index].kind == "diff" and items[index + 1].kind == "gate":
            assert x[index + 1] - x[index] == CONTACT + CONTACT_TO_GATE


# a pad over its gate may sit 15 steps right or 2 steps left of the gate's x; off it, on its GatPoly
# bar, it may sit anywhere between the row margins
@pytest.mark.parametrize("offset, over, expected", [(15, True, {"optimal", "feasible"}), (16, True, {"infeasible"}),
                                                    (-2, True, {"optimal", "feasible"}), (-3, True, {"infeasible"}),
                                                    (16, False, {"optimal", "feasible"}),
                                                    (-3, False, {"optimal", "feasible"})])
def test_inv_pad_at_the_pad_rule_limit(offset, over, expected):
    problem = cell_model("odlet_inv_1")
    n_items, p_items = problem.subproblems(4)[0]
    gate = next(index for index, item in enumerate(n_items) if item.kind == "gate")
    assert levels.g(n_items[gate].length) == 13 and levels.PAD == 30

    def hook(sub):
        sub.model.Add(sub.pad["nmos", gate] == sub.x["nmos", gate] + offset)
        if over:
            pads_over_gates(sub)

    sub = problem.build(4, n_items, p_items)
    assert sub.solve(hook=hook) in expected


def bar_row(pads):
    """Two series gates, each with its pad at the given offset from the gate's x."""
    items = [rows.Item("diff", "VSS", width=0.5, new_island=True), rows.Item("gate", "A", width=0.5, length=0.13),
             rows.Item("diff", "n1", contacted=False, width=0.5), rows.Item("gate", "B", width=0.5, length=0.13),
             rows.Item("diff", "Y", width=0.5)]
    row_model = description.Description()

    def var(name, low, high):
        return row_model.NewIntVar(low, high, name)

    placed = placement.place_rows(row_model, var, {"nmos": items}, 10 * levels.SITE)
    for index, offset in zip((1, 3), pads):
        row_model.Add(placed.pad["nmos", index] == placed.x["nmos", index] + offset)
    return row_model, placed.x


# the first pad 21 steps right of its gate's x makes a bar 36 steps long and the second pad sits
# right of its gate, so the bars keep Gat.b (18) with 41 steps between the gates, where the gates
# alone need 18
@pytest.mark.parametrize("gap, status", [(41, "optimal"), (40, "infeasible")])
def test_bars_of_series_gates_keep_gat_b(gap, status):
    row_model, xs = bar_row((21, 15))
    row_model.Add(xs["nmos", 3] == xs["nmos", 1] + 13 + gap)
    row_model.Minimize(xs["nmos", 3])
    assert description.solve_cpsat(row_model, 5, 1).status == status


@pytest.mark.parametrize("name, sites", [("odlet_nand4_1", 7), ("odlet_nor4_1", 7),
                                         ("odlet_aoi21_1", 6), ("odlet_inv_1", 4)])
def test_least_width_with_proof(solutions, name, sites):
    solution = solutions[name]
    assert solution.sites == sites
    assert solution.extra["tried"][sites - 1][0] == "infeasible"


def test_nor4_every_order_pair_infeasible_at_7_sites_with_one_height_and_pads_over_gates():
    problem = cell_model("odlet_nor4_1")
    subproblems = problem.subproblems(7)
    assert len(subproblems) == 20
    statuses = {problem.build(7, n_items, p_items).solve(hook=one_height_and_pads_over_gates)
                for n_items, p_items in subproblems}
    assert statuses == {"infeasible"}


def test_nand4_needs_a_second_height_or_a_pad_off_its_gate():
    problem = cell_model("odlet_nand4_1")
    assert model.solve(problem, hook=one_height_and_pads_over_gates, max_sites=8).sites == 8


def test_line_passes_under_a_vdd_contact_at_the_top():
    solution = model.solve(cell_model("odlet_nand4_1"), hook=pads_over_gates)
    assert solution.sites == 7
    items = solution.orders["pmos"]
    tops = [solution.values[f"pmos.{index}.x"] for index, item in enumerate(items)
            if item.kind == "diff" and solution.values.get(f"pmos.{index}.top")]
    assert tops and all(items[index].net == "VDD" for index, item in enumerate(items)
                        if solution.values.get(f"pmos.{index}.top"))
    lines = [(left, right) for level, net, left, right, _ in solution.segments if level == "prow" and net == "Y"]
    assert any(left < x and x + CONTACT < right for x in tops for left, right in lines)


def test_pad_sits_off_its_gate_on_a_bar():
    solution = model.solve(cell_model("odlet_nand4_1"), hook=no_top_contacts)
    assert solution.sites == 7
    off = []
    for kind, items in solution.orders.items():
        for index, item in enumerate(items):
            if item.kind == "gate":
                x, pad = solution.values[f"{kind}.{index}.x"], solution.values[f"{kind}.{index}.pad"]
                if pad - levels.PAD_HALF > x or pad + levels.PAD_HALF < x + levels.g(item.length):
                    off.append((kind, item.net))
    assert off


@pytest.mark.parametrize("kind, width, fits", [("pmos", 0.72, True), ("pmos", 0.68, True), ("pmos", 0.67, False),
                                               ("nmos", 0.50, False), ("nmos", 0.30, False)])
def test_room_for_two_heights(kind, width, fits):
    problem = cell_model("odlet_inv_1")
    n_items, p_items = problem.subproblems(4)[0]
    table = levels.levels(n_items, p_items)
    assert levels.two_heights(kind, levels.g(width), table) is fits


def test_no_vss_contact_is_offered_the_far_end():
    problem = cell_model("odlet_nor4_1")
    sub = problem.build(7, *problem.subproblems(7)[0])
    tops = {v["slot"].row for v in sub.slot_list if "top" in v}
    assert tops == {"pmos"}


def test_solution_is_the_same_twice(solutions):
    first = solutions["odlet_aoi21_1"]
    second = model.solve(cell_model("odlet_aoi21_1"))
    assert second.segments == first.segments
    assert second.crossings == first.crossings


def inverter_row(length):
    return [rows.Item("diff", "VSS", width=0.5, new_island=True),
            rows.Item("gate", "A", width=0.5, length=length),
            rows.Item("diff", "Y", width=0.5)]


# 68 steps of Cnt.c, Cnt.a and Cnt.f on both sides plus the gate; 4 sites hold 192 - 2 * 36
@pytest.mark.parametrize("length, steps, sites", [(0.13, 81, 4), (0.52, 120, 4), (0.53, 121, 5)])
def test_row_length_at_a_site_boundary(length, steps, sites):
    items = inverter_row(length)
    assert placement.row_length(items) == steps
    assert placement.row_sites(items) == sites


BUFFER = """.subckt odlet_buf_1 A Y VDD VNW VSS VSUB
MN0 X A VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 X A VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MN1 Y X VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 Y X VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
.ends
"""

TIE = """.subckt odlet_tie HI LO VDD VNW VSS VSUB
MN0 LO HI VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 HI LO VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
.ends
"""


GATE_ON_RAIL = """.subckt odlet_tie HI LO VDD VNW VSS VSUB
MN0 LO VDD VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 HI VSS VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
.ends
"""


def test_buffer_joins_its_inner_net_to_both_pads():
    solution = model.solve(model_of(BUFFER, ["A", "Y"]))
    assert solution.sites == 5
    assert solution.extra["tried"][4][0] == "infeasible"
    inner = {level for level, net, *_ in solution.segments if net == "X"}
    assert {"nrow", "npad", "ppad", "prow"} <= inner


def test_tie_solves_with_both_solvers():
    cpsat = model.solve(model_of(TIE, ["HI", "LO"]))
    z3 = model.solve(model_of(TIE, ["HI", "LO"]), solver="z3")
    assert cpsat.sites == z3.sites == 4
    assert set(cpsat.access) == {"HI", "LO"}
    # each output reaches the other row's pad through a gap path, not a path of its own
    paths = {role for _, _, _, _, role in cpsat.segments if role.startswith("path.")}
    assert paths == {"path.gap0.0", "path.gap1.1"}


# odlet_psc at the sizes of the specification's example (--wp-off 4 --wn-on 0.5 --l-on 0.5), with a 0.72 um
# on-state PMOS: the inner net X drives six PMOS fingers of 0.67 and 0.66 um and one long NMOS gate
PSC = """.subckt odlet_psc A Y VDD VNW VSS VSUB
MN0 X A VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 X A VDD VNW sg13_lv_pmos w=0.72u l=0.50u ng=1 m=1
MN1 Y X VSS VSUB sg13_lv_nmos w=0.50u l=0.50u ng=1 m=1
MP1 Y X VDD VNW sg13_lv_pmos w=4.00u l=0.13u ng=1 m=1
.ends
"""


def test_psc_at_the_example_sizes_solves():
    solution = model.solve(model_of(PSC, ["A", "Y"]))
    assert solution.sites == 11
    widths = {item.width for item in solution.orders["pmos"] if item.kind == "gate"}
    assert widths == {0.72, 0.67, 0.66}


def test_gate_on_a_rail_refused():
    with pytest.raises(model.ModelError, match="none on a supply net"):
        model_of(GATE_ON_RAIL, ["HI", "LO"])


@pytest.mark.parametrize("name", ["odlet_nand4_1", "odlet_nor4_1"])
def test_forward_pass_is_the_least_row_span(name):
    problem = cell_model(name)
    checked = 0
    for kind in ("nmos", "pmos"):
        for _, items in problem.row_orders(kind, 9):
            assert placement.row_length(items) == model.least_row(kind, items)
            checked += 1
    assert checked > 20


def test_z3_and_cpsat_agree_on_the_inverter(solutions):
    solution = model.solve(cell_model("odlet_inv_1"), solver="z3")
    assert solution.sites == solutions["odlet_inv_1"].sites == 4


def test_z3_decides_the_nand4_widths():
    # the first-ranked order pair has a layout at 7 sites, and with one height and pads over their
    # gates none; no order pair fits 6 sites
    problem = cell_model("odlet_nand4_1")
    n_items, p_items = problem.subproblems(7)[0]
    assert problem.build(7, n_items, p_items).solve(solver="z3") == "feasible"
    assert problem.build(7, n_items, p_items).solve(hook=one_height_and_pads_over_gates, solver="z3") == "infeasible"
    assert problem.subproblems(6) == []


def test_z3_hit_limit_fails_with_a_message():
    with pytest.raises(model.ModelError, match="z3 gave unknown .*rlimit"):
        model.solve(cell_model("odlet_aoi21_1"), work_limit=1e-6, solver="z3")


def test_unknown_solver_refused():
    with pytest.raises(model.ModelError, match="no solver"):
        model.solve(cell_model("odlet_inv_1"), solver="nosolver")


# folded devices

INVERTER = """.subckt odlet_inv_{drive} A Y VDD VNW VSS VSUB
MN0 Y A VSS VSUB sg13_lv_nmos w={wn:.2f}u l=0.13u ng=1 m=1
MP0 Y A VDD VNW sg13_lv_pmos w={wp:.2f}u l=0.13u ng=1 m=1
.ends odlet_inv_{drive}
"""


def inverter_model(drive, symmetry=True):
    subckt = next(iter(spice.read_text(INVERTER.format(drive=drive, wn=0.5 * drive, wp=0.72 * drive)).values()))
    fingers = {kind: rows.fingers_of(subckt, kind) for kind in ("nmos", "pmos")}
    return model.CellModel(subckt.name, fingers, ["A", "Y"], rows.terminal_counts(subckt), subckt.ports,
                           symmetry=symmetry)


@pytest.mark.parametrize("drive", [2, 3])
def test_identical_fingers_solved_once(drive):
    pruned, unpruned = inverter_model(drive), inverter_model(drive, symmetry=False)
    sites = model.solve(pruned).sites
    assert model.solve(unpruned).sites == sites
    assert 0 < len(pruned.subproblems(sites)) < len(unpruned.subproblems(sites))


def test_four_identical_fingers_give_sixteen_rows():
    fingers = [rows.Finger(f"MN0.0.{index}", "A", "VSS", "Y", 0.5, 0.13) for index in range(4)]
    counts, ports = {"A": 4, "VSS": 4, "Y": 4}, {"A", "Y", "VSS"}
    assert len(rows.orders(fingers, counts, ports, lambda items: True)) == 2 ** 4
    assert len(rows.orders(fingers, counts, ports, lambda items: True, identical=False)) == 24 * 2 ** 4


def no_merged_bars(sub):
    for *_, joined in sub.joins:
        sub.model.Add(joined == 0)


@pytest.fixture(scope="module")
def folded():
    return {name: model.solve(cell_model(name)) for name in ("odlet_inv_4", "odlet_buf_2")}


def test_inv_4_needs_merged_bars(folded):
    assert folded["odlet_inv_4"].sites == 7
    with pytest.raises(model.ModelError, match="no solution up to 8 sites"):
        model.solve(cell_model("odlet_inv_4"), hook=no_merged_bars, max_sites=8)


def test_another_net_crosses_a_bar(folded):
    solution = folded["odlet_inv_4"]
    items = solution.orders["nmos"]
    gates = [index for index, item in enumerate(items) if item.kind == "gate"]
    assert all(solution.values[f"nmos.{left}.{right}.joined"] for left, right in zip(gates, gates[1:]))
    bar = (solution.values[f"nmos.{gates[0]}.bar_l"], solution.values[f"nmos.{gates[-1]}.bar_r"])
    pads = [solution.values[f"nmos.{index}.pad"] for index in gates if solution.values[f"nmos.{index}.has_pad"]]
    crossing = [(left, right) for level, net, left, right, _ in solution.segments
                if level == "npad" and net == "Y" and bar[0] < left and right < bar[1]]
    assert crossing
    assert all(not (left - model.HALF < pad < right + model.HALF) for left, right in crossing for pad in pads)


def test_buffer_output_stage_shares_its_bar(folded):
    solution = folded["odlet_buf_2"]
    assert solution.sites == 6
    joined = [name for name, value in solution.values.items() if name.endswith(".joined") and value]
    assert {name.split(".")[0] for name in joined} == {"nmos", "pmos"}


@pytest.mark.parametrize("name, sites", [("odlet_inv_4", 7), ("odlet_buf_2", 6)])
def test_z3_agrees_on_the_folded_cells(name, sites):
    assert model.solve(cell_model(name), solver="z3").sites == sites


def test_garbled_netlist_refused():
    with pytest.raises(spice.SpiceError):
        spice.read_text(".subckt odlet_inv_4 A Y VDD VNW VSS VSUB\nMN0 Y A\n.ends odlet_inv_4\n")


def test_netlist_without_devices_refused():
    subckt = spice.read_text(".subckt odlet_inv_4 A Y VDD VNW VSS VSUB\n.ends odlet_inv_4\n")["odlet_inv_4"]
    fingers = {kind: rows.fingers_of(subckt, kind) for kind in ("nmos", "pmos")}
    with pytest.raises(model.ModelError, match="needs gates"):
        model.CellModel(subckt.name, fingers, ["A", "Y"], rows.terminal_counts(subckt), subckt.ports)


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.read_file(str(tmp_path / "none.sp"))
