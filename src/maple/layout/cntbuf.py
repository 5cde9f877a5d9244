# ------------------------------------------------------------------------------
# cntbuf.py: counter-clock buffer, three inverters from the taps
# ------------------------------------------------------------------------------
import math

from maple import MapleError

from .common import (NTAP_ENCLOSURE, NTAP_LENGTH, PTAP_LENGTH, SPACE, STRAP, VDD_RAIL, VIA, VIA_ENDCAP, VSS_RAIL,
                     WIRE, Mos, bounds, label, rect, shapes_of, snap, supplies, via, wire)

# ------------------------------------------------------------------------------
# Floorplan constants (um)
# ------------------------------------------------------------------------------
EDGE_MARGIN  = 0.40
CENTRE_GAP   = 1.60    # INP to INN, which swing in opposite directions
STAGE_GAP    = 0.70    # pSD.b between pMOS implants, NW.d at a well step
TAP_TO_GATE  = 0.40    # ptap active to nMOS gate, pSD.j over the tap's pSD
IMPLANT_GAP  = 0.25    # pMOS pSD to the ntap row, over pSD.d
TAP_TOP      = (VSS_RAIL + PTAP_LENGTH) / 2
NTAP_ROW     = VDD_RAIL - NTAP_ENCLOSURE - NTAP_LENGTH
REACH        = VIA / 2 + VIA_ENDCAP
SIDE_PAD     = VIA / 2 + 0.01
PIN_LENGTH   = 2 * WIRE

# one row of stages on each side of the centre line, from the centre outwards
SIDES = (
    ("N", 1, ("input", "middle", "driver")),
    ("P", -1, ("input", "middle")),
)


# ------------------------------------------------------------------------------
# Inverter stage
# ------------------------------------------------------------------------------
class Stage:
    """An nMOS below and a pMOS above, gates facing each other across the shared drain strap.

    Both devices have a drain column on the outer side, away from the centre line. The output
    leaves outwards from it, and the gate line runs one contact pitch further in.
    """

    def __init__(self, layout, design, name, sign):
        self.sign = sign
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
        return self.columns(self.lower)[-1].center().x

    def drain_y(self):
        return self.lower.box("far").top


def devices_of(stages):
    for stage in stages:
        yield from stage.devices


def fill_notch(cell, first, second):
    """Close a gap under the Metal2 space between two boxes of one net that overlap in x."""
    low, high = max(first.left, second.left), min(first.right, second.right)
    gap = max(first.bottom, second.bottom) - min(first.top, second.top)
    if high > low and 0 < gap < SPACE["Metal2"]:
        rect(cell, "Metal2", low, min(first.top, second.top), high, max(first.bottom, second.bottom))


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

    left = min(stage.footprint().left for stage in every) - EDGE_MARGIN
    left = snap(math.floor(left / 0.025) * 0.025)
    right = max(stage.footprint().right for stage in every) + EDGE_MARGIN
    width = snap(math.ceil((right - left) / 0.025) * 0.025)
    for device in devices_of(every):
        device.move(dx=-left)

    # ------------------------------------------------------------------------------
    # Rows on the VSS rail
    # ------------------------------------------------------------------------------
    for stage in every:
        stage.stand_at(TAP_TOP + TAP_TO_GATE)

    implant_top = max(stage.upper.box("implant").top for stage in every)
    vdd_low = snap(implant_top + IMPLANT_GAP - NTAP_ROW)
    height = snap(vdd_low + VDD_RAIL)

    for device in devices_of(every):
        device.draw(top)

    # ------------------------------------------------------------------------------
    # Supplies and wells
    # ------------------------------------------------------------------------------
    supplies(top, width, height, vdd_low)

    # One well piece per stage from its own pMOS, split halfway across each gap. The gaps keep
    # a taller neighbour's nMOS over NW.d from the step.
    row = sorted(every, key=lambda stage: stage.footprint().left)
    splits = [0.0] + [snap((first.footprint().right + second.footprint().left) / 2)
                      for first, second in zip(row, row[1:])] + [width]
    for stage, low, high in zip(row, splits, splits[1:]):
        rect(top, "NWell", low, stage.upper.box("well").bottom, high, height)

    # pMOS sources up to VDD; the nMOS source straps lie in the VSS rail
    for stage in every:
        strap = stage.upper.box("near")
        rect(top, "Metal1", strap.left, min(strap.bottom, vdd_low), strap.right, vdd_low + STRAP)

    # ------------------------------------------------------------------------------
    # Gate lines and outputs on Metal2
    # ------------------------------------------------------------------------------
    # Each output leaves through a via turned upright, because the gate line of its own stage
    # passes one contact pitch inside it. The gate line of the next stage runs on to meet it
    # where that stage sits higher or lower.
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
                run = rect(top, "Metal2", min(start, x) - SIDE_PAD, y - WIRE / 2, max(start, x) + SIDE_PAD,
                           y + WIRE / 2)
                ends.append(y)
                for strip in strips:
                    fill_notch(top, run, strip)
            wire(top, "Metal2", x, min(ends), x, max(ends))

            # BP is left open
            incoming = (stage.drain_x(), stage.drain_y())
            if stage is not sides["P"][-1]:
                via(top, *incoming, "Metal1", "Metal2", along="y")

    # ------------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------------
    driver = sides["N"][-1]
    start, y = driver.drain_x(), driver.drain_y()
    line = rect(top, "Metal2", start - SIDE_PAD, y - WIRE / 2, width, y + WIRE / 2)
    label(top, "OUT", "Metal2", rect(top, "Metal2", width - PIN_LENGTH, line.bottom, width, line.top))

    # inputs down to the VSS edge on Metal3
    for side, (x, y) in inputs.items():
        via(top, x, y, "Metal2", "Metal3")
        line = rect(top, "Metal3", x - WIRE / 2, 0, x + WIRE / 2, y + REACH)
        label(top, f"IN{side}", "Metal3", rect(top, "Metal3", line.left, 0, line.right, PIN_LENGTH))
