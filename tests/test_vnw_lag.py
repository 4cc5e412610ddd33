import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "extracted", "odlet_inv_1.spice")


def ngspice(folder, deck):
    init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(init, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert "failed" not in log, log[-2000:]
    return log


def figure(log, name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    assert match, f"{name} not printed"
    return float(match.group(1))


def test_full_lag_matches_a_lone_pmos_junction(tmp_path):
    assert os.path.exists(NETLIST), "run make first: no extracted netlist"
    with open(os.path.join(ROOT, "benches", "vnw_lag.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    bench = "\n".join([title, ".lib cornerMOSlv.lib mos_tt", f".include {NETLIST}", ".param vdd=1.2",
                       ".temp 25", body])
    bench_dir = tmp_path / "bench"
    bench_dir.mkdir()
    high = figure(ngspice(bench_dir, bench), "lag_full_high_ua")

    check_dir = tmp_path / "check"
    check_dir.mkdir()
    with open(os.path.join(ROOT, "tests", "cases", "vnw_lag_check.sp")) as handle:
        lone = figure(ngspice(check_dir, handle.read()), "source_junction_ua")

    # with A high, Y sits at 0 V like VNW, so only the source junction conducts
    assert high > 0 and lone > 0
    assert high == pytest.approx(lone, rel=0.1)
