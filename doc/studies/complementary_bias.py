# ------------------------------------------------------------------------------
# complementary_bias.py: floor kinds and bias-line settling
# ------------------------------------------------------------------------------
# Run from the repository root after make layout: python3 doc/studies/complementary_bias.py [--jobs 6]
# Part 1 compares the design file's floor (a weak-inversion MOS gate-source voltage across rppd)
# with a plain rppd floor from VBP to VSS sized for the same floor current at tt: the floor current with VCTRL
# at 0 V at the specification's corners and the crossings, and the tune point at VCTRL 0.3 V at
# ss_1v08, ff_1v32 and the crossings. Part 2 runs one long transient at tt for the design file
# and for diodes a third as wide (mirror ratio 24 into the stages), and prints the period
# against time after the kick. Both parts use the schematic cells with the wiring estimate.
import argparse
import copy
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import yaml

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from maple import bench, compose, kit, netlist, supply, tune, wave  # noqa: E402
from maple import design as design_file  # noqa: E402

ROOT      = Path(__file__).resolve().parents[2]
CROSSINGS = ROOT / "doc" / "studies" / "crossings.toml"
RPPD_OHM_PER_UM = 257.0
RPPD_HEADS_OHM  = 70.0
FLOOR_UNIT_UM   = 45.0


# ------------------------------------------------------------------------------
# Bias with a plain rppd floor
# ------------------------------------------------------------------------------
def rppd_floor_bias(design, floor_ohm):
    """The design file's bias with the floor loop and its start-up replaced by one rppd chain from
    VBP to VSS of about floor_ohm."""
    lines = []
    for line in netlist.render("maple_bias", design).splitlines():
        if line.split()[:1] and line.split()[0] in ("XMFBIAS", "XMFSENSE", "XMFPASS", "XMFCOMP", "XMSLOAD", "XMSSENSE", "XMSPULL"):
            continue
        if line.startswith("XRFLR"):
            continue
        if line.startswith(".ends"):
            units = max(1, round(floor_ohm / (FLOOR_UNIT_UM * RPPD_OHM_PER_UM + RPPD_HEADS_OHM)))
            length = (floor_ohm / units - RPPD_HEADS_OHM) / RPPD_OHM_PER_UM
            nodes = ["VBP"] + [f"RPF_{index}" for index in range(1, units)] + ["VSS"]
            lines += [f"XRPF{index} {nodes[index]} {nodes[index + 1]} VSS rppd w=1u l={length:.3f}u b=0"
                      for index in range(units)]
        lines.append(line)
    return "\n".join(lines) + "\n"


def floor_current(job):
    bias_text, corner, folder = job
    deck = "\n".join([
        "* floor current with VCTRL at 0 V",
        kit.header(corner),
        bias_text.replace(".subckt maple_bias VCTRL VBN VBP VDD VSS", ".subckt maple_bias VCTRL VBN VBP VDD VSS\nVFEED VDD VDDF 0")
                 .replace("XMPDIODE VBP VBP VDD VDD", "XMPDIODE VBP VBP VDDF VDD"),
        "vsup vdd 0 {vdd}",
        "vctl vctrl 0 0",
        "xbias vctrl vbn vbp vdd 0 maple_bias",
        ".control", "op", "print i(v.xbias.vfeed)", ".endc", ".end", ""])
    log = kit.run_ngspice(deck, folder)
    values = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("i(v.xbias.vfeed)")]
    return float(values[0])


def tune_point(job):
    design, cells, corner, point, folder = job
    kit.run_ngspice(bench.standalone(design, corner, points=(point,), cells=cells), folder)
    record = tune.read_point(Path(folder) / f"tune_{point}.dat")
    found = tune.judge(record)
    return found.period if found.live else math.nan


# ------------------------------------------------------------------------------
# Settling after the kick
# ------------------------------------------------------------------------------
def narrow_diodes(design_path):
    data = copy.deepcopy(yaml.safe_load(Path(design_path).read_text()))
    bias = data["bias"]
    for entry in ("header_diode", "tail_mirror", "tail_diode", "ctrl_input", "floor_bias", "floor_sense", "floor_pass"):
        width = float(str(bias[entry]["w"]).rstrip("u")) / 3
        bias[entry]["w"] = f"{width:g}u"
        bias[entry]["ng"] = 1
    bias["degeneration"]["w"] = "1u"
    bias["floor"]["l"] = f"{3 * float(str(bias['floor']['l']).rstrip('u')):g}u"
    return design_file.Design(data, "narrow diodes")


def settling(job):
    design, cells, corner, vctrl, folder = job
    deck = bench.with_vctrl(bench.supply(design, settle_ns=0.01, record_ns=50), vctrl)
    kit.run_ngspice(bench.standalone(design, corner, cells=cells, deck=deck), folder)
    columns = wave.read_wrdata(Path(folder) / "supply.dat", ("v(tp0)", "v(tn0)"))
    rising = wave.rising_crossings(columns["time"], columns["v(tp0)"] - columns["v(tn0)"])
    return rising[:-1], np.diff(rising)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--out", default="build/studies/complementary_bias")
    arguments = parser.parse_args()
    out = Path(arguments.out)

    design = design_file.load(design_file.DEFAULT)
    plan = compose.wiring_plan(design)
    cells = compose.cells(design, None, plan)
    corners = dict(kit.corners())
    corners.update({name: corner for name, corner in kit.corners(CROSSINGS).items() if name != "tt"})

    # plain floor of the same typical current
    with ProcessPoolExecutor(arguments.jobs) as pool:
        designed_tt = pool.submit(floor_current, (cells["maple_bias"], corners["tt"], out / "floor_design_tt")).result()
        resistance = corners["tt"].vdd / designed_tt
        for _ in range(4):
            plain_tt = floor_current((rppd_floor_bias(design, resistance), corners["tt"], out / "floor_plain_tt"))
            resistance *= plain_tt / designed_tt
        plain = rppd_floor_bias(design, resistance)
        kinds = {"design": cells["maple_bias"], "rppd": plain}

        print(f"plain rppd floor of {resistance / 1e3:.1f} kohm matches the design's {designed_tt * 1e6:.2f} uA at tt")
        print(f"\n{'corner':<12} {'floor_design_ua':>16} {'floor_rppd_ua':>14}")
        jobs = {(kind, name): pool.submit(floor_current, (text, corner, out / f"floor_{kind}_{name}"))
                for name, corner in corners.items() for kind, text in kinds.items()}
        for name in corners:
            print(f"{name:<12} {jobs[('design', name)].result() * 1e6:16.2f} {jobs[('rppd', name)].result() * 1e6:14.2f}")

        print(f"\n{'corner':<12} {'period_0v3_design_ns':>21} {'period_0v3_rppd_ns':>19}")
        names = ["ss_1v08", "ff_1v32", "ss_1v08_m20", "ff_1v08_85", "ss_1v08_bcs", "ff_1v32_wcs"]
        jobs = {(kind, name): pool.submit(tune_point, (design, dict(cells, maple_bias=text), corners[name], "0.3",
                                                      out / f"tune_{kind}_{name}"))
                for name in names for kind, text in kinds.items()}
        for name in names:
            print(f"{name:<12} {jobs[('design', name)].result() * 1e9:21.3f} {jobs[('rppd', name)].result() * 1e9:19.3f}")

        # settling after the kick at the tt operating point
        narrow = narrow_diodes(design_file.DEFAULT)
        runs = {"ratio 8 (design file)": (design, cells), "ratio 24": (narrow, compose.cells(narrow, None, plan))}
        jobs = {label: pool.submit(settling, (loaded, netlists, corners["tt"], design.tuning.vctrl, out / f"settle_{index}"))
                for index, (label, (loaded, netlists)) in enumerate(runs.items())}
        print(f"\nperiod after the kick at tt, Vctrl {design.tuning.vctrl:g} V, against the last period")
        for label, future in jobs.items():
            starts, periods = future.result()
            shown = "  ".join(f"{start * 1e9:.0f} ns {100 * (period / periods[-1] - 1):+.2f} %"
                              for start, period in zip(starts, periods) if start < 40e-9)
            print(f"{label:<22} last {periods[-1] * 1e9:.4f} ns: {shown}")


if __name__ == "__main__":
    main()
