# ------------------------------------------------------------------------------
# polarity.py: string ends must cross together
# ------------------------------------------------------------------------------
from . import MapleError, wave
from .wave import falling_crossings, rising_crossings

# The end of a string follows its start by exactly one stage delay in a settled ring; 5 % covers
# the interpolation of crossings on a 5 ps grid.
LIMIT_STAGES = 1.05


def crossings(time, signal):
    """Rising and falling crossings of one output through its own mid level, sorted in time."""
    tail = signal[len(signal) // 2:]
    centred = signal - (tail.max() + tail.min()) / 2
    found = [(float(t), +1) for t in rising_crossings(time, centred)]
    found += [(float(t), -1) for t in falling_crossings(time, centred)]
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
    """All node voltages of a wrdata file with names, keyed by upper-case net (v(tp4) becomes TP4)."""
    columns = wave.read_wrdata(path)
    waves = {name[2:-1].upper(): values for name, values in columns.items() if name.startswith("v(")}
    return columns["time"], waves
