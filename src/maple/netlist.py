# ------------------------------------------------------------------------------
# netlist.py: cell netlists rendered from the design file
# ------------------------------------------------------------------------------
import os
from pathlib import Path

from .taps import stage_nets, strings
from .units import spice

CELLS = ("maple_delay", "maple_bias", "maple_interp", "maple_cntbuf", "maple_ring")
PORTS = {
    "maple_delay": "INP INN OUTP OUTN VBN VBP VDD VSS",
    "maple_bias": "VCTRL VBN VBP VDD VSS",
    "maple_interp": "P0 P1 P2 P3 P4 N0 N1 N2 N3 N4 VSS",
    "maple_cntbuf": "INP INN OUT VDD VSS",
}
SOURCE_COUPLED_PORTS = {**PORTS, "maple_cntbuf": "INP INN OUT VBN VDD VSS"}
PLACEMENT = "ABCDDCBA"


def ports(cell, design):
    if cell == "maple_ring":
        return ring_ports(design)
    return (SOURCE_COUPLED_PORTS if design.architecture == "source_coupled" else PORTS)[cell]


def ring_ports(design):
    count = design.stages * design.taps
    return " ".join(["VDD", "VSS", "VCTRL"] + [f"TP{index}" for index in range(count)] + [f"TN{index}" for index in range(count)]
                    + ["CNT_CLK"])


def _mos(name, drain, gate, source, bulk, kind, device):
    return f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={spice(device.w * 1e-6)} l={spice(device.l * 1e-6)} ng={device.ng}"


def _rppd(name, plus, minus, unit):
    return f"X{name} {plus} {minus} VSS rppd w={spice(unit.w * 1e-6)} l={spice(unit.l * 1e-6)} b=0"


def _chain(name, start, end, resistor):
    nodes = [start] + [f"{name}_{index}" for index in range(1, resistor.units)] + [end]
    return [_rppd(f"{name}{index}", nodes[index], nodes[index + 1], resistor) for index in range(resistor.units)]


# ------------------------------------------------------------------------------
# Complementary cells
# ------------------------------------------------------------------------------
def delay(design):
    """Two inverters on one tail and one header, held apart by a weak back-to-back keeper."""
    if design.architecture == "source_coupled":
        return source_coupled_delay(design)
    m = design.mos
    return [
        _mos("MNP", "OUTP", "INP", "TAIL", "VSS", "nmos", m["delay.inverter_n"]),
        _mos("MPP", "OUTP", "INP", "HEAD", "VDD", "pmos", m["delay.inverter_p"]),
        _mos("MNN", "OUTN", "INN", "TAIL", "VSS", "nmos", m["delay.inverter_n"]),
        _mos("MPN", "OUTN", "INN", "HEAD", "VDD", "pmos", m["delay.inverter_p"]),
        _mos("MTAIL", "TAIL", "VBN", "VSS", "VSS", "nmos", m["delay.tail"]),
        _mos("MHEAD", "HEAD", "VBP", "VDD", "VDD", "pmos", m["delay.header"]),
        _mos("MKNP", "OUTP", "OUTN", "TAIL", "VSS", "nmos", m["delay.keeper_n"]),
        _mos("MKPP", "OUTP", "OUTN", "HEAD", "VDD", "pmos", m["delay.keeper_p"]),
        _mos("MKNN", "OUTN", "OUTP", "TAIL", "VSS", "nmos", m["delay.keeper_n"]),
        _mos("MKPN", "OUTN", "OUTP", "HEAD", "VDD", "pmos", m["delay.keeper_p"]),
    ]


def bias(design):
    """Control current through a degenerated nMOS plus a floor current, both drawn from the header
    diode at VBP and mirrored into the tail diode at VBN.

    The floor is the gate-source voltage of FLOOR_SENSE, held in weak inversion, across the floor
    resistor, so it rises where the process is slow and falls where it is fast. MFCOMP loads the
    loop's high-impedance node for gain margin. The loop has a second state with no current, which
    the start-up branch leaves by pulling VBP down while VBN is low.
    """
    if design.architecture == "source_coupled":
        return source_coupled_bias(design)
    m, r = design.mos, design.res
    return [
        _mos("MCTRL", "VBP", "VCTRL", "NDEG", "VSS", "nmos", m["bias.ctrl_input"]),
        *_chain("RDEG", "NDEG", "VSS", r["bias.degeneration"]),
        _mos("MPDIODE", "VBP", "VBP", "VDD", "VDD", "pmos", m["bias.header_diode"]),
        _mos("MMIR", "VBN", "VBP", "VDD", "VDD", "pmos", m["bias.tail_mirror"]),
        _mos("MNDIODE", "VBN", "VBN", "VSS", "VSS", "nmos", m["bias.tail_diode"]),
        _mos("MFBIAS", "FGATE", "VBP", "VDD", "VDD", "pmos", m["bias.floor_bias"]),
        _mos("MFSENSE", "FGATE", "FLOOR", "VSS", "VSS", "nmos", m["bias.floor_sense"]),
        _mos("MFPASS", "VBP", "FGATE", "FLOOR", "VSS", "nmos", m["bias.floor_pass"]),
        _mos("MFCOMP", "VDD", "FGATE", "VDD", "VDD", "pmos", m["bias.floor_comp"]),
        *_chain("RFLR", "FLOOR", "VSS", r["bias.floor"]),
        _mos("MSLOAD", "START", "VSS", "VDD", "VDD", "pmos", m["bias.start_load"]),
        _mos("MSSENSE", "START", "VBN", "VSS", "VSS", "nmos", m["bias.start_sense"]),
        _mos("MSPULL", "VBP", "START", "VSS", "VSS", "nmos", m["bias.start_pull"]),
    ]


def cntbuf(design):
    """Three inverters from INN to OUT, so OUT rises with TP0; INP drives a copy of the first
    two, which gives both taps the same load."""
    if design.architecture == "source_coupled":
        return source_coupled_cntbuf(design)
    m = design.mos
    lines = []
    for side, start in (("N", "INN"), ("P", "INP")):
        lines += [
            _mos(f"MIN{side}", f"A{side}", start, "VSS", "VSS", "nmos", m["cntbuf.input_n"]),
            _mos(f"MIP{side}", f"A{side}", start, "VDD", "VDD", "pmos", m["cntbuf.input_p"]),
            _mos(f"MMN{side}", f"B{side}", f"A{side}", "VSS", "VSS", "nmos", m["cntbuf.middle_n"]),
            _mos(f"MMP{side}", f"B{side}", f"A{side}", "VDD", "VDD", "pmos", m["cntbuf.middle_p"]),
        ]
    return lines + [
        _mos("MDRVN", "OUT", "BN", "VSS", "VSS", "nmos", m["cntbuf.driver_n"]),
        _mos("MDRVP", "OUT", "BN", "VDD", "VDD", "pmos", m["cntbuf.driver_p"]),
    ]


# ------------------------------------------------------------------------------
# Source-coupled cells, kept for the side-by-side study of both architectures
# ------------------------------------------------------------------------------
def source_coupled_delay(design):
    m = design.mos
    return [
        _mos("MINP", "OUTP", "INP", "TAIL", "VSS", "nmos", m["delay.pair"]),
        _mos("MINN", "OUTN", "INN", "TAIL", "VSS", "nmos", m["delay.pair"]),
        _mos("MTAIL", "TAIL", "VBN", "VSS", "VSS", "nmos", m["delay.tail"]),
        _mos("MLDP", "OUTP", "OUTP", "VDD", "VDD", "pmos", m["delay.load_diode"]),
        _mos("MLBP", "OUTP", "VBP", "VDD", "VDD", "pmos", m["delay.load_bias"]),
        _mos("MLDN", "OUTN", "OUTN", "VDD", "VDD", "pmos", m["delay.load_diode"]),
        _mos("MLBN", "OUTN", "VBP", "VDD", "VDD", "pmos", m["delay.load_bias"]),
    ]


def source_coupled_bias(design):
    m, r = design.mos, design.res
    return [
        _mos("MCTRL", "NMIR", "VCTRL", "NDEG", "VSS", "nmos", m["bias.ctrl_input"]),
        *_chain("RDEG", "NDEG", "VSS", r["bias.degeneration"]),
        _mos("MMIRA", "NMIR", "NMIR", "VDD", "VDD", "pmos", m["bias.ctrl_mirror"]),
        _mos("MMIRB", "VBN", "NMIR", "VDD", "VDD", "pmos", m["bias.ctrl_mirror"]),
        *_chain("RFLR", "VDD", "VBN", r["bias.floor"]),
        _mos("MDIODE", "VBN", "VBN", "VSS", "VSS", "nmos", m["bias.tail_diode"]),
        _mos("MRTAIL", "VBP", "VBN", "VSS", "VSS", "nmos", m["bias.replica_tail"]),
        _mos("MRDIODE", "VBP", "VBP", "VDD", "VDD", "pmos", m["bias.replica_diode"]),
        _mos("MRBIAS", "VBP", "VBP", "VDD", "VDD", "pmos", m["bias.replica_bias"]),
    ]


def source_coupled_cntbuf(design):
    """Differential pair with a mirror load, then two inverters; OUT rises when INP passes INN."""
    m = design.mos
    return [
        _mos("MINP", "MIR", "INP", "TAIL", "VSS", "nmos", m["cntbuf.input"]),
        _mos("MINN", "AMP", "INN", "TAIL", "VSS", "nmos", m["cntbuf.input"]),
        _mos("MTAIL", "TAIL", "VBN", "VSS", "VSS", "nmos", m["cntbuf.current"]),
        _mos("MMIRA", "MIR", "MIR", "VDD", "VDD", "pmos", m["cntbuf.mirror"]),
        _mos("MMIRB", "AMP", "MIR", "VDD", "VDD", "pmos", m["cntbuf.mirror"]),
        _mos("MINVN", "INV", "AMP", "VSS", "VSS", "nmos", m["cntbuf.inverter_n"]),
        _mos("MINVP", "INV", "AMP", "VDD", "VDD", "pmos", m["cntbuf.inverter_p"]),
        _mos("MDRVN", "OUT", "INV", "VSS", "VSS", "nmos", m["cntbuf.driver_n"]),
        _mos("MDRVP", "OUT", "INV", "VDD", "VDD", "pmos", m["cntbuf.driver_p"]),
    ]


# ------------------------------------------------------------------------------
# Interpolator and ring
# ------------------------------------------------------------------------------
def interp(design):
    """Two strings, each segment two units placed A B C D D C B A, with a dummy at each end."""
    lines = []
    for polarity in "PN":
        for letter in "ABCD"[:design.segments]:
            index = "ABCD".index(letter)
            first, second = [position + 1 for position, seen in enumerate(PLACEMENT) if seen == letter]
            middle = f"{polarity}{letter}"
            lines.append(_rppd(f"R{polarity}{first}", f"{polarity}{index}", middle, design.unit))
            lines.append(_rppd(f"R{polarity}{second}", middle, f"{polarity}{index + 1}", design.unit))
        for dummy in range(design.dummies):
            for side in ("L", "R"):
                lines.append(_rppd(f"R{polarity}DUM{side}{dummy}", "VSS", "VSS", design.unit))
    return lines


def ring(design):
    lines = ["XBIAS VCTRL VBN VBP VDD VSS maple_bias"]
    for stage in range(design.stages):
        inp, inn, outp, outn = stage_nets(stage, design.stages, design.taps)
        lines.append(f"XD{stage} {inp} {inn} {outp} {outn} VBN VBP VDD VSS maple_delay")
    for string_p, string_n in zip(*[iter(strings(design.stages, design.taps))] * 2):
        lines.append(f"XI{string_p.stage} {' '.join(string_p.nodes)} {' '.join(string_n.nodes)} VSS maple_interp")
    lines.append(f"XCNT {cntbuf_nets(design)} maple_cntbuf")
    return lines


def cntbuf_nets(design):
    return "TP0 TN0 CNT_CLK VBN VDD VSS" if design.architecture == "source_coupled" else "TP0 TN0 CNT_CLK VDD VSS"


def render(cell, design):
    body = {"maple_delay": delay, "maple_bias": bias, "maple_interp": interp, "maple_cntbuf": cntbuf,
            "maple_ring": ring}[cell](design)
    head = [
        f"* {cell}",
        f"* Generated by maple.netlist from {Path(design.source).name}; edit the design file, not this one.",
        f".subckt {cell} {ports(cell, design)}",
    ]
    return "\n".join(head + body + [f".ends {cell}", ""])


def write(design, folder="cells", cells=CELLS):
    return [write_file(Path(folder) / f"{cell}.spice", render(cell, design)) for cell in cells]


def write_file(target, text):
    """Write beside the target and rename, so a failed run leaves no half file."""
    target.parent.mkdir(parents=True, exist_ok=True)
    scratch = target.with_name(target.name + ".tmp")
    scratch.write_text(text)
    os.replace(scratch, target)
    return target
