# ------------------------------------------------------------------------------
# density_checks.py: second sources of the density testbench's figures
# ------------------------------------------------------------------------------
# Run from the project's root after make extract:
#   python3 doc/studies/density_checks.py [--corner tt] [--out build/studies/density_checks]
# On the drawn ring's extraction, without mismatch, at the corner's tuning entry:
#   1 DNL from code density against the bins from the sorted crossing times of the same transient
#   2 the sampler's code against the transistor-level taps at one hit time
#   3 the code-density bin against the tune deck's period over 88 at the same Vctrl
#   4 the crossing-time figures at a Vctrl whose period is about 3 % longer, the search's tolerance
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from maple import MapleError, bench, compose, density, kit, sampler, tune, wave  # noqa: E402
from maple import design as design_file  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/studies/density_checks")
    arguments = parser.parse_args()

    design = design_file.load(design_file.DEFAULT)
    corner = kit.corners()[arguments.corner]
    cells = compose.cells(design, "build/extracted", ring=True)
    vctrl, _ = design.tuning.at(corner.name)
    out = Path(arguments.out)
    count = design.stages * design.taps
    codes = 2 * count

    # transient A, kept
    deck = bench.standalone(design, corner, cells=cells, deck=bench.density(design), klu=True)

    def transient(at, name):
        kit.run_ngspice(density.transient_deck(deck, at, density.SETTLE_PERIODS * density.TARGET,
                                               density.RECORD_PERIODS * density.TARGET), out / name)
        found = density.read_taps(out / name / "density.dat", count, ("v(cnt_clk)", "v(vdd)"))
        crossings = density.tap_crossings(*found[:2])
        widths, whole = density.code_widths(crossings, count)
        return found, crossings, widths, whole, density.linearity(widths, design.stages, design.taps)

    (time, differentials, columns), crossings, widths, whole, crossing = transient(vctrl, "a")
    clock = columns["v(cnt_clk)"] - columns["v(vdd)"] / 2
    times = sampler.tap_times(crossings, wave.rising_crossings(time, clock), wave.falling_crossings(time, clock))
    counts = sampler.run(times, out / "sampler", hits=density.HITS_PER_CODE * codes, seed=density.HIT_SEED,
                         strobe=density.STROBE)
    coded = sampler.figures(counts, times.period)
    print(f"corner {corner.name}, Vctrl {vctrl:g} V, period {times.period * 1e9:.5f} ns over {whole} whole periods")

    # 1 code density against crossing times
    noise = 1 / math.sqrt(density.HITS_PER_CODE)
    difference = coded.linearity.dnl - crossing.dnl
    worst = int(np.argmax(np.abs(difference)))
    print("\n1 DNL from code density against the bins from crossing times")
    print(f"worst |DNL| {coded.linearity.dnl_max:.4f} against {crossing.dnl_max:.4f} LSB")
    print(f"largest difference {difference[worst]:+.4f} LSB at code {worst}, rms {np.sqrt(np.mean(difference ** 2)):.4f} LSB, "
          f"counting noise of one code {noise:.4f} LSB")
    flipped = density.linearity(np.roll(widths[::-1], 1), design.stages, design.taps)
    print(f"the same against the crossing bins read backwards (an edge taken the wrong way): largest "
          f"{np.abs(coded.linearity.dnl - flipped.dnl).max():.4f} LSB")

    # 2 one hit time: transistor taps against the sampler
    starts = crossings.times[(crossings.taps == 0) & crossings.rising]
    table = sampler.code_table(times)
    print("\n2 the sampler's code against the transistor-level taps")
    for code in (5, 37, 66):
        middle = starts[0] + (table.starts[code] + (table.starts[code + 1] if code + 1 < codes else times.period)) / 2
        state = np.array([np.interp(middle, time, vd) > 0 for vd in differentials])
        transistor = sampler.decode(table, state)
        model_time = times.period + (middle - starts[0])
        hits = out / f"hit_{code}.txt"
        sampler.write_hit_file(hits, np.array([model_time]))
        compiled = sampler.compile_bench(out / "sampler")
        trace = out / f"trace_{code}.txt"
        sampler.simulate(compiled, out / "sampler" / "maple_ring.taps", hits, out / f"counts_{code}.txt",
                         density.STROBE, trace_path=trace)
        model = int(trace.read_text().split()[1])
        print(f"hit {middle * 1e9:.5f} ns in the transient, {model_time * 1e9:.5f} ns in the model: "
              f"transistor taps give code {transistor}, the sampler {model}")

    # 3 calibration bin against the tune deck's period
    tune_deck = bench.standalone(design, corner, cells=cells, points=(f"{vctrl:g}",), klu=True)
    kit.run_ngspice(tune_deck, out / "tune")
    point = tune.measure(*tune.read_wrdata(out / "tune" / f"tune_{vctrl:g}.dat")[:2])
    if not point.live:
        raise MapleError(f"the tune point at {vctrl:g} V is not live: {point.reason}")
    print("\n3 the code-density bin against the tune deck's period over 88")
    print(f"code-density bin {coded.bin * 1e12:.4f} ps (mean code {coded.mean_code:.3f} over {density.STROBE * 1e9:g} ns), "
          f"tune period / {codes} = {point.period / codes * 1e12:.4f} ps, "
          f"difference {100 * (coded.bin / (point.period / codes) - 1):+.4f} %")

    # 4 the search's tolerance
    _, slope = design.tuning.at(corner.name)
    slower = vctrl + math.log(1 + density.TOLERANCE) / slope
    *_, other = transient(slower, "slower")
    print(f"\n4 the figures from crossing times {100 * density.TOLERANCE:g} % off the target period")
    print(f"{'vctrl_v':>8} {'period_ns':>10} {'dnl_lsb':>8} {'inl_lsb':>8} {'dnl_sys_lsb':>12}")
    for at, found in ((vctrl, crossing), (slower, other)):
        print(f"{at:8.4f} {found.widths.sum() * 1e9:10.5f} {found.dnl_max:8.4f} {found.inl_max:8.4f} {found.dnl_sys:12.5f}")


if __name__ == "__main__":
    try:
        main()
    except MapleError as error:
        print(f"density_checks: {error}", file=sys.stderr)
        sys.exit(1)
