# ------------------------------------------------------------------------------
# polarity.py: string ends must cross together
# ------------------------------------------------------------------------------
import numpy as np

from . import MapleError
from .tune import rising_crossings

# The end of a string follows its start by exactly one stage delay in a settled ring; 5 % covers
# the interpolation of crossings on a 5 ps grid.
LIMIT_STAGES = 1.05


def crossings(time, wave):
    """Rising and falling crossings of one output through its own mid level, sorted in time."""
    tail = wave[len(wave) // 2:]
    centred = wave - (tail.max() + tail.min()) / 2
    found = [(float(t), +1) for t in rising_crossings(time, centred)]
    found += [(float(t), -1) for t in rising_crossings(time, -centred)]
    return sorted(found)


def check(time, waves, strings, stage_delay, limit=LIMIT_STAGES):
    """Problems found; each string's end must follow every crossing of its start in the same
    direction within limit stage delays. The first half of the record is left to settle."""
    if not stage_delay > 0:
        raise MapleError("stage delay must be positive")
    settled = time[0] + (time[-1] - time[0]) / 2
    problems = []
    for string in strings:
        for node in (string.start, string.end):
            if node not in waves:
                raise MapleError(f"no waveform of {node}")
        starts = [item for item in crossings(time, waves[string.start]) if item[0] >= settled]
        ends = crossings(time, waves[string.end])
        name = f"string {string.polarity}{string.stage} ({string.start} to {string.end})"
        checked = 0
        for moment, direction in starts:
            later = [item for item in ends if item[0] > moment]
            if not later:
                continue
            checked += 1
            follow, sense = later[0]
            if sense != direction:
                problems.append(f"{name}: end crosses the other way {1e12 * (follow - moment):.1f} ps after the start")
                break
            if follow - moment > limit * stage_delay:
                problems.append(f"{name}: end follows after {(follow - moment) / stage_delay:.2f} stage delays")
                break
        if not checked:
            problems.append(f"{name}: no crossing to compare")
    return problems


def waves_from_wrdata(path):
    """All vectors of a wrdata file with names, keyed by upper-case net (v(tp4) becomes TP4)."""
    try:
        lines = path.read_text().splitlines()
        names = lines[0].split()
        data = np.loadtxt(lines[1:], ndmin=2)
    except (OSError, IndexError, ValueError) as error:
        raise MapleError(f"{path}: missing or garbled ({error.__class__.__name__})") from None
    if data.shape[1] != len(names) or "time" not in names:
        raise MapleError(f"{path}: garbled columns")
    waves = {name[2:-1].upper(): data[:, index] for index, name in enumerate(names) if name.startswith("v(")}
    return data[:, names.index("time")], waves
