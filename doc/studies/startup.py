# ------------------------------------------------------------------------------
# startup.py: ring and bias started from a supply ramp
# ------------------------------------------------------------------------------
# Run from the repository root after make layout: python3 doc/studies/startup.py [--jobs 4]
# Every node starts at 0 V, VDD ramps to the corner's supply in 1 ns or 100 ns with VCTRL held
# at 0.3 V, and the last 100 ns of a 250 ns transient are judged by the tune testbench's liveness
# rules. The schematic cells carry the wiring estimate.
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from maple import bench, compose, kit, tune  # noqa: E402
from maple import design as design_file  # noqa: E402

ROOT      = Path(__file__).resolve().parents[2]
CROSSINGS = ROOT / "doc" / "studies" / "crossings.toml"
RAMPS_NS  = (1, 100)
VCTRL     = 0.3


def deck(design, ramp_ns):
    """The tune deck at one Vctrl, with the supply ramped from 0 V and no kick."""
    lines = bench.tune(design, points=(f"{VCTRL:g}",)).splitlines()
    body = []
    for line in lines:
        if line.startswith("vsup "):
            line = f"vsup vdd 0 pwl(0 0 {ramp_ns}n {{vdd}})"
        elif line.startswith("vctl "):
            line = f"vctl vctrl 0 {VCTRL:g}"
        elif line.startswith(".ic "):
            continue
        body.append(line)
    text = "\n".join(body)
    start, end = text.index(".control"), text.index(".endc")
    outputs = " ".join(f"v(t{polarity}{stage * design.taps})" for stage in range(design.stages) for polarity in "pn")
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "tran 5p 250n 150n uic",
                         f"wrdata start.dat {outputs} v(cnt_clk) v(vdd) i(vsup)", ""])
    return text[:start] + control + text[end:] + "\n"


def run(job):
    design, cells, corner, ramp_ns, folder = job
    kit.run_ngspice(bench.standalone(design, corner, cells=cells, deck=deck(design, ramp_ns)), folder)
    return tune.judge(tune.read_point(Path(folder) / "start.dat"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/studies/startup")
    arguments = parser.parse_args()

    design = design_file.load(design_file.DEFAULT)
    cells = compose.cells(design, None, compose.wiring_plan(design))
    corners = dict(kit.corners())
    corners.update({name: corner for name, corner in kit.corners(CROSSINGS).items() if name != "tt"})
    jobs = [(design, cells, corner, ramp, Path(arguments.out) / f"{name}_{ramp}ns")
            for name, corner in corners.items() for ramp in RAMPS_NS]
    print(f"{'corner':<12} {'ramp_ns':>7} {'state':>5} {'period_ns':>10}  note")
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for job, point in zip(jobs, pool.map(run, jobs)):
            print(f"{job[2].name:<12} {job[3]:7d} {'live' if point.live else 'dead':>5} "
                  f"{point.period * 1e9:10.4f}  {point.reason}".rstrip(), flush=True)


if __name__ == "__main__":
    main()
