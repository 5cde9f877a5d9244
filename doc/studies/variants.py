# ------------------------------------------------------------------------------
# variants.py: operating-point current and tap bins of design variants
# ------------------------------------------------------------------------------
# Run from the repository root: python3 doc/studies/variants.py CORNER VCTRL_LOW VCTRL_HIGH [DESIGN]
# Each variant changes entries of design/maple_ring.yaml (group.device.key = value). The tune
# deck runs at two Vctrl points around the 1.98 ns operating point; the current there is
# interpolated as in the tune bench, and the four bins of stage 1 are read at the upper point.
import copy
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import yaml

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from maple import bench, design, kit, tune  # noqa: E402

VARIANTS = {
    "design file":        {},
    "unit l 0.5u":        {"interp.unit.l": "0.5u"},
    "unit l 1.7u":        {"interp.unit.l": "1.7u"},
    "load_bias w 6u":     {"delay.load_bias.w": "6u"},
    "load_diode w 1.5u":  {"delay.load_diode.w": "1.5u"},
    "pair w 2.5u":        {"delay.pair.w": "2.5u"},
    "pair w 3u":          {"delay.pair.w": "3u"},
    "tail l 0.3u":        {"delay.tail.l": "0.3u"},
}


def variant(changes, source):
    data = yaml.safe_load(Path(source).read_text())
    data = copy.deepcopy(data)
    for path, value in changes.items():
        group, device, key = path.split(".")
        data[group][device][key] = value
    return design.Design(data, "variant")


def stage_bins(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    column = {name: data[:, index] for index, name in enumerate(names)}
    time = column["time"]
    pairs = [(f"v(tp{index})", f"v(tn{index})") for index in range(4, 8)] + [("v(tn8)", "v(tp8)")]
    rising = [tune.rising_crossings(time, column[plus] - column[minus]) for plus, minus in pairs]
    start = rising[0][-3]
    moments = [times[times >= start][0] for times in rising]
    return [1e12 * (later - earlier) for earlier, later in zip(moments, moments[1:])]


def run(job):
    name, changes, corner, points, source = job
    loaded = variant(changes, source)
    deck = bench.standalone(loaded, kit.corners()[corner], points=points)
    taps = " ".join(f"v(tp{index}) v(tn{index})" for index in range(4, 9))
    deck = deck.replace(" i(vsup)\n", f" {taps} i(vsup)\n")
    with tempfile.TemporaryDirectory() as folder:
        kit.run_ngspice(deck, folder)
        sweep = []
        for point in points:
            time, vd, supply = tune.read_wrdata(Path(folder) / f"tune_{point}.dat")
            sweep.append((tune.measure(time, vd), tune.mean_supply(time, vd, supply)))
        bins = stage_bins(Path(folder) / f"tune_{points[-1]}.dat")
    vctrls = [float(point) for point in points]
    vctrl_op = tune.vctrl_at(vctrls, [measured for measured, _ in sweep])
    current = tune.value_at(vctrls, [supply for _, supply in sweep], vctrl_op) if vctrl_op else None
    return name, vctrl_op, current, bins


if __name__ == "__main__":
    corner, low, high = sys.argv[1:4]
    source = sys.argv[4] if len(sys.argv) > 4 else "design/maple_ring.yaml"
    jobs = [(name, changes, corner, (low, high), source) for name, changes in VARIANTS.items()]
    print(f"{'variant':<20} {'vctrl_op_v':>10} {'idd_op_ma':>9}  bins of stage 1 at {high} V (ps)")
    with ProcessPoolExecutor(4) as pool:
        for name, vctrl_op, current, bins in pool.map(run, jobs):
            shown = f"{vctrl_op:10.3f} {current * 1e3:9.3f}" if vctrl_op else f"{'-':>10} {'-':>9}"
            print(f"{name:<20} {shown}  {' '.join(f'{value:5.1f}' for value in bins)}")
