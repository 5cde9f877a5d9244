# ------------------------------------------------------------------------------
# design.py: read and check the design file
# ------------------------------------------------------------------------------
from pathlib import Path

import yaml

from . import MapleError
from .units import length_um, parse

DEFAULT = Path("design/maple_ring.yaml")

# cell groups and the devices each holds, by delay-cell architecture
ARCHITECTURES = ("complementary", "source_coupled")
MOS = {
    "complementary": {
        "delay": ("inverter_n", "inverter_p", "tail", "header", "keeper_n", "keeper_p"),
        "bias": ("ctrl_input", "header_diode", "tail_mirror", "tail_diode", "floor_bias", "floor_sense", "floor_pass",
                 "floor_comp", "start_load", "start_sense", "start_pull"),
        "cntbuf": ("input_n", "input_p", "middle_n", "middle_p", "driver_n", "driver_p"),
    },
    "source_coupled": {
        "delay": ("pair", "tail", "load_diode", "load_bias"),
        "bias": ("ctrl_input", "ctrl_mirror", "tail_diode", "replica_tail", "replica_diode", "replica_bias"),
        "cntbuf": ("input", "current", "mirror", "inverter_n", "inverter_p", "driver_n", "driver_p"),
    },
}
RESISTORS = {
    "bias": ("degeneration", "floor"),
}


class Mos:
    def __init__(self, where, entry):
        self.w = _length(where, entry, "w")
        self.l = _length(where, entry, "l")
        self.ng = _count(where, entry, "ng")
        if self.w / self.ng < 0.15:
            raise MapleError(f"{where}: finger width {self.w / self.ng:.3g} um is under 0.15 um")
        if self.l < 0.13:
            raise MapleError(f"{where}: l {self.l:.3g} um is under 0.13 um")


class Resistor:
    """An rppd made of equal units in series."""

    def __init__(self, where, entry):
        self.w = _length(where, entry, "w")
        self.l = _length(where, entry, "l")
        self.units = _count(where, entry, "units")
        if self.w < 1.0:
            raise MapleError(f"{where}: rppd width {self.w:.3g} um is under 1 um")


class Tuning:
    """Where the ring meets 1.98 ns and d ln(period) / d Vctrl there, at tt and at each corner
    listed, from which the operating-point searches start."""

    def __init__(self, where, entry):
        self.vctrl, self.slope = _tuning_point(where, entry)
        listed = entry.get("corners", {})
        if not isinstance(listed, dict):
            raise MapleError(f"{where}: corners must map corner names to vctrl and slope")
        self.corners = {str(name): _tuning_point(f"{where}: corners.{name}", _block(where, listed, name))
                        for name in listed}

    def at(self, corner):
        """Vctrl and slope of the 1.98 ns point at a corner, the tt entry where it is not listed."""
        return self.corners.get(corner, (self.vctrl, self.slope))

    def check_corners(self, known):
        """Refuse an entry whose corner is not among known, which would otherwise go unused."""
        unknown = sorted(set(self.corners) - set(known))
        if unknown:
            raise MapleError(f"tuning entry for corner {unknown[0]!r}, which the specification does not have")


def _tuning_point(where, entry):
    try:
        vctrl = parse(entry.get("vctrl"), "V")
        slope = parse(entry.get("slope"))
    except MapleError as error:
        raise MapleError(f"{where}: {error}") from None
    if not 0.3 <= vctrl <= 0.9:
        raise MapleError(f"{where}: vctrl {vctrl:g} V is outside the 0.3 to 0.9 V control range")
    if not slope < 0:
        raise MapleError(f"{where}: slope {slope:g} per V must be negative, because the period falls as Vctrl rises")
    return vctrl, slope


class Design:
    def __init__(self, data, source="design"):
        if not isinstance(data, dict):
            raise MapleError(f"{source}: not a mapping of sizes")
        self.source = source
        self.kit = data.get("kit")
        if self.kit != "ihp-sg13g2":
            raise MapleError(f"{source}: unknown kit {self.kit!r}; only ihp-sg13g2 is on this machine")
        self.stages = _count(source, data, "stages")
        self.taps = _count(source, data, "taps")
        if self.stages % 2 == 0 or self.stages < 3:
            raise MapleError(f"{source}: stages must be odd and at least 3, not {self.stages}")
        self.architecture = data.get("architecture")
        if self.architecture not in ARCHITECTURES:
            raise MapleError(f"{source}: unknown architecture {self.architecture!r}; "
                             f"choose from {', '.join(ARCHITECTURES)}")
        self.mos, self.res = {}, {}
        for group, names in MOS[self.architecture].items():
            block = _block(source, data, group)
            for name in names:
                self.mos[f"{group}.{name}"] = Mos(f"{source}: {group}.{name}", _block(f"{source}: {group}", block, name))
        for group, names in RESISTORS.items():
            block = _block(source, data, group)
            for name in names:
                self.res[f"{group}.{name}"] = Resistor(f"{source}: {group}.{name}", _block(f"{source}: {group}", block, name))
        self.tuning = Tuning(f"{source}: tuning", _block(source, data, "tuning"))
        interp = _block(source, data, "interp")
        self.unit = Resistor(f"{source}: interp.unit", dict(_block(f"{source}: interp", interp, "unit"), units=1))
        self.segments = _count(f"{source}: interp", interp, "segments")
        self.units_per_segment = _count(f"{source}: interp", interp, "units_per_segment")
        self.dummies = _count(f"{source}: interp", interp, "dummies", allow_zero=True)
        if self.segments != self.taps:
            raise MapleError(f"{source}: interp.segments {self.segments} differs from taps {self.taps}")
        if self.units_per_segment != 2:
            raise MapleError(f"{source}: interp.units_per_segment must be 2 for the A B C D D C B A placement")


def load(path=DEFAULT):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MapleError(f"{path}: cannot read the design file ({error.strerror})") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise MapleError(f"{path}: not valid YAML ({str(error).splitlines()[0]})") from None
    return Design(data, str(path))


def _block(where, data, key):
    value = data.get(key) if isinstance(data, dict) else None
    if not isinstance(value, dict):
        raise MapleError(f"{where}: missing or garbled entry {key!r}")
    return value


def _length(where, entry, key):
    if key not in entry:
        raise MapleError(f"{where}: missing size {key!r}")
    try:
        return length_um(entry[key])
    except MapleError as error:
        raise MapleError(f"{where}.{key}: {error}") from None


def _count(where, entry, key, allow_zero=False):
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < (0 if allow_zero else 1):
        raise MapleError(f"{where}: missing or garbled count {key!r} ({value!r})")
    return value
