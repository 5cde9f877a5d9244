# ------------------------------------------------------------------------------
# bias.py: replica bias with its rppd strings
# ------------------------------------------------------------------------------
import math

import klayout.db as db

from maple import MapleError

from .common import (NWELL_TO_NACTIV, SPACE, STRAP, TAP_INSET, VDD_RAIL, VSS_RAIL, WIRE, Chain, Mos, bridge, label,
                     rect, snap, supplies, tap, via, wire)

# ------------------------------------------------------------------------------
# Floorplan constants (um)
# ------------------------------------------------------------------------------
MARGIN = 0.40
RAIL_GAP = 0.40
COLUMN_GAP = 1.00
DEVICE_GAP = 0.60
ROW_GAP = 0.50
STACK_GAP = 1.00
TAP_WIDTH = 0.78
TAP_GAP = 0.35


def draw(layout, top, design):
    mos, res = design.mos, design.res

    # ------------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------------
    nmos_top = dict(gate="top", through="odd")
    mctrl = Mos(layout, "nmos", mos["bias.ctrl_input"], "bias.ctrl_input", gate="top", through="even")
    mdiode = Mos(layout, "nmos", mos["bias.tail_diode"], "bias.tail_diode", gate_via=False, tie_gate=True, **nmos_top)
    mrtail = Mos(layout, "nmos", mos["bias.replica_tail"], "bias.replica_tail", **nmos_top)

    pmos_diode = dict(gate="bottom", through="odd", gate_via=False, tie_gate=True)
    mmira = Mos(layout, "pmos", mos["bias.ctrl_mirror"], "bias.ctrl_mirror", **pmos_diode)
    mmirb = Mos(layout, "pmos", mos["bias.ctrl_mirror"], "bias.ctrl_mirror", gate="bottom", through="odd")
    mrbias = Mos(layout, "pmos", mos["bias.replica_bias"], "bias.replica_bias", **pmos_diode)
    mrdiode = Mos(layout, "pmos", mos["bias.replica_diode"], "bias.replica_diode", **pmos_diode)

    # the degeneration string folds into two rows, each full row odd so that it hands over at its top
    degeneration = res["bias.degeneration"]
    per_row = math.ceil(degeneration.units / 2)
    per_row += 1 - per_row % 2
    rdeg = Chain(layout, degeneration, "bias.degeneration", per_row=per_row)
    rflr = Chain(layout, res["bias.floor"], "bias.floor")

    # ------------------------------------------------------------------------------
    # Columns: floor string on the left, then transistor columns over the degeneration string
    # ------------------------------------------------------------------------------
    floor_left = MARGIN
    right_start = snap(floor_left + rflr.width + COLUMN_GAP)

    # each nMOS sits under the pMOS its drain strap rises to, aligned on the strap centres
    columns = [(mctrl, mmira), (mdiode, mmirb), (mrtail, mrbias), (None, mrdiode)]
    x = right_start
    for lower, upper in columns:
        members = [device for device in (lower, upper) if device]
        if lower and upper:
            upper.move(dx=lower.box("far").center().x - upper.box("far").center().x)
        left = min(device.box("footprint").left for device in members)
        for device in members:
            device.move(dx=x - left)
        x = max(device.box("footprint").right for device in members) + DEVICE_GAP

    spine_left = snap(max(right_start + rdeg.width, mctrl.box("near").right, mdiode.box("footprint").left)
                      + DEVICE_GAP)
    width = snap(max(x - DEVICE_GAP, spine_left + TAP_WIDTH) + MARGIN)

    # ------------------------------------------------------------------------------
    # Rows upwards: degeneration string, nMOS, pMOS
    # ------------------------------------------------------------------------------
    rdeg_low = VSS_RAIL + RAIL_GAP
    n_bottom = snap(rdeg_low + rdeg.height + ROW_GAP)
    for device in (mctrl, mdiode, mrtail):
        device.move(dy=n_bottom - device.box("near").bottom)
    n_top = max(device.box("far").top for device in (mctrl, mdiode, mrtail))
    p_bottom = snap(n_top + STACK_GAP)
    pmos = (mmira, mmirb, mrbias, mrdiode)
    for device in pmos:
        device.move(dy=p_bottom - device.box("far").bottom)
    vdd_low = max(device.box("near").top for device in pmos) + SPACE["Metal1"]
    floor_low = VSS_RAIL + RAIL_GAP
    vdd_low = snap(max(vdd_low, floor_low + rflr.height + RAIL_GAP))

    # a taller floor string leaves the pMOS row free to rise under the rail
    lift = snap(vdd_low - SPACE["Metal1"] - max(device.box("near").top for device in pmos))
    for device in pmos:
        device.move(dy=lift)
    p_bottom += lift
    height = snap(vdd_low + VDD_RAIL)

    well_low = min(device.box("well").bottom for device in pmos)
    n_active = max(device.box("active").top for device in (mctrl, mdiode, mrtail))
    if well_low - n_active < NWELL_TO_NACTIV:
        raise MapleError(f"maple_bias: n-well {well_low - n_active:.3f} um from the nMOS active")

    for device in (mctrl, mdiode, mrtail) + pmos:
        device.draw(top)

    # ------------------------------------------------------------------------------
    # Supplies, wells and taps
    # ------------------------------------------------------------------------------
    well_left = snap(min(device.box("well").left for device in pmos))
    supplies(top, width, height, vdd_low, ntap_left=well_left + TAP_INSET)
    rect(top, "NWell", well_left, well_low, width, height)

    # VSS spine up the right side to the nMOS sources, with a ptap under it
    spine = rect(top, "Metal1", spine_left, 0, spine_left + TAP_WIDTH, n_bottom + STRAP)
    tap_low, tap_high = VSS_RAIL + TAP_GAP, n_bottom - TAP_GAP
    if tap_high - tap_low >= TAP_WIDTH:
        tap(top, "ptap1", spine.left, tap_low, spine.right, tap_high)
    rect(top, "Metal1", mdiode.box("near").left, n_bottom, max(spine.right, mrtail.box("near").right),
         n_bottom + STRAP)

    # pSD joined across the pMOS row, whose gaps are under the implant spacing
    for first, second in zip(pmos, pmos[1:]):
        bridge(top, "pSD", first.box("implant"), second.box("implant"))

    # pMOS sources up to VDD
    for device in pmos:
        strap = device.box("near")
        rect(top, "Metal1", strap.left, strap.bottom, strap.right, vdd_low + 0.01)

    # ------------------------------------------------------------------------------
    # Strings
    # ------------------------------------------------------------------------------
    low_end, high_end = rdeg.draw(top, db.DTrans(right_start, rdeg_low))
    rect(top, "Metal1", low_end.left, 0, low_end.right, low_end.top)

    # the floor string is drawn upside down so that its first unit starts at the VDD rail
    flip = db.DTrans(db.DTrans.M0)
    floor_trans = db.DTrans(db.DVector(floor_left, floor_low + rflr.height)) * flip
    vdd_end, vbn_end = rflr.draw(top, floor_trans)
    rect(top, "Metal1", vdd_end.left, vdd_end.bottom, vdd_end.right, height)

    # ------------------------------------------------------------------------------
    # Drain links between the rows
    # ------------------------------------------------------------------------------
    for lower, upper in columns[:3]:
        x_mid = lower.box("far").center().x
        rect(top, "Metal1", x_mid - WIRE / 2, lower.box("far").top - 0.01, x_mid + WIRE / 2,
             upper.box("far").bottom + 0.01)
    bridge(top, "Metal1", mrbias.box("far"), mrdiode.box("far"))

    # ------------------------------------------------------------------------------
    # Signal routing
    # ------------------------------------------------------------------------------
    # NDEG: top end of the degeneration string to the MCTRL source
    source = mctrl.box("near")
    end = high_end.center()
    via(top, end.x, end.y, "Metal1", "Metal2")
    via(top, source.center().x, source.center().y, "Metal1", "Metal2", along="y")
    wire(top, "Metal2", end.x, end.y, end.x, source.center().y)
    wire(top, "Metal2", end.x, source.center().y, source.center().x, source.center().y)

    # NMIR: MMIRA drain strap to the MMIRB gate
    strap = mmira.box("far").center()
    gate = mmirb.box("gate")
    via(top, strap.x, strap.y, "Metal1", "Metal2")
    wire(top, "Metal2", strap.x, strap.y, strap.x, gate.center().y)
    wire(top, "Metal2", strap.x, gate.center().y, gate.center().x, gate.center().y)

    # VBN on Metal3: floor end, MDIODE to MMIRB link, MRTAIL gate, out to the right edge
    track = snap((n_top + p_bottom) / 2)
    link_x = mdiode.box("far").center().x
    via(top, link_x, track, "Metal1", "Metal3")
    end = vbn_end.center()
    via(top, end.x, end.y, "Metal1", "Metal3")
    wire(top, "Metal3", end.x, end.y, end.x, track)
    tail_gate = mrtail.box("gate").center()
    via(top, tail_gate.x, tail_gate.y, "Metal2", "Metal3")
    wire(top, "Metal3", tail_gate.x, tail_gate.y, tail_gate.x, track)
    line = rect(top, "Metal3", end.x - WIRE / 2, track - WIRE / 2, width, track + WIRE / 2)
    label(top, "VBN", "Metal3", rect(top, "Metal3", width - 2 * WIRE, line.bottom, width, line.top))

    # VBP on Metal2 from the replica diodes to the right edge
    strap = mrdiode.box("far")
    via(top, strap.center().x, strap.center().y, "Metal1", "Metal2")
    line = rect(top, "Metal2", strap.center().x - 0.15, strap.center().y - WIRE / 2, width,
                strap.center().y + WIRE / 2)
    label(top, "VBP", "Metal2", rect(top, "Metal2", width - 2 * WIRE, line.bottom, width, line.top))

    # VCTRL on Metal2 from the MCTRL gate to the left edge
    gate = mctrl.box("gate")
    line = rect(top, "Metal2", 0, gate.bottom, gate.right, gate.top)
    label(top, "VCTRL", "Metal2", rect(top, "Metal2", 0, line.bottom, 2 * WIRE, line.top))
