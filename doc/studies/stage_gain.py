# ------------------------------------------------------------------------------
# stage_gain.py: small-signal gain of one delay stage per corner
# ------------------------------------------------------------------------------
# Run from the repository root: python3 doc/studies/stage_gain.py
# One stage with its outputs tied to its inputs sets the common mode; a second stage is driven
# differentially about it, and the slope of its differential output at balance is the gain.
import re
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from maple import design, kit, netlist  # noqa: E402

POINTS = (0.3, 0.9)


def gain(job):
    corner_name, vctrl = job
    loaded = design.load()
    cells = "\n".join(netlist.render(cell, loaded) for cell in ("maple_delay", "maple_bias"))
    deck = f"""* stage gain
{kit.header(kit.corners()[corner_name])}
{cells}
vsup vdd 0 {{vdd}}
vctl vctrl 0 {vctrl}
xbias vctrl vbn vbp vdd 0 maple_bias
xref cm cm cm cm vbn vbp vdd 0 maple_delay
ecp inp cm vid 0 0.5
ecn inn cm vid 0 -0.5
vid vid 0 0
xdut inp inn outp outn vbn vbp vdd 0 maple_delay
.control
dc vid -0.02 0.02 0.001
let slope = deriv(v(outp) - v(outn))
meas dc gain find slope when vid=0
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        log = kit.run_ngspice(deck, folder)
    return corner_name, vctrl, float(re.search(r"gain\s*=\s*(\S+)", log).group(1))


if __name__ == "__main__":
    jobs = [(corner, vctrl) for corner in kit.corners() for vctrl in POINTS]
    print(f"{'corner':<8} {'vctrl_v':>7} {'gain':>6}")
    with ProcessPoolExecutor(4) as pool:
        for corner, vctrl, value in pool.map(gain, jobs):
            print(f"{corner:<8} {vctrl:7.1f} {value:6.2f}")
