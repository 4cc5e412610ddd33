import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from odlet import rules

ROOT = Path(__file__).resolve().parent.parent
ODB = ROOT / "build" / "block" / "detector.odb"
DEF = ROOT / "build" / "block" / "detector.def"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "block" / f"{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


uses = module("uses")
merge = module("merge")


# cells of the netlist and the block

def test_netlist_uses_every_row_cell():
    assert uses.missing_from_netlist(ROOT / "signoff" / "odlet.toml", ROOT / "block" / "detector.v") == []


def test_netlist_without_a_cell_fails(tmp_path):
    text = (ROOT / "block" / "detector.v").read_text()
    lines = [line for line in text.splitlines() if not line.strip().startswith("odlet_tie ")]
    copy = tmp_path / "detector.v"
    copy.write_text("\n".join(lines))
    assert uses.missing_from_netlist(ROOT / "signoff" / "odlet.toml", copy) == ["odlet_tie"]


def test_cell_named_only_in_a_comment_is_not_used():
    assert uses.netlist_cells("// odlet_tie tie (.HI(x));\nodlet_inv_1 a (.A(x), .Y(y));\n") == {"odlet_inv_1"}


def test_garbled_def_fails():
    with pytest.raises(uses.UseError, match="COMPONENTS"):
        uses.def_cells("DESIGN detector ;\nEND DESIGN\n")
    with pytest.raises(uses.UseError, match="lists 3 components"):
        uses.def_cells("COMPONENTS 3 ;\n - a odlet_tap + FIXED ( 0 0 ) N ;\nEND COMPONENTS\n")


def test_use_check_with_nothing_to_read_fails():
    with pytest.raises(SystemExit) as exit_code:
        uses.main([str(ROOT / "signoff" / "odlet.toml")])
    assert exit_code.value.code != 0


INSTANCE = re.compile(r"^\s*(odlet_\w+)\s+(\w+)\s*\((.*?)\)\s*;", re.MULTILINE | re.DOTALL)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()\s]+)\s*\)")


def chains(text):
    instances = {}
    drivers = {}
    for cell, name, pins in INSTANCE.findall(re.sub(r"//.*", "", text)):
        connections = dict(PIN.findall(pins))
        instances[name] = (cell, connections)
        for pin in ("Y", "X"):
            if pin in connections:
                drivers[connections[pin]] = name

    # back from each nor4 input through the psc stages to the head
    found = {}
    for cell, connections in instances.values():
        if cell != "odlet_nor4_1":
            continue
        for pin in "ABCD":
            stages = []
            name = drivers[connections[pin]]
            while instances[name][0] == "odlet_psc":
                stages.append(name)
                name = drivers[instances[name][1]["A"]]
            found[pin] = (instances[name][0], stages)
    return found


def test_chains_hold_four_psc_in_series():
    text = (ROOT / "block" / "detector.v").read_text()
    found = chains(text)
    assert sorted(found) == ["A", "B", "C", "D"]
    assert {head for head, stages in found.values()} == {"odlet_aoi21_1"}
    assert [len(stages) for head, stages in found.values()] == [4, 4, 4, 4]
    assert len({name for head, stages in found.values() for name in stages}) == 16

    # stage2c taken out and stage2d joined to stage2b
    lines = [line for line in text.splitlines() if not line.strip().startswith("odlet_psc stage2c ")]
    short = "\n".join(lines).replace(".A(pulse2[2])", ".A(pulse2[1])")
    assert [len(stages) for head, stages in chains(short).values()] == [4, 4, 3, 4]


def test_routed_block_uses_every_cell():
    assert DEF.is_file(), "build/block/detector.def is missing, run make block first"
    assert uses.missing_from_block(ROOT / "signoff" / "odlet.toml", DEF) == []


# the procedures of the flow, on a copy of the routed block

def openroad(tmp_path, body, odb=ODB):
    assert odb.is_file(), f"{odb} is missing, run make block first"
    assert shutil.which("openroad"), "openroad is not on the path"
    script = tmp_path / "probe.tcl"
    script.write_text("source block/rows.tcl\nsource block/straps.tcl\n"
                      f"read_db {odb}\n" + body + "\nputs \"probe: done\"\n")
    run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


def tap_named(name):
    # the flow places taps FIRM, which odb will not move
    return f"set inst [[ord::get_db_block] findInst {name}]\n$inst setPlacementStatus PLACED\n"


def test_routed_block_passes_the_checks(tmp_path):
    code, log = openroad(tmp_path, "check_tap_orientation\ncheck_tap_straps\ncheck_rows_filled")
    assert code == 0 and "probe: done" in log, log[-2000:]


@pytest.mark.parametrize("orient", ["MY", "R180"])
def test_tap_mirrored_in_y_refused(tmp_path, orient):
    code, log = openroad(tmp_path, tap_named("tap_4") + f"$inst setOrient {orient}\ncheck_tap_orientation")
    assert code != 0 and "probe: done" not in log
    assert f"tap_4 {orient}" in log


def test_tap_off_its_strap_column_refused(tmp_path):
    move = tap_named("tap_4") + "lassign [$inst getLocation] x y\n$inst setLocation [expr {$x + 480}] $y\n"
    code, log = openroad(tmp_path, move + "check_tap_straps")
    assert code != 0 and "probe: done" not in log
    assert "tap_4: its VSUB pad" in log and "has no VSUB strap" in log


def test_tap_one_column_over_shorts_its_pads(tmp_path):
    # 0.48 um to the right puts the VSUB pad under the VNW strap
    move = tap_named("tap_0") + "lassign [$inst getLocation] x y\n$inst setLocation [expr {$x + 480}] $y\n"
    code, log = openroad(tmp_path, move + "check_tap_straps")
    assert code != 0 and "tap_0: its VSUB pad at x" in log and "lies under or beside the VNW strap" in log


def test_one_site_gap_fails_the_fill_check(tmp_path):
    remove = ("foreach inst [[ord::get_db_block] getInsts] {\n"
              "  if {[[$inst getMaster] getName] == \"odlet_fill_1\"} { odb::dbInst_destroy $inst; break }\n"
              "}\n")
    code, log = openroad(tmp_path, remove + "check_rows_filled")
    assert code != 0 and "probe: done" not in log
    assert "1 sites open" in log


def test_overlapping_cells_fail_the_fill_check(tmp_path):
    move = tap_named("tap_1") + "lassign [$inst getLocation] x y\n$inst setLocation [expr {$x - 480}] $y\n"
    code, log = openroad(tmp_path, move + "check_rows_filled")
    assert code != 0 and "overlaps its neighbour" in log


# tap columns and strap pairs, in dbu of the detector (1000 a um, sites of 480, taps of 960)

def test_tap_columns_of_the_detector(tmp_path):
    code, log = openroad(tmp_path, "puts \"columns: [tap_columns 32]\"")
    assert code == 0 and "columns: 0 15360 30720 37440" in log, log[-2000:]


@pytest.mark.parametrize("pitch, columns", [(37, "0 17760 35520 37440"), (38, "0 18240 36480 37440"),
                                            (39, "0 18720 37440")])
def test_interior_column_only_where_a_whole_tap_fits(tmp_path, pitch, columns):
    code, log = openroad(tmp_path, f"puts \"columns: [tap_columns {pitch}]\"")
    assert code == 0 and f"columns: {columns}\n" in log, log[-2000:]


def test_tap_pitch_under_a_tap_refused(tmp_path):
    code, log = openroad(tmp_path, "tap_columns 1")
    assert code != 0 and "tap pitch of 1 sites is narrower than odlet_tap" in log


@pytest.mark.parametrize("right, pairs", [(960 + 2720 + 960, "pairs: 1440\n"), (960 + 2720 + 950, None)])
def test_strap_pair_needs_its_clearance_to_both_taps(tmp_path, right, pairs):
    # a 2.72 um pair with 0.48 um to each tap needs 3.68 um between the taps
    code, log = openroad(tmp_path, f"puts \"pairs: [strap_pairs {{0 {right}}} 2720 480]\"")
    if pairs:
        assert code == 0 and pairs in log, log[-2000:]
    else:
        assert code != 0 and "no gap between tap columns holds a VDD and VSS strap pair" in log


def test_strap_pair_in_each_gap_that_holds_it(tmp_path):
    # the second gap is too narrow, and the third centres the pair at 15121, which the 5 nm grid takes to 15120
    code, log = openroad(tmp_path, "puts \"pairs: [strap_pairs {0 10000 12000 20003} 2720 480]\"")
    assert code == 0 and "pairs: 4120 15120\n" in log, log[-2000:]


# the flow on rows of 240 sites with a tap column every 32 sites

@pytest.fixture(scope="module")
def wide_rows(tmp_path_factory):
    out = tmp_path_factory.mktemp("wide_rows")
    assert shutil.which("openroad"), "openroad is not on the path"
    environment = dict(os.environ, BLOCK_NETLIST="tests/cases/wide_rows.v", BLOCK_TOP="wide_rows",
                       BLOCK_ROWS="2", BLOCK_ROW_SITES="240", BLOCK_TAP_PITCH="32", BLOCK_OUT=str(out),
                       ODLET_POWER_STRAP=str(rules.POWER_STRAP_WIDTH))
    run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", "-log", str(out / "flow.log"),
                          "block/flow.tcl"], cwd=ROOT, env=environment, capture_output=True, text=True,
                         timeout=600)
    return run.returncode, (out / "flow.log").read_text() if (out / "flow.log").is_file() else "", out


def test_wide_rows_place_route_and_pass_the_strap_check(wide_rows):
    code, log, out = wide_rows
    assert code == 0, log[-3000:]
    assert "odlet: 18 taps in columns at 0.0, 15.36, 30.72, 46.08, 61.44, 76.8, 92.16, 107.52, 114.24 um" in log
    counts = re.findall(r"Number of violations = (\d+)", log)
    assert counts and counts[-1] == "0", counts
    assert (out / "wide_rows.odb").is_file() and (out / "wide_rows.def").is_file()


def test_wide_rows_result_passes_the_strap_check(tmp_path, wide_rows):
    code, log = openroad(tmp_path, "check_tap_straps\ncheck_tap_orientation\ncheck_rows_filled",
                         odb=wide_rows[2] / "wide_rows.odb")
    assert code == 0 and "probe: done" in log, log[-2000:]


def test_vss_strap_over_an_end_tap_refused(tmp_path, wide_rows):
    # the last VSS strap moved onto the right-hand end tap of the first row, where pdngen's
    # pitch once put it
    move = (
        "set block [ord::get_db_block]\n"
        "set tap [$block findInst tap_8]\n"
        "set x [lindex [$tap getLocation] 0]\n"
        "set net [$block findNet VSS]\n"
        "set wire [lindex [$net getSWires] 0]\n"
        "set last {}\n"
        "foreach box [$wire getWires] {\n"
        "  if {![$box isVia] && [[$box getTechLayer] getName] == \"Metal4\"} {\n"
        "    if {$last == {} || [$box xMin] > [$last xMin]} { set last $box }\n"
        "  }\n"
        "}\n"
        "set y0 [$last yMin]\nset y1 [$last yMax]\n"
        "odb::dbSBox_destroy $last\n"
        "odb::dbSBox_create $wire [[ord::get_db_tech] findLayer Metal4] [expr {$x + 160}] $y0 [expr {$x + 960}] $y1 STRIPE\n"
    )
    code, log = openroad(tmp_path, move + "check_tap_straps", odb=wide_rows[2] / "wide_rows.odb")
    assert code != 0 and "probe: done" not in log
    assert "tap_8: its VSUB pad at x 119.18 um lies under or beside the VSS strap at x 119.2 to 120.0 um" in log
    assert "tap_8: its VNW pad at x 119.66 um lies under or beside the VSS strap" in log


# the GDS merge

def lefs():
    return [str(KIT_LEF), str(ROOT / "lef" / "odlet_site.lef")] + sorted(str(p) for p in ROOT.glob("cells/*/*.lef"))


def test_merge_fails_without_a_cells_gds(tmp_path):
    assert DEF.is_file(), "build/block/detector.def is missing, run make block first"
    gds = sorted(str(p) for p in (ROOT / "build" / "gds").glob("*.gds") if p.stem != "odlet_tie")
    with pytest.raises(merge.MergeError, match="no GDS for odlet_tie"):
        merge.merge(str(DEF), lefs(), gds, str(tmp_path / "out.gds"))
    assert not (tmp_path / "out.gds").exists()


def test_merge_fails_on_a_missing_def(tmp_path):
    gds = sorted(str(p) for p in (ROOT / "build" / "gds").glob("*.gds"))
    with pytest.raises(merge.MergeError, match="no DEF"):
        merge.merge(str(tmp_path / "none.def"), lefs(), gds, str(tmp_path / "out.gds"))


@pytest.mark.parametrize("variable, value", [("BLOCK_ROWS", "0"), ("BLOCK_ROW_SITES", "2x40"),
                                             ("BLOCK_TAP_PITCH", "-32")])
def test_flow_refuses_a_garbled_setting(tmp_path, variable, value):
    environment = dict(os.environ, BLOCK_OUT=str(tmp_path), ODLET_POWER_STRAP=str(rules.POWER_STRAP_WIDTH))
    environment[variable] = value
    run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", "block/flow.tcl"], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode != 0
    assert f"{variable} is {value}; it must be a whole number of at least 1" in run.stdout + run.stderr
