# ------------------------------------------------------------------------------
# tune_post.py: ring period figures from the tune sweep
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from maple import MapleError  # noqa: E402
from maple import tune  # noqa: E402


def shown(value, decimals):
    return "-" if math.isnan(value) else f"{value:.{decimals}f}"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MapleError("SIGNOFF_DIR is not set")

    # every file is read before anything is printed
    points, currents = [], []
    for vctrl in tune.VCTRL:
        time, vd, supply = tune.read_wrdata(Path(folder) / f"tune_{vctrl:g}.dat")
        points.append(tune.measure(time, vd))
        currents.append(tune.mean_supply(time, vd, supply) if points[-1].live else math.nan)

    # point table
    lines = [f"{'vctrl_v':>8} {'state':>5} {'period_ns':>10} {'swing_mv':>9} {'idd_ma':>7}  note"]
    for vctrl, point, current in zip(tune.VCTRL, points, currents):
        state = "live" if point.live else "dead"
        lines.append(f"{vctrl:8.1f} {state:>5} {shown(point.period * 1e9, 4):>10} "
                     f"{shown(point.swing * 1e3, 1):>9} {shown(current * 1e3, 3):>7}  {point.reason}".rstrip())

    # figures
    live = {vctrl: point.period for vctrl, point in zip(tune.VCTRL, points) if point.live}
    figures = {}
    if live:
        figures["period_min_ns"] = min(live.values()) * 1e9
        figures["period_max_ns"] = max(live.values()) * 1e9
    figures["dead_points"] = len(points) - len(live)
    if tune.VCTRL_NOMINAL in live:
        figures["bin_nom_ps"] = tune.bin_ps(live[tune.VCTRL_NOMINAL])
    vctrl_op = tune.vctrl_at(tune.VCTRL, points)
    if vctrl_op is not None:
        figures["vctrl_op_v"] = vctrl_op

        # supply current at the operating point, interpolated between the two live points around it
        current = tune.value_at(tune.VCTRL, currents, vctrl_op)
        if current is not None:
            figures["idd_op_ma"] = current * 1e3
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]

    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except MapleError as error:
        print(f"tune_post: {error}", file=sys.stderr)
        sys.exit(1)
