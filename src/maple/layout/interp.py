# ------------------------------------------------------------------------------
# interp.py: rppd interpolator strings with guard rings
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import klayout.db as db

from maple import MapleError

# ------------------------------------------------------------------------------
# Rules and pitches (nm)
# ------------------------------------------------------------------------------
GRID          = 5
UNIT_GAP      = 360    # poly to poly, so pSD, EXTBlock and SalBlock of neighbours merge
RING_SPACE    = 310    # EXTB.c, unit EXTBlock to ring pSD
RING_IMPLANT  = 30     # ring pSD over ring Activ
RING_WIDTH    = 300    # ring Activ
RING_METAL    = 260    # ring Metal1, 50 over each contact
RING_CLEAR    = 500    # routing to ring Activ
STRING_SPACE  = 310    # pSD.b, between the two rings
CONTACT       = 160
CONTACT_PITCH = 345
VIA           = 190
PAD           = 390    # landing of a via stack, over the 0.144 um2 of Mn.d
WIRE          = 200
WIRE_SPACE    = 210
ENDCAP        = 145    # wire end past a via centre (95 + 50)
STACK_CLEAR   = 710    # end of a lengthened tap track to a foreign via pad, wide to keep them uncoupled
ROW_OFFSET    = 600    # head to the first track row, over 505 so an end pin's stack clears it
ROW_PITCH     = 1200   # first to second track row
PIN_LENGTH    = 400
LABEL_SIZE    = 200

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0), "Metal5.text": (67, 25),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")

# Track slots of one channel, outermost net first: Metal5 and Metal3 share the first row, two
# levels apart, and the third net takes Metal2 one row out. The outer net of the first row has
# the higher metal, so the inner net's stacks stop under it.
SLOTS = (("Metal5", 0), ("Metal2", 1), ("Metal3", 0))

# aF per um of a lone 200 nm wire, as Magic extracts it with the kit's rules
WIRE_CAP = {"Metal2": 74, "Metal3": 66, "Metal4": 61, "Metal5": 57}

SEGMENTS = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"


def draw(layout, top, design):
    width, length = _unit_size(design)
    if design.segments > len(SLOTS) + 1:
        raise MapleError(f"{design.source}: interp.segments {design.segments} is more than the "
                         f"{len(SLOTS) + 1} that the maple_interp channels have tracks for")
    unit = layout.create_cell("rppd", "SG13_dev", {"w": _micron(width), "l": _micron(length), "b": "0"})
    if unit is None:
        raise MapleError("the kit's SG13_dev library has no rppd PCell (is KLAYOUT_PATH set to the kit?)")
    layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    geometry = _geometry(unit, layers["Metal1"], width, design.segments, design.dummies)

    # P string on the left, N string beside it
    rings = []
    left = 0
    for polarity in "PN":
        rings.append(_draw_string(top, layers, unit, geometry, polarity, left))
        left += geometry.outline.width() + STRING_SPACE

    # VSS bridges in Metal1 at top and bottom, with the Activ rings kept apart
    for first, second in zip(rings, rings[1:]):
        for y in (first.bottom, first.top - RING_METAL):
            top.shapes(layers["Metal1"]).insert(db.Box(first.right - RING_METAL, y, second.left + RING_METAL, y + RING_METAL))

    frame = top.bbox()
    top.transform(db.Trans(-frame.left, -frame.bottom))


def _unit_size(design):
    sizes = []
    for name, value in (("w", design.unit.w), ("l", design.unit.l)):
        nanometres = round(value * 1000)
        if abs(value * 1000 - nanometres) > 1e-6 or nanometres % GRID:
            raise MapleError(f"{design.source}: interp.unit.{name} {value:g} um is off the {GRID} nm layout grid")
        sizes.append(nanometres)
    if sizes[1] < 500:
        raise MapleError(f"{design.source}: interp.unit.l {design.unit.l:g} um is under the 0.5 um rppd minimum (Rppd.e)")
    return sizes


def _micron(nanometres):
    return f"{nanometres / 1000:g}u"


def _snap(value):
    return int(round(value / GRID)) * GRID


def _square(x, y, size):
    half = size // 2
    return db.Box(x - half, y - half, x + half, y + half)


# ------------------------------------------------------------------------------
# String geometry
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class _Geometry:
    """One row of units in its own guard ring, with position 0 at x = 0.

    Positions 1 to 2S hold the segments, and the dummies stand beyond both ends. Middle nodes
    are wired above the row on the high heads, taps below it on the low heads, and the tap pins
    run down in Metal4 to the bottom edge.
    """
    segments:    int
    dummies:     int
    pitch:       int
    first:       int       # leftmost position, a dummy if there are any
    last:        int
    centre:      int       # x of the heads within a unit
    low_head:    db.Box
    high_head:   db.Box
    activ_inner: db.Box    # ring Activ
    activ_outer: db.Box
    metal_inner: db.Box    # ring Metal1
    metal_outer: db.Box
    outline:     db.Box    # ring pSD

    @property
    def low_y(self):
        return self.low_head.center().y

    @property
    def high_y(self):
        return self.high_head.center().y


def _geometry(unit, metal, width, segments, dummies):
    pitch = width + UNIT_GAP
    first, last = 1 - dummies, 2 * segments + dummies

    # unit heads from the PCell
    heads = sorted((shape.bbox() for shape in unit.shapes(metal).each()), key=lambda box: box.center().y)
    if len(heads) != 2:
        raise MapleError(f"the rppd PCell drew {len(heads)} Metal1 heads, not 2")
    low_head, high_head = heads

    # ring around the units and both routing channels
    rows = {row for _, row in SLOTS[:segments - 1]}
    reach = ROW_OFFSET + max(rows, default=0) * ROW_PITCH + PAD // 2
    bounds = unit.bbox()
    margin = RING_SPACE + RING_IMPLANT
    inner = db.Box(first * pitch + bounds.left - margin,
                   min(bounds.bottom - margin, low_head.center().y - reach - RING_CLEAR),
                   last * pitch + bounds.right + margin,
                   max(bounds.top + margin, high_head.center().y + reach + RING_CLEAR))
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    trim = (RING_WIDTH - RING_METAL) // 2

    return _Geometry(segments=segments, dummies=dummies, pitch=pitch, first=first, last=last,
                     centre=_snap(low_head.center().x), low_head=low_head, high_head=high_head,
                     activ_inner=inner, activ_outer=outer,
                     metal_inner=inner.enlarged(trim, trim), metal_outer=outer.enlarged(-trim, -trim),
                     outline=outer.enlarged(RING_IMPLANT, RING_IMPLANT))


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------
class _Canvas:
    """The top cell as one string sees it: unit positions as x, layers by name."""

    def __init__(self, top, layers, geometry, left):
        self.top, self.layers, self.geometry = top, layers, geometry
        self.offset = left - geometry.outline.left

    def x(self, position):
        return self.offset + position * self.geometry.pitch

    def xc(self, position):
        return self.x(position) + self.geometry.centre

    def moved(self, box):
        return box.moved(self.offset, 0)

    def draw(self, layer, shape):
        self.top.shapes(self.layers[layer]).insert(shape)

    def wire(self, metal, x1, y1, x2, y2):
        """A straight wire between two via centres, with an endcap past each."""
        half = WIRE // 2
        if y1 == y2:
            self.draw(metal, db.Box(min(x1, x2) - ENDCAP, y1 - half, max(x1, x2) + ENDCAP, y1 + half))
        else:
            self.draw(metal, db.Box(x1 - half, min(y1, y2) - ENDCAP, x1 + half, max(y1, y2) + ENDCAP))

    def stack(self, x, y, low, high):
        """Vias from metal low up to metal high, with a pad on each metal between."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            self.draw(VIAS[level], _square(x, y, VIA))
            if level > first:
                self.draw(METALS[level], _square(x, y, PAD))

    def label(self, metal, box, name):
        self.draw(f"{metal}.pin", box)
        self.text(metal, box.center().x, box.center().y, name)

    def text(self, metal, x, y, name):
        text = db.Text(name, db.Trans(x, y))
        text.size = LABEL_SIZE
        self.draw(f"{metal}.text", text)


# ------------------------------------------------------------------------------
# One string
# ------------------------------------------------------------------------------
def _draw_string(top, layers, unit, geometry, polarity, left):
    """Draws a string with its outline's left edge at left; returns the outer edge of its ring metal."""
    canvas = _Canvas(top, layers, geometry, left)
    _place_units(canvas, unit)
    _draw_ring(canvas)
    _draw_dummies(canvas)
    names = _draw_middles(canvas, polarity)
    taps = _tap_nets(polarity, geometry.segments)
    extents = _padding(canvas, taps)
    pins = _draw_taps(canvas, polarity, taps, extents)
    _draw_labels(canvas, names, pins)
    return canvas.moved(geometry.metal_outer)


def _place_units(canvas, unit):
    for position in range(canvas.geometry.first, canvas.geometry.last + 1):
        canvas.top.insert(db.CellInstArray(unit.cell_index(), db.Trans(canvas.x(position), 0)))


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------
def _draw_ring(canvas):
    geometry = canvas.geometry
    inner, outer = canvas.moved(geometry.activ_inner), canvas.moved(geometry.activ_outer)
    active = db.Region(outer) - db.Region(inner)
    canvas.draw("Activ", active)
    canvas.draw("pSD", active.sized(RING_IMPLANT))
    canvas.draw("Metal1", db.Region(canvas.moved(geometry.metal_outer)) - db.Region(canvas.moved(geometry.metal_inner)))

    # contacts on the centre line, corners included
    middle = RING_WIDTH // 2
    left, right = outer.left + middle, outer.right - middle
    bottom, top = outer.bottom + middle, outer.top - middle
    for y in (bottom, top):
        for x in _spread(left, right):
            canvas.draw("Cont", _square(x, y, CONTACT))
    for x in (left, right):
        for y in _spread(bottom, top)[1:-1]:
            canvas.draw("Cont", _square(x, y, CONTACT))


def _draw_dummies(canvas):
    geometry = canvas.geometry
    if not geometry.dummies:
        return
    inner = canvas.moved(geometry.metal_inner)
    inside = canvas.x(geometry.last - geometry.dummies + 1)
    for head in (geometry.low_head, geometry.high_head):
        canvas.draw("Metal1", db.Box(inner.left - RING_METAL, head.bottom, canvas.x(0) + head.right, head.top))
        canvas.draw("Metal1", db.Box(inside + head.left, head.bottom, inner.right + RING_METAL, head.top))


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
def _route(canvas, nets, head_y, direction, extents):
    """Tracks for nets (name, first position, second position), outermost first."""
    tracks = {}
    for (name, a, b), (metal, row) in zip(nets, SLOTS):
        y = head_y + direction * (ROW_OFFSET + row * ROW_PITCH)
        for position in (a, b):
            x = canvas.xc(position)
            canvas.draw("Via1", _square(x, head_y, VIA))
            canvas.wire("Metal2", x, head_y, x, y)
            canvas.stack(x, y, "Metal2", metal)
        low, high = extents.get(name, (canvas.xc(a), canvas.xc(b)))
        canvas.wire(metal, low, y, high, y)
        tracks[name] = (metal, row, y, low, high)
    return tracks


def _draw_middles(canvas, polarity):
    """Middle nodes above the row; returns where each one's name goes."""
    geometry = canvas.geometry
    count = geometry.segments
    nets = [(f"{polarity}{SEGMENTS[segment]}", segment + 1, 2 * count - segment) for segment in range(count)]
    *crossing, (name, a, b) = nets

    # the innermost units are neighbours, so their heads are bridged in Metal1
    head = geometry.high_head
    bridge = db.Box(canvas.x(a) + head.right, head.bottom, canvas.x(b) + head.left, head.top)
    canvas.draw("Metal1", bridge)
    names = [("Metal1", bridge.center().x, bridge.center().y, name)]

    for net, (metal, _, y, low, high) in _route(canvas, crossing, geometry.high_y, 1, {}).items():
        names.append((metal, (low + high) // 2, y, net))
    return names


def _tap_nets(polarity, count):
    return [(f"{polarity}{tap}", tap + 1, 2 * count - tap + 1) for tap in range(1, count)]


def _draw_taps(canvas, polarity, taps, extents):
    """Taps below the row, run down in Metal4 to the bottom edge; returns the pin boxes."""
    geometry = canvas.geometry
    tracks = _route(canvas, taps, geometry.low_y, -1, extents)

    # Metal4 down from each tap's near unit and from both ends of the string
    edge = geometry.outline.bottom
    pins = []
    for tap in range(geometry.segments + 1):
        name = f"{polarity}{tap}"
        x = canvas.xc(tap + 1)
        if name in tracks:
            metal, _, start = tracks[name][:3]
            if METALS.index(metal) < METALS.index("Metal4"):
                canvas.stack(x, start, metal, "Metal4")
        else:
            start = geometry.low_y
            canvas.stack(x, start, "Metal1", "Metal4")
        canvas.draw("Metal4", db.Box(x - WIRE // 2, edge, x + WIRE // 2, start + ENDCAP))
        pins.append((name, db.Box(x - WIRE // 2, edge, x + WIRE // 2, edge + PIN_LENGTH)))
    return pins


def _padding(canvas, taps):
    """Track ends that give every tap the wiring of the heaviest one.

    The taps carry equal samplers, so unequal wiring would show as systematic DNL. Each
    tap's own wire is estimated from WIRE_CAP, and the lighter ones get longer tracks,
    centred on their span, up to the stacks of the tracks around them. A via pad counts as
    wire twice its side long, because both are mostly edge.
    """
    def pads(low, high):
        return sum(2 * PAD * WIRE_CAP[METALS[level]] for level in range(METALS.index(low) + 1, METALS.index(high)))

    geometry = canvas.geometry
    edge = geometry.outline.bottom
    costs = {}
    for (name, a, b), (metal, row) in zip(taps, SLOTS):
        start = geometry.low_y - ROW_OFFSET - row * ROW_PITCH
        cost = (canvas.xc(b) - canvas.xc(a) + 2 * ENDCAP) * WIRE_CAP[metal]
        cost += 2 * (geometry.low_y - start) * WIRE_CAP["Metal2"] + 2 * pads("Metal2", metal)
        cost += (start - edge) * WIRE_CAP["Metal4"] + pads(metal, "Metal4")
        costs[name] = cost
    heaviest = max(costs.values(), default=0)

    extents = {}
    for (name, a, b), (metal, row) in zip(taps, SLOTS):
        extra = (heaviest - costs[name]) / WIRE_CAP[metal] / 2
        if extra < GRID:
            continue
        left, right = canvas.xc(1), canvas.xc(2 * geometry.segments)
        for (_, *positions), (other, other_row) in zip(taps, SLOTS):
            if other_row == row and METALS.index(other) > METALS.index(metal):
                clear = PAD // 2 + STACK_CLEAR + ENDCAP
                left, right = max(left, canvas.xc(positions[0]) + clear), min(right, canvas.xc(positions[1]) - clear)
        extents[name] = (max(left, _snap(canvas.xc(a) - extra)), min(right, _snap(canvas.xc(b) + extra)))
    return extents


# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
def _draw_labels(canvas, names, pins):
    # VSS pin on the ring's lower left corner
    ring = canvas.moved(canvas.geometry.metal_outer)
    canvas.label("Metal1", db.Box(ring.left, ring.bottom, ring.left + 2 * RING_METAL, ring.bottom + RING_METAL), "VSS")

    # Middle nodes are named as in the schematic, without a pin, so the extracted net keeps the name.
    for metal, x, y, name in names:
        canvas.text(metal, x, y, name)

    # tap pins on the bottom edge
    for name, box in pins:
        canvas.label("Metal4", box, name)


def _spread(start, end):
    """Grid points from start to end, both included, at least CONTACT_PITCH apart."""
    steps = max(1, (end - start) // CONTACT_PITCH)
    return [start + _snap((end - start) * index / steps) for index in range(steps + 1)]
