# ------------------------------------------------------------------------------
# cntbuf.py: counter clock buffer from the tap 0 pair
# ------------------------------------------------------------------------------
import math

from maple import MapleError

from .common import (NWELL_TO_NACTIV, STRAP, VDD_RAIL, VIA, VIA_ENDCAP, VSS_RAIL, WIRE, Mos, bridge, label, rect, snap,
                     supplies, via, wire)

# ------------------------------------------------------------------------------
# Floorplan constants (um)
# ------------------------------------------------------------------------------
EDGE_MARGIN = 0.40
CENTRE_GAP = 0.80
BLOCK_GAP = 1.00
GATE_GAP = 0.30
LINE_PITCH = 0.60
DRAIN_GAP = 0.40
REACH = VIA / 2 + VIA_ENDCAP
PIN_LENGTH = 2 * WIRE


def draw(layout, top, design):
    mos = design.mos

    # ------------------------------------------------------------------------------
    # Devices at the origin, placed below
    # ------------------------------------------------------------------------------
    tail = Mos(layout, "nmos", mos["cntbuf.current"], "cntbuf.current", gate="bottom", through="even")

    pair_args = dict(gate="bottom", through="even")
    minp = Mos(layout, "nmos", mos["cntbuf.input"], "cntbuf.input", mirror=True, **pair_args)
    minn = Mos(layout, "nmos", mos["cntbuf.input"], "cntbuf.input", **pair_args)

    # both mirror gates carry a Metal2 strip, joined across the centre line
    mirror_args = dict(gate="bottom", through="odd")
    mmira = Mos(layout, "pmos", mos["cntbuf.mirror"], "cntbuf.mirror", mirror=True, tie_gate=True, **mirror_args)
    mmirb = Mos(layout, "pmos", mos["cntbuf.mirror"], "cntbuf.mirror", **mirror_args)

    # the inverter's drains face the driver, and the mirrored driver's face its own gate line
    stages = []
    for name, mirror in (("inverter", False), ("driver", True)):
        lower = Mos(layout, "nmos", mos[f"cntbuf.{name}_n"], f"cntbuf.{name}_n", gate="bottom", through="even",
                    mirror=mirror)
        upper = Mos(layout, "pmos", mos[f"cntbuf.{name}_p"], f"cntbuf.{name}_p", gate="top", through="even",
                    mirror=mirror)
        upper.move(dx=lower.box("near").left - upper.box("near").left)
        stages.append((lower, upper))
    centre_devices = (tail, minp, minn, mmira, mmirb)
    stage_devices = tuple(device for stage in stages for device in stage)

    # ------------------------------------------------------------------------------
    # Columns: pair and mirror about x = 0, stages to the right
    # ------------------------------------------------------------------------------
    minn.left_at(CENTRE_GAP / 2)
    minp.right_at(-CENTRE_GAP / 2)
    mmirb.left_at(CENTRE_GAP / 2)
    mmira.right_at(-CENTRE_GAP / 2)
    tail.move(dx=-tail.box("active").center().x)

    half = max(max(abs(device.box("footprint").left), device.box("footprint").right) for device in centre_devices)
    half = snap(math.ceil(half / 0.025) * 0.025)
    centre = snap(EDGE_MARGIN + half)
    for device in centre_devices:
        device.move(dx=centre)
    block_right = centre + half

    def stage_left(stage, x):
        shift = x - min(device.box("footprint").left for device in stage)
        for device in stage:
            device.move(dx=shift)

    def stage_right(stage):
        return max(device.box("footprint").right for device in stage)

    inverter, driver = stages
    stage_left(inverter, block_right + BLOCK_GAP)
    amp_line = snap(stage_right(inverter) + GATE_GAP + WIRE / 2)
    inv_line = snap(amp_line + LINE_PITCH)
    stage_left(driver, inv_line + WIRE / 2 + GATE_GAP)
    width = snap(math.ceil((stage_right(driver) + EDGE_MARGIN) / 0.025) * 0.025)

    # ------------------------------------------------------------------------------
    # Rows from VSS upwards
    # ------------------------------------------------------------------------------
    tail.move(dy=VSS_RAIL - tail.box("far").top)
    for device in (minp, minn):
        device.move(dy=tail.box("near").bottom - device.box("far").bottom)
    bar_low = minn.box("near").bottom
    for device in (mmira, mmirb):
        device.move(dy=bar_low - device.box("far").bottom)
    for lower, _ in stages:
        lower.move(dy=VSS_RAIL - lower.box("far").top)

    # the stage pMOS hang from the rail, which rises until their drains clear the nMOS below
    vdd_low = max(device.box("near").bottom for device in (mmira, mmirb))
    for lower, upper in stages:
        drop = upper.box("far").bottom - upper.box("near").bottom
        vdd_low = max(vdd_low, lower.box("near").top + DRAIN_GAP + drop)
    vdd_low = snap(vdd_low)
    for _, upper in stages:
        upper.move(dy=vdd_low - upper.box("far").bottom)
    height = snap(vdd_low + VDD_RAIL)

    # one well over the mirror and one over the stage pMOS, split in the block gap
    split = snap(block_right + BLOCK_GAP / 2)
    wells = [(0, split, (mmira, mmirb), (tail, minp, minn)),
             (split, width, tuple(upper for _, upper in stages), tuple(lower for lower, _ in stages))]
    for _, _, pmos, nmos in wells:
        well_low = min(device.box("well").bottom for device in pmos)
        n_top = max(device.box("active").top for device in nmos)
        if well_low - n_top < NWELL_TO_NACTIV:
            raise MapleError(f"maple_cntbuf: n-well {well_low - n_top:.3f} um from the nMOS active, under "
                             f"{NWELL_TO_NACTIV} um")

    for device in centre_devices + stage_devices:
        device.draw(top)

    # ------------------------------------------------------------------------------
    # Supplies, wells and taps
    # ------------------------------------------------------------------------------
    supplies(top, width, height, vdd_low)
    for left, right, pmos, _ in wells:
        rect(top, "NWell", left, min(device.box("well").bottom for device in pmos), right, height)

    # sources to the rails
    for device in (mmira, mmirb):
        strap = device.box("near")
        rect(top, "Metal1", strap.left, strap.bottom, strap.right, vdd_low + 0.01)

    # ------------------------------------------------------------------------------
    # Tail, mirror and amplifier bars
    # ------------------------------------------------------------------------------
    pieces = [tail.box("near"), minp.box("far"), minn.box("far")]
    rect(top, "Metal1", min(box.left for box in pieces), tail.box("near").bottom,
         max(box.right for box in pieces), tail.box("near").top)

    pieces = [minp.box("near"), mmira.box("far")]
    rect(top, "Metal1", min(box.left for box in pieces), bar_low, max(box.right for box in pieces), bar_low + STRAP)
    bridge(top, "Metal2", mmira.box("gate"), mmirb.box("gate"))

    # AMP runs out in Metal1 to the block gap before it rises, so that its via and Metal2 stay clear
    # of INN, whose load must match that of INP.
    pieces = [minn.box("near"), mmirb.box("far")]
    amp_x = snap(split)
    amp = rect(top, "Metal1", min(box.left for box in pieces), bar_low, amp_x + REACH, bar_low + STRAP)
    amp_y = amp.center().y
    via(top, amp_x, amp_y, "Metal1", "Metal2")
    wire(top, "Metal2", amp_x, amp_y, amp_line, amp_y)

    # ------------------------------------------------------------------------------
    # Inverter and driver
    # ------------------------------------------------------------------------------
    outputs = []
    for (lower, upper), line_x in ((inverter, amp_line), (driver, inv_line)):
        for device in (lower, upper):
            strip = device.box("gate")
            rect(top, "Metal2", min(strip.left, line_x - WIRE / 2), strip.bottom,
                 max(strip.right, line_x + WIRE / 2), strip.top)
        wire(top, "Metal2", line_x, lower.box("gate").center().y, line_x, upper.box("gate").center().y)
        low, high = lower.box("near"), upper.box("near")
        link = rect(top, "Metal1", max(low.left, high.left), low.top - 0.01, min(low.right, high.right),
                    high.bottom + 0.01)
        outputs.append(link.center())

    # INV passes under the AMP line in Metal1
    inv, out = outputs
    wire(top, "Metal1", inv.x, inv.y, inv_line, inv.y)
    via(top, inv_line, inv.y, "Metal1", "Metal2")
    via(top, out.x, out.y, "Metal1", "Metal2", along="y")
    line = rect(top, "Metal2", out.x, out.y - WIRE / 2, width, out.y + WIRE / 2)
    label(top, "OUT", "Metal2", rect(top, "Metal2", width - PIN_LENGTH, line.bottom, width, line.top))

    # ------------------------------------------------------------------------------
    # Inputs and bias down to the VSS edge on Metal3
    # ------------------------------------------------------------------------------
    for net, device in (("INP", minp), ("INN", minn)):
        gate = device.box("gate").center()
        via(top, gate.x, gate.y, "Metal2", "Metal3")
        line = rect(top, "Metal3", gate.x - WIRE / 2, 0, gate.x + WIRE / 2, gate.y + REACH)
        label(top, net, "Metal3", rect(top, "Metal3", line.left, 0, line.right, PIN_LENGTH))

    # The VBN strip is widened to be symmetric about the centre line, because an ng of 1 puts the
    # tail's gate contact off centre and the two inputs would then couple to it unequally.
    strip = tail.box("gate")
    reach = max(centre - strip.left, strip.right - centre, REACH)
    rect(top, "Metal2", centre - reach, strip.bottom, centre + reach, strip.top)
    via(top, centre, strip.center().y, "Metal2", "Metal3")
    line = rect(top, "Metal3", centre - WIRE / 2, 0, centre + WIRE / 2, strip.center().y + REACH)
    label(top, "VBN", "Metal3", rect(top, "Metal3", line.left, 0, line.right, PIN_LENGTH))
