# ------------------------------------------------------------------------------
# test_tune_ring.py: tune transients of the ring's schematic
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from maple import bench, design, kit, netlist, polarity, taps, tune

ROOT = Path(__file__).resolve().parents[1]

# the central cells before their rework, whose tt operating point lies between 0.5 and 0.6 V
CASE = ROOT / "tests" / "cases" / "central_cells.yaml"


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "tune_post.py")], capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))


def test_tails_off_gives_every_point_dead(tmp_path):
    loaded = design.load(ROOT / "design" / "maple_ring.yaml")
    cells = {cell: netlist.render(cell, loaded) for cell in netlist.CELLS}

    # tails off: VBN held at VSS, the bias left running on a net of its own
    ring = cells["maple_ring"]
    assert "XBIAS VCTRL VBN VBP VDD VSS maple_bias" in ring
    cells["maple_ring"] = ring.replace("XBIAS VCTRL VBN VBP VDD VSS maple_bias",
                                       "VTAILOFF VBN VSS 0\nXBIAS VCTRL VBNFREE VBP VDD VSS maple_bias")
    deck = bench.standalone(loaded, kit.corners()["tt"], cells=cells)
    kit.run_ngspice(deck, tmp_path)

    figures = run_post(tmp_path)
    assert figures["dead_points"] == "7"
    assert "period_min_ns" not in figures and "vctrl_op_v" not in figures


def _one_point(job):
    loaded, cells, point, folder = job
    kit.run_ngspice(bench.standalone(loaded, kit.corners()["tt"], cells=cells, points=(point,)), folder)
    return folder / f"tune_{point}.dat"


def test_cut_buffer_bias_fails_the_clock_not_the_ring(tmp_path):
    loaded = design.load(ROOT / "design" / "maple_ring.yaml")
    cells = {cell: netlist.render(cell, loaded) for cell in netlist.CELLS}

    # the buffer's tail gate on VSS instead of VBN, in a copy of the netlist
    buffer = cells["maple_cntbuf"]
    assert buffer.count("XMTAIL TAIL VBN VSS VSS") == 1
    cells["maple_cntbuf"] = buffer.replace("XMTAIL TAIL VBN VSS VSS", "XMTAIL TAIL VSS VSS VSS")

    # one deck a point, two at a time, gathered into one sweep folder for the post script
    jobs = [(loaded, cells, point, tmp_path / f"run_{point}") for point in bench.VCTRL_POINTS]
    with ProcessPoolExecutor(2) as pool:
        files = list(pool.map(_one_point, jobs))
    sweep = tmp_path / "sweep"
    sweep.mkdir()
    for path in files:
        shutil.copy(path, sweep / path.name)

    figures = run_post(sweep)
    assert figures["dead_points"] == "0"
    assert figures["cnt_clk_fails"] == "7"
    assert "vctrl_op_v" in figures


def test_string_ends_cross_together_on_tune_transient(tmp_path):
    loaded = design.load(ROOT / "design" / "maple_ring.yaml")
    deck = bench.standalone(loaded, kit.corners()["tt"], points=("0.6",))
    kit.run_ngspice(deck, tmp_path)

    time, waves = polarity.waves_from_wrdata(tmp_path / "tune_0.6.dat")
    point = tune.measure(time, waves["TP0"] - waves["TN0"])
    assert point.live, point.reason
    stage_delay = point.period / (2 * loaded.stages)
    assert polarity.check(time, waves, taps.strings(loaded.stages, loaded.taps), stage_delay) == []

    # second source of the period: twice the sum of the stage delays, from each stage's differential output
    settled = time[-1] / 2
    delays = []
    for stage in range(loaded.stages):
        nxt = (stage + 1) % loaded.stages
        here = tune.rising_crossings(time, waves[f"TP{stage * loaded.taps}"] - waves[f"TN{stage * loaded.taps}"])
        after = tune.rising_crossings(time, waves[f"TN{nxt * loaded.taps}"] - waves[f"TP{nxt * loaded.taps}"])
        start = here[here > settled][0]
        delays.append(after[after > start][0] - start)
    assert 2 * sum(delays) == pytest.approx(point.period, rel=0.02)


def test_current_at_operating_point_matches_a_direct_run(tmp_path):
    loaded = design.load(CASE)
    corner = kit.corners()["tt"]
    sweep = ("0.5", "0.6")
    kit.run_ngspice(bench.standalone(loaded, corner, points=sweep), tmp_path / "sweep")
    points, currents = [], []
    for vctrl in sweep:
        time, vd, supply = tune.read_wrdata(tmp_path / "sweep" / f"tune_{vctrl}.dat")
        points.append(tune.measure(time, vd))
        currents.append(tune.mean_supply(time, vd, supply))
    vctrl_op = tune.vctrl_at((0.5, 0.6), points)
    assert vctrl_op is not None, "the operating point is not between 0.5 and 0.6 V at tt"
    interpolated = tune.value_at((0.5, 0.6), currents, vctrl_op)

    # the same figures from one transient at the operating point itself
    exact = f"{vctrl_op:.4f}"
    kit.run_ngspice(bench.standalone(loaded, corner, points=(exact,)), tmp_path / "direct")
    time, vd, supply = tune.read_wrdata(tmp_path / "direct" / f"tune_{exact}.dat")
    direct = tune.measure(time, vd)
    assert direct.period == pytest.approx(tune.TARGET_PERIOD, rel=0.02)
    assert interpolated == pytest.approx(tune.mean_supply(time, vd, supply), rel=0.02)
