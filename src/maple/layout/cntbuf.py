# ------------------------------------------------------------------------------
# cntbuf.py: counter-clock buffer, three inverters from the taps
# ------------------------------------------------------------------------------
import math

from maple import MapleError

from .common import (GRID, NTAP_ENCLOSURE, NTAP_INSET, NTAP_LENGTH, PTAP_LENGTH, RING_CLEAR, RING_IMPLANT, RING_WIDTH,
                     STRAP, VDD_RAIL, VIA, VIA_ENDCAP, VSS_RAIL, WELL_TO_PTAP, WIRE, Mos, bounds, guard_ring, label,
                     rect, ring_clearance, shapes_of, snap, supplies, via, wire)

# ------------------------------------------------------------------------------
# Floorplan constants (um)
# ------------------------------------------------------------------------------
EDGE_MARGIN  = 0.40
CENTRE_GAP   = 1.60    # INP to INN, which swing in opposite directions
STAGE_GAP    = 0.70    # pSD.b between pMOS implants
TAP_TO_GATE  = 0.40    # ptap active to nMOS gate, pSD.j over the tap's pSD
IMPLANT_GAP  = 0.25    # pMOS pSD to the ntap row, over pSD.d
TAP_TOP      = (VSS_RAIL + PTAP_LENGTH) / 2
NTAP_ROW     = VDD_RAIL - NTAP_ENCLOSURE - NTAP_LENGTH
REACH        = VIA / 2 + VIA_ENDCAP
SIDE_PAD     = VIA / 2 + 0.01
PIN_LENGTH   = 2 * WIRE
DRAIN_REACH  = max(STRAP / 2, REACH)    # drain via pad beyond the centre of its strap
OUTLET       = 0.35    # input stage's drain run past its drain column, short of M2.b in STAGE_GAP

# one row of stages on each side of the centre line, from the centre outwards
SIDES = (
    ("N", 1, ("input", "middle", "driver")),
    ("P", -1, ("input", "middle")),
)


# ------------------------------------------------------------------------------
# Inverter stage
# ------------------------------------------------------------------------------
class Stage:
    """An nMOS below and a pMOS above, gates facing each other across both guard rings.

    Both devices have a drain column on the outer side, away from the centre line, and their
    drain straps are joined over the rings in Metal2 on that column. The output leaves
    outwards from it, and the gate line runs one contact pitch further in.
    """

    def __init__(self, layout, design, name, sign):
        self.sign = sign
        self.outlet = OUTLET if name == "input" else 0.0
        self.devices = []
        for kind, suffix, gate in (("nmos", "n", "top"), ("pmos", "p", "bottom")):
            key = f"cntbuf.{name}_{suffix}"
            device = design.mos[key]
            through = "even" if device.ng % 2 == 0 else "odd"
            self.devices.append(Mos(layout, kind, device, key, gate=gate, through=through, mirror=sign < 0))
        self.lower, self.upper = self.devices
        self.stack()

    def outer(self, box):
        return box.right if self.sign > 0 else box.left

    def inner(self, box):
        return box.left if self.sign > 0 else box.right

    def columns(self, device):
        return sorted((device.at(box) for box in shapes_of(device.variant, "Metal1")),
                      key=lambda box: self.sign * box.center().x)

    def gate_pads(self, device):
        return sorted((device.at(box) for name, box in device.shapes if name == "Via1"),
                      key=lambda box: self.sign * box.center().x)

    def footprint(self):
        return bounds(device.box("footprint") for device in self.devices)

    def stack(self):
        low, high = self.lower.box("far"), self.upper.box("far")
        self.upper.move(dx=self.outer(low) - self.outer(high), dy=low.top - high.bottom)

    def inner_at(self, x):
        shift = x - self.inner(self.footprint())
        for device in self.devices:
            device.move(dx=shift)

    def stand_at(self, y):
        rise = y - self.lower.box("active").bottom
        for device in self.devices:
            device.move(dy=rise)

    # gate line beside the drain column, drain via on the outermost column
    def line_x(self):
        return self.gate_pads(self.lower)[-1].center().x

    def drain_x(self):
        return self.columns(self.lower)[-1].center().x + self.sign * self.outlet

    def drains(self):
        return self.lower.box("far").center().y, self.upper.box("far").center().y


def devices_of(stages):
    for stage in stages:
        yield from stage.devices


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def draw(layout, top, design):
    if design.architecture != "complementary":
        raise MapleError(f"maple_cntbuf: the layout draws the complementary buffer, not the "
                         f"{design.architecture} one")

    sides = {side: [Stage(layout, design, name, sign) for name in names] for side, sign, names in SIDES}
    every = sides["N"] + sides["P"]

    # ------------------------------------------------------------------------------
    # Columns outwards from the centre line x = 0
    # ------------------------------------------------------------------------------
    for side, sign, _ in SIDES:
        edge = sign * CENTRE_GAP / 2
        for stage in sides[side]:
            stage.inner_at(edge)
            edge = stage.outer(stage.footprint()) + sign * STAGE_GAP

    # each MOS group inside its ring's sides
    left = min(stage.footprint().left for stage in every) - EDGE_MARGIN
    right = max(stage.footprint().right for stage in every) + EDGE_MARGIN
    for device in devices_of(every):
        side = (NTAP_INSET if device.kind == "pmos" else RING_IMPLANT) + RING_WIDTH
        clearance = ring_clearance(device)
        left, right = min(left, clearance.left - side), max(right, clearance.right + side)
    left = snap(math.floor(left / GRID) * GRID)
    width = snap(math.ceil((right - left) / GRID) * GRID)
    for device in devices_of(every):
        device.move(dx=-left)

    # ------------------------------------------------------------------------------
    # Rows on the VSS rail: nMOS, both rings' free sides, pMOS
    # ------------------------------------------------------------------------------
    for stage in every:
        stage.stand_at(TAP_TOP + TAP_TO_GATE)
    ptap_reach = snap(max([stage.drains()[0] + DRAIN_REACH + RING_CLEAR for stage in every] +
                          [ring_clearance(stage.lower).top for stage in every]))
    ntap_reach = snap(ptap_reach + RING_WIDTH + WELL_TO_PTAP + NTAP_INSET + RING_WIDTH)
    crossing = snap((ptap_reach + ntap_reach) / 2)
    for stage in every:
        stage.upper.move(dy=ntap_reach + RING_CLEAR + DRAIN_REACH - stage.drains()[1])
    lift = snap(max(0.0, ntap_reach - min(ring_clearance(stage.upper).bottom for stage in every)))
    for stage in every:
        stage.upper.move(dy=lift)

    implant_top = max(stage.upper.box("implant").top for stage in every)
    vdd_low = snap(implant_top + IMPLANT_GAP - NTAP_ROW)
    height = snap(vdd_low + VDD_RAIL)

    for device in devices_of(every):
        device.draw(top)

    # ------------------------------------------------------------------------------
    # Supplies, rings and well
    # ------------------------------------------------------------------------------
    # The free sides' contacts mirror about the centre line, as the input stages do. The ptap
    # ring's sides stand at the edges, outside the tap row, because the ring puts the cell on its
    # side between the stage row and the top rail, where its width is short.
    ptap_row, ntap_row = supplies(top, width, height, vdd_low)
    guard_ring(top, "ptap", ptap_row, ptap_reach, anchor=-left, sides=(RING_IMPLANT, width - RING_IMPLANT))
    guard_ring(top, "ntap", ntap_row, ntap_reach, anchor=-left)
    rect(top, "NWell", 0, snap(ntap_reach - RING_WIDTH - NTAP_INSET), width, height)

    # pMOS sources up to VDD; the nMOS source straps lie in the VSS rail
    for stage in every:
        strap = stage.upper.box("near")
        rect(top, "Metal1", strap.left, min(strap.bottom, vdd_low), strap.right, vdd_low + STRAP)

    # ------------------------------------------------------------------------------
    # Drains, gate lines and outputs on Metal2
    # ------------------------------------------------------------------------------
    # Each drain strap leaves through a via turned upright, because the gate line of its own
    # stage passes one contact pitch inside it. The output crosses to the gate line of the next
    # stage between the two rings. An input stage's straps run on to a drain run further out,
    # because over the rings its output would otherwise couple to the tap it inverts, as a
    # Miller load on that tap.
    for stage in every:
        x = stage.drain_x()
        low, high = stage.drains()
        if stage.outlet:
            column = stage.columns(stage.lower)[-1].center().x
            for y in (low, high):
                rect(top, "Metal1", column, y - DRAIN_REACH, x + stage.sign * SIDE_PAD, y + DRAIN_REACH)
        via(top, x, low, "Metal1", "Metal2", along="y")
        via(top, x, high, "Metal1", "Metal2", along="y")
        wire(top, "Metal2", x, low, x, high)

    inputs = {}
    for side, stages in sides.items():
        incoming = None
        for stage in stages:
            x = stage.line_x()
            strips = []
            for device in stage.devices:
                strip = device.box("gate")
                strips.append(rect(top, "Metal2", min(strip.left, x - WIRE / 2), strip.bottom,
                                   max(strip.right, x + WIRE / 2), strip.top))
            ends = [strip.center().y for strip in strips]
            if incoming is None:
                inputs[side] = (x, ends[0])
            else:
                start, y = incoming
                rect(top, "Metal2", min(start, x) - SIDE_PAD, y - WIRE / 2, max(start, x) + SIDE_PAD, y + WIRE / 2)
                ends.append(y)
            wire(top, "Metal2", x, min(ends), x, max(ends))

            # BP, the last output of the P side, goes no further
            incoming = (stage.drain_x(), crossing)

    # ------------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------------
    start, y = sides["N"][-1].drain_x(), crossing
    line = rect(top, "Metal2", start - SIDE_PAD, y - WIRE / 2, width, y + WIRE / 2)
    label(top, "OUT", "Metal2", rect(top, "Metal2", width - PIN_LENGTH, line.bottom, width, line.top))

    # inputs down to the VSS edge on Metal3
    for side, (x, y) in inputs.items():
        via(top, x, y, "Metal2", "Metal3")
        line = rect(top, "Metal3", x - WIRE / 2, 0, x + WIRE / 2, y + REACH)
        label(top, f"IN{side}", "Metal3", rect(top, "Metal3", line.left, 0, line.right, PIN_LENGTH))
