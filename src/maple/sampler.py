# ------------------------------------------------------------------------------
# sampler.py: code-density runs on the Verilog ring model
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MapleError, density
from .netlist import write_file
from .taps import calibrated_bin_ps

STAGES, TAPS = 11, 4
PAIRS = STAGES * TAPS
CODES = 2 * PAIRS
PS = 1e-12
FS = 1e-15

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "views" / "verilog" / "maple_ring.v"
BENCH = ROOT / "benches" / "density_sampler.v"


@dataclass(frozen=True)
class TapTimes:
    period: float
    rise: np.ndarray
    fall: np.ndarray
    cnt_rise: float
    cnt_fall: float


@dataclass(frozen=True)
class CodeTable:
    states: np.ndarray
    starts: np.ndarray


@dataclass(frozen=True)
class Counts:
    histogram: np.ndarray
    hits: int
    bad: int
    code_sum: int
    strobe: float


@dataclass(frozen=True)
class Density:
    widths: np.ndarray
    linearity: density.Linearity
    mean_code: float
    bin: float


# ------------------------------------------------------------------------------
# Tap times
# ------------------------------------------------------------------------------
def tap_times(crossings, cnt_rising, cnt_falling):
    """Mean offsets of every tap pair's crossings and of CNT_CLK's edges from the rising crossing
    of tap pair 0, over the whole periods of a record."""
    starts = crossings.times[(crossings.taps == 0) & crossings.rising]
    if len(starts) < 2:
        raise MapleError(f"{max(len(starts) - 1, 0)} whole periods of tap pair 0 in the record, needs 1")
    if crossings.taps.max() >= PAIRS:
        raise MapleError(f"tap pair {int(crossings.taps.max())} crosses, but the model has {PAIRS} pairs")
    cnt_rising, cnt_falling = np.asarray(cnt_rising, dtype=float), np.asarray(cnt_falling, dtype=float)

    rise, fall, cnt = [], [], []
    for start, end in zip(starts, starts[1:]):
        where = f"period from {start * 1e9:.4f} ns"
        inside = (crossings.times >= start) & (crossings.times < end)
        offsets = []
        for sense, name in ((True, "rising"), (False, "falling")):
            chosen = inside & (crossings.rising == sense)
            seen = np.bincount(crossings.taps[chosen], minlength=PAIRS)
            if (seen != 1).any():
                odd = int(np.flatnonzero(seen != 1)[0])
                raise MapleError(f"{where}: tap pair {odd} has {seen[odd]} {name} crossings")
            times = np.empty(PAIRS)
            times[crossings.taps[chosen]] = crossings.times[chosen] - start
            offsets.append(times)
        rise.append(offsets[0])
        fall.append(offsets[1])

        edges = []
        for times, name in ((cnt_rising, "rises"), (cnt_falling, "falls")):
            found = times[(times >= start) & (times < end)]
            if len(found) != 1:
                raise MapleError(f"{where}: CNT_CLK {name} {len(found)} times, expected once")
            edges.append(found[0] - start)
        cnt.append(edges)

    cnt = np.mean(cnt, axis=0)
    taps = TapTimes(float((starts[-1] - starts[0]) / (len(starts) - 1)), np.mean(rise, axis=0),
                    np.mean(fall, axis=0), float(cnt[0]), float(cnt[1]))
    code_table(taps)
    return taps


def distance(times, places, period):
    offset = np.asarray(times) - places
    return np.abs(offset - period * np.round(offset / period))


def code_table(taps):
    """States of the 44 tap pairs after each of the 88 crossings in time order, and the start of
    each code; pair 0 rising is code 0.

    The tap times are checked first. Every pair must lie within a quarter period of its place in
    an ideal ring, where TP rises first in even stages and falls first in odd ones, so that a
    pair with its rise and fall swapped is refused. The rising-edge counter gives the coarse
    count of the middle half of the codes and the falling-edge counter the rest, so CNT_CLK must
    rise outside that half and fall inside it.
    """
    period = taps.period
    if not (np.isfinite(period) and period > 0):
        raise MapleError("the period must be positive")
    rise, fall = np.asarray(taps.rise, dtype=float), np.asarray(taps.fall, dtype=float)
    if rise.shape != (PAIRS,) or fall.shape != (PAIRS,):
        raise MapleError(f"{rise.size} rise and {fall.size} fall times, expected {PAIRS} each")
    every = np.concatenate([rise, fall, [taps.cnt_rise, taps.cnt_fall]])
    if not (np.isfinite(every).all() and (every >= 0).all() and (every < period).all()):
        raise MapleError("a tap or CNT_CLK time lies outside 0 to the period")
    if rise[0] != 0:
        raise MapleError("tap pair 0 must rise at 0")

    pairs = np.arange(PAIRS)
    places = pairs * period / CODES + (pairs // TAPS) % 2 * period / 2
    astray = np.maximum(distance(rise, places, period), distance(fall, places + period / 2, period)) >= period / 4
    if astray.any():
        raise MapleError(f"tap pair {int(np.flatnonzero(astray)[0])} is more than a quarter period from its place")

    # crossing 2i is pair i rising and 2i + 1 its fall; equal times keep that order
    when = np.column_stack([rise, fall]).ravel()
    order = np.argsort(when, kind="stable")
    rank = np.empty(CODES, dtype=int)
    rank[order] = np.arange(CODES)
    up, down = rank[0::2], rank[1::2]
    codes = np.arange(CODES)[:, None]
    states = np.where(up < down, (up <= codes) & (codes < down), ~((down <= codes) & (codes < up)))
    starts = when[order]

    quarter, three = starts[CODES // 4], starts[3 * CODES // 4]
    if quarter < taps.cnt_rise < three:
        raise MapleError("CNT_CLK rises within the middle half of the codes")
    if not quarter <= taps.cnt_fall <= three:
        raise MapleError("CNT_CLK falls outside the middle half of the codes")
    return CodeTable(states, starts)


def decode(table, state):
    """Fine code of one sampled state of the 44 tap pairs, or None for a state in no code."""
    state = np.asarray(state, dtype=bool)
    if state.shape != (PAIRS,):
        raise MapleError(f"{state.size} tap states, expected {PAIRS}")
    found = np.flatnonzero((table.states == state).all(axis=1))
    return int(found[0]) if len(found) else None


def model_states(taps, times):
    """TP levels of the Verilog model at the given times, one row a time; an edge at a sample's
    own time counts as passed."""
    # whole femtoseconds, the model's time step, so that a hit on an edge falls on the same side
    phase = np.mod(femtoseconds(times), femtoseconds(taps.period))[:, None]
    rise, fall = femtoseconds(taps.rise), femtoseconds(taps.fall)
    return np.where(rise < fall, (rise <= phase) & (phase < fall), ~((fall <= phase) & (phase < rise)))


def femtoseconds(times):
    return np.round(np.asarray(times, dtype=float) / FS).astype(np.int64)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def read_lines(path, what):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MapleError(f"{path}: missing {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MapleError(f"{path}: cannot read the {what} ({error.__class__.__name__})") from None
    if not text.endswith("\n"):
        raise MapleError(f"{path}: empty or cut off mid-line")
    return text.splitlines()


def fields(path, number, line, label, kinds):
    """The values of one line made of a label and values of the given kinds."""
    words = line.split()
    if len(words) != 1 + len(kinds) or words[0] != label:
        raise MapleError(f"{path}:{number}: expected {label} and {len(kinds)} values")
    try:
        values = [kind(word) for kind, word in zip(kinds, words[1:])]
    except ValueError:
        raise MapleError(f"{path}:{number}: not a number") from None
    if not all(np.isfinite(value) for value in values):
        raise MapleError(f"{path}:{number}: NaN or infinite value")
    return values


def tap_lines(taps):
    lines = [f"period {taps.period / PS:.3f}"]
    lines += [f"pair {pair} {taps.rise[pair] / PS:.3f} {taps.fall[pair] / PS:.3f}" for pair in range(PAIRS)]
    return lines + [f"cnt {taps.cnt_rise / PS:.3f} {taps.cnt_fall / PS:.3f}"]


def write_tap_file(path, taps):
    code_table(taps)
    return write_file(Path(path), "\n".join(tap_lines(taps)) + "\n")


def read_tap_file(path):
    lines = read_lines(path, "tap-delay file")
    if len(lines) != PAIRS + 2:
        raise MapleError(f"{path}: {len(lines)} lines, expected {PAIRS + 2}")
    (period,) = fields(path, 1, lines[0], "period", [float])
    rise, fall = np.empty(PAIRS), np.empty(PAIRS)
    for pair in range(PAIRS):
        index, rise[pair], fall[pair] = fields(path, pair + 2, lines[pair + 1], "pair", [int, float, float])
        if index != pair:
            raise MapleError(f"{path}:{pair + 2}: pair {index}, expected {pair}")
    cnt_rise, cnt_fall = fields(path, PAIRS + 2, lines[-1], "cnt", [float, float])
    taps = TapTimes(period * PS, rise * PS, fall * PS, cnt_rise * PS, cnt_fall * PS)
    try:
        code_table(taps)
    except MapleError as error:
        raise MapleError(f"{path}: {error}") from None
    return taps


def hit_times(start, span, count, seed):
    """Sorted hit times drawn uniformly over span from start."""
    if count < 1 or not span > 0:
        raise MapleError("hits need a positive count and span")
    return np.sort(start + span * np.random.default_rng(seed).random(count))


def write_hit_file(path, times):
    times = np.asarray(times, dtype=float)
    if not len(times) or not np.isfinite(times).all() or (times < 0).any() or (np.diff(times) < 0).any():
        raise MapleError("hit times must be finite, not negative and ascending")
    return write_file(Path(path), f"count {len(times)}\n" + "".join(f"{time / PS:.3f}\n" for time in times))


def read_hit_file(path):
    lines = read_lines(path, "hits file")
    (count,) = fields(path, 1, lines[0], "count", [int])
    if count < 1 or len(lines) != count + 1:
        raise MapleError(f"{path}: {len(lines) - 1} hits, the count says {count}")
    try:
        times = np.array(lines[1:], dtype=float) * PS
    except ValueError:
        bad = next(number for number, line in enumerate(lines[1:], start=2) if not is_number(line))
        raise MapleError(f"{path}:{bad}: expected one time in ps") from None
    if not np.isfinite(times).all() or (times < 0).any() or (np.diff(times) < 0).any():
        raise MapleError(f"{path}: hit times must be finite, not negative and ascending")
    return times


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_out_file(path, hits=None):
    lines = read_lines(path, "sampler counts")
    if len(lines) != CODES + 4:
        raise MapleError(f"{path}: {len(lines)} lines, expected {CODES + 4}")
    (total,) = fields(path, 1, lines[0], "hits", [int])
    (bad,) = fields(path, 2, lines[1], "bad", [int])
    (strobe,) = fields(path, 3, lines[2], "strobe_ps", [float])
    (code_sum,) = fields(path, 4, lines[3], "code_sum", [int])
    histogram = np.zeros(CODES, dtype=np.int64)
    for code in range(CODES):
        index, histogram[code] = fields(path, code + 5, lines[code + 4], "code", [int, int])
        if index != code:
            raise MapleError(f"{path}:{code + 5}: code {index}, expected {code}")
    if hits is not None and total != hits:
        raise MapleError(f"{path}: {total} hits, {hits} were sent")
    if bad < 0 or (histogram < 0).any() or histogram.sum() + bad != total:
        raise MapleError(f"{path}: {histogram.sum()} codes and {bad} bad do not add up to {total} hits")
    return Counts(histogram, total, bad, code_sum, strobe * PS)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
def tool(name):
    found = shutil.which(name)
    if found is None:
        raise MapleError(f"{name} is not on PATH")
    return found


def compile_bench(folder):
    """The sampler testbench compiled into folder; the path of the vvp file."""
    missing = [str(path) for path in (MODEL, BENCH) if not path.exists()]
    if missing:
        raise MapleError(f"{missing[0]} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "density_sampler.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(target), str(MODEL), str(BENCH)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        lines = (done.stderr or done.stdout).strip().splitlines() or [f"exit code {done.returncode}"]
        raise MapleError(f"iverilog failed: {lines[0]}")
    return target


def simulate(compiled, taps_path, hits_path, out_path, strobe, table_path=None, trace_path=None):
    """One vvp run of the compiled testbench, its counts written to out_path."""
    compiled, out_path = Path(compiled).resolve(), Path(out_path).resolve()
    scratch = out_path.with_name(out_path.name + ".tmp")
    scratch.unlink(missing_ok=True)
    command = [tool("vvp"), "-n", str(compiled), f"+taps={Path(taps_path).resolve()}",
               f"+hits={Path(hits_path).resolve()}", f"+out={scratch}", f"+strobe_ps={strobe / PS:.3f}"]
    for name, path in (("table", table_path), ("trace", trace_path)):
        if path is not None:
            command.append(f"+{name}={Path(path).resolve()}")
    done = subprocess.run(command, capture_output=True, text=True, cwd=compiled.parent)
    (compiled.parent / "vvp.log").write_text(done.stdout + done.stderr)
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines() if line.startswith(("FATAL", "ERROR"))]
    if done.returncode != 0 or errors:
        raise MapleError(f"vvp failed: {(errors or [f'exit code {done.returncode}'])[0]}")
    if not scratch.exists():
        raise MapleError(f"vvp wrote no counts to {scratch}")
    os.replace(scratch, out_path)
    return out_path


def run(taps, folder, hits=176000, seed=1, periods=10, strobe=25e-9):
    """Code-density counts of the model with hits spread over whole periods from the first
    period's start, which the model places one period after time 0."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    taps_path = write_tap_file(folder / "maple_ring.taps", taps)
    hits_path = write_hit_file(folder / "hits.txt", hit_times(taps.period, periods * taps.period, hits, seed))
    compiled = compile_bench(folder)
    out_path = simulate(compiled, taps_path, hits_path, folder / "counts.txt", strobe)
    return read_out_file(out_path, hits)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(counts, period):
    """Code widths and their DNL and INL, the mean code between the strobes and the bin it gives.

    A hit whose start or stop state is in no code is left out of the mean code, so the mean is
    taken over the good hits.
    """
    good = counts.hits - counts.bad
    if good < 1:
        raise MapleError("no hit decoded to a code")
    widths = counts.histogram / counts.hits * period
    mean_code = counts.code_sum / good
    bin_width = calibrated_bin_ps(counts.strobe * 1e9, mean_code) * PS
    return Density(widths, density.linearity(widths, STAGES, TAPS), mean_code, bin_width)
