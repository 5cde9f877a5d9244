# ------------------------------------------------------------------------------
# interp.py: rppd interpolator strings with guard rings
# ------------------------------------------------------------------------------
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

    # P string on the left, N string beside it
    string = _String(layout, top, layers, unit, width, design.segments, design.dummies)
    rings = []
    left = 0
    for polarity in "PN":
        rings.append(string.place(polarity, left))
        left += string.ring_box.width() + STRING_SPACE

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


class _String:
    """One row of units in its own guard ring. Positions 1 to 2S hold the segments.

    Middle nodes are wired above the row on the high heads, taps below it on the low heads,
    and the tap pins run down in Metal4 to the bottom edge.
    """

    def __init__(self, layout, top, layers, unit, width, segments, dummies):
        self.top, self.layers, self.unit = top, layers, unit
        self.segments, self.dummies = segments, dummies
        self.pitch = width + UNIT_GAP
        self.first, self.last = 1 - dummies, 2 * segments + dummies

        # unit heads from the PCell
        metal = layout.layer(*LAYERS["Metal1"])
        heads = sorted((shape.bbox() for shape in unit.shapes(metal).each()), key=lambda box: box.center().y)
        if len(heads) != 2:
            raise MapleError(f"the rppd PCell drew {len(heads)} Metal1 heads, not 2")
        self.low_head, self.high_head = heads
        self.low_y, self.high_y = heads[0].center().y, heads[1].center().y
        self.centre = _snap(heads[0].center().x)

        # ring around the units and both routing channels
        rows = {row for _, row in SLOTS[:segments - 1]}
        reach = ROW_OFFSET + max(rows, default=0) * ROW_PITCH + PAD // 2
        outline = unit.bbox()
        margin = RING_SPACE + RING_IMPLANT
        inner = db.Box(self.first * self.pitch + outline.left - margin,
                       min(outline.bottom - margin, self.low_y - reach - RING_CLEAR),
                       self.last * self.pitch + outline.right + margin,
                       max(outline.top + margin, self.high_y + reach + RING_CLEAR))
        self.ring_active = (inner, inner.enlarged(RING_WIDTH, RING_WIDTH))
        self.ring_box = self.ring_active[1].enlarged(RING_IMPLANT, RING_IMPLANT)

    # ------------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------------
    def place(self, polarity, left):
        self.offset = left - self.ring_box.left
        for position in range(self.first, self.last + 1):
            self.top.insert(db.CellInstArray(self.unit.cell_index(), db.Trans(self.x(position), 0)))
        self._ring(polarity)
        self._dummies()
        self._middles(polarity)
        self._taps(polarity)
        return self.ring_metal[1]

    def x(self, position):
        return self.offset + position * self.pitch

    def xc(self, position):
        return self.x(position) + self.centre

    def box(self, layer, box):
        self.top.shapes(self.layers[layer]).insert(box)

    def wire(self, metal, x1, y1, x2, y2):
        """A straight wire between two via centres, with an endcap past each."""
        half = WIRE // 2
        if y1 == y2:
            self.box(metal, db.Box(min(x1, x2) - ENDCAP, y1 - half, max(x1, x2) + ENDCAP, y1 + half))
        else:
            self.box(metal, db.Box(x1 - half, min(y1, y2) - ENDCAP, x1 + half, max(y1, y2) + ENDCAP))

    def stack(self, x, y, low, high):
        """Vias from metal low up to metal high, with a pad on each metal between."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            self.box(VIAS[level], _square(x, y, VIA))
            if level > first:
                self.box(METALS[level], _square(x, y, PAD))

    # ------------------------------------------------------------------------------
    # Guard ring
    # ------------------------------------------------------------------------------
    def _ring(self, polarity):
        inner, outer = (box.moved(self.offset, 0) for box in self.ring_active)
        active = db.Region(outer) - db.Region(inner)
        self.top.shapes(self.layers["Activ"]).insert(active)
        self.top.shapes(self.layers["pSD"]).insert(active.sized(RING_IMPLANT))
        trim = (RING_WIDTH - RING_METAL) // 2
        metal = db.Region(outer.enlarged(-trim, -trim)) - db.Region(inner.enlarged(trim, trim))
        self.top.shapes(self.layers["Metal1"]).insert(metal)
        self.ring_metal = (inner.enlarged(trim, trim), outer.enlarged(-trim, -trim))

        # contacts on the centre line, corners included
        middle = RING_WIDTH // 2
        left, right = outer.left + middle, outer.right - middle
        bottom, top = outer.bottom + middle, outer.top - middle
        for y in (bottom, top):
            for x in _spread(left, right):
                self.box("Cont", _square(x, y, CONTACT))
        for x in (left, right):
            for y in _spread(bottom, top)[1:-1]:
                self.box("Cont", _square(x, y, CONTACT))

        pin = db.Box(outer.left + trim, outer.bottom + trim, outer.left + trim + 2 * RING_METAL, outer.bottom + trim + RING_METAL)
        self._label("Metal1", pin, "VSS")

    def _dummies(self):
        if not self.dummies:
            return
        inner = self.ring_metal[0]
        for head in (self.low_head, self.high_head):
            left = db.Box(inner.left - RING_METAL, head.bottom, self.x(0) + head.right, head.top)
            right = db.Box(self.x(self.last - self.dummies + 1) + head.left, head.bottom, inner.right + RING_METAL, head.top)
            self.box("Metal1", left)
            self.box("Metal1", right)

    # ------------------------------------------------------------------------------
    # Channels
    # ------------------------------------------------------------------------------
    def _route(self, nets, head_y, direction, extents):
        """Tracks for nets (name, first position, second position), outermost first."""
        tracks = {}
        for (name, a, b), (metal, row) in zip(nets, SLOTS):
            y = head_y + direction * (ROW_OFFSET + row * ROW_PITCH)
            for position in (a, b):
                x = self.xc(position)
                self.box("Via1", _square(x, head_y, VIA))
                self.wire("Metal2", x, head_y, x, y)
                self.stack(x, y, "Metal2", metal)
            low, high = extents.get(name, (self.xc(a), self.xc(b)))
            self.wire(metal, low, y, high, y)
            tracks[name] = (metal, row, y, low, high)
        return tracks

    def _middles(self, polarity):
        count = self.segments
        nets = [(f"{polarity}{SEGMENTS[segment]}", segment + 1, 2 * count - segment) for segment in range(count)]
        *crossing, (name, a, b) = nets

        # the innermost units are neighbours, so their heads are bridged in Metal1
        head = self.high_head
        bridge = db.Box(self.x(a) + head.right, head.bottom, self.x(b) + head.left, head.top)
        self.box("Metal1", bridge)
        self._text("Metal1", bridge.center().x, bridge.center().y, name)

        # named as in the schematic, without a pin, so the extracted net keeps the name
        for net, (metal, _, y, low, high) in self._route(crossing, self.high_y, 1, {}).items():
            self._text(metal, (low + high) // 2, y, net)

    def _taps(self, polarity):
        count = self.segments
        taps = [(f"{polarity}{tap}", tap + 1, 2 * count - tap + 1) for tap in range(1, count)]
        tracks = self._route(taps, self.low_y, -1, self._padding(taps))

        # pins: Metal4 down from each tap's near unit and from both ends of the string
        edge = self.ring_box.bottom
        for tap in range(count + 1):
            name = f"{polarity}{tap}"
            x = self.xc(tap + 1)
            if name in tracks:
                metal, _, start = tracks[name][:3]
                if METALS.index(metal) < METALS.index("Metal4"):
                    self.stack(x, start, metal, "Metal4")
            else:
                start = self.low_y
                self.stack(x, start, "Metal1", "Metal4")
            self.box("Metal4", db.Box(x - WIRE // 2, edge, x + WIRE // 2, start + ENDCAP))
            self._label("Metal4", db.Box(x - WIRE // 2, edge, x + WIRE // 2, edge + PIN_LENGTH), name)

    def _padding(self, taps):
        """Track ends that give every tap the wiring of the heaviest one.

        The taps carry equal samplers, so unequal wiring would show as systematic DNL. Each
        tap's own wire is estimated from WIRE_CAP, and the lighter ones get longer tracks,
        centred on their span, up to the stacks of the tracks around them. A via pad counts as
        wire twice its side long, because both are mostly edge.
        """
        def pads(low, high):
            return sum(2 * PAD * WIRE_CAP[METALS[level]] for level in range(METALS.index(low) + 1, METALS.index(high)))

        edge = self.ring_box.bottom
        costs = {}
        for (name, a, b), (metal, row) in zip(taps, SLOTS):
            start = self.low_y - ROW_OFFSET - row * ROW_PITCH
            cost = (self.xc(b) - self.xc(a) + 2 * ENDCAP) * WIRE_CAP[metal]
            cost += 2 * (self.low_y - start) * WIRE_CAP["Metal2"] + 2 * pads("Metal2", metal)
            cost += (start - edge) * WIRE_CAP["Metal4"] + pads(metal, "Metal4")
            costs[name] = cost
        heaviest = max(costs.values(), default=0)

        extents = {}
        for (name, a, b), (metal, row) in zip(taps, SLOTS):
            extra = (heaviest - costs[name]) / WIRE_CAP[metal] / 2
            if extra < GRID:
                continue
            left, right = self.xc(1), self.xc(2 * self.segments)
            for (_, *positions), (other, other_row) in zip(taps, SLOTS):
                if other_row == row and METALS.index(other) > METALS.index(metal):
                    clear = PAD // 2 + STACK_CLEAR + ENDCAP
                    left, right = max(left, self.xc(positions[0]) + clear), min(right, self.xc(positions[1]) - clear)
            extents[name] = (max(left, _snap(self.xc(a) - extra)), min(right, _snap(self.xc(b) + extra)))
        return extents

    def _label(self, metal, box, name):
        self.box(f"{metal}.pin", box)
        self._text(metal, box.center().x, box.center().y, name)

    def _text(self, metal, x, y, name):
        text = db.Text(name, db.Trans(x, y))
        text.size = LABEL_SIZE
        self.top.shapes(self.layers[f"{metal}.text"]).insert(text)


def _spread(start, end):
    """Grid points from start to end, both included, at least CONTACT_PITCH apart."""
    steps = max(1, (end - start) // CONTACT_PITCH)
    return [start + _snap((end - start) * index / steps) for index in range(steps + 1)]
