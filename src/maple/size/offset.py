# ------------------------------------------------------------------------------
# offset.py: stage offset from the kit's mismatch, by sensitivity
# ------------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import MapleError, kit, netlist, units

# the two nets each group of maple_delay drives, and its devices
GROUPS = {
    "pair":       ("MINP", "MINN"),
    "load_bias":  ("MLBP", "MLBN"),
    "load_diode": ("MLDP", "MLDN"),
    "tail":       ("MTAIL",),
}
KINDS = ("vt", "l", "w")
STEP = {"vt": 1e-3, "l": 2e-9, "w": 0.01}     # gate shift (V), length (m), relative width
GAIN_STEP = 1e-3
MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"


@dataclass(frozen=True)
class Mismatch:
    """One device type's mismatch as the kit draws it: delvto and factuo scale with
    1/sqrt(W L in um2), dw and dl are absolute."""
    vt: float
    mobility: float
    dw: float
    dl: float


@dataclass(frozen=True)
class Offset:
    gain: float
    common_mode: float
    groups: dict        # group: input-referred standard deviation (V)
    devices: dict       # device: {kind: output sensitivity per step}

    @property
    def total(self):
        return math.sqrt(sum(value ** 2 for value in self.groups.values()))


# ------------------------------------------------------------------------------
# The kit's mismatch parameters
# ------------------------------------------------------------------------------
def kit_mismatch(path=None):
    path = Path(path) if path else kit.models() / MISMATCH_FILE
    try:
        text = path.read_text()
    except OSError:
        raise MapleError(f"{path}: cannot read the kit's mismatch parameters") from None
    found = {}
    for kind in ("nmos", "pmos"):
        values = []
        for name in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"^\s*\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)", text, re.M)
            if not match:
                raise MapleError(f"{path}: no sg13g2_lv_{kind}_{name}_mm")
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise MapleError(f"{path}: sg13g2_lv_{kind}_{name}_mm is {match.group(1)!r}") from None
        found[kind] = Mismatch(*values)
    return found


def device_sd(sensitivity, device, mismatch, fingers_apart=True):
    """Output standard deviation that one device adds, from its sensitivities per step.

    With fingers_apart each finger is drawn on its own, as in signoff's extraction, which
    averages the absolute length and width draws over the fingers.
    """
    area = device.w * device.l
    fingers = device.ng if fingers_apart else 1
    vt = sensitivity["vt"] / STEP["vt"] * mismatch.vt / math.sqrt(area)
    length = sensitivity["l"] / STEP["l"] * mismatch.dl / math.sqrt(fingers)
    width = sensitivity["w"] / STEP["w"] * math.sqrt(fingers * (mismatch.dw / (device.w * 1e-6)) ** 2
                                                     + mismatch.mobility ** 2 / area)
    return math.sqrt(vt ** 2 + length ** 2 + width ** 2)


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------
def _perturbed(design, device, kind):
    """maple_delay with one device moved by one step, as a subcircuit of its own name."""
    name = f"maple_delay_{device.lower()}_{kind}"
    lines = []
    for line in netlist.render("maple_delay", design).splitlines():
        fields = line.split()
        if line.startswith(".subckt"):
            line = line.replace("maple_delay", name, 1)
        elif line.startswith(".ends"):
            line = f".ends {name}"
        elif fields and fields[0] == f"X{device}":
            model = fields[5]
            if kind == "vt":
                # a higher threshold is a lower nMOS gate, a higher pMOS gate
                sign = "-" if model.endswith("nmos") else ""
                gate = fields[2]
                fields[2] = f"{gate}_SHIFT"
                lines.append(f"VSHIFT {fields[2]} {gate} {sign}{STEP['vt']:g}")
            else:
                index = next(i for i, field in enumerate(fields) if field.startswith(f"{'l' if kind == 'l' else 'w'}="))
                value = units.parse(fields[index][2:])
                value = value + STEP["l"] if kind == "l" else value * (1 + STEP["w"])
                fields[index] = f"{fields[index][0]}={value:.6g}"
            line = " ".join(fields)
        lines.append(line)
    return name, "\n".join(lines)


def deck(design, corner, vctrl):
    devices = [device for group in GROUPS.values() for device in group]
    copies = [(device, kind, *_perturbed(design, device, kind)) for device in devices for kind in KINDS]
    lines = [
        "* maple_delay offset sensitivities",
        kit.header(corner),
        netlist.render("maple_bias", design),
        netlist.render("maple_delay", design),
        *(text for *_, text in copies),
        "vsup vdd 0 {vdd}",
        f"vctl vctrl 0 {vctrl:g}",
        "xbias vctrl vbn vbp vdd 0 maple_bias",
        "",
        "* crossing common mode: a stage whose inputs follow its own output common mode",
        "xref cm cm refp refn vbn vbp vdd 0 maple_delay",
        "bcm cm 0 v=(v(refp)+v(refn))/2",
        ".nodeset v(cm)={vdd-0.3}",
        "",
        "* gain at balance",
        f"bgp gip 0 v=v(cm)+{GAIN_STEP / 2:g}",
        f"bgn gin 0 v=v(cm)-{GAIN_STEP / 2:g}",
        "xgain gip gin gop gon vbn vbp vdd 0 maple_delay",
        "",
        "* one device moved a step in each copy",
        *(f"x{device.lower()}_{kind} cm cm o_{device.lower()}_{kind}_p o_{device.lower()}_{kind}_n vbn vbp vdd 0 {name}"
          for device, kind, name, _ in copies),
        "",
        ".control",
        "op",
        "print v(cm) v(refp) v(refn) v(gop) v(gon)",
        *(f"print v(o_{device.lower()}_{kind}_p) v(o_{device.lower()}_{kind}_n)" for device, kind, *_ in copies),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*v\(([\w.]+)\)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MapleError(f"unreadable value in {line.strip()!r}") from None
    return found


def sensitivities(design, values):
    """Input-referred offset by group from the operating-point voltages of the testbench."""
    needed = ["cm", "refp", "refn", "gop", "gon"]
    needed += [f"o_{device.lower()}_{kind}_{side}" for group in GROUPS.values() for device in group
               for kind in KINDS for side in "pn"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise MapleError(f"the offset testbench printed no v({missing[0]})")
    gain = (values["gop"] - values["gon"]) / GAIN_STEP
    if not gain:
        raise MapleError("the stage has no gain at balance")
    balance = values["refp"] - values["refn"]
    devices = {}
    for group in GROUPS.values():
        for device in group:
            devices[device] = {kind: values[f"o_{device.lower()}_{kind}_p"] - values[f"o_{device.lower()}_{kind}_n"] - balance
                               for kind in KINDS}
    return gain, values["cm"], devices


def from_values(design, values, mismatch, fingers_apart=True):
    gain, common_mode, devices = sensitivities(design, values)
    groups = {}
    for group, names in GROUPS.items():
        size = design.mos[f"delay.{group}"]
        kind = "pmos" if group.startswith("load") else "nmos"
        spread = [device_sd(devices[name], size, mismatch[kind], fingers_apart) for name in names]
        groups[group] = math.sqrt(sum(value ** 2 for value in spread)) / abs(gain)
    return Offset(gain, common_mode, groups, devices)


def run(design, corner, vctrl, folder, fingers_apart=True):
    log = kit.run_ngspice(deck(design, corner, vctrl), folder)
    return from_values(design, parse(log), kit_mismatch(), fingers_apart)
