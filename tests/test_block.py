import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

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


def test_routed_block_uses_every_cell():
    assert DEF.is_file(), "build/block/detector.def is missing, run make block first"
    assert uses.missing_from_block(ROOT / "signoff" / "odlet.toml", DEF) == []


# the procedures of the flow, on a copy of the routed block

def openroad(tmp_path, body):
    assert ODB.is_file(), "build/block/detector.odb is missing, run make block first"
    assert shutil.which("openroad"), "openroad is not on the path"
    script = tmp_path / "probe.tcl"
    script.write_text("source block/rows.tcl\nsource block/straps.tcl\n"
                      f"read_db {ODB}\n" + body + "\nputs \"probe: done\"\n")
    run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


def tap_named(name):
    # the flow places taps FIRM, which odb will not move
    return f"set inst [[ord::get_db_block] findInst {name}]\n$inst setPlacementStatus PLACED\n"


def test_routed_block_passes_the_checks(tmp_path):
    code, log = openroad(tmp_path, "check_tap_orientation\ncheck_well_straps\ncheck_rows_filled")
    assert code == 0 and "probe: done" in log, log[-2000:]


@pytest.mark.parametrize("orient", ["MY", "R180"])
def test_tap_mirrored_in_y_refused(tmp_path, orient):
    code, log = openroad(tmp_path, tap_named("tap_4") + f"$inst setOrient {orient}\ncheck_tap_orientation")
    assert code != 0 and "probe: done" not in log
    assert f"tap_4 {orient}" in log


def test_tap_off_its_strap_column_refused(tmp_path):
    move = tap_named("tap_4") + "lassign [$inst getLocation] x y\n$inst setLocation [expr {$x + 480}] $y\n"
    code, log = openroad(tmp_path, move + "check_well_straps")
    assert code != 0 and "probe: done" not in log
    assert "tap_4: its VSUB pad" in log and "has no VSUB strap" in log


def test_tap_one_column_over_shorts_its_pads(tmp_path):
    # 0.48 um to the right puts the VSUB pad under the VNW strap
    move = tap_named("tap_0") + "lassign [$inst getLocation] x y\n$inst setLocation [expr {$x + 480}] $y\n"
    code, log = openroad(tmp_path, move + "check_well_straps")
    assert code != 0 and "tap_0: its VSUB pad lies under a VNW strap" in log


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
