# ------------------------------------------------------------------------------
# units.py: engineering values with SI prefixes
# ------------------------------------------------------------------------------
import re

from . import MapleError

PREFIXES = {
    "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
    "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9,
}
VALUE = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[afpnumkg]?)([a-zA-Z]*)\s*$")


def parse(text, unit=""):
    """The value of '22.5ps', '2u' or '0.6' in base units; unit is the only suffix allowed."""
    if isinstance(text, bool):
        raise MapleError(f"not a value: {text!r}")
    if isinstance(text, (int, float)):
        return float(text)
    if not isinstance(text, str):
        raise MapleError(f"not a value: {text!r}")
    match = VALUE.match(text)
    if not match:
        raise MapleError(f"not a value: {text!r}")
    number, prefix, suffix = match.groups()

    # 'm' alone is milli; a bare unit letter after a number is the unit itself
    if suffix and suffix != unit:
        if not prefix and suffix.lower().startswith("meg"):
            prefix, suffix = "meg", suffix[3:]
        if suffix and suffix != unit:
            expected = f"'{unit}'" if unit else "no unit"
            raise MapleError(f"bad unit in {text!r}: expected {expected}")
    return float(number) * PREFIXES[prefix.lower()]


def length_um(text):
    """A length such as '2u', '2um' or '0.13u', in micrometres."""
    value = parse(text, "m")
    if not value > 0:
        raise MapleError(f"length must be positive: {text!r}")
    return value * 1e6


def spice(value):
    """A value written for SPICE with a prefix, such as 2u or 130n."""
    for prefix, scale in (("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale:
            return f"{value / scale:.6g}{prefix}"
    return f"{value:.6g}"
