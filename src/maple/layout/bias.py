# ------------------------------------------------------------------------------
# bias.py: control current, floor loop, start-up and mirrors
# ------------------------------------------------------------------------------
import itertools
import math
from dataclasses import dataclass

import klayout.db as db

from maple import MapleError

from .common import (ACTIVE_CLEAR, NTAP_ENCLOSURE, NTAP_INSET, NTAP_LENGTH, PTAP_LENGTH, RING_WIDTH, SPACE, TAP_INSET,
                     TAP_MINIMUM, VDD_RAIL, VIA, VIA_ENDCAP, VSS_RAIL, WIRE, Chain, Mos, bridge, guard_ring,
                     label, rect, ring_clearance, snap, supplies, tap, via, wire)

# ------------------------------------------------------------------------------
# Floorplan constants (um)
# ------------------------------------------------------------------------------
MARGIN      = 0.40
RAIL_GAP    = 0.40
STRING_RING = TAP_MINIMUM
RING_INSET  = 0.14    # ptap1 Metal1 inside its Activ
CHAIN_CLEAR = 0.35    # EXTB.c to the ring pSD, which lies 0.03 outside its Activ
RING_GAP    = 0.30    # ring top to the VDD rail
CHAIN_GAP   = 0.45    # Sal.b between the two strings, whose SalBlock reaches their outline
COLUMN_GAP  = 1.00
WELL_CLEAR  = 0.60    # NW.f to the ring, and the ntap's nBuLay over NBL.f
DEVICE_GAP  = 0.60
TRACK_GAP   = 0.60
TRACK_PITCH = 0.80
LATCH_REACH = 18.0    # LU.a allows 20 um from P+Activ to an NWell tie
BULAY_CLEAR = 0.74    # NBL.f from the ntap's nBuLay, 0.24 outside its Activ, to the pMOS
NTAP_GAP    = 0.30    # column to tap row, apart in Activ and joined in nBuLay
NTAP_METAL  = 0.08    # ntap1 Metal1 inside its Activ
NTAP_WIDTH  = 1.00    # NBL.a
IMPLANT_MIN = 0.31    # pSD.a
PIN_LENGTH  = 2 * WIRE
REACH       = VIA / 2 + VIA_ENDCAP
SHIFT_STEP  = 0.05
SHIFT_STEPS = 60

# rows from the ring outwards, as (instance, size entry)
N_ROW = (("MFPASS", "floor_pass"), ("MFSENSE", "floor_sense"), ("MSSENSE", "start_sense"), ("MSPULL", "start_pull"),
         ("MCTRL", "ctrl_input"), ("MNDIODE", "tail_diode"))
P_ROW = (("MSLOAD", "start_load"), ("MFCOMP", "floor_comp"), ("MFBIAS", "floor_bias"), ("MPDIODE", "header_diode"),
         ("MMIR", "tail_mirror"))

# Devices with a long gate may stand upright, with the gate strip at the bottom of an nMOS and at
# the top of MSLOAD, whose strip runs out to the ring.
TURNS = {"MFSENSE": db.DTrans.R90, "MSSENSE": db.DTrans.R90, "MSPULL": db.DTrans.R90, "MSLOAD": db.DTrans.R270}

# channel tracks on Metal3, in the order tried first from the bottom up
NETS = ("VBN", "FGATE", "START", "VBP")
PINS = ("VBN", "VBP")


# ------------------------------------------------------------------------------
# Channel between the rows
# ------------------------------------------------------------------------------
@dataclass
class Riser:
    """A vertical Metal2 run from a device to its channel track, rising from an nMOS and falling from a pMOS.

    A drain's run leaves its Metal1 strap through a via, turned upright with the strap of an upright
    device, so that it crosses the guard rings above Metal1.
    """
    net: str
    x: float
    start: float
    up: bool
    width: float = WIRE
    strap: bool = False
    upright: bool = False

    def span(self, track):
        foot = 0.0
        if self.strap:
            foot = REACH if self.upright else VIA / 2 + 0.01
        return (self.start - foot, track + REACH) if self.up else (track - REACH, self.start + foot)

    def boxes(self, track, dx=0.0):
        """(metal, left, bottom, right, top) of the run with its via pads."""
        x = self.x + dx
        half = max(self.width / 2, REACH)
        low, high = self.span(track)
        return [("Metal2", x - half, low, x + half, high)]

    def draw(self, cell, track):
        low, high = self.span(track)
        rect(cell, "Metal2", self.x - self.width / 2, low, self.x + self.width / 2, high)
        if self.strap:
            via(cell, self.x, self.start, "Metal1", "Metal2", along="y" if self.upright else "x")
        via(cell, self.x, track, "Metal2", "Metal3")


def clear(lower, upper, tracks, dx):
    """True when the risers keep their metal's spacing, with the upper row moved by dx. Two of one
    net may also stand in one line, where their vias coincide."""
    shapes = [(riser.net, riser.x, box) for riser in lower for box in riser.boxes(tracks[riser.net])]
    shapes += [(riser.net, riser.x + dx, box) for riser in upper for box in riser.boxes(tracks[riser.net], dx)]
    for (net, x, first), (other, x_other, second) in itertools.combinations(shapes, 2):
        if first[0] != second[0]:
            continue
        space = SPACE[first[0]] - 0.001
        if (first[1] < second[3] + space and second[1] < first[3] + space and
                first[2] < second[4] + space and second[2] < first[4] + space):
            if net != other or abs(x - x_other) > 1e-6:
                return False
    return True


def channel(lower, upper, track_low, lower_right, upper_right):
    """Track heights and the shift of the upper row against the lower that clear every riser,
    narrowest first."""
    shifts = [snap(step * SHIFT_STEP) for step in range(-SHIFT_STEPS, SHIFT_STEPS + 1)]
    shifts.sort(key=lambda dx: (max(lower_right + max(0.0, -dx), upper_right + max(0.0, dx)), abs(dx)))
    orders = list(itertools.permutations(NETS))
    for dx in shifts:
        for order in orders:
            tracks = {net: snap(track_low + index * TRACK_PITCH) for index, net in enumerate(order)}
            if clear(lower, upper, tracks, dx):
                return tracks, dx
    return None, None


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
def folded(layout, resistor, where, height):
    """A chain in as many rows as fit in height, with every full row odd."""
    chain = Chain(layout, resistor, where)
    rows = min(resistor.units, max(1, math.floor((height - chain.height) / chain.row_pitch + 1e-6) + 1))
    if rows == 1:
        return chain
    per_row = math.ceil(resistor.units / rows)
    per_row += 1 - per_row % 2
    return Chain(layout, resistor, where, per_row=per_row)


def outlet(chain):
    """Flip of a chain within its own block that puts its last head lowest, then furthest right."""
    row, column = list(chain.slots())[-1]
    count = chain.units - row * chain.per_row
    head = chain.heads[1 if count % 2 else 0].center()
    point = head + chain.origin + db.DVector(column * chain.pitch, row * chain.row_pitch)
    block = db.DBox(0, 0, chain.width, chain.height)
    best = None
    for code in (db.DTrans.R0, db.DTrans.M0, db.DTrans.M90, db.DTrans.R180):
        turned = block.transformed(db.DTrans(code))
        flip = db.DTrans(db.DVector(-turned.left, -turned.bottom)) * db.DTrans(code)
        moved = flip * point
        rank = (round(moved.y, 3), -round(moved.x, 3))
        if best is None or rank < best[0]:
            best = (rank, flip)
    return best[1]


def centre(box):
    """Centre of a box on the grid, where a via can stand."""
    return db.DPoint(snap(box.center().x), snap(box.center().y))


def column_left(device):
    """Left edge of the tap column beside a deep device, which for an ntap keeps NBL.f from the pMOS."""
    clear = BULAY_CLEAR if device.kind == "pmos" else 0.0
    return snap(max(device.box("active").right + clear, device.box("footprint").right + DEVICE_GAP))


def column_width(device):
    return NTAP_WIDTH if device.kind == "pmos" else TAP_MINIMUM


def pack(devices, left, deep=()):
    """Devices side by side from left, with room for a tap column after each deep one."""
    for device in devices:
        device.left_at(left)
        left = device.box("footprint").right + DEVICE_GAP
        if device in deep:
            left = column_left(device) + column_width(device) + (BULAY_CLEAR if device.kind == "pmos" else DEVICE_GAP)


def stand(devices, turned, bottom):
    """Gate bands of the flat devices in line, every device on bottom."""
    flat = [device for device in devices if device not in turned]
    line = flat[0].box("pads").center().y
    for device in flat[1:]:
        device.move(dy=line - device.box("pads").center().y)
    rise = bottom - min(device.box("footprint").bottom for device in flat)
    for device in flat:
        device.move(dy=rise)
    for device in devices:
        if device in turned:
            device.move(dy=bottom - device.box("footprint").bottom)


def hang(devices, turned, bottom):
    """Gate bands of the flat devices in line and the upright ones level with the highest, so that
    only the upright ones reach down. The lowest stands on bottom."""
    flat = [device for device in devices if device not in turned]
    line = flat[0].box("pads").center().y
    for device in flat[1:]:
        device.move(dy=line - device.box("pads").center().y)
    top = max(device.box("footprint").top for device in flat)
    for device in devices:
        if device in turned:
            device.move(dy=top - device.box("footprint").top)
    rise = bottom - min(device.box("footprint").bottom for device in devices)
    for device in devices:
        device.move(dy=rise)


class Floorplan:
    """Strings in a ptap ring on the left. Beside it are an nMOS row on VSS in a ptap ring that
    shares the strings' right side, a channel of Metal3 tracks, and a pMOS row under VDD in an
    ntap ring inside the well."""

    def __init__(self, layout, design):
        self.layout, self.design = layout, design
        mos = design.mos
        self.devices = {}
        for name, entry in N_ROW:
            key = f"bias.{entry}"
            tied = name == "MNDIODE"
            self.devices[name] = Mos(layout, "nmos", mos[key], key, gate="top", through="odd", gate_via=not tied,
                                     tie_gate=tied)
        # the header diode and the mirror are drawn alike, so that only the gate tie differs
        for name, entry in P_ROW:
            key = f"bias.{entry}"
            self.devices[name] = Mos(layout, "pmos", mos[key], key, gate="bottom", through="odd",
                                     tie_gate=name == "MPDIODE", shorted=name == "MFCOMP")
        self.upright = {name: device.orient for name, device in self.devices.items()}
        self.nmos = [self.devices[name] for name, _ in N_ROW]
        self.pmos = [self.devices[name] for name, _ in P_ROW]
        self.mfpass, self.mfsense, self.mssense, self.mspull, self.mctrl, self.mndiode = self.nmos
        self.msload, self.mfcomp, self.mfbias, self.mpdiode, self.mmir = self.pmos
        self.ring_bottom = (VSS_RAIL + PTAP_LENGTH) / 2

    def choices(self):
        """Sets of long devices to stand upright, in every combination."""
        long = []
        for name in TURNS:
            box = self.devices[name].box("footprint")
            if box.width() > box.height():
                long.append(name)
        return [set(names) for count in range(len(long) + 1) for names in itertools.combinations(long, count)]

    def arrange(self, names):
        """Place every device, with those in names standing upright, and the free sides of the MOS rings.
        Returns False where no order of the channel tracks fits."""
        for name, device in self.devices.items():
            device.orient = db.DTrans(TURNS[name]) * self.upright[name] if name in names else self.upright[name]
            device.offset = db.DVector(0, 0)
        self.turned = turned = [self.devices[name] for name in names]
        nmos, pmos = self.nmos, self.pmos

        # nMOS on VSS, the channel over them and the pMOS over that
        stand(nmos, turned, VSS_RAIL + RAIL_GAP)
        self.track_low = snap(max(device.box("footprint").top for device in nmos) + TRACK_GAP)
        track_high = snap(self.track_low + TRACK_PITCH * (len(NETS) - 1))
        hang(pmos, turned, track_high + TRACK_GAP)
        mos_vdd_low = max(device.box("footprint").top for device in pmos) + SPACE["Metal1"]

        # a tap column beside each device that reaches further from its tap row than LU.a and LU.b allow
        tap_low = mos_vdd_low + VDD_RAIL - NTAP_ENCLOSURE - NTAP_LENGTH
        self.deep = [device for device in nmos if device.box("active").top - self.ring_bottom > LATCH_REACH]
        self.deep += [device for device in pmos if tap_low - device.box("active").bottom > LATCH_REACH]
        pack(nmos, 0.0, self.deep)
        pack(pmos, 0.0, self.deep)

        # strings in one ring, folded to the rows' height, floor beside its sensing nMOS
        self.chain_low = snap(self.ring_bottom + CHAIN_CLEAR)
        room = mos_vdd_low - (CHAIN_CLEAR + STRING_RING + RING_GAP) - self.chain_low
        self.rflr = rflr = folded(self.layout, self.design.res["bias.floor"], "bias.floor", room)
        self.rdeg = folded(self.layout, self.design.res["bias.degeneration"], "bias.degeneration",
                           max(rflr.height, room))
        self.ring_left = TAP_INSET
        self.deg_left = snap(self.ring_left + STRING_RING + CHAIN_CLEAR)
        self.floor_left = snap(self.deg_left + self.rdeg.width + CHAIN_GAP)
        self.ring_right = snap(self.floor_left + rflr.width + CHAIN_CLEAR + STRING_RING)
        self.ring_top = snap(self.chain_low + max(rflr.height, self.rdeg.height) + CHAIN_CLEAR)

        self.vdd_low = snap(max(mos_vdd_low, self.ring_top + STRING_RING + RING_GAP))
        self.height = snap(self.vdd_low + VDD_RAIL)

        # a taller string leaves the pMOS free to rise under the rail
        for device in pmos:
            device.move(dy=self.vdd_low - mos_vdd_low)

        # rows beside the ring, one shifted against the other where the risers demand it; the pMOS
        # stand clear of the left side of their own ring, which the well holds
        dx = max([self.ring_right + COLUMN_GAP - nmos[0].box("footprint").left] +
                 [self.ring_right - ring_clearance(device).left for device in nmos])
        for device in nmos:
            device.move(dx=dx)
        self.well_left = snap(self.ring_right + WELL_CLEAR)
        inside = self.well_left + TAP_INSET + RING_WIDTH
        dx = max([self.ring_right + COLUMN_GAP - pmos[0].box("footprint").left] +
                 [inside - ring_clearance(device).left for device in pmos])
        for device in pmos:
            device.move(dx=dx)
        lower, upper = self.risers()
        self.tracks, shift = channel(lower, upper, self.track_low, self.right(nmos), self.right(pmos))
        if self.tracks is None:
            return False
        for device in (pmos if shift > 0 else nmos):
            device.move(dx=abs(shift))

        # each MOS row inside the right side of its ring
        side = {"nmos": RING_WIDTH + TAP_INSET, "pmos": RING_WIDTH + NTAP_INSET}
        width = max(self.right(nmos), self.right(pmos)) + MARGIN
        for device in nmos + pmos:
            width = max(width, ring_clearance(device).right + side[device.kind])

        ntap_low = self.height - NTAP_ENCLOSURE - NTAP_LENGTH
        self.columns = []
        for device in self.deep:
            left = column_left(device)
            right = left + column_width(device)
            width = max(width, right + ACTIVE_CLEAR + side[device.kind])
            if device.kind == "pmos":
                self.columns.append(("ntap1", db.DBox(left, device.box("active").bottom, right, ntap_low - NTAP_GAP)))
            else:
                self.columns.append(("ptap1", db.DBox(left, self.ring_bottom, right, device.box("active").top)))
        self.width = snap(width)

        # free sides of the rings: over the nMOS row, and under the pMOS row at the foot of the well
        self.n_reach = snap(max(ring_clearance(device).top for device in nmos))
        self.p_reach = snap(min(ring_clearance(device).bottom for device in pmos))
        self.well_low = snap(self.p_reach - RING_WIDTH - NTAP_INSET)
        return True

    def right(self, devices):
        return max([device.box("footprint").right for device in devices] +
                   [device.box("well").right for device in devices if device.well is not None])

    def risers(self):
        # an upright device keeps its runs as wide as its own bars, beside which they pass
        def drain(net, device):
            far = device.box("far")
            upright = device in self.turned
            return Riser(net, snap(far.center().x), snap(far.center().y), device.kind == "nmos",
                         far.width() if upright else WIRE, strap=True, upright=upright)

        def gate(net, device):
            strip = device.box("gate")
            up = device.kind == "nmos"
            return Riser(net, snap(strip.left + WIRE / 2), strip.bottom if up else strip.top, up)

        lower = [
            drain("VBP", self.mfpass), gate("FGATE", self.mfpass),
            drain("FGATE", self.mfsense),
            drain("START", self.mssense), gate("VBN", self.mssense),
            drain("VBP", self.mspull), gate("START", self.mspull),
            drain("VBP", self.mctrl),
            drain("VBN", self.mndiode),
        ]
        upper = [
            drain("START", self.msload),
            gate("FGATE", self.mfcomp),
            drain("FGATE", self.mfbias),
            drain("VBP", self.mpdiode),
            drain("VBN", self.mmir),
        ]
        return lower, upper


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def draw(layout, top, design):
    if design.architecture != "complementary":
        raise MapleError(f"maple_bias: the layout draws the complementary bias, not the {design.architecture} one")
    plan = Floorplan(layout, design)

    # the smallest arrangement, with the fewest devices upright among equals
    best = None
    for names in plan.choices():
        if plan.arrange(names):
            area = plan.width * plan.height
            if best is None or area < best[0] - 1e-6:
                best = (area, names)
    if best is None:
        raise MapleError("maple_bias: no order of the channel tracks keeps the risers apart at these sizes")
    plan.arrange(best[1])
    width, height, vdd_low = plan.width, plan.height, plan.vdd_low
    nmos, pmos = plan.nmos, plan.pmos

    for device in nmos + pmos:
        device.draw(top)

    # ------------------------------------------------------------------------------
    # Supplies, well and rings
    # ------------------------------------------------------------------------------
    ptap_row, ntap_row = supplies(top, width, height, vdd_low, ntap_left=plan.well_left + TAP_INSET)
    rect(top, "NWell", plan.well_left, plan.well_low, width, height)
    # Implants of neighbours are joined only where they share enough height for pSD.a, because a
    # thinner bridge would be a sliver; apart they keep pSD.b on their own.
    for first, second in zip(pmos, pmos[1:]):
        low, high = first.box("implant"), second.box("implant")
        if first not in plan.deep and min(low.top, high.top) - max(low.bottom, high.bottom) >= IMPLANT_MIN:
            bridge(top, "pSD", low, high)

    for device in pmos:
        strap = device.box("near")
        rect(top, "Metal1", strap.left, strap.bottom, strap.right, vdd_low + 0.01)
    for device in (plan.mfsense, plan.mssense, plan.mspull, plan.mndiode):
        strap = device.box("near")
        rect(top, "Metal1", strap.left, VSS_RAIL - 0.01, strap.right, strap.top)
    # ntap columns reach up to the rail in Metal1; ptap columns stand on the tap row under VSS
    for kind, box in plan.columns:
        tap(top, kind, box.left, box.bottom, box.right, box.top)
        if kind == "ntap1":
            rect(top, "Metal1", box.left + NTAP_METAL, box.top - NTAP_GAP, box.right - NTAP_METAL, vdd_low + 0.01)
        else:
            rect(top, "Metal1", box.left + RING_INSET, VSS_RAIL - 0.01, box.right - RING_INSET, box.top - RING_INSET)

    # The ring stands on the tap row under VSS, whose Activ it abuts, and its sides are tied to the
    # rail in Metal1 because the ptap1 metal stops short of the rail by less than the spacing.
    ring_left, ring_right, ring_top = plan.ring_left, plan.ring_right, plan.ring_top
    tap(top, "ptap1", ring_left, ring_top, ring_right, ring_top + STRING_RING)
    for left in (ring_left, ring_right - STRING_RING):
        tap(top, "ptap1", left, plan.ring_bottom, left + STRING_RING, ring_top)
        rect(top, "Metal1", left + RING_INSET, VSS_RAIL - 0.01, left + STRING_RING - RING_INSET,
             ring_top + STRING_RING - RING_INSET)

    # The nMOS ring shares its left side with the strings' ring; the pMOS ring stands in the well.
    column = db.DBox(ring_right - STRING_RING, plan.ring_bottom, ring_right, ring_top)
    guard_ring(top, "ptap", ptap_row, plan.n_reach, sides=(ring_right - RING_WIDTH, ptap_row.right), keep_out=column)
    guard_ring(top, "ntap", ntap_row, plan.p_reach)

    # ------------------------------------------------------------------------------
    # Strings
    # ------------------------------------------------------------------------------
    chain_low, rflr = plan.chain_low, plan.rflr
    deg_ground, deg_end = plan.rdeg.draw(top, db.DTrans(plan.deg_left, chain_low))
    rect(top, "Metal1", deg_ground.left, VSS_RAIL - 0.01, deg_ground.right, deg_ground.top)

    # The floor string is flipped so that FLOOR leaves from its lowest head, as far right as it can,
    # next to the sensing nMOS. Its grounded end then meets either the top of the ring or the rail.
    flip = outlet(rflr)
    floor_ground, floor_end = rflr.draw(top, db.DTrans(plan.floor_left, chain_low) * flip)
    if floor_ground.center().y > chain_low + rflr.height / 2:
        rect(top, "Metal1", floor_ground.left, floor_ground.bottom, floor_ground.right,
             ring_top + STRING_RING - RING_INSET)
    else:
        rect(top, "Metal1", floor_ground.left, VSS_RAIL - 0.01, floor_ground.right, floor_ground.top)

    # ------------------------------------------------------------------------------
    # Channel tracks, with VBN and VBP out to the right edge
    # ------------------------------------------------------------------------------
    lower, upper = plan.risers()
    for riser in lower + upper:
        riser.draw(top, plan.tracks[riser.net])
    for net in NETS:
        xs = [riser.x for riser in lower + upper if riser.net == net]
        y = plan.tracks[net]
        rect(top, "Metal3", min(xs) - REACH, y - WIRE / 2, width if net in PINS else max(xs) + REACH, y + WIRE / 2)
        if net in PINS:
            label(top, net, "Metal3", rect(top, "Metal3", width - PIN_LENGTH, y - WIRE / 2, width, y + WIRE / 2))

    # gates on VBP in one Metal2 line from the header diode
    bridge(top, "Metal2", plan.mfbias.box("gate"), plan.mpdiode.box("gate"))
    bridge(top, "Metal2", plan.mpdiode.box("gate"), plan.mmir.box("gate"))

    # ------------------------------------------------------------------------------
    # FLOOR: string end, pass source and sense gate in Metal2
    # ------------------------------------------------------------------------------
    end = centre(floor_end)
    source = centre(plan.mfpass.box("near"))
    strip = plan.mfsense.box("gate")
    x = snap(strip.left + WIRE / 2)
    via(top, end.x, end.y, "Metal1", "Metal2")
    via(top, source.x, source.y, "Metal1", "Metal2")
    wire(top, "Metal2", end.x, end.y, end.x, source.y)
    wire(top, "Metal2", end.x, source.y, x, source.y)
    wire(top, "Metal2", x, source.y, x, centre(strip).y)

    # ------------------------------------------------------------------------------
    # NDEG on Metal3 from the degeneration end to the MCTRL source
    # ------------------------------------------------------------------------------
    end = centre(deg_end)
    source = centre(plan.mctrl.box("near"))
    via(top, end.x, end.y, "Metal1", "Metal3")
    via(top, source.x, source.y, "Metal1", "Metal3")
    wire(top, "Metal3", end.x, end.y, end.x, source.y)
    wire(top, "Metal3", end.x, source.y, source.x, source.y)

    # ------------------------------------------------------------------------------
    # VCTRL on Metal3 from the MCTRL gate to the right edge
    # ------------------------------------------------------------------------------
    strip = centre(plan.mctrl.box("gate"))
    via(top, strip.x, strip.y, "Metal2", "Metal3")
    rect(top, "Metal3", strip.x - REACH, strip.y - WIRE / 2, width, strip.y + WIRE / 2)
    label(top, "VCTRL", "Metal3", rect(top, "Metal3", width - PIN_LENGTH, strip.y - WIRE / 2, width,
                                       strip.y + WIRE / 2))

    # ------------------------------------------------------------------------------
    # MSLOAD gate to the ring, the nearest VSS
    # ------------------------------------------------------------------------------
    strip = plan.msload.box("gate")
    y = centre(strip).y
    side = snap(ring_right - STRING_RING / 2)
    tie = snap(min(y, ring_top + STRING_RING / 2))
    rect(top, "Metal2", side - WIRE / 2, y - WIRE / 2, strip.left + 0.01, y + WIRE / 2)
    if tie < y:
        wire(top, "Metal2", side, tie, side, y)
    via(top, side, tie, "Metal1", "Metal2", along="y")
