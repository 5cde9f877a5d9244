# ------------------------------------------------------------------------------
# complementary_trade.py: current model and stage offset of the complementary ring
# ------------------------------------------------------------------------------
# Run from the repository root after make layout: python3 doc/studies/complementary_trade.py
# Schematic cells with the wiring estimate, four secant searches at a time, one thread each.
import copy
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from maple import MapleError, compose, design, kit, oppoint, taps   # noqa: E402
from maple.size import offset, trade                                # noqa: E402

ROOT       = Path(__file__).resolve().parents[2]
DESIGN     = ROOT / "design" / "maple_ring.yaml"
SCRATCH    = ROOT / "build" / "studies" / "complementary_trade"
ADDED      = 10e-15       # on every stage output in the loaded run
LONG_UNIT  = "1u"         # string unit length in the run with other strings
VCTRL_SS   = 0.62         # ss_1v08 operating point of the schematic with the wiring estimate
JOBS       = 4

# runs: corner, capacitance added on every stage output, string unit length, first two Vctrl points
CALIBRATION = {
    "base":    ("tt", 0.0, None, (0.45, 0.5)),
    "loaded":  ("tt", ADDED, None, (0.45, 0.5)),
    "strings": ("tt", 0.0, LONG_UNIT, (0.45, 0.5)),
}
CHECK = {
    "ss_1v08": ("ss_1v08", 0.0, None, (0.6, 0.65)),
}


def sizes(base, unit_length):
    if unit_length is None:
        return base
    data = copy.deepcopy(yaml.safe_load(DESIGN.read_text()))
    data["interp"]["unit"]["l"] = unit_length
    return design.Design(data, f"strings_{unit_length}.yaml")


def search(job):
    name, (corner, added, unit_length, start), base, plan = job
    variant = sizes(base, unit_length)
    cells = compose.cells(variant, None, plan)
    return trade.at_target(variant, kit.corners()[corner], cells, SCRATCH / name, added, first=start[0], second=start[1])


def main():
    base = design.load(DESIGN)
    plan = compose.wiring_plan(base, ROOT / "build" / "gds")
    print(f"wiring estimate: stage output {plan.output_ff:.2f} fF, inner tap {plan.tap_ff:.2f} fF")

    # secant searches of the 1.98 ns point
    runs = {**CALIBRATION, **CHECK}
    with ThreadPoolExecutor(JOBS) as pool:
        futures = {name: pool.submit(search, (name, entry, base, plan)) for name, entry in runs.items()}
        found = {name: future.result() for name, future in futures.items()}

    # fit on the calibration runs
    fit = trade.calibrate([found[name][0] for name in CALIBRATION], base.stages)
    print(f"\neffective load on each stage output = {fit.load * 1e15:.2f} fF")
    print(f"string share = {fit.share:.4f} of 2 VDD / R")

    # model against every run
    print(f"\n{'run':<9}{'corner':>9}{'added_ff':>9}{'unit_l':>7}{'vctrl_v':>9}{'bias_ua':>9}{'string_ohm':>11}"
          f"{'switch_ma':>10}{'strings_ma':>11}{'model_ma':>9}{'sim_ma':>8}{'error':>8}")
    for name, (corner, added, unit_length, _) in runs.items():
        run, result = found[name]
        model = trade.switching_current(fit, run, base.stages)
        switched = trade.switched_current(fit.load + run.added, run.vdd, run.period, base.stages)
        strings = trade.string_current(fit.share, run.vdd, run.resistance)
        print(f"{name:<9}{corner:>9}{added * 1e15:9.1f}{unit_length or '0.5u':>7}{result.vctrl:9.4f}{run.bias * 1e6:9.1f}"
              f"{run.resistance:11.0f}{switched * 1e3:10.3f}{strings * 1e3:11.3f}{model * 1e3:9.3f}"
              f"{run.current * 1e3:8.3f}{model / run.current - 1:+8.1%}")

    # stage offset and half-period spread at ss_1v08
    corner = kit.corners()["ss_1v08"]
    check = found["ss_1v08"][1]
    codes = taps.codes_per_period(base.stages, base.taps)
    stage = offset.run(base, corner, VCTRL_SS, SCRATCH / "offset")
    print(f"\nstage offset at ss_1v08, Vctrl {VCTRL_SS:g} V (1.98 ns point at {check.vctrl:.4f} V): "
          f"gain {stage.gain:.2f}, crossing common mode {stage.common_mode:.3f} V")
    print(f"crossing slope of TP0-TN0 there {check.slope * 1e-9:.3f} V/ns, swing {check.swing:.3f} V")
    print(f"\n{'group':<12}{'offset_mv':>10}{'sd_lsb':>8}")
    for group, value in stage.groups.items():
        sd = trade.half_period_sd(value, check.slope, oppoint.TARGET, base.stages, codes)
        print(f"{group:<12}{value * 1e3:10.3f}{sd:8.3f}")
    total = trade.half_period_sd(stage.total, check.slope, oppoint.TARGET, base.stages, codes)
    print(f"{'all':<12}{stage.total * 1e3:10.3f}{total:8.3f}")
    print(f"\nhalf-period standard deviation = {total:.3f} LSB ({math.sqrt(base.stages) * 2:.2f} x "
          f"{stage.total * 1e3:.2f} mV / {check.slope * 1e-9:.2f} V/ns, over {oppoint.TARGET / codes * 1e12:.1f} ps)")


if __name__ == "__main__":
    try:
        main()
    except MapleError as error:
        sys.exit(f"complementary_trade: {error}")
