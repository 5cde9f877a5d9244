# ------------------------------------------------------------------------------
# probe.py: mismatch samples of the ring at a fixed Vctrl
# ------------------------------------------------------------------------------
import math
import shutil
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MapleError, bench, density, kit

# devices of maple_delay told apart by their gate net, in schematic and extracted netlists alike
DELAY_GATES = {
    "complementary": {
        "INP": "inverter", "INN": "inverter",
        "VBN": "tail",
        "VBP": "header",
        "OUTP": "keeper", "OUTN": "keeper",
    },
    "source_coupled": {
        "INP": "pair", "INN": "pair",
        "VBN": "tail",
        "VBP": "load_bias",
        "OUTP": "load_diode", "OUTN": "load_diode",
    },
}
GROUPS = {architecture: (*dict.fromkeys(gates.values()), "bias", "interp", "cntbuf")
          for architecture, gates in DELAY_GATES.items()}
MAX_SEED = 2**31 - 1    # ngspice's .option seed is a C int
MISMATCH = ("all", "none", *dict.fromkeys(group for groups in GROUPS.values() for group in groups))


@dataclass(frozen=True)
class Sample:
    seed: int
    period: float = math.nan
    dnl_max: float = math.nan
    inl_max: float = math.nan
    inl_fit_max: float = math.nan
    half_difference: float = math.nan
    current: float = math.nan
    ok: bool = False
    note: str = ""
    dnl_sys: float = math.nan
    positions: tuple = ()


# ------------------------------------------------------------------------------
# Mismatch by device group
# ------------------------------------------------------------------------------
def group_of(cell, line, architecture="complementary"):
    """Device group of one instance line of a drawn cell, or None for a line that is no device."""
    fields = line.split()
    if not fields or not fields[0][:1].upper() == "X":
        return None
    models = [field for field in fields[1:] if "=" not in field]
    model = models[-1].lower() if models else ""
    if cell == "maple_interp" and model == "rppd":
        return "interp"
    if cell == "maple_bias" and model in ("rppd", "sg13_lv_nmos", "sg13_lv_pmos"):
        return "bias"
    if cell == "maple_cntbuf" and model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return "cntbuf"
    if cell == "maple_delay" and model in ("sg13_lv_nmos", "sg13_lv_pmos") and len(models) == 5:
        gate = models[1].upper()
        if gate in DELAY_GATES[architecture]:
            return DELAY_GATES[architecture][gate]
    raise MapleError(f"{cell}: no device group for {line.strip()!r}")


def restrict(cells, keep, architecture="complementary"):
    """Cell netlists where every device outside the kept group has the kit's mismatch off;
    keep is a group of the architecture's cells, all or none."""
    known = ("all", "none", *GROUPS[architecture])
    if keep not in known:
        raise MapleError(f"unknown device group {keep!r}; choose from {', '.join(known)}")
    if keep == "all":
        return dict(cells)
    found = dict(cells)
    for cell in ("maple_delay", "maple_bias", "maple_interp", "maple_cntbuf"):
        lines = []
        for line in cells[cell].splitlines():
            group = None if line.lstrip().startswith((".", "*", "+")) else group_of(cell, line, architecture)
            if group is not None and "mm_ok" in line.lower():
                raise MapleError(f"{cell}: mm_ok already set on {line.strip()!r}")
            if group is not None and group != keep:
                line = f"{line} mm_ok=0"
            lines.append(line)
        found[cell] = "\n".join(lines) + "\n"
    return found


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------
def read(folder, design):
    """Time, the differential voltage of every tap pair, and all columns of one probe run's
    probe.dat."""
    return density.read_taps(Path(folder) / "probe.dat", design.stages * design.taps, ("i(vsup)",))


def measure(folder, design):
    """Figures of one probe run from its probe.dat, judged against the specification's DNL and
    INL rows."""
    return figures(design, *read(folder, design))


def figures(design, time, differentials, columns):
    """Figures of one probe run from its record, as read(): the linearity, period, supply current
    and whether the DNL and INL rows are met."""
    crossings = density.tap_crossings(time, differentials)
    widths, periods = density.code_widths(crossings, design.stages * design.taps)
    found = density.linearity(widths, design.stages, design.taps)
    starts = crossings.times[(crossings.taps == 0) & crossings.rising]
    period = float(starts[-1] - starts[0]) / periods

    # supply current over the same whole periods
    inside = (time >= starts[0]) & (time <= starts[-1])
    current = float(-np.trapezoid(columns["i(vsup)"][inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    ok = found.dnl_max <= kit.limit("dnl") and found.inl_max <= kit.limit("inl")
    return found, period, current, ok


def _run(job):
    design, corner, cells, vctrl, seed, klu, folder = job
    deck = bench.standalone(design, corner, cells=cells, deck=bench.probe(design, vctrl=vctrl), klu=klu, seed=seed)
    folder = Path(folder)
    try:
        kit.run_ngspice(deck, folder)
        found, period, current, ok = measure(folder, design)
    except MapleError as error:
        return Sample(seed, note=str(error).replace(str(folder), "").strip(": "))
    finally:
        (folder / "probe.dat").unlink(missing_ok=True)
    return Sample(seed, period, found.dnl_max, found.inl_max, found.inl_fit_max, found.half_difference,
                  current, ok, dnl_sys=found.dnl_sys, positions=tuple(found.stage_bins.mean(axis=0)))


def run(design, corner, cells, vctrl, seeds, folder, jobs=1, klu=False):
    """One ngspice run a sample, each in its own folder on one thread, jobs at a time."""
    if not 0.0 <= vctrl <= corner.vdd:
        raise MapleError(f"Vctrl {vctrl:g} V is outside 0 to {corner.vdd:g} V")
    if jobs < 1:
        raise MapleError("jobs must be at least 1")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    work = [(design, corner, cells, vctrl, seed, klu, folder / f"seed_{seed}") for seed in seeds]
    with ProcessPoolExecutor(jobs) as pool:
        return list(pool.map(_run, work))


def summary(samples):
    """Yield, and mean and standard deviation of the half-period difference over the samples
    that ran; a sample that failed counts against the yield."""
    if not samples:
        raise MapleError("no samples")
    ran = [sample for sample in samples if not sample.note]
    halves = np.array([sample.half_difference for sample in ran])
    return {
        "samples": len(samples),
        "failed_runs": len(samples) - len(ran),
        "passing": sum(sample.ok for sample in samples),
        "yield": sum(sample.ok for sample in samples) / len(samples),
        "half_mean_lsb": float(halves.mean()) if len(ran) else math.nan,
        "half_sd_lsb": float(halves.std(ddof=1)) if len(ran) > 1 else math.nan,
        "dnl_worst_lsb": max((sample.dnl_max for sample in ran), default=math.nan),
        "inl_worst_lsb": max((sample.inl_max for sample in ran), default=math.nan),
        "positions_ps": tuple(np.mean([sample.positions for sample in ran], axis=0) * 1e12) if ran else (),
    }


def table(samples):
    lines = [f"{'seed':>6} {'period_ns':>10} {'idd_ma':>7} {'dnl_lsb':>8} {'inl_lsb':>8} {'inl_fit':>8} "
             f"{'half_lsb':>9} {'dnl_sys':>8}  ok"]
    for sample in samples:
        if sample.note:
            lines.append(f"{sample.seed:6d}  run failed: {sample.note}")
            continue
        lines.append(f"{sample.seed:6d} {sample.period * 1e9:10.4f} {sample.current * 1e3:7.3f} {sample.dnl_max:8.3f} "
                     f"{sample.inl_max:8.3f} {sample.inl_fit_max:8.3f} {sample.half_difference:+9.3f} {sample.dnl_sys:8.3f}  "
                     f"{'yes' if sample.ok else 'no'}")
    return lines
