# ------------------------------------------------------------------------------
# offset.py: stage offset from the kit's mismatch, by sensitivity
# ------------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import MapleError, kit, netlist, units

# devices of maple_delay by design-file group, for each architecture
GROUPS = {
    "complementary": {
        "inverter_n": ("MNP", "MNN"),
        "inverter_p": ("MPP", "MPN"),
        "tail":       ("MTAIL",),
        "header":     ("MHEAD",),
        "keeper_n":   ("MKNP", "MKNN"),
        "keeper_p":   ("MKPP", "MKPN"),
    },
    "source_coupled": {
        "pair":       ("MINP", "MINN"),
        "load_bias":  ("MLBP", "MLBN"),
        "load_diode": ("MLDP", "MLDN"),
        "tail":       ("MTAIL",),
    },
}
KINDS         = ("vt", "l", "w")
STEP          = {"vt": 1e-3, "l": 2e-9, "w": 0.01}     # gate shift (V), length (m), relative width
GAIN_STEP     = 1e-3
BALANCE       = 5e-3     # V between the reference stage's outputs
MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"

# first guess of the crossing common mode; the complementary stage crosses near mid-supply
COMMON_MODE_GUESS = {"complementary": "{vdd/2}", "source_coupled": "{vdd-0.3}"}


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
# Devices of the stage
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    group: str
    kind: str       # nmos or pmos
    size: object    # the design file's Mos entry


def devices(design):
    """Every device of the groups of the design's architecture, with its size entry and its kind
    as maple_delay draws it."""
    drawn = {}
    for line in netlist.render("maple_delay", design).splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and len(fields) > 5:
            drawn[fields[0][1:]] = fields[5]
    found = {}
    for group, names in GROUPS[design.architecture].items():
        size = design.mos.get(f"delay.{group}")
        if size is None:
            raise MapleError(f"{design.source}: no size entry delay.{group} for {', '.join(names)}")
        for name in names:
            model = drawn.get(name)
            if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                raise MapleError(f"maple_delay of {design.source} has no MOS device {name}")
            found[name] = Device(group, model[-4:], size)
    return found


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------
def _perturbed(design, device, kind):
    """maple_delay with one device moved by one step, as a subcircuit of its own name."""
    name = f"maple_delay_{device.lower()}_{kind}"
    lines = []
    found = False
    for line in netlist.render("maple_delay", design).splitlines():
        fields = line.split()
        if line.startswith(".subckt"):
            line = line.replace("maple_delay", name, 1)
        elif line.startswith(".ends"):
            line = f".ends {name}"
        elif fields and fields[0] == f"X{device}":
            found = True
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
    if not found:
        raise MapleError(f"maple_delay of {design.source} has no device {device}")
    return name, "\n".join(lines)


def deck(design, corner, vctrl):
    copies = [(device, kind, *_perturbed(design, device, kind)) for device in devices(design) for kind in KINDS]
    guess = COMMON_MODE_GUESS[design.architecture]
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
        "",
        "* The complementary stage and its keeper are bistable at balance. Every output starts at",
        "* the common-mode guess, so the solver stays on the balanced solution, which is checked.",
        f".nodeset v(cm)={guess} v(refp)={guess} v(refn)={guess}",
        "",
        "* gain at balance",
        f"bgp gip 0 v=v(cm)+{GAIN_STEP / 2:g}",
        f"bgn gin 0 v=v(cm)-{GAIN_STEP / 2:g}",
        "xgain gip gin gop gon vbn vbp vdd 0 maple_delay",
        f".nodeset v(gop)={guess} v(gon)={guess}",
        "",
        "* one device moved a step in each copy",
        *(f"x{device.lower()}_{kind} cm cm o_{device.lower()}_{kind}_p o_{device.lower()}_{kind}_n vbn vbp vdd 0 {name}"
          for device, kind, name, _ in copies),
        *(f".nodeset v(o_{device.lower()}_{kind}_p)={guess} v(o_{device.lower()}_{kind}_n)={guess}"
          for device, kind, *_ in copies),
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
    """Gain at balance, crossing common mode, and the output change of every device step, from
    the operating-point voltages of the testbench."""
    names = list(devices(design))
    needed = ["cm", "refp", "refn", "gop", "gon"]
    needed += [f"o_{device.lower()}_{kind}_{side}" for device in names for kind in KINDS for side in "pn"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise MapleError(f"the offset testbench printed no v({missing[0]})")
    balance = values["refp"] - values["refn"]
    if abs(balance) > BALANCE:
        raise MapleError(f"the reference stage settled {balance * 1e3:+.1f} mV off balance (limit {BALANCE * 1e3:g} mV), "
                         f"latched by its keeper rather than at the balanced solution")
    gain = (values["gop"] - values["gon"]) / GAIN_STEP
    if not gain:
        raise MapleError("the stage has no gain at balance")
    moved = {device: {kind: values[f"o_{device.lower()}_{kind}_p"] - values[f"o_{device.lower()}_{kind}_n"] - balance
                      for kind in KINDS}
             for device in names}
    return gain, values["cm"], moved


def from_values(design, values, mismatch, fingers_apart=True):
    gain, common_mode, moved = sensitivities(design, values)
    spread = {}
    for name, device in devices(design).items():
        if device.kind not in mismatch:
            raise MapleError(f"no {device.kind} mismatch parameters for {name}")
        spread.setdefault(device.group, []).append(device_sd(moved[name], device.size, mismatch[device.kind], fingers_apart))
    groups = {group: math.sqrt(sum(part ** 2 for part in parts)) / abs(gain) for group, parts in spread.items()}
    return Offset(gain, common_mode, groups, moved)


def run(design, corner, vctrl, folder, fingers_apart=True):
    log = kit.run_ngspice(deck(design, corner, vctrl), folder)
    return from_values(design, parse(log), kit_mismatch(), fingers_apart)
