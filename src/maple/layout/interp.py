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
STRING_SPACE  = 310    # pSD.b, between the two rings
CONTACT       = 160
CONTACT_PITCH = 345
VIA           = 190
WIRE          = 200    # Metal2 and Metal3
WIRE_PITCH    = 420
NEST_PITCH    = 800    # widest spread of the middle-node tracks
TAP_PITCH     = 700    # tap arcs sit 500 nm apart to cut their coupling
ENDCAP        = 145    # wire end past a via centre (95 + 50)
WIRE_SPACE    = 210
WIRE_AREA     = 720    # shortest Metal2 stub of 200 nm for M2.d
PIN_LENGTH    = 400
LABEL_SIZE    = 200

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
}

SEGMENTS = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"


def draw(layout, top, design):
    width, length = _unit_size(design)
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
    """One row of units in its own guard ring. Position 1 to 2S hold the segments."""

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

        outline = unit.bbox()
        row = db.Box(self.first * self.pitch + outline.left, outline.bottom,
                     self.last * self.pitch + outline.right, outline.top)
        inner = row.enlarged(RING_SPACE + RING_IMPLANT, RING_SPACE + RING_IMPLANT)
        self.ring_active = (inner, inner.enlarged(RING_WIDTH, RING_WIDTH))
        self.ring_box = self.ring_active[1].enlarged(RING_IMPLANT, RING_IMPLANT)

        # The middle-node nest hangs over the bodies, spread to cut coupling. Short bodies
        # leave no room above the low pads, so the nest then rises over the top of the ring.
        room = self.high_y - (self.low_y + ENDCAP + WIRE_SPACE + WIRE // 2)
        spread = min(NEST_PITCH, room // segments // GRID * GRID)
        self.nest, self.nest_pitch = (-1, spread) if spread >= WIRE_PITCH else (1, WIRE_PITCH)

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
    # Cross connections of each segment's middle node (Metal2, nested)
    # ------------------------------------------------------------------------------
    def _middles(self, polarity):
        count = self.segments
        for segment in range(count):
            a, b = segment + 1, 2 * count - segment
            level = count - 1 - segment
            for position in (a, b):
                self.box("Via1", _square(self.xc(position), self.high_y, VIA))

            # named as in the schematic, without a pin, so the extracted net keeps the name
            track = self.high_y + self.nest * self.nest_pitch * level
            self._text("Metal2", (self.xc(a) + self.xc(b)) // 2, track, f"{polarity}{SEGMENTS[segment]}")
            if level == 0:
                self.box("Metal2", db.Box(self.xc(a) - ENDCAP, self.high_y - WIRE // 2, self.xc(b) + ENDCAP, self.high_y + WIRE // 2))
                continue
            far = track + self.nest * WIRE // 2
            near = self.high_y - self.nest * ENDCAP
            for position in (a, b):
                self.box("Metal2", db.Box(self.xc(position) - WIRE // 2, min(near, far), self.xc(position) + WIRE // 2, max(near, far)))
            self.box("Metal2", db.Box(self.xc(a) - WIRE // 2, track - WIRE // 2, self.xc(b) + WIRE // 2, track + WIRE // 2))

    # ------------------------------------------------------------------------------
    # Taps: Metal2 drops to the pins, Metal3 arcs from the far units
    # ------------------------------------------------------------------------------
    def _taps(self, polarity):
        count = self.segments

        # long and short arcs alternate, so no two long arcs run side by side
        order = _alternate(list(range(1, count)))
        tracks = {tap: self.low_y - TAP_PITCH * level for level, tap in enumerate(order)}
        edge = min([self.ring_box.bottom] + [track - ENDCAP for track in tracks.values()])

        # drops and pins
        for tap in range(count + 1):
            x = self.xc(tap + 1)
            self.box("Via1", _square(x, self.low_y, VIA))
            self.box("Metal2", db.Box(x - WIRE // 2, edge, x + WIRE // 2, self.low_y + ENDCAP))
            pin = db.Box(x - WIRE // 2, edge, x + WIRE // 2, edge + PIN_LENGTH)
            self._label("Metal2", pin, f"{polarity}{tap}")

        # arcs
        for tap in range(1, count):
            near, far = tap + 1, 2 * count - tap + 1
            track = tracks[tap]
            self.box("Via1", _square(self.xc(far), self.low_y, VIA))
            bottom = min(track - ENDCAP, self.low_y + ENDCAP - WIRE_AREA)
            self.box("Metal2", db.Box(self.xc(far) - WIRE // 2, bottom, self.xc(far) + WIRE // 2, self.low_y + ENDCAP))
            for position in (near, far):
                self.box("Via2", _square(self.xc(position), track, VIA))
            self.box("Metal3", db.Box(self.xc(near) - ENDCAP, track - WIRE // 2, self.xc(far) + ENDCAP, track + WIRE // 2))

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


def _alternate(items):
    """1 2 3 4 5 as 1 5 2 4 3."""
    result = []
    while items:
        result.append(items.pop(0))
        if items:
            result.append(items.pop())
    return result
