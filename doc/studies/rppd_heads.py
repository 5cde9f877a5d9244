# ------------------------------------------------------------------------------
# rppd_heads.py: terminal capacitance of one rppd unit, model against extraction
# ------------------------------------------------------------------------------
# Run from the repository root: python3 doc/studies/rppd_heads.py
# The unit of design/maple_ring.yaml is drawn alone with a substrate tap, extracted by signoff,
# and driven at both heads by one AC source, so the current into VSS gives the capacitance of the
# two terminals together.
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from maple import design, kit, units  # noqa: E402

DESIGN = "design/maple_ring.yaml"
FREQUENCY = 1e6


def main():
    unit = design.load(DESIGN).unit
    size = f"w={units.spice(unit.w * 1e-6)} l={units.spice(unit.l * 1e-6)} b=0"
    Path("build/studies").mkdir(parents=True, exist_ok=True)
    Path("build/gds").mkdir(parents=True, exist_ok=True)
    Path("build/studies/rppd_unit.spice").write_text(
        f"* rppd_unit\n.subckt rppd_unit A B VSS\nXR1 A B VSS rppd {size}\n.ends rppd_unit\n")
    subprocess.run(["klayout", "-zz", "-r", "doc/studies/rppd_unit.py", "-rd", f"design={DESIGN}",
                    "-rd", "out=build/gds/rppd_unit.gds"], check=True)
    subprocess.run(["signoff", "extract", "doc/studies/rppd_unit.toml", "rppd_unit"], check=True)
    extracted = Path("build/extracted/rppd_unit.spice").read_text()

    cases = {
        "model, postsim 0": f"x{{n}} t{{n}} t{{n}} g{{n}} rppd {size} postsim=0",
        "model, postsim 1": f"x{{n}} t{{n}} t{{n}} g{{n}} rppd {size} postsim=1",
        "extracted, postsim 0": "x{n} t{n} t{n} g{n} rppd_unit",
        "extracted, postsim 1": "x{n} t{n} t{n} g{n} rppd_unit_postsim",
    }
    lines = [f".lib {kit.models()}/cornerRES.lib res_typ", extracted,
             re.sub(r"(?m)^(X\S+ .* rppd .*)$", r"\1 postsim=1", extracted.replace("rppd_unit", "rppd_unit_postsim"))]
    for index, instance in enumerate(cases.values()):
        lines += [f"v{index} t{index} 0 dc 0.6 ac 1", f"vg{index} g{index} 0 0", instance.format(n=index)]
    measures = " ".join(f"c{index}" for index in range(len(cases)))
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let c{index} = imag(i(vg{index})) / (2 * pi * {FREQUENCY:g})" for index in range(len(cases))]
    lines += [f"print {measures}", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        log = kit.run_ngspice("* rppd unit terminals\n" + "\n".join(lines) + "\n", folder)

    print(f"rppd unit {size}, capacitance to VSS of one terminal (half of both together)")
    for index, name in enumerate(cases):
        value = float(re.search(rf"(?m)^c{index}\s*=\s*(\S+)", log).group(1))
        print(f"{name:<22} {value / 2 * 1e15:7.4f} fF")
    couplings = re.findall(r"(?m)^C\S+ (\S+) (\S+) (\S+)$", extracted)
    print("extracted capacitors:")
    for first, second, value in couplings:
        print(f"  {first:<8} {second:<8} {float(value) * 1e15:7.4f} fF")


if __name__ == "__main__":
    main()
