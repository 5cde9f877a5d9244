# ------------------------------------------------------------------------------
# cli.py: the maple command
# ------------------------------------------------------------------------------
import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import MapleError, bench, compose, density, kit, netlist, oppoint, probe, supply, taps, tune, units, wirecap, wiring
from . import design as design_file


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MapleError(message)


def build_parser():
    parser = Parser(prog="maple", description="Sizing tool for ring delay lines with passive interpolation")
    commands = parser.add_subparsers(dest="command", required=True)

    render = commands.add_parser("render", help="write the cell netlists and the testbenches from the design file")
    render.add_argument("--design", default=str(design_file.DEFAULT))
    render.add_argument("--cells", default="cells")
    render.add_argument("--benches", default="benches")

    sweep = commands.add_parser("tune", help="tune testbench at the specification's corners, with plain ngspice")
    _netlist_options(sweep)
    sweep.add_argument("--corners", default="all", help="corner names with commas between them, or all")
    sweep.add_argument("--corner-file", help="TOML file whose [[corner]] tables replace the specification's corners")
    sweep.add_argument("--out", default="build/tune")

    samples = commands.add_parser("probe", help="mismatch samples at one corner and a fixed Vctrl")
    _netlist_options(samples)
    samples.add_argument("--corner", default="ss_1v08")
    samples.add_argument("--vctrl", help="control voltage, such as 0.667 or 667mV; by default the corner's "
                                         "operating point, found first by the search of maple op")
    samples.add_argument("--samples", type=int, default=40)
    samples.add_argument("--seed", "--first-seed", dest="first_seed", type=int, default=1, metavar="SEED",
                         help="first seed; the samples take the seeds seed to seed + samples - 1")
    samples.add_argument("--mismatch", default="all", help=f"device group with mismatch on: {', '.join(probe.MISMATCH)}")
    samples.add_argument("--out", default="build/probe")

    search = commands.add_parser("op", help="Vctrl, current and bins at the 1.98 ns point, by secant search")
    _netlist_options(search)
    search.add_argument("--corners", default="all", help="corner names with commas between them, or all")
    search.add_argument("--corner-file", help="TOML file whose [[corner]] tables replace the specification's corners")
    search.add_argument("--start", help="the two first Vctrl points, such as 0.6,0.7; by default the design "
                                        "file's tuning entry and the Newton step from its slope")
    search.add_argument("--out", default="build/op")

    current = commands.add_parser("supply", help="supply current at the 1.98 ns point, with the buffer's share")
    _netlist_options(current)
    current.add_argument("--corners", default="all", help="corner names with commas between them, or all")
    current.add_argument("--corner-file", help="TOML file whose [[corner]] tables replace the specification's corners")
    current.add_argument("--out", default="build/supply")

    carlo = commands.add_parser("mc", help="mismatch Monte Carlo of the code-density testbench: yield and histograms")
    carlo.add_argument("block", choices=("ring",))
    _netlist_options(carlo)
    carlo.add_argument("--runs", type=int, default=40, help="mismatch samples")
    carlo.add_argument("--vdd", default="1.08", help="supply of the corner, such as 1.08 or 1080mV")
    carlo.add_argument("--process", default="ss", help="MOS corner: tt, ss or ff")
    carlo.add_argument("--seed", type=int, default=1, help="first seed; the samples take seed to seed + runs - 1")
    carlo.add_argument("--out", default="build/mc")

    calibrate = commands.add_parser("cal", help="mean bin from a known interval and its mean code")
    calibrate.add_argument("--period", required=True, help="interval between the two strobes, such as 25ns")
    calibrate.add_argument("--mean-code", required=True, help="mean code count over that interval, such as 1844.94")

    capacitance = commands.add_parser("wirecap", help="tap-net capacitance of the extracted ring against the wiring estimate")
    capacitance.add_argument("netlist", nargs="?", default="build/extracted/maple_ring.spice", help="flat extracted maple_ring")
    capacitance.add_argument("--design", default=str(design_file.DEFAULT))
    capacitance.add_argument("--schematic", default="cells/maple_ring.spice", help="the ring's schematic, beside its cells'")
    capacitance.add_argument("--extracted", default="build/extracted", help="folder of signoff's extracted drawn cells")
    capacitance.add_argument("--gds", default="build/gds", help="folder of the drawn cells, for the wiring estimate")
    capacitance.add_argument("--csv", help="also write the table of tap nets to this file")
    return parser


def _netlist_options(command):
    command.add_argument("--design", default=str(design_file.DEFAULT))
    command.add_argument("--extracted", help="folder of signoff's extracted drawn cells")
    command.add_argument("--wiring", choices=compose.WIRING,
                         help="the ring's own wiring: none, the estimate, or the drawn ring's extraction; by default estimate with --extracted, else none")
    command.add_argument("--gds", default="build/gds", help="folder of the drawn cells, for the wiring estimate")
    command.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, one thread each")


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------
def composed(arguments):
    """The design, the cell netlists and the lines that say what they are made of. The wiring
    estimate is on by default with --extracted and off on the schematic, as in the Makefile."""
    if arguments.wiring is None:
        arguments.wiring = "estimate" if arguments.extracted else "none"
    design = design_file.load(arguments.design)
    if arguments.wiring == "drawn" and not arguments.extracted:
        raise MapleError("--wiring drawn takes the ring's own extraction from the --extracted folder")
    cells = compose.cells(design, arguments.extracted, ring=arguments.wiring == "drawn")
    plan = compose.wiring_plan(design, arguments.gds) if arguments.wiring == "estimate" else None
    if plan:
        cells = compose.with_wiring(cells, design, plan)
    netlists = "extracted " + ", ".join(compose.DRAWN) if arguments.extracted else "schematic"
    if arguments.wiring == "drawn":
        netlists = "extracted maple_ring, drawn whole"
    lines = [f"netlist: {netlists}; ring wiring: {arguments.wiring}; solver: {'klu' if arguments.extracted else 'sparse'}"]
    if plan:
        lines.append(f"wiring estimate: pitch {plan.pitch:.2f} um, {plan.rows} string rows, stage output "
                     f"{plan.output_length:.1f} um = {plan.output_ff:.2f} fF, inner tap {plan.tap_length:.1f} um = {plan.tap_ff:.2f} fF, "
                     f"buffer stub on TP0 and TN0 {wiring.BUFFER_STUB_UM:g} um = {plan.buffer_ff:.2f} fF")
    return design, cells, lines


def _tune_corner(job):
    design, corner, cells, klu, folder = job
    kit.run_ngspice(bench.standalone(design, corner, cells=cells, klu=klu), folder)
    return tune.report(folder)


def chosen_corners(text, corner_file=None):
    known = kit.corners(corner_file) if corner_file else kit.corners()
    names = list(known) if text == "all" else text.split(",")
    unknown = [name for name in names if name not in known]
    if unknown:
        raise MapleError(f"unknown corner {unknown[0]!r}; the specification has {', '.join(known)}")
    return known, names


def run_tune(arguments):
    design, cells, lines = composed(arguments)
    known, names = chosen_corners(arguments.corners, arguments.corner_file)
    if arguments.jobs < 1:
        raise MapleError("jobs must be at least 1")
    print("\n".join(lines), flush=True)

    out = Path(arguments.out)
    jobs = [(design, known[name], cells, bool(arguments.extracted), out / name) for name in names]
    results, failures = {}, []
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for name, future in zip(names, [pool.submit(_tune_corner, job) for job in jobs]):
            try:
                table, figures = future.result()
            except MapleError as error:
                failures.append(f"{name}: {error}")
                continue
            results[name] = figures
            print(f"\ncorner {name}")
            print("\n".join(table + [f"{key} = {value:.6g}" for key, value in figures.items()]), flush=True)

    columns = ("period_min_ns", "period_max_ns", "dead_points", "cnt_clk_fails", "bin_nom_ps", "vctrl_op_v", "idd_op_ma")
    print(f"\n{'corner':<9}" + "".join(f"{column:>15}" for column in columns))
    for name, figures in results.items():
        print(f"{name:<9}" + "".join(f"{figures[column]:15.4g}" if column in figures else f"{'-':>15}" for column in columns))
    if failures:
        raise MapleError("; ".join(failures))


def run_probe(arguments):
    design, cells, lines = composed(arguments)
    known = kit.corners()
    if arguments.corner not in known:
        raise MapleError(f"unknown corner {arguments.corner!r}; the specification has {', '.join(known)}")
    if arguments.samples < 1 or arguments.first_seed < 1:
        raise MapleError("samples and the first seed must be at least 1")
    if arguments.first_seed + arguments.samples - 1 > probe.MAX_SEED:
        raise MapleError(f"the last seed {arguments.first_seed + arguments.samples - 1} is over ngspice's {probe.MAX_SEED}")
    if arguments.jobs < 1:
        raise MapleError("jobs must be at least 1")
    vctrl = None if arguments.vctrl is None else units.parse(arguments.vctrl, "V")
    restricted = probe.restrict(cells, arguments.mismatch, design.architecture)
    seeds = range(arguments.first_seed, arguments.first_seed + arguments.samples)
    print("\n".join(lines), flush=True)
    if vctrl is None:
        vctrl = operating_point(design, known[arguments.corner], cells, f"{arguments.out}-op", bool(arguments.extracted))
    print(f"corner {arguments.corner}, Vctrl {vctrl:g} V, mismatch on {arguments.mismatch}, "
          f"seeds {seeds[0]} to {seeds[-1]}", flush=True)

    samples = probe.run(design, known[arguments.corner], restricted, vctrl, seeds, arguments.out,
                        arguments.jobs, klu=bool(arguments.extracted))
    print("\n".join(probe.table(samples)))
    found = probe.summary(samples)
    print(f"passing = {found['passing']} of {found['samples']}")
    for key in ("yield", "half_mean_lsb", "half_sd_lsb", "dnl_worst_lsb", "inl_worst_lsb", "failed_runs"):
        value = found[key]
        print(f"{key} = {value:.4g}" if not (isinstance(value, float) and math.isnan(value)) else f"{key} = -")
    if found["positions_ps"]:
        print("bins by tap position, mean over stages and samples (ps) = "
              + " ".join(f"{value:.2f}" for value in found["positions_ps"]))
    if found["failed_runs"]:
        raise MapleError(f"{found['failed_runs']} of {found['samples']} sample runs failed")


def operating_point(design, corner, cells, folder, klu):
    """Vctrl of the 1.98 ns point at one corner by the search of maple op from the design file's
    tuning entry, without mismatch; its runs are kept in folder."""
    print(f"operating point at {corner.name} by secant search from the tuning entry, runs in {folder}", flush=True)
    found = oppoint.run(design, [corner], cells, folder, 1, klu=klu, first=design.tuning.vctrl,
                        second=None, slope=design.tuning.slope)[corner.name]
    if isinstance(found, Exception):
        raise MapleError(f"no operating point at {corner.name}: {found}")
    print(oppoint.HEADER)
    print(oppoint.line(corner.name, found), flush=True)
    return round(found.vctrl, 4)


def run_op(arguments):
    design, cells, lines = composed(arguments)
    known, names = chosen_corners(arguments.corners, arguments.corner_file)
    if arguments.start is None:
        start, slope = [design.tuning.vctrl, None], design.tuning.slope
    else:
        start, slope = [units.parse(value, "V") for value in arguments.start.split(",")], None
        if len(start) != 2:
            raise MapleError(f"--start {arguments.start!r} must give two Vctrl points")
    print("\n".join(lines), flush=True)
    found = oppoint.run(design, [known[name] for name in names], cells, arguments.out, arguments.jobs,
                        klu=bool(arguments.extracted), first=start[0], second=start[1], slope=slope)
    print(oppoint.HEADER)
    for name in names:
        print(oppoint.line(name, found[name]))
    failed = [name for name in names if isinstance(found[name], Exception)]
    if failed:
        raise MapleError(f"no operating point at {', '.join(failed)}")


def run_supply(arguments):
    design, cells, lines = composed(arguments)
    known, names = chosen_corners(arguments.corners, arguments.corner_file)
    print("\n".join(lines), flush=True)

    # The drawn ring's flat extraction has no buffer instance to feed apart, so its share is left out.
    found = supply.run(design, [known[name] for name in names], cells, arguments.out, arguments.jobs,
                       split=arguments.wiring != "drawn")
    for name in names:
        if not isinstance(found[name], Exception):
            print(f"\ncorner {name}")
            print("\n".join(supply.runs_table(found[name])))
    print()
    print(supply.HEADER)
    for name in names:
        print(supply.line(name, found[name]))
    failed = [name for name in names if isinstance(found[name], Exception)]
    if failed:
        raise MapleError(f"no supply figure at {', '.join(failed)}")


def run_wirecap(arguments):
    design = design_file.load(arguments.design)
    ring, rows = wirecap.measure(arguments.netlist, arguments.schematic, arguments.extracted, design.stages, design.taps)
    groups = wirecap.group(rows, design.taps)
    plan = compose.wiring_plan(design, arguments.gds)
    wirecap.attach_estimate(rows, wirecap.estimate(design, plan))
    if arguments.csv:
        wirecap.write_csv(arguments.csv, rows)

    print(f"ring: {arguments.netlist}, {ring.capacitors} capacitors; cells subtracted: "
          f"{', '.join(wirecap.DRAWN)} from {arguments.extracted}")
    print("\n".join(wirecap.net_table(rows)))
    print()
    print("\n".join(wirecap.group_table(groups)))
    print()
    print(f"wiring estimate: stage output {plan.output_ff:.3f} fF, inner tap {plan.tap_ff:.3f} fF, "
          f"buffer stub on TP0 and TN0 {plan.buffer_ff:.3f} fF")
    print("\n".join(wirecap.estimate_table(groups)))
    print()
    print(wirecap.estimate_summary(groups, design.taps))
    print(wirecap.summary(groups))
    if arguments.csv:
        print(f"wrote {arguments.csv}")


def _mc_sample(job):
    design, corner, cells, klu, seed, folder = job
    deck = bench.standalone(design, corner, cells=cells, deck=bench.density(design), klu=klu, seed=seed)
    return density.measure(design, corner.name, deck, folder, check=False)


def run_mc(arguments):
    if arguments.runs < 1 or arguments.seed < 1:
        raise MapleError("runs and the first seed must be at least 1")
    if arguments.seed + arguments.runs - 1 > probe.MAX_SEED:
        raise MapleError(f"the last seed {arguments.seed + arguments.runs - 1} is over ngspice's {probe.MAX_SEED}")
    if arguments.jobs < 1:
        raise MapleError("jobs must be at least 1")
    vdd = units.parse(arguments.vdd, "V")
    known = kit.corners()
    chosen = [corner for corner in known.values() if corner.process == arguments.process and abs(corner.vdd - vdd) < 1e-6]
    if not chosen:
        raise MapleError(f"no corner of the specification at {arguments.process} and {vdd:g} V")
    corner = chosen[0]
    limits = kit.limit("dnl"), kit.limit("inl")
    least = kit.limit("lin_yield", "min")
    design, cells, lines = composed(arguments)
    seeds = range(arguments.seed, arguments.seed + arguments.runs)
    print("\n".join(lines), flush=True)
    print(f"corner {corner.name}, seeds {seeds[0]} to {seeds[-1]}, {arguments.jobs} at a time", flush=True)

    out = Path(arguments.out)
    jobs = [(design, corner, cells, bool(arguments.extracted), seed, out / f"seed_{seed}") for seed in seeds]
    print(f"{'seed':>6} {'vctrl_v':>8} {'period_ns':>10} {'runs':>5} {'dnl_lsb':>8} {'inl_lsb':>8} {'lin_ok':>7}")
    found, failures = [], []
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for seed, future in zip(seeds, [pool.submit(_mc_sample, job) for job in jobs]):
            try:
                result = future.result()
            except MapleError as error:
                failures.append(seed)
                print(f"{seed:6d} {error}", flush=True)
                continue
            flag = density.linear_enough(result.coded, *limits)
            found.append((result.coded.dnl_max, result.coded.inl_max, flag))
            print(f"{seed:6d} {result.final.vctrl:8.4f} {result.final.period * 1e9:10.4f} {len(result.runs):5d} "
                  f"{result.coded.dnl_max:8.3f} {result.coded.inl_max:8.3f} {flag:7d}", flush=True)
    if failures:
        raise MapleError(f"{len(failures)} of {arguments.runs} sample runs failed (seeds {', '.join(map(str, failures))})")

    share = density.sample_yield(flag for _, _, flag in found)
    print(f"\nyield = {share:.4g} ({sum(flag for _, _, flag in found)} of {len(found)}), "
          f"{'met' if share >= least else 'missed'} against {least:g}")
    for name, column in (("|DNL| max", 0), ("|INL| max", 1)):
        print(f"\n{name} (LSB)   samples")
        for low, high, count in density.histogram([row[column] for row in found]):
            print(f"{low:4.1f} to {high:4.1f}   {count:3d} {'#' * count}")


def run_cal(arguments):
    if not any(letter.isalpha() for letter in arguments.period):
        raise MapleError(f"--period {arguments.period!r} needs a unit, such as 25ns")
    period = units.parse(arguments.period, "s")
    mean_code = units.parse(arguments.mean_code)
    if not (math.isfinite(period) and period > 0):
        raise MapleError(f"--period {arguments.period!r} must be a positive time")
    if not (math.isfinite(mean_code) and mean_code > 0):
        raise MapleError(f"--mean-code {arguments.mean_code!r} must be a positive count")
    print(f"{taps.calibrated_bin_ps(period * 1e9, mean_code):.3f} ps")


def main(argv=None):
    try:
        arguments = build_parser().parse_args(sys.argv[1:] if argv is None else argv)
        if arguments.command == "render":
            design = design_file.load(arguments.design)
            paths = netlist.write(design, arguments.cells) + bench.write(design, arguments.benches)
            print("\n".join(str(path) for path in paths))
        elif arguments.command == "tune":
            run_tune(arguments)
        elif arguments.command == "probe":
            run_probe(arguments)
        elif arguments.command == "op":
            run_op(arguments)
        elif arguments.command == "supply":
            run_supply(arguments)
        elif arguments.command == "wirecap":
            run_wirecap(arguments)
        elif arguments.command == "mc":
            run_mc(arguments)
        elif arguments.command == "cal":
            run_cal(arguments)
    except MapleError as error:
        print(f"maple: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
