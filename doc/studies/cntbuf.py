# ------------------------------------------------------------------------------
# cntbuf.py: load of the counter-clock buffer on tap pair 0
# ------------------------------------------------------------------------------
# Run from the project's root after make extract:
#   python3 doc/studies/cntbuf.py [--corners tt,ss_1v08] [--vctrl tt=0.588,...] [--jobs 2]
# Each corner's probe deck runs twice at one Vctrl without mismatch, on the ring of extracted
# cells with the wiring estimate: once as drawn, once with the buffer instance taken out of
# maple_ring and its stubs out of the wiring estimate. The DNL change of the codes next to both
# crossings of tap pair 0 is printed.
import argparse
import dataclasses
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from maple import MapleError, bench, compose, density, kit, supply  # noqa: E402
from maple import design as design_file  # noqa: E402


def _run(job):
    design, corner, cells, vctrl, folder = job
    deck = bench.standalone(design, corner, cells=cells, deck=bench.probe(design, vctrl=vctrl), klu=True)
    kit.run_ngspice(deck, folder)
    time, differentials, _ = density.read_taps(Path(folder) / "probe.dat", design.stages * design.taps)
    widths, periods = density.code_widths(density.tap_crossings(time, differentials), design.stages * design.taps)
    return widths, periods


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--vctrl", required=True, help="corner=volts pairs with commas between them")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/studies/cntbuf")
    arguments = parser.parse_args()

    design = design_file.load(design_file.DEFAULT)
    plan = compose.wiring_plan(design)
    cells = compose.cells(design, "build/extracted", plan)
    bare = compose.cells(design, "build/extracted", dataclasses.replace(plan, buffer_ff=0.0))
    # CNT_CLK would float with only its load capacitor, so it is held at VSS through 1 Mohm
    bare["maple_ring"], count = supply.BUFFER_LINE.subn("RCNT CNT_CLK VSS 1meg", bare["maple_ring"])
    if count != 1:
        raise MapleError("maple_ring has no single buffer instance")

    known = kit.corners()
    points = dict(pair.split("=") for pair in arguments.vctrl.split(","))
    names = arguments.corners.split(",")
    jobs = []
    for name in names:
        for label, netlists in (("loaded", cells), ("bare", bare)):
            jobs.append((design, known[name], netlists, float(points[name]), Path(arguments.out) / name / label))
    with ProcessPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(_run, jobs))

    print(f"{'corner':<9} {'vctrl_v':>8} {'lsb_loaded_ps':>14} {'lsb_bare_ps':>12}  DNL change by code (LSB)")
    for index, name in enumerate(names):
        (loaded, _), (plain, _) = results[2 * index], results[2 * index + 1]
        shift = density.neighbour_shift(loaded, plain, design.stages, design.taps)
        changes = " ".join(f"{code}:{value:+.4f}" for code, value in shift.items())
        print(f"{name:<9} {float(points[name]):8.4f} {loaded.mean() * 1e12:14.3f} {plain.mean() * 1e12:12.3f}  {changes}")


if __name__ == "__main__":
    try:
        main()
    except MapleError as error:
        print(f"cntbuf: {error}", file=sys.stderr)
        sys.exit(1)
