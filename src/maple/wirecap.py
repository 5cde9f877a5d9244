# ------------------------------------------------------------------------------
# wirecap.py: extracted capacitance of the ring's tap nets
# ------------------------------------------------------------------------------
import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from . import MapleError, units, wiring
from .netlist import write_file

# Every tap net within this of the mean of its tap position over the stages keeps the systematic
# DNL from wiring under 0.02 LSB, at about 1.16 ps of bin per fF.
AIM_FF = 0.3

# smallest coupling named as a neighbour, the last digit printed
SHOWN_FF = 0.0005

GROUND  = ("VSS", "0", "VSUBS")
DEVICES = ("X", "M", "R", "D")
DRAWN   = ("maple_delay", "maple_interp", "maple_cntbuf", "maple_bias")


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list
    nets: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    capacitors: int = 0

    def neighbours(self, net):
        """Capacitance of a net to each other net, summed over the capacitors between them."""
        return self.nets.get(net, {})


@dataclass
class Row:
    net: str
    polarity: str
    position: int
    stage: int
    ring_ff: float
    cells_ff: float
    ground_ff: float
    neighbour: str
    neighbour_ff: float
    mean_ff: float = math.nan
    estimate_ff: float = math.nan

    @property
    def own_ff(self):
        return self.ring_ff - self.cells_ff

    @property
    def coupling_ff(self):
        return self.own_ff - self.ground_ff

    @property
    def deviation_ff(self):
        return self.own_ff - self.mean_ff

    @property
    def beyond_aim(self):
        return abs(self.deviation_ff) > AIM_FF


@dataclass
class Group:
    polarity: str
    position: int
    rows: list

    @property
    def name(self):
        return f"{self.polarity}{self.position}"

    @property
    def mean_ff(self):
        return statistics.fmean(row.own_ff for row in self.rows)

    @property
    def worst(self):
        return max(self.rows, key=lambda row: abs(row.deviation_ff))

    @property
    def misses(self):
        return [row for row in self.rows if row.beyond_aim]

    @property
    def estimate_ff(self):
        return statistics.fmean(row.estimate_ff for row in self.rows)


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def logical_lines(path):
    """Lines of a SPICE file with continuations joined, each with the number of its first line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MapleError(f"{path}: cannot read ({error.__class__.__name__})") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise MapleError(f"{path}:{number}: continuation line with nothing before it")
            lines[-1][1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append([number, stripped])
    return lines


def femtofarads(path, number, name, text):
    """A SPICE capacitor value in fF. SPICE suffixes ignore case, so 2F is 2 fF, not 2 farads."""
    try:
        value = units.parse(text.lower(), "f") * 1e15
    except MapleError:
        raise MapleError(f"{path}:{number}: garbled value {text!r} of {name}") from None
    if not math.isfinite(value) or value < 0:
        raise MapleError(f"{path}:{number}: value {text!r} of {name} is not a capacitance")
    return value


def read(path, cell):
    """Capacitors (fF) and instances of one subcircuit of a netlist, with net names in upper case.

    Only C elements count. Devices (X, M, R, D) are listed or passed over, and any other element,
    directive or malformed C line inside the subcircuit fails, so that nothing is summed silently
    short. An X line that calls a subcircuit of the same file means the netlist is not flat.
    """
    path = Path(path)
    found, inside, defined = None, False, set()
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise MapleError(f"{path}:{number}: .subckt inside .subckt {cell}")
            if len(words) < 2:
                raise MapleError(f"{path}:{number}: .subckt without a name")
            defined.add(words[1].upper())
            if words[1].lower() == cell.lower():
                if found:
                    raise MapleError(f"{path}:{number}: second .subckt {cell}")
                found = Netlist(path, cell, [word.upper() for word in words[2:]])
                inside = True
            continue
        if not inside:
            continue
        if keyword == ".ends":
            inside = False
            continue

        kind = words[0][0].upper()
        if kind == "C" and len(words) == 4:
            first, second = words[1].upper(), words[2].upper()
            value = femtofarads(path, number, words[0], words[3])
            found.capacitors += 1
            if first != second:
                for one, other in ((first, second), (second, first)):
                    neighbours = found.nets.setdefault(one, {})
                    neighbours[other] = neighbours.get(other, 0.0) + value
        elif kind in DEVICES and len(words) >= 3:
            if kind == "X":
                *nodes, model = [word.upper() for word in words[1:] if "=" not in word]
                found.instances.append((words[0].upper(), nodes, model))
        else:
            raise MapleError(f"{path}:{number}: cannot parse element line {line[:40]!r}")

    if found is None:
        raise MapleError(f"{path}: no .subckt {cell}")
    if inside:
        raise MapleError(f"{path}: no .ends after .subckt {cell}")
    nested = [name for name, _, model in found.instances if model.upper() in defined]
    if nested:
        raise MapleError(f"{path}: not flat, {nested[0]} calls a subcircuit of the same file")
    return found


# ------------------------------------------------------------------------------
# Cells' share of each ring net
# ------------------------------------------------------------------------------
def cells_share(schematic, extracted):
    """Capacitance that the separately extracted cells put on each ring net, by neighbour.

    Each instance line of the ring's schematic joins cell ports to ring nets. Every capacitor on
    a port net of the cell's own extraction counts on the ring net that the port joins, towards
    VSS, towards the ring net that another port joins, or towards the cell's inner net, named
    instance_net (XD1_HEAD). The cells' inner nets are their own, so their coupling to a port
    goes with the cell. A capacitor between two ports on the same ring net is left out, as the
    ring's extraction cannot show it either.
    """
    ring = read(schematic, "maple_ring")
    folder = Path(schematic).parent
    cells, share, joins = {}, {}, {}
    for instance, nodes, model in ring.instances:
        if model not in cells:
            if model.lower() not in DRAWN:
                raise MapleError(f"{schematic}: {instance} is a {model}, not one of the drawn cells")
            cells[model] = read(Path(extracted) / f"{model.lower()}.spice", model.lower())
            ports = read(folder / f"{model.lower()}.spice", model.lower()).ports
            if cells[model].ports != ports:
                raise MapleError(f"{cells[model].path}: ports {' '.join(cells[model].ports)} differ "
                                 f"from the schematic's {' '.join(ports)}")
        cell = cells[model]
        if len(nodes) != len(cell.ports):
            raise MapleError(f"{schematic}: {instance} joins {len(nodes)} nets to the {len(cell.ports)} ports of {model}")

        joined = dict(zip(cell.ports, nodes))
        for port, net in joined.items():
            joins.setdefault(net, []).append((instance, port, cell))
            neighbours = share.setdefault(net, {})
            for other, value in cell.neighbours(port).items():
                target = joined.get(other, f"{instance}_{other}")
                if target != net:
                    neighbours[target] = neighbours.get(target, 0.0) + value
    return ring, share, joins


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def tap_nets(stages, taps):
    return [(f"T{polarity}{index}", polarity, index) for polarity in "PN" for index in range(stages * taps)]


def measure(netlist, schematic, extracted, stages, taps):
    """One row a tap net: the ring's capacitance, the cells' share and the ring's own wiring.

    The own wiring is the sum of every capacitor on the net in the flat ring, less the sum of
    every capacitor on the joined port nets in the cells' own extractions, inner nets included.
    Its part to VSS (or substrate) is the same difference taken over capacitors to ground only,
    and the rest is coupling. The largest coupling neighbour is chosen among the nets of the
    ring's schematic, each less the cells' capacitance between the same two ring nets.
    """
    ring = read(netlist, "maple_ring")
    drawn, share, joins = cells_share(schematic, extracted)
    expected = tap_nets(stages, taps)
    drawn_taps = {port for port in drawn.ports if re.fullmatch(r"T[PN]\d+", port)}
    if drawn_taps != {net for net, _, _ in expected}:
        raise MapleError(f"{schematic}: tap ports differ from the {stages} stages of {taps} taps of the design file")

    # Cell inner nets take the names of the layout's instances in the flat ring, so only the
    # schematic's own nets are named as neighbours.
    named = set(drawn.ports) | {node for _, nodes, _ in drawn.instances for node in nodes}

    rows = []
    for net, polarity, index in expected:
        if net not in ring.ports:
            raise MapleError(f"{netlist}: no port {net} on .subckt maple_ring")
        measured = ring.neighbours(net)
        if not measured:
            raise MapleError(f"{netlist}: no capacitor on tap net {net}")
        if not joins.get(net):
            raise MapleError(f"{schematic}: no cell port on tap net {net}")
        for instance, port, cell in joins[net]:
            if not cell.neighbours(port):
                raise MapleError(f"{cell.path}: no capacitor on port {port}, which {instance} joins to {net}")
        cells = share[net]

        own = {other: measured.get(other, 0.0) - cells.get(other, 0.0) for other in set(measured) | set(cells)}
        ground = sum(value for other, value in own.items() if other in GROUND)
        coupled = {other: value for other, value in own.items() if other in named and other not in GROUND}
        neighbour = max(sorted(coupled), key=coupled.get, default="-")
        if coupled.get(neighbour, 0.0) < SHOWN_FF:
            neighbour = "-"
        rows.append(Row(net, polarity, index % taps, index // taps, sum(measured.values()), sum(cells.values()),
                        ground, neighbour, coupled.get(neighbour, 0.0)))
    return ring, rows


def group(rows, taps):
    groups = []
    for polarity in "PN":
        for position in range(taps):
            members = [row for row in rows if row.polarity == polarity and row.position == position]
            found = Group(polarity, position, members)
            for row in members:
                row.mean_ff = found.mean_ff
            groups.append(found)
    return groups


def estimate(design, plan):
    """The composition's estimated wiring capacitance on each tap net, in fF."""
    found = {}
    for line in wiring.capacitors(design, plan):
        _, net, _, value = line.split()
        found[net] = units.parse(value.lower(), "f") * 1e15
    return found


def attach_estimate(rows, values):
    for row in rows:
        row.estimate_ff = values[row.net]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
COLUMNS = ("net", "stage", "position", "ring_ff", "cells_ff", "own_ff", "vss_ff", "coupling_ff",
           "neighbour", "neighbour_ff", "mean_ff", "deviation_ff", "aim")


def femto(value, sign=""):
    """fF to three places, with no minus sign on a rounded zero."""
    return f"{round(value, 3) + 0.0:{sign}.3f}"


def fields(row):
    return (row.net, str(row.stage), str(row.position), femto(row.ring_ff), femto(row.cells_ff),
            femto(row.own_ff), femto(row.ground_ff), femto(row.coupling_ff), row.neighbour,
            femto(row.neighbour_ff), femto(row.mean_ff), femto(row.deviation_ff, "+"),
            "beyond" if row.beyond_aim else "within")


def aligned(header, lines, left=(0,)):
    widths = [max(len(item) for item in column) for column in zip(header, *lines)]
    text = lambda items: "  ".join(item.ljust(width) if index in left else item.rjust(width)
                                   for index, (item, width) in enumerate(zip(items, widths))).rstrip()
    return [text(header)] + [text(items) for items in lines]


def net_table(rows):
    return aligned(COLUMNS, [fields(row) for row in rows], left=(0, 8, 12))


def group_table(groups):
    header = ("group", "nets", "mean_ff", "deviation_ff", "at", "beyond_aim")
    lines = [(found.name, str(len(found.rows)), femto(found.mean_ff), femto(found.worst.deviation_ff, "+"),
              found.worst.net, str(len(found.misses))) for found in groups]
    return aligned(header, lines, left=(0, 4))


def estimate_table(groups):
    header = ("group", "estimate_ff", "extracted_ff", "ratio")
    lines = [(found.name, femto(found.estimate_ff), femto(found.mean_ff), ratio(found.mean_ff, found.estimate_ff))
             for found in groups]
    return aligned(header, lines)


def ratio(measured, estimated):
    return f"{measured / estimated:.2f}" if estimated > 0 else "-"


def summary(groups):
    rows = [row for found in groups for row in found.rows]
    worst = max(rows, key=lambda row: abs(row.deviation_ff))
    misses = [row for row in rows if row.beyond_aim]
    largest = f"largest deviation {femto(worst.deviation_ff, '+')} fF on {worst.net}"
    if not misses:
        return f"aim of {AIM_FF:g} fF from the position mean met on all {len(rows)} tap nets, {largest}"
    named = ", ".join(f"{row.net} {femto(row.deviation_ff, '+')}" for row in misses)
    return f"aim of {AIM_FF:g} fF from the position mean MISSED on {len(misses)} of {len(rows)} tap nets ({named}), {largest}"


def estimate_summary(groups, taps):
    outputs = [found for found in groups if found.position == 0]
    inner = [found for found in groups if found.position != 0]
    mean = lambda items, key: statistics.fmean(key(found) for found in items)
    parts = [f"stage outputs {ratio(mean(outputs, lambda g: g.mean_ff), mean(outputs, lambda g: g.estimate_ff))}"]
    if taps > 1:
        parts.append(f"inner taps {ratio(mean(inner, lambda g: g.mean_ff), mean(inner, lambda g: g.estimate_ff))}")
    return "extracted over estimated wiring: " + ", ".join(parts)


def write_csv(path, rows):
    header = COLUMNS + ("estimate_ff",)
    lines = [",".join(header)] + [",".join(fields(row) + (femto(row.estimate_ff),)) for row in rows]
    try:
        write_file(Path(path), "\n".join(lines) + "\n")
    except OSError as error:
        raise MapleError(f"{path}: cannot write ({error.__class__.__name__})") from None
