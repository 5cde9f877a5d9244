# ------------------------------------------------------------------------------
# guard_ring.py: ptap guard ring round every interpolator string
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from maple import MapleError
from maple import design as design_file

# ------------------------------------------------------------------------------
# SG13G2 layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "nSD.block": (7, 21),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "RES":       (24, 0),
    "SalBlock":  (28, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "EXTBlock":  (111, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes":   (128, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
METALS     = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS       = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
TEXT       = 25      # label datatype on every metal
GROUND     = "VSS"
GDS_HEADER = b"\x00\x06\x00\x02"


def expected_strings(cell, design):
    """The number of interpolator strings the design puts in a cell.

    maple_interp holds the P and N strings of one stage. maple_ring will hold both strings of
    every stage, 2 * stages of them (22 with 11 stages), beside the delay cells and the bias,
    whose MOS gates and rppd resistors must then stay outside every string's own ring.
    """
    counts = {"maple_interp": 2, "maple_ring": 2 * design.stages}
    if cell not in counts:
        raise MapleError(f"cell {cell} holds no interpolator strings; the check knows {' and '.join(counts)}")
    return counts[cell]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_layout(path, cell_name):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise MapleError(f"{path}: cannot read the GDS file ({error.strerror})") from None

    # KLayout also reads OASIS, DXF and CIF, so a file is taken as GDS only by its first record
    if header != GDS_HEADER:
        raise MapleError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MapleError(f"{path}: garbled GDS ({str(error).splitlines()[0]})") from None

    cell = layout.cell(cell_name)
    if cell is None:
        raise MapleError(f"{path}: no cell {cell_name}")

    # Nets are probed in one circuit, so every placed cell is flattened into the top one; read
    # hierarchically, the nets of two instances of a cell would be the same net.
    cell.flatten(-1, True)
    return layout, cell


class Shapes:
    """Flat regions of one cell, and the layers derived from them as the kit's LVS derives them."""

    def __init__(self, layout, cell):
        flat = {name: db.Region(cell.begin_shapes_rec(layout.layer(*pair))) for name, pair in LAYERS.items()}
        resistors = flat["PolyRes"] + flat["RES"]
        self.dbu = layout.dbu

        # poly resistor bodies, and the part of them that is rppd
        self.bodies = (flat["PolyRes"] & flat["EXTBlock"]).interacting(flat["GatPoly"]).merged()
        self.rppd = ((flat["PolyRes"] & flat["EXTBlock"] & flat["pSD"] & flat["SalBlock"])
                     - flat["nSD"] - flat["nSD.block"] - flat["Activ"])

        # conductors and devices
        self.poly = (flat["GatPoly"] - resistors).merged()
        self.gates = ((flat["GatPoly"] & flat["Activ"]) - resistors).merged()
        self.diffusion = (flat["Activ"] - flat["GatPoly"]).merged()
        self.taps = ((flat["Activ"] & flat["pSD"]) - flat["NWell"] - flat["nSD"] - flat["GatPoly"]).merged()

    def where(self, box):
        centre = box.center()
        return f"({centre.x * self.dbu:g}, {centre.y * self.dbu:g})"


class Nets:
    """Conductors joined through contacts and vias, and the labels each net carries."""

    def __init__(self, layout, cell):
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        made = {name: self.extractor.make_layer(layout.layer(*LAYERS[name]), name)
                for name in ("Activ", "GatPoly", "PolyRes", "RES", "Cont", *METALS, *VIAS)}
        self.diffusion = made["Activ"] - made["GatPoly"]
        self.poly = made["GatPoly"] - (made["PolyRes"] + made["RES"])
        self.extractor.register(self.diffusion, "diffusion")
        self.extractor.register(self.poly, "poly")

        # connectivity
        for conductor in (self.diffusion, self.poly, *(made[name] for name in METALS)):
            self.extractor.connect(conductor)
        for conductor in (self.diffusion, self.poly, made["Metal1"]):
            self.extractor.connect(conductor, made["Cont"])
        for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
            self.extractor.connect(made[lower], made[via])
            self.extractor.connect(made[via], made[upper])
        self.extractor.extract_netlist()

        # labels, each on the metal under its origin
        self.labels = {}
        for metal in METALS:
            shapes = cell.begin_shapes_rec(layout.layer(LAYERS[metal][0], TEXT))
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    net = self._probe(made[metal], db.Point(text.x, text.y))
                    if net is not None:
                        self.labels.setdefault(net, set()).add(text.string)
                shapes.next()
        self.ground = {net for net, names in self.labels.items() if GROUND in names}

    def of(self, layer, polygon):
        return self._probe(layer, _interior(polygon))

    def _probe(self, layer, point):
        net = self.extractor.probe_net(layer, point)
        return None if net is None else net.cluster_id


def _interior(polygon):
    """A point inside a polygon: the mean corner of its first trapezoid, which is convex."""
    corners = list(polygon.decompose_trapezoids()[0].each_point())
    count = len(corners)
    return db.Point(sum(point.x for point in corners) // count, sum(point.y for point in corners) // count)


# ------------------------------------------------------------------------------
# Units and strings
# ------------------------------------------------------------------------------
@dataclass(eq=False)
class Unit:
    body:  db.Box
    heads: list
    along: str            # direction of the current, "x" or "y"
    nets:  tuple = ()

    @property
    def span(self):
        """Extent along the current; units of one row share it."""
        if self.along == "y":
            return self.body.bottom, self.body.top
        return self.body.left, self.body.right

    def in_row(self, other):
        return self.along == other.along and self.span == other.span

    def gap(self, other):
        if self.along == "y":
            return max(other.body.left - self.body.right, self.body.left - other.body.right)
        return max(other.body.bottom - self.body.top, self.body.bottom - other.body.top)


@dataclass(eq=False)
class Ring:
    box:  db.Box          # outer edge of the ring's Activ
    hole: db.Polygon
    vss:  bool


@dataclass(eq=False)
class String:
    units:    list
    dummies:  list = field(default_factory=list)
    name:     str = ""
    ring:     Ring = None
    problems: list = field(default_factory=list)

    @property
    def region(self):
        shapes = db.Region()
        for unit in self.units + self.dummies:
            shapes.insert(unit.body)
            for head in unit.heads:
                shapes.insert(head)
        return shapes.merged()


def find_units(shapes, nets, width, length):
    """Interpolator units, other resistor bodies, and units that cannot be told.

    A unit is an rppd as the kit's LVS finds it (PolyRes under EXTBlock, pSD and SalBlock,
    clear of nSD and Activ) drawn as one rectangle with exactly two GatPoly heads, whose
    width across the current and length between the heads are the design file's unit.
    Cell names are not used, so a flattened GDS is read the same way.
    """
    units, others, problems = [], db.Region(), []
    for polygon in shapes.bodies.each():
        box = polygon.bbox()
        if not polygon.is_box() or not (db.Region(polygon) - shapes.rppd).is_empty():
            others.insert(polygon)
            continue
        heads = list(shapes.poly.interacting(db.Region(polygon)).each())
        if len(heads) != 2:
            problems.append(f"rppd at {shapes.where(box)} has {_count(len(heads), 'GatPoly head')}, not 2")
            others.insert(polygon)
            continue
        first, second = (head.bbox().center() for head in heads)
        along = "y" if abs(first.y - second.y) >= abs(first.x - second.x) else "x"
        size = (box.width(), box.height()) if along == "y" else (box.height(), box.width())
        if size != (width, length):
            others.insert(polygon)
            continue
        units.append(Unit(box, heads, along, tuple(nets.of(nets.poly, head) for head in heads)))
    return units, others, problems


def find_strings(units, shapes, nets):
    """Strings of units, and the units that join none.

    Units are joined through the nets of their heads, except nets that carry a VSS label or
    reach diffusion. The stage outputs in maple_ring are drains, so a string stops at them
    and two strings that share an end stay apart. A unit joined to no other is a dummy, and
    it is given to the string whose row it continues: same direction, same span along the
    current, and no farther from a unit of that string than the widest gap between that
    string's own neighbouring units. A dummy that fits two strings, or none, joins none.
    """
    diffusion = {nets.of(nets.diffusion, polygon) for polygon in shapes.diffusion.each()}
    joining = {net for unit in units for net in unit.nets} - nets.ground - diffusion - {None}

    # units through shared nets
    owners = {}
    for index, unit in enumerate(units):
        for net in set(unit.nets) & joining:
            owners.setdefault(net, []).append(index)
    parent = list(range(len(units)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for members in owners.values():
        for member in members[1:]:
            parent[root(member)] = root(members[0])
    groups, dummies = {}, []
    for index, unit in enumerate(units):
        if any(len(owners.get(net, ())) > 1 for net in unit.nets):
            groups.setdefault(root(index), []).append(unit)
        else:
            dummies.append(unit)
    strings = [String(members) for members in groups.values()]

    # widest gap between neighbours in each string's rows
    limits = {}
    for string in strings:
        nearest = [min((unit.gap(other) for other in string.units if other is not unit and unit.in_row(other)),
                       default=0) for unit in string.units]
        limits[string] = max(nearest)

    def rows(dummy):
        return [string for string in strings if any(
            dummy.in_row(unit) and 0 <= dummy.gap(unit) <= limits[string] for unit in string.units + string.dummies)]

    # dummies into rows, outward from the active units
    dummies.sort(key=lambda unit: (unit.body.left, unit.body.bottom))
    pending = dummies
    while pending:
        left = []
        for dummy in pending:
            near = rows(dummy)
            if len(near) == 1:
                near[0].dummies.append(dummy)
            else:
                left.append(dummy)
        if len(left) == len(pending):
            break
        pending = left
    _name(strings, nets, joining)

    problems = []
    for dummy in pending:
        near = [string.name for string in rows(dummy)]
        if near:
            problems.append(f"dummy at {shapes.where(dummy.body)} stands in the rows of strings {' and '.join(near)}")
        else:
            problems.append(f"rppd unit at {shapes.where(dummy.body)} belongs to no string")
    return strings, pending, problems


def _name(strings, nets, joining):
    """Each string takes the first of its nets' labels in natural order, or its place."""
    def natural(text):
        return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]

    strings.sort(key=lambda string: (string.region.bbox().left, string.region.bbox().bottom))
    taken = set()
    for place, string in enumerate(strings, 1):
        nets_of_string = {net for unit in string.units for net in unit.nets} & joining
        labels = {label for net in nets_of_string for label in nets.labels.get(net, ())}
        name = min(labels, key=natural) if labels else f"#{place}"
        string.name = name if name not in taken else f"{name}#{place}"
        taken.add(string.name)


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------
def find_rings(shapes, nets):
    """Closed ptap rings: every hole in the merged Activ under pSD, outside NWell and nSD.

    A hole is only left where the ring closes, so a gap of any width leaves none. A ring
    is tied when its diffusion reaches a VSS label through contacts, metals and vias.
    """
    rings = []
    for polygon in shapes.taps.each():
        if not polygon.holes():
            continue
        tied = nets.of(nets.diffusion, polygon) in nets.ground
        for index in range(polygon.holes()):
            rings.append(Ring(polygon.bbox(), db.Polygon(list(polygon.each_point_hole(index))), tied))
    return rings


def innermost(rings, region):
    """The ring with the smallest hole that holds the whole region, or None."""
    holding = [ring for ring in rings if (region - db.Region(ring.hole)).is_empty()]
    return min(holding, key=lambda ring: ring.hole.area(), default=None)


def judge(strings, rings, shapes, others, strays, design):
    """Each string needs its design unit count and an innermost ring round it alone, tied to VSS.

    The innermost ring of two strings is the same only if it holds both, which is a
    failure of both, so the rings that pass are matched one to one to the strings.
    """
    active, dummies = design.segments * design.units_per_segment, 2 * design.dummies
    regions = {string: string.region for string in strings}
    stray = db.Region()
    for unit in strays:
        stray.insert(unit.body)
    foreign = (("a MOS gate", shapes.gates), ("a resistor", others), ("an rppd unit of no string", stray))

    for string in strings:
        if (len(string.units), len(string.dummies)) != (active, dummies):
            string.problems.append(f"{_count(len(string.units), 'unit')} and {_count(len(string.dummies), 'dummy')}, "
                                   f"the design has {active} and {dummies}")
        string.ring = innermost(rings, regions[string])
        if string.ring is None:
            string.problems.append("no closed ptap ring round it")
            continue

        # nothing else inside
        inside = db.Region(string.ring.hole)
        for other in strings:
            if other is not string and not regions[other].overlapping(inside).is_empty():
                string.problems.append(f"its ring also encloses string {other.name}")
        for kind, region in foreign:
            found = region.overlapping(inside)
            if not found.is_empty():
                string.problems.append(f"its ring also encloses {kind} at {shapes.where(found.bbox())}")

        if not string.ring.vss:
            string.problems.append("its ring is not tied to VSS")


# ------------------------------------------------------------------------------
# Check and report
# ------------------------------------------------------------------------------
@dataclass
class Report:
    strings:  list
    problems: list
    dbu:      float

    @property
    def reasons(self):
        own = [f"string {string.name}: {problem}" for string in self.strings for problem in string.problems]
        return self.problems + own

    @property
    def passed(self):
        return bool(self.strings) and not self.reasons

    def lines(self):
        rows = []
        for string in self.strings:
            ring = str(string.ring.box.to_dtype(self.dbu)) if string.ring else "-"
            vss = ("yes" if string.ring.vss else "no") if string.ring else "-"
            verdict = "FAIL " + "; ".join(string.problems) if string.problems else "PASS"
            units = f"units {len(string.units)}+{len(string.dummies)}"
            rows.append((string.name, units, f"ring {ring}", f"VSS {vss}", verdict))
        widths = [max((len(row[column]) for row in rows), default=0) for column in range(4)]
        lines = ["  ".join(value.ljust(width) for value, width in zip(row, widths)) + "  " + row[4] for row in rows]
        reasons = self.reasons
        if self.passed:
            lines.append("guard_ring: PASS")
        else:
            extra = f" (and {len(reasons) - 1} more)" if len(reasons) > 1 else ""
            lines.append(f"guard_ring: FAIL {reasons[0] if reasons else 'no strings found'}{extra}")
        return lines


def check(gds, design_path, cell_name):
    design = design_file.load(design_path)
    expected = expected_strings(cell_name, design)
    layout, cell = read_layout(gds, cell_name)
    width, length = (round(value / layout.dbu) for value in (design.unit.w, design.unit.l))

    shapes = Shapes(layout, cell)
    nets = Nets(layout, cell)
    units, others, problems = find_units(shapes, nets, width, length)
    strings, strays, unjoined = find_strings(units, shapes, nets)
    problems += unjoined
    if len(strings) != expected:
        problems.append(f"found {_count(len(strings), 'string')}, the design has {expected} in {cell_name}")
    judge(strings, find_rings(shapes, nets), shapes, others, strays, design)
    return Report(strings, problems, layout.dbu)


def _count(number, noun):
    plural = noun[:-1] + "ies" if noun.endswith("y") else noun + "s"
    return f"{number} {noun if number == 1 else plural}"


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MapleError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m maple.checks.guard_ring",
                    description="check the ptap guard ring round every interpolator string")
    parser.add_argument("gds")
    parser.add_argument("--design", default=str(design_file.DEFAULT))
    parser.add_argument("--cell", default="maple_interp")
    try:
        args = parser.parse_args(argv)
        report = check(args.gds, args.design, args.cell)
    except MapleError as error:
        print(f"guard_ring: {error}", file=sys.stderr)
        return 2
    for line in report.lines():
        print(line)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
