# ------------------------------------------------------------------------------
# trade.py: calibration of the current-matching trade on recorded runs
# ------------------------------------------------------------------------------
# Run from the repository root: python3 doc/studies/trade.py
# The operating points below were measured with maple op on the composed extracted cells
# (doc/studies/rework.rst, section 3 names each run); this script only runs the DC offset
# and bias testbenches again.
import copy
import math
import sys
from pathlib import Path

import yaml

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from maple import design, kit, netlist                      # noqa: E402
from maple.size import offset, trade                         # noqa: E402

ROOT     = Path(__file__).resolve().parents[2]
BASE     = ROOT / "tests" / "cases" / "central_cells.yaml"
STAGES   = 11
CODES    = 88
PERIOD   = 1.98e-9
ADDED    = 10e-15          # on every stage output in the calibration run

# ------------------------------------------------------------------------------
# Variants: changes to the design file of commit c9e28c8
# ------------------------------------------------------------------------------
VARIANTS = {
    "base": {},
    "v1":   {"interp.unit": {"w": "1u", "l": "0.5u"}},
    "v2":   {"interp.unit": {"w": "2u", "l": "0.5u"}},
    "a2":   {"interp.unit": {"w": "1u", "l": "0.5u"}, "delay.load_bias": {"l": "0.26u"},
             "bias.replica_bias": {"l": "0.26u"}},
    "a3":   {"interp.unit": {"w": "1u", "l": "0.5u"}, "delay.pair": {"l": "0.2u"}},
    "a4":   {"interp.unit": {"w": "1u", "l": "0.5u"}, "delay.load_bias": {"w": "6u"},
             "delay.load_diode": {"w": "1.5u"}, "bias.replica_bias": {"w": "0.75u"}},
    "b1":   {"interp.unit": {"w": "1u", "l": "0.5u"}, "delay.load_bias": {"w": "6u", "l": "0.26u"},
             "delay.load_diode": {"w": "1.5u"}, "bias.replica_bias": {"w": "0.75u", "l": "0.26u"}},
    "b2":   {"interp.unit": {"w": "1u", "l": "0.5u"}, "delay.load_bias": {"w": "6u", "l": "0.26u"},
             "delay.load_diode": {"w": "1.5u"}, "bias.replica_bias": {"w": "0.75u", "l": "0.26u"},
             "delay.pair": {"l": "0.2u"}},
    "e1":   {"interp.unit": {"w": "1u", "l": "0.5u"}, "delay.load_bias": {"w": "12u", "ng": 3},
             "bias.replica_bias": {"w": "1.5u"}},
    "e2":   {"interp.unit": {"w": "1u", "l": "0.5u"}, "delay.pair": {"w": "4u"}, "bias.replica_bias": {"w": "0.7u"}},
    "f1":   {"interp.unit": {"w": "1u", "l": "0.5u"}, "delay.pair": {"l": "0.2u"}, "delay.load_bias": {"l": "0.26u"},
             "delay.load_diode": {"w": "1.5u"}, "bias.replica_bias": {"l": "0.26u"}},
    "h1":   {"interp.unit": {"w": "1u", "l": "0.5u"}, "delay.pair": {"l": "0.2u"}, "delay.load_bias": {"l": "0.26u"},
             "delay.load_diode": {"w": "1.5u"}, "bias.replica_bias": {"w": "0.8u", "l": "0.26u"},
             "bias.degeneration": {"units": 1}, "bias.ctrl_input": {"w": "3u"}},
}

# the attempts of section 4
ATTEMPTS = {
    "attempt 1": {"interp.unit": {"w": "1u", "l": "0.5u"}, "delay.load_bias": {"w": "6u"},
                  "delay.load_diode": {"w": "1.5u"}, "bias.replica_bias": {"w": "0.75u"},
                  "bias.degeneration": {"units": 2}},
    "attempt 2": {"interp.unit": {"w": "1u", "l": "0.5u"}, "delay.pair": {"l": "0.2u"}, "delay.load_bias": {"l": "0.26u"},
                  "delay.load_diode": {"w": "1.5u"}, "bias.replica_bias": {"l": "0.26u"},
                  "bias.degeneration": {"units": 1}, "bias.ctrl_input": {"w": "3u"}},
}
VARIANTS.update(ATTEMPTS)

# ss_1v08 operating points of the attempts, and their 40-sample probes
SS = {
    "attempt 1": ((0.8112, 3.324, 1.438, 3.637), 1.34),
    "attempt 2": ((0.7945, 3.999, 1.503, 3.739), 0.82),
}

# tt operating points with the wiring estimate: Vctrl (V), current (mA), swing (V), slope (V/ns)
TT = {
    "base": (0.7944, 3.793, 1.308, 3.241),
    "v1":   (0.7109, 3.256, 1.301, 3.484),
    "v2":   (0.7665, 3.614, 1.249, 2.836),
    "a2":   (0.8280, 3.832, 1.599, 4.584),
    "a3":   (0.7603, 3.608, 1.329, 3.582),
    "a4":   (0.7293, 3.326, 1.448, 3.921),
    "b1":   (0.8061, 3.941, 1.775, 5.142),
    "b2":   (0.8448, 4.134, 1.761, 5.229),
    "e1":   (0.6771, 3.455, 1.189, 3.010),
    "e2":   (0.5648, 2.703, 0.924, 2.082),
    "f1":   (0.7325, 4.186, 1.684, 4.934),
    "h1":   (0.5541, 4.017, 1.485, 3.824),
    "attempt 1": (0.6154, 3.326, 1.448, 3.930),
    "attempt 2": (0.5844, 4.186, 1.684, 4.935),
}

# base at tt without wiring, and with 10 fF more on every stage output
BARE   = (0.6520, 2.869, 1.231, 2.964)
LOADED = (0.7843, 3.729, 1.304, 3.230)

# base at ss_1v08 without wiring, and the 40-sample probe of each device group there
SS_BASE  = (0.8866, 2.996, 1.296, 3.029)
MEASURED = {"pair": 1.08, "load_bias": 0.69}
ALL      = 1.47


def variant(name):
    data = yaml.safe_load(BASE.read_text())
    data = copy.deepcopy(data)
    for path, changes in VARIANTS[name].items():
        block, device = path.split(".")
        data[block][device].update(changes)
    return design.Design(data, f"{name}.yaml")


def bias_current(sizes, corner, vctrl, folder):
    deck = "\n".join(["* bias current", kit.header(corner), netlist.render("maple_bias", sizes),
                      "vsup vdd 0 {vdd}", f"vctl vctrl 0 {vctrl:g}", "xbias vctrl vbn vbp vdd 0 maple_bias",
                      ".control", "op", "print -i(vsup)", ".endc", ".end", ""])
    log = kit.run_ngspice(deck, folder)
    line = next(line for line in log.splitlines() if line.strip().startswith("-i(vsup)"))
    return float(line.split("=")[1])


def run(point):
    vctrl, current, swing, slope = point
    return trade.Run(current * 1e-3, swing, slope * 1e9, PERIOD)


def main():
    corners = kit.corners()
    scratch = ROOT / "build" / "studies" / "trade"
    base = variant("base")

    # edge factor from the bare and loaded base
    bias_bare = bias_current(base, corners["tt"], BARE[0], scratch / "bias_bare")
    bias_loaded = bias_current(base, corners["tt"], LOADED[0], scratch / "bias_loaded")
    edge = trade.calibrate_edge(run(BARE), run(LOADED), ADDED, STAGES, (bias_bare + bias_loaded) / 2)
    print(f"bias current at tt: {bias_bare * 1e6:.1f} and {bias_loaded * 1e6:.1f} uA")
    print(f"edge factor = {edge:.3f}; bare load = {trade.load_of(run(BARE), STAGES, edge, bias_bare) * 1e15:.1f} fF")

    # offset factors from the group probes of the base
    found = offset.run(base, corners["ss_1v08"], SS_BASE[0], scratch / "offset_base")
    factors = {}
    for group, measured in MEASURED.items():
        model = trade.half_period_sd(found.groups[group], SS_BASE[3] * 1e9, PERIOD, STAGES, CODES)
        factors[group] = measured / model
        print(f"{group}: DC offset {found.groups[group] * 1e3:.2f} mV, model {model:.3f} LSB, probe {measured:.2f} LSB, "
              f"factor {factors[group]:.2f}")
    together = math.hypot(*MEASURED.values())
    factors["all"] = ALL / together
    print(f"all devices: probe {ALL:.2f} LSB against the groups' root sum of squares {together:.2f} LSB, "
          f"factor {factors['all']:.2f}")

    # every variant at tt
    print(f"\n{'variant':<10}{'idd_ma':>8}{'swing_v':>9}{'v_per_ns':>9}{'shape':>7}{'load_ff':>9}"
          f"{'pair_mv':>9}{'load_mv':>9}{'eff_mv':>8}{'sd_lsb':>8}{'product':>9}")
    reference = None
    for name in VARIANTS:
        sizes = variant(name)
        point = run(TT[name])
        bias = bias_current(sizes, corners["tt"], TT[name][0], scratch / f"bias_{name.replace(' ', '_')}")
        load = trade.load_of(point, STAGES, edge, bias)
        groups = offset.run(sizes, corners["ss_1v08"], 0.88, scratch / f"offset_{name.replace(' ', '_')}").groups
        effective = factors["all"] * math.hypot(factors["pair"] * groups["pair"], factors["load_bias"] * groups["load_bias"])
        sd = trade.half_period_sd(effective, point.slope, PERIOD, STAGES, CODES)
        product = (point.current - bias) * 1e3 * sd
        reference = reference or product
        print(f"{name:<10}{point.current * 1e3:8.3f}{point.swing:9.3f}{point.slope * 1e-9:9.3f}{trade.shape(point):7.2f}"
              f"{load * 1e15:9.1f}{groups['pair'] * 1e3:9.2f}{groups['load_bias'] * 1e3:9.2f}{effective * 1e3:8.2f}"
              f"{sd:8.3f}{product / reference:9.3f}")

    # model against the probes of the attempts at ss_1v08
    print(f"\n{'attempt':<10}{'slope':>8}{'eff_mv':>8}{'model':>8}{'probe':>8}")
    for name, (point, measured) in SS.items():
        sizes = variant(name)
        groups = offset.run(sizes, corners["ss_1v08"], point[0], scratch / f"offset_ss_{name.replace(' ', '_')}").groups
        effective = factors["all"] * math.hypot(factors["pair"] * groups["pair"], factors["load_bias"] * groups["load_bias"])
        sd = trade.half_period_sd(effective, point[3] * 1e9, PERIOD, STAGES, CODES)
        print(f"{name:<10}{point[3]:8.3f}{effective * 1e3:8.2f}{sd:8.3f}{measured:8.2f}")


if __name__ == "__main__":
    main()
