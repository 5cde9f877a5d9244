# ------------------------------------------------------------------------------
# common.py: shared drawing helpers for the maple cells
# ------------------------------------------------------------------------------
import math

import klayout.db as db

from maple import MapleError

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "pSD":     (14, 0),
    "Via1":    (19, 0),
    "Metal2":  (10, 0),
    "Via2":    (29, 0),
    "Metal3":  (30, 0),
    "NWell":   (31, 0),
    "Via3":    (49, 0),
    "Metal4":  (50, 0),
    "Via4":    (66, 0),
    "Metal5":  (67, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}

GRID = 0.005
CONT = 0.16
POLY_ENCLOSURE = 0.07
VIA = 0.19
VIA_ENDCAP = 0.05
SPACE = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24}
AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144}
NWELL_TO_NACTIV = 0.31
TAP_MINIMUM = 0.78

# supply rails along the bottom and top edge, each with its tap row
VSS_RAIL = 0.90
VDD_RAIL = 1.40
TAP_INSET = 0.30
PTAP_LENGTH = 0.78
NTAP_LENGTH = 1.00
NTAP_INSET = 0.24
NTAP_ENCLOSURE = 0.25

# guard rings one contact wide, each closed by the tap row under its rail
RING_WIDTH     = 0.30
RING_METAL     = 0.26
RING_IMPLANT   = 0.03    # ptap pSD over its Activ
RING_CLEAR     = 0.20    # device Metal1 to ring Activ, M1.b over the ring metal
ACTIVE_CLEAR   = 0.21    # Act.b to an ntap ring, pSD.d over a ptap ring's implant
GATE_CLEAR     = 0.33    # pSD.j over a ptap ring's implant
IMPLANT_CLEAR  = 0.03    # pSD.d1, pMOS implant to the ntap ring
CONTACT_PITCH  = 0.345
CONTACT_SPACE  = 0.18
WELL_TO_PTAP   = 0.24    # NW.f

# The drawn gate pad holds one contact and one Via1 with the end caps both need.
PAD_WIDTH = 0.26
PAD_HEIGHT = 0.38
STRAP = 0.28
WIRE = 0.30


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def um(value):
    """A PCell length parameter such as '2u' or '0.13u'."""
    return f"{snap(value):.6g}u"


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
def layer(layout, name):
    spec = LAYERS.get(name)
    if spec is None:
        raise MapleError(f"unknown layer {name!r}")
    return layout.layer(*spec)


def rect(cell, name, x1, y1, x2, y2):
    """A rectangle in um, snapped to the manufacturing grid."""
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    if box.width() <= 0 or box.height() <= 0:
        raise MapleError(f"empty {name} rectangle at ({x1:.3f}, {y1:.3f})")
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def grow_to_area(box, name, along=None):
    """Lengthen a box along x, y or its long side until it meets the layer's minimum area."""
    need = AREA.get(name, 0.0)
    if box.area() >= need:
        return box
    if along == "x" or (along is None and box.width() >= box.height()):
        extra = need / box.height() - box.width()
        return box.enlarged(snap(extra / 2 + GRID), 0)
    extra = need / box.width() - box.height()
    return box.enlarged(0, snap(extra / 2 + GRID))


def label(cell, net, metal, box):
    """A port: pin shape and text on the metal's pin and text purposes."""
    layout = cell.layout()
    cell.shapes(layout.layer(*PIN[metal])).insert(box)
    cell.shapes(layout.layer(*TEXT[metal])).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))


def via(cell, x, y, lower, upper, along="x"):
    """Cuts from metal lower up to metal upper at (x, y), with the least pad on each metal.

    along names the direction of the end caps. The end pads meet no area rule on their
    own, so both ends are expected to land on wires; a metal between two cuts gets a
    square pad large enough to stand alone.
    """
    names = list(METALS)
    first, last = names.index(lower), names.index(upper)
    if first >= last:
        raise MapleError(f"no via from {lower} up to {upper}")
    half = VIA / 2
    long_side, short_side = half + VIA_ENDCAP, half + 0.01
    if along == "x":
        pad = (x - long_side, y - short_side, x + long_side, y + short_side)
    else:
        pad = (x - short_side, y - long_side, x + short_side, y + long_side)
    for index in range(first, last + 1):
        name = names[index]
        if index < last:
            rect(cell, CUTS[(name, names[index + 1])], x - half, y - half, x + half, y + half)
        if first < index < last:
            side = snap(math.sqrt(AREA[name]) / 2 + 0.01)
            rect(cell, name, x - side, y - side, x + side, y + side)
        else:
            rect(cell, name, *pad)


def wire(cell, metal, x1, y1, x2, y2, width=WIRE):
    """A straight piece between two centre points, reaching a via's end cap past each."""
    reach = VIA / 2 + VIA_ENDCAP
    if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
        raise MapleError(f"{metal} piece from ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) is not straight")
    if abs(y1 - y2) <= 1e-9:
        return rect(cell, metal, min(x1, x2) - reach, y1 - width / 2, max(x1, x2) + reach, y1 + width / 2)
    return rect(cell, metal, x1 - width / 2, min(y1, y2) - reach, x1 + width / 2, max(y1, y2) + reach)


def bridge(cell, name, first, second):
    """Join two boxes of one layer across the gap between them, over their common height."""
    low, high = max(first.bottom, second.bottom), min(first.top, second.top)
    if high <= low:
        raise MapleError(f"{name} boxes at x {first.left:.3f} and {second.left:.3f} share no height")
    return rect(cell, name, min(first.right, second.right), low, max(first.left, second.left), high)


# ------------------------------------------------------------------------------
# PCells
# ------------------------------------------------------------------------------
def pcell(layout, name, params):
    """A variant of one SG13_dev PCell; parameters are strings as the kit expects."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise MapleError(f"the kit's SG13_dev library has no PCell {name!r} (is KLAYOUT_PATH set?)")
    return cell


def place(cell, child, trans):
    cell.insert(db.DCellInstArray(child.cell_index(), trans))


def shapes_of(child, name):
    """Boxes of one layer in a PCell variant, in its own frame, without repeats."""
    layout = child.layout()
    found = set()
    iterator = child.begin_shapes_rec(layer(layout, name))
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            found.add(shape.dbox.transformed(iterator.dtrans()))
        iterator.next()
    return sorted(found, key=lambda box: (box.left, box.bottom, box.right, box.top))


def bounds(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total


def check_mos(where, device):
    """Sizes that the kit's MOS PCells draw exactly."""
    finger = device.w / device.ng
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise MapleError(f"{where}: finger width {finger:.6g} um is not a multiple of 10 nm")
    if abs(device.l / GRID - round(device.l / GRID)) > 1e-6:
        raise MapleError(f"{where}: l {device.l:.6g} um is off the 5 nm grid")


def check_resistor(where, resistor):
    for name, value in (("w", resistor.w), ("l", resistor.l)):
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise MapleError(f"{where}: {name} {value:.6g} um is off the 5 nm grid")


# ------------------------------------------------------------------------------
# MOS with comb wiring
# ------------------------------------------------------------------------------
class Mos:
    """A MOS PCell with its fingers joined into a comb.

    The columns of one parity (through) pass the gate band to the far strap; the others
    end at the near strap on the opposite side. Gate contacts sit in the band between
    the through columns, and carry a Via1 and a Metal2 strip unless the gate is tied to
    the far strap in Metal1 (a diode whose drains are the through columns). A shorted
    device (a MOS capacitor) has every column on the near strap and no far strap.
    """

    def __init__(self, layout, kind, device, where, gate="bottom", through="even",
                 mirror=False, gate_via=True, tie_gate=False, near_gap=SPACE["Metal1"], shorted=False):
        check_mos(where, device)
        self.variant = pcell(layout, kind, {"w": um(device.w), "l": um(device.l), "ng": str(device.ng)})
        self.kind = kind
        self.orient = db.DTrans(db.DTrans.M0 if gate == "top" else db.DTrans.R0)
        if mirror:
            self.orient = db.DTrans(db.DTrans.M90) * self.orient
        self.offset = db.DVector(0, 0)
        self.shapes = []
        self._build(where, device, through, gate_via, tie_gate, near_gap, shorted)

    def _add(self, name, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.shapes.append((name, box))
        return box

    def _build(self, where, device, through, gate_via, tie_gate, near_gap, shorted):
        active = bounds(shapes_of(self.variant, "Activ"))
        fingers = [box for box in shapes_of(self.variant, "GatPoly") if box.height() > active.height()]
        columns = shapes_of(self.variant, "Metal1")
        contacts = shapes_of(self.variant, "Cont")
        if len(fingers) != device.ng or len(columns) != device.ng + 1:
            raise MapleError(f"{where}: the kit's {self.kind} PCell drew {len(fingers)} gates and "
                             f"{len(columns)} contact columns for ng={device.ng}")
        for column in columns:
            if not any(column.contains(box.center()) for box in contacts):
                raise MapleError(f"{where}: the kit's {self.kind} PCell drew a column without contacts")

        parity = 0 if through == "even" else 1
        crossing = [box for index, box in enumerate(columns) if index % 2 == parity]
        ending = [box for index, box in enumerate(columns) if index % 2 != parity]
        low = min(box.bottom for box in columns)
        high = max(box.top for box in columns)
        poly_low = min(box.bottom for box in fingers)

        # gate band below the active
        pad_top = low - SPACE["Metal1"]
        centre = pad_top - PAD_HEIGHT / 2
        pads = []
        for column in ending:
            x = column.center().x
            pads.append(self._add("Metal1", x - PAD_WIDTH / 2, pad_top - PAD_HEIGHT, x + PAD_WIDTH / 2, pad_top))
            self._add("Cont", x - CONT / 2, centre - CONT / 2, x + CONT / 2, centre + CONT / 2)
        reach = CONT / 2 + POLY_ENCLOSURE
        left = min(min(box.left for box in fingers), min(pad.center().x for pad in pads) - reach)
        right = max(max(box.right for box in fingers), max(pad.center().x for pad in pads) + reach)
        self._add("GatPoly", left, centre - reach, right, max(centre + reach, poly_low + GRID))
        for finger in fingers:
            self._add("GatPoly", finger.left, centre, finger.right, poly_low + 0.05)
        self.gate = None
        if gate_via:
            half = VIA / 2
            for pad in pads:
                x = pad.center().x
                self._add("Via1", x - half, centre - half, x + half, centre + half)
            strip = db.DBox(pads[0].center().x - half - VIA_ENDCAP, centre - WIRE / 2,
                            pads[-1].center().x + half + VIA_ENDCAP, centre + WIRE / 2)
            strip = grow_to_area(strip, "Metal2", along="x")
            self.gate = self._add("Metal2", strip.left, strip.bottom, strip.right, strip.top)

        self.pads = bounds(pads)

        # far strap beyond the gate band, near strap on the other side
        if shorted:
            ending, crossing = columns, []
        self.far = None
        far_top = pad_top - PAD_HEIGHT - SPACE["Metal1"]
        joined = crossing + (pads if tie_gate else [])
        if joined:
            self.far = self._add("Metal1", min(box.left for box in joined), far_top - STRAP,
                                 max(box.right for box in joined), far_top)
        for column in crossing:
            self._add("Metal1", column.left, far_top - GRID, column.right, column.bottom + GRID)
        if tie_gate:
            for pad in pads:
                self._add("Metal1", pad.left, far_top - GRID, pad.right, pad.bottom + GRID)
        near_bottom = high + near_gap
        self.near = self._add("Metal1", min(box.left for box in ending), near_bottom,
                              max(box.right for box in ending), near_bottom + STRAP)
        for column in ending:
            self._add("Metal1", column.left, column.top - GRID, column.right, near_bottom + GRID)

        self.active = active
        self.channel = db.DBox(min(box.left for box in fingers), active.bottom, max(box.right for box in fingers),
                               active.top)
        wells = shapes_of(self.variant, "NWell")
        self.well = bounds(wells) if wells else None
        implants = shapes_of(self.variant, "pSD")
        self.implant = bounds(implants) if implants else None
        self.footprint = bounds([box for _, box in self.shapes] + [active] + fingers)

    # boxes in the cell's frame
    def frame(self):
        return db.DTrans(self.offset) * self.orient

    def at(self, box):
        return box.transformed(self.frame())

    def box(self, name):
        value = getattr(self, name)
        return None if value is None else self.at(value)

    def move(self, dx=0.0, dy=0.0):
        self.offset = db.DVector(snap(self.offset.x + dx), snap(self.offset.y + dy))
        return self

    def left_at(self, x):
        return self.move(dx=x - self.box("footprint").left)

    def right_at(self, x):
        return self.move(dx=x - self.box("footprint").right)

    def draw(self, cell):
        place(cell, self.variant, self.frame())
        for name, box in self.shapes:
            moved = self.at(box)
            rect(cell, name, moved.left, moved.bottom, moved.right, moved.top)


def ring_clearance(device):
    """The box round a MOS that the Activ of its guard ring stays out of."""
    boxes = [device.box("footprint").enlarged(RING_CLEAR, RING_CLEAR),
             device.box("active").enlarged(ACTIVE_CLEAR, ACTIVE_CLEAR)]
    if device.kind == "pmos":
        boxes.append(device.box("implant").enlarged(IMPLANT_CLEAR, IMPLANT_CLEAR))
    else:
        boxes.append(device.box("channel").enlarged(GATE_CLEAR, GATE_CLEAR))
    return bounds(boxes)


# ------------------------------------------------------------------------------
# Rails and taps
# ------------------------------------------------------------------------------
def rail(cell, net, x1, x2, y1, y2, metal="Metal1"):
    """A supply rail, labelled as its port."""
    box = rect(cell, metal, x1, y1, x2, y2)
    label(cell, net, metal, box)
    return box


def supplies(cell, width, height, vdd_low, ntap_left=NTAP_INSET):
    """VSS rail with its ptap row at the bottom, VDD rail from vdd_low to the top with its ntap row.

    The ntap's nBuLay ends exactly at both edges, so that abutted cells merge it (NBL.b). Returns
    the Activ of the ptap and the ntap row.
    """
    rail(cell, "VSS", 0, width, 0, VSS_RAIL)
    rail(cell, "VDD", 0, width, vdd_low, height)
    ptap_row = db.DBox(TAP_INSET, snap((VSS_RAIL - PTAP_LENGTH) / 2), snap(width - TAP_INSET),
                       snap((VSS_RAIL + PTAP_LENGTH) / 2))
    ntap_low = snap(height - NTAP_ENCLOSURE - NTAP_LENGTH)
    ntap_row = db.DBox(snap(ntap_left), ntap_low, snap(width - NTAP_INSET), snap(ntap_low + NTAP_LENGTH))
    for kind, row in (("ptap1", ptap_row), ("ntap1", ntap_row)):
        tap(cell, kind, row.left, row.bottom, row.right, row.top)
    return ptap_row, ntap_row


def tap(cell, kind, x1, y1, x2, y2):
    """A ptap1 or ntap1 whose active fills the given box; its Metal1 is the kit's."""
    if kind not in ("ptap1", "ntap1"):
        raise MapleError(f"no tap PCell {kind!r}")
    width, length = snap(x2 - x1), snap(y2 - y1)
    if min(width, length) < TAP_MINIMUM:
        raise MapleError(f"{kind} of {width:.3f} x {length:.3f} um is under the kit's {TAP_MINIMUM} um")
    variant = pcell(cell.layout(), kind, {"w": um(width), "l": um(length)})
    place(cell, variant, db.DTrans(snap(x1), snap(y1)))
    return variant


def spread(start, end, pitch=CONTACT_PITCH):
    """Grid points from start to end, both included, at least pitch apart less one grid step.

    The points are placed from both ends inwards, so that a run and its mirror image coincide.
    """
    low, high = round(start / GRID), round(end / GRID)
    steps = math.floor((high - low) / (pitch / GRID) + 1e-9)
    if steps < 1:
        return [snap((low + high) // 2 * GRID)]
    if steps % 2 == 0 and (high - low) % 2:
        steps -= 1
    points = []
    for index in range(steps + 1):
        if 2 * index <= steps:
            points.append(low + (high - low) * index // steps)
        else:
            points.append(high - (high - low) * (steps - index) // steps)
    return [snap(point * GRID) for point in points]


def guard_ring(cell, kind, row, reach, anchor=None, sides=None, keep_out=None):
    """A ptap or ntap ring one contact wide, closed by the kit's tap row under a rail.

    The sides stand on the row's ends, or on the row from the outer edges given in sides,
    and run to the free side, whose inner edge is at y = reach. The row keeps its own
    contacts, so those of the sides stop a contact space short of it, and so does a tap
    that a side runs along (keep_out, its Activ). With an anchor, the free side's contacts
    stand on a pitch about that x, so that they mirror about it. Returns the ring's hole.
    """
    if kind not in ("ptap", "ntap"):
        raise MapleError(f"no guard ring of kind {kind!r}")
    left, right = sides or (row.left, row.right)
    if left + RING_WIDTH <= row.left or right - RING_WIDTH >= row.right:
        raise MapleError(f"{kind} ring sides at x {left:.3f} and {right:.3f} miss the ends of its tap row")
    half = RING_WIDTH / 2
    if reach > row.top:
        hole = db.DBox(left + RING_WIDTH, row.top, right - RING_WIDTH, reach)
        outer = db.DBox(left, row.bottom, right, snap(reach + RING_WIDTH))
        free, near = snap(reach + half), snap(row.top + CONTACT_SPACE + CONT / 2)
    else:
        hole = db.DBox(left + RING_WIDTH, reach, right - RING_WIDTH, row.bottom)
        outer = db.DBox(left, snap(reach - RING_WIDTH), right, row.top)
        free, near = snap(reach - half), snap(row.bottom - CONTACT_SPACE - CONT / 2)
    if hole.width() <= 0 or (near - free) * (row.center().y - reach) <= 0:
        raise MapleError(f"{kind} ring at ({outer.left:.3f}, {outer.bottom:.3f}) has no room inside")

    def ring_of(box, inset):
        return db.Region(box.enlarged(-inset, -inset).to_itype(cell.layout().dbu)) - \
            db.Region(hole.enlarged(inset, inset).to_itype(cell.layout().dbu))

    layout = cell.layout()
    cell.shapes(layer(layout, "Activ")).insert(ring_of(outer, 0))
    cell.shapes(layer(layout, "Metal1")).insert(ring_of(outer, (RING_WIDTH - RING_METAL) / 2))
    if kind == "ptap":
        cell.shapes(layer(layout, "pSD")).insert(ring_of(outer, -RING_IMPLANT))

    # contacts on the centre line, along the free side and down both ends to the row
    sides = (snap(outer.left + half), snap(outer.right - half))
    along = spread(*sides)
    if anchor is not None:
        low = math.floor((anchor - sides[0]) / CONTACT_PITCH)
        high = math.floor((sides[1] - anchor) / CONTACT_PITCH)
        along = [snap(anchor + step * CONTACT_PITCH) for step in range(-low, high + 1)]
        along = [sides[0]] + [x for x in along if min(x - sides[0], sides[1] - x) >= CONTACT_PITCH - 1e-9] + [sides[1]]
    run = spread(min(free, near), max(free, near))
    run = run[1:] if free < near else run[:-1]
    points = [(x, free) for x in along] + [(x, y) for x in sides for y in run]
    if keep_out is not None:
        clear = keep_out.enlarged(CONTACT_SPACE + CONT / 2, CONTACT_SPACE + CONT / 2)
        points = [point for point in points if not clear.contains(db.DPoint(*point))]
    for x, y in points:
        rect(cell, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
    return hole


# ------------------------------------------------------------------------------
# Resistor chains
# ------------------------------------------------------------------------------
class Chain:
    """Equal rppd units in series, side by side in rows that snake upwards.

    Each unit stands upright. The chain enters the first unit at its bottom head; units
    in a row are joined alternately at top and bottom, and a row hands over to the one
    above through the top head of its last unit, so full rows must hold an odd count.
    """

    def __init__(self, layout, resistor, where, per_row=None, gap=0.3, row_gap=0.4):
        check_resistor(where, resistor)
        self.variant = pcell(layout, "rppd", {"w": um(resistor.w), "l": um(resistor.l), "b": "0"})
        heads = shapes_of(self.variant, "Metal1")
        if len(heads) != 2:
            raise MapleError(f"{where}: the kit's rppd PCell drew {len(heads)} contact heads, not 2")
        self.units = resistor.units
        self.per_row = min(per_row or self.units, self.units)
        if self.per_row < self.units and self.per_row % 2 == 0:
            raise MapleError(f"{where}: a snaking chain needs an odd count of units per row, not {self.per_row}")
        self.heads = sorted(heads, key=lambda box: box.bottom)
        outline = self.variant.dbbox()
        self.origin = db.DVector(-outline.left, -outline.bottom)
        self.pitch = snap(bounds(shapes_of(self.variant, "GatPoly")).width() + gap)
        self.row_pitch = snap(outline.height() + row_gap)
        self.rows = math.ceil(self.units / self.per_row)
        self.width = snap(self.pitch * (self.per_row - 1) + outline.width())
        self.height = snap(self.row_pitch * (self.rows - 1) + outline.height())

    def slots(self):
        """(row, column) of every unit in chain order."""
        for index in range(self.units):
            row, step = divmod(index, self.per_row)
            yield row, (step if row % 2 == 0 else self.per_row - 1 - step)

    def draw(self, cell, trans=db.DTrans()):
        """Units with the block's lower left at trans; returns the head boxes of both ends."""
        heads = []
        for row, column in self.slots():
            local = db.DTrans(self.origin + db.DVector(column * self.pitch, row * self.row_pitch))
            place(cell, self.variant, trans * local)
            heads.append([head.transformed(local) for head in self.heads])

        # entry side of each unit: bottom at a row's start, else the previous unit's exit
        entry = "bottom"
        for index in range(1, self.units):
            exit_side = "top" if entry == "bottom" else "bottom"
            high = heads[index - 1][1]
            if index % self.per_row == 0:
                upper = heads[index][0]
                join = db.DBox(high.left, high.bottom, high.right, upper.top)
                entry = "bottom"
            else:
                side = 1 if exit_side == "top" else 0
                join = heads[index - 1][side] + heads[index][side]
                entry = exit_side
            moved = join.transformed(trans)
            rect(cell, "Metal1", moved.left, moved.bottom, moved.right, moved.top)
        last = heads[-1][1 if entry == "bottom" else 0]
        return heads[0][0].transformed(trans), last.transformed(trans)
