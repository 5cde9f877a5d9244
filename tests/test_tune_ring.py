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


def test_cut_buffer_pull_up_fails_the_clock_not_the_ring(tmp_path):
    loaded = design.load(ROOT / "design" / "maple_ring.yaml")
    cells = {cell: netlist.render(cell, loaded) for cell in netlist.CELLS}

    # the driver's pMOS gate on VDD instead of BN, in a copy of the netlist, so CNT_CLK never rises
    buffer = cells["maple_cntbuf"]
    assert buffer.count("XMDRVP OUT BN VDD VDD") == 1
    cells["maple_cntbuf"] = buffer.replace("XMDRVP OUT BN VDD VDD", "XMDRVP OUT VDD VDD VDD")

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
    point = tune.judge(tune.read_point(tmp_path / "tune_0.6.dat"))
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


def _states(repeated, stages):
    """Stage outputs of one half that alternate round the ring except at the stage given."""
    states = [1]
    for stage in range(1, stages):
        states.append(states[-1] if stage == repeated else 1 - states[-1])
    return states


def _run_deck(job):
    deck, folder = job
    kit.run_ngspice(deck, folder)
    return folder


def test_halves_out_of_opposition_are_dead(tmp_path):
    loaded = design.load(ROOT / "design" / "maple_ring.yaml")
    cells = {cell: netlist.render(cell, loaded) for cell in netlist.CELLS}

    # keepers out and both strings cut between taps 2 and 3, in a copy of the netlist. Each string
    # ends on the other half of the next stage, so whole strings alone hold the halves in opposition.
    delay = cells["maple_delay"].splitlines()
    kept = [line for line in delay if not re.match(r"XMK[NP][NP] ", line)]
    assert len(delay) - len(kept) == 4
    cells["maple_delay"] = "\n".join(kept)
    strings = cells["maple_interp"].splitlines()
    uncut = [line for line in strings if not {"PC", "NC"} & set(line.split()[1:3])]
    assert len(strings) - len(uncut) == 4
    cells["maple_interp"] = "\n".join(uncut)

    # the two halves started in phase, and with their edges five stages apart
    kick = ".ic v(tp0)={vdd} v(tn0)={vdd-0.3}"
    point = f"{tune.VCTRL_NOMINAL:g}"
    stages, stride = loaded.stages, loaded.taps
    jobs = []
    for name, repeated in (("in_phase", 0), ("apart", 5)):
        positive, negative = _states(0, stages), _states(repeated, stages)
        start = " ".join(f"v(tp{stage * stride})={{{'vdd' if high_p else '0'}}} "
                         f"v(tn{stage * stride})={{{'vdd' if high_n else '0'}}}"
                         for stage, (high_p, high_n) in enumerate(zip(positive, negative)))
        deck = bench.standalone(loaded, kit.corners()["tt"], cells=cells, points=(point,))
        assert deck.count(kick) == 1
        jobs.append((deck.replace(kick, f".ic {start}"), tmp_path / name))
    with ProcessPoolExecutor(2) as pool:
        in_phase, apart = pool.map(_run_deck, jobs)

    # in phase, TP0 - TN0 stays near zero while each half runs
    record = tune.read_point(in_phase / f"tune_{point}.dat")
    assert len(tune.rising_crossings(record.time, record.positive - record.vdd / 2)) >= 3
    lines, figures = tune.report(in_phase, (tune.VCTRL_NOMINAL,))
    assert figures["dead_points"] == 1 and "bin_nom_ps" not in figures, lines

    # apart, TP0 - TN0 keeps its full swing, so only the rules on the halves can catch it
    record = tune.read_point(apart / f"tune_{point}.dat")
    assert tune.measure(record.time, record.vd).live
    lines, figures = tune.report(apart, (tune.VCTRL_NOMINAL,))
    assert figures["dead_points"] == 1 and "bin_nom_ps" not in figures, lines
    assert lines[1].split()[1] == "dead" and "  TP0 " in lines[1], lines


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
