# ------------------------------------------------------------------------------
# bias.py: control current, floor string and mirrors
# ------------------------------------------------------------------------------
import math

import klayout.db as db

from .common import (NTAP_ENCLOSURE, NTAP_INSET, NTAP_LENGTH, PTAP_LENGTH, SPACE, TAP_INSET, TAP_MINIMUM, VDD_RAIL,
                     VIA, VIA_ENDCAP, VSS_RAIL, WIRE, Chain, Mos, bridge, label, rect, snap, supplies, tap, via, wire)

# ------------------------------------------------------------------------------
# Floorplan constants (um)
# ------------------------------------------------------------------------------
MARGIN      = 0.40
RAIL_GAP    = 0.40
RING_WIDTH  = TAP_MINIMUM
RING_INSET  = 0.14    # ptap1 Metal1 inside its Activ
RING_CLEAR  = 0.35    # EXTB.c to the ring pSD, which lies 0.03 outside its Activ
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
PIN_LENGTH  = 2 * WIRE
REACH       = VIA / 2 + VIA_ENDCAP


def folded(layout, resistor, where, height):
    """A chain in as many rows as fit in height, with every full row odd."""
    chain = Chain(layout, resistor, where)
    rows = min(resistor.units, max(1, math.floor((height - chain.height) / chain.row_pitch + 1e-6) + 1))
    if rows == 1:
        return chain
    per_row = math.ceil(resistor.units / rows)
    per_row += 1 - per_row % 2
    return Chain(layout, resistor, where, per_row=per_row)


def draw(layout, top, design):
    mos, res = design.mos, design.res

    # ------------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------------
    mctrl = Mos(layout, "nmos", mos["bias.ctrl_input"], "bias.ctrl_input", gate="top", through="even")
    mndiode = Mos(layout, "nmos", mos["bias.tail_diode"], "bias.tail_diode", gate="top", through="odd",
                  gate_via=False, tie_gate=True)

    # the header diode and the mirror are drawn alike, so that only the gate tie differs
    pmos_args = dict(gate="bottom", through="odd")
    mpdiode = Mos(layout, "pmos", mos["bias.header_diode"], "bias.header_diode", tie_gate=True, **pmos_args)
    mmir = Mos(layout, "pmos", mos["bias.tail_mirror"], "bias.tail_mirror", **pmos_args)
    nmos, pmos = (mctrl, mndiode), (mpdiode, mmir)
    devices = nmos + pmos

    # ------------------------------------------------------------------------------
    # MOS column: matched pMOS pair, each nMOS under the pMOS its drain rises to
    # ------------------------------------------------------------------------------
    mmir.left_at(mpdiode.box("footprint").right + DEVICE_GAP)
    for lower, upper in ((mctrl, mpdiode), (mndiode, mmir)):
        lower.move(dx=upper.box("far").center().x - lower.box("far").center().x)

    # a wide MCTRL gives way to the left, and its drain link then jogs
    overlap = mctrl.box("footprint").right + DEVICE_GAP - mndiode.box("footprint").left
    if overlap > 0:
        mctrl.move(dx=-overlap)

    n_bottom = VSS_RAIL + RAIL_GAP
    for device in nmos:
        device.move(dy=n_bottom - device.box("near").bottom)
    n_top = max(device.box("far").top for device in nmos)
    vbn_y = snap(n_top + TRACK_GAP)
    vbp_y = snap(vbn_y + TRACK_PITCH)

    # both pMOS share one shift, so their gates and drains line up
    shift = vbp_y + TRACK_GAP - min(device.box("far").bottom for device in pmos)
    for device in pmos:
        device.move(dy=shift)
    mos_vdd_low = max(device.box("near").top for device in pmos) + SPACE["Metal1"]

    # ------------------------------------------------------------------------------
    # Strings in one ring: floor, then degeneration beside it
    # ------------------------------------------------------------------------------
    ring_bottom = (VSS_RAIL + PTAP_LENGTH) / 2
    chain_low = snap(ring_bottom + RING_CLEAR)
    above_chains = RING_CLEAR + RING_WIDTH + RING_GAP
    rflr = folded(layout, res["bias.floor"], "bias.floor", mos_vdd_low - above_chains - chain_low)
    rdeg = folded(layout, res["bias.degeneration"], "bias.degeneration", rflr.height)

    ring_left = TAP_INSET
    floor_left = snap(ring_left + RING_WIDTH + RING_CLEAR)
    deg_left = snap(floor_left + rflr.width + CHAIN_GAP)
    ring_right = snap(deg_left + rdeg.width + RING_CLEAR + RING_WIDTH)
    ring_top = snap(chain_low + max(rflr.height, rdeg.height) + RING_CLEAR)

    vdd_low = snap(max(mos_vdd_low, ring_top + RING_WIDTH + RING_GAP))
    height = snap(vdd_low + VDD_RAIL)

    # a taller string leaves the pMOS free to rise under the rail
    for device in pmos:
        device.move(dy=vdd_low - mos_vdd_low)

    # ------------------------------------------------------------------------------
    # MOS column beside the ring
    # ------------------------------------------------------------------------------
    column_left = min(device.box("footprint").left for device in devices)
    well_left = min(device.box("well").left for device in pmos)
    dx = max(ring_right + COLUMN_GAP - column_left, ring_right + WELL_CLEAR - well_left)
    for device in devices:
        device.move(dx=dx)
    well_left = snap(well_left + dx)
    right = max([device.box("footprint").right for device in devices] +
                [device.box("well").right for device in pmos])
    width = snap(right + MARGIN)

    # an ntap column beside the pMOS where they hang further from the tap row than LU.a allows
    ntap_low = height - NTAP_ENCLOSURE - NTAP_LENGTH
    p_low = min(device.box("active").bottom for device in pmos)
    ntap_column = None
    if ntap_low - p_low > LATCH_REACH:
        p_right = max(device.box("active").right for device in pmos)
        width = snap(max(width, p_right + BULAY_CLEAR + NTAP_WIDTH + NTAP_INSET))
        ntap_column = db.DBox(width - NTAP_INSET - NTAP_WIDTH, p_low, width - NTAP_INSET, ntap_low - NTAP_GAP)
    well_low = min(device.box("well").bottom for device in pmos)

    for device in devices:
        device.draw(top)

    # ------------------------------------------------------------------------------
    # Supplies, well and ring
    # ------------------------------------------------------------------------------
    supplies(top, width, height, vdd_low, ntap_left=well_left + TAP_INSET)
    rect(top, "NWell", well_left, well_low, width, height)
    bridge(top, "pSD", mpdiode.box("implant"), mmir.box("implant"))

    for device in pmos:
        strap = device.box("near")
        rect(top, "Metal1", strap.left, strap.bottom, strap.right, vdd_low + 0.01)
    strap = mndiode.box("near")
    rect(top, "Metal1", strap.left, VSS_RAIL - 0.01, strap.right, strap.top)
    if ntap_column:
        box = ntap_column
        tap(top, "ntap1", box.left, box.bottom, box.right, box.top)
        rect(top, "Metal1", box.left + NTAP_METAL, box.top - NTAP_GAP, box.right - NTAP_METAL, vdd_low + 0.01)

    # The ring stands on the tap row under VSS, whose Activ it abuts, and its sides are tied to the
    # rail in Metal1 because the ptap1 metal stops short of the rail by less than the spacing.
    tap(top, "ptap1", ring_left, ring_top, ring_right, ring_top + RING_WIDTH)
    for left in (ring_left, ring_right - RING_WIDTH):
        tap(top, "ptap1", left, ring_bottom, left + RING_WIDTH, ring_top)
        rect(top, "Metal1", left + RING_INSET, VSS_RAIL - 0.01, left + RING_WIDTH - RING_INSET,
             ring_top + RING_WIDTH - RING_INSET)

    # ------------------------------------------------------------------------------
    # Strings, each entering from VSS
    # ------------------------------------------------------------------------------
    floor_ground, floor_end = rflr.draw(top, db.DTrans(floor_left, chain_low))
    deg_ground, deg_end = rdeg.draw(top, db.DTrans(deg_left, chain_low))
    for head in (floor_ground, deg_ground):
        rect(top, "Metal1", head.left, VSS_RAIL - 0.01, head.right, head.top)

    # ------------------------------------------------------------------------------
    # Drain links between the rows
    # ------------------------------------------------------------------------------
    ctrl_x = mctrl.box("far").center().x
    header_x = mpdiode.box("far").center().x
    rect(top, "Metal1", ctrl_x - WIRE / 2, mctrl.box("far").top - 0.01, ctrl_x + WIRE / 2, vbp_y + WIRE / 2)
    rect(top, "Metal1", ctrl_x - WIRE / 2, vbp_y - WIRE / 2, header_x + WIRE / 2, vbp_y + WIRE / 2)
    rect(top, "Metal1", header_x - WIRE / 2, vbp_y - WIRE / 2, header_x + WIRE / 2, mpdiode.box("far").bottom + 0.01)

    mirror_x = mmir.box("far").center().x
    rect(top, "Metal1", mirror_x - WIRE / 2, mndiode.box("far").top - 0.01, mirror_x + WIRE / 2,
         mmir.box("far").bottom + 0.01)

    bridge(top, "Metal2", mpdiode.box("gate"), mmir.box("gate"))

    # ------------------------------------------------------------------------------
    # Signal routing
    # ------------------------------------------------------------------------------
    # NDEG in Metal2 from the degeneration end to the MCTRL source
    source = mctrl.box("near").center()
    end = deg_end.center()
    via(top, end.x, end.y, "Metal1", "Metal2")
    via(top, source.x, source.y, "Metal1", "Metal2", along="y")
    wire(top, "Metal2", end.x, end.y, end.x, source.y)
    wire(top, "Metal2", end.x, source.y, source.x, source.y)

    # VBP on Metal3 from the floor end over the link to the right edge
    end = floor_end.center()
    via(top, end.x, end.y, "Metal1", "Metal3")
    via(top, header_x, vbp_y, "Metal1", "Metal3")
    wire(top, "Metal3", end.x, end.y, end.x, vbp_y)
    rect(top, "Metal3", end.x - REACH, vbp_y - WIRE / 2, width, vbp_y + WIRE / 2)
    label(top, "VBP", "Metal3", rect(top, "Metal3", width - PIN_LENGTH, vbp_y - WIRE / 2, width, vbp_y + WIRE / 2))

    # VBN on Metal3 from the mirror link to the right edge
    via(top, mirror_x, vbn_y, "Metal1", "Metal3")
    rect(top, "Metal3", mirror_x - REACH, vbn_y - WIRE / 2, width, vbn_y + WIRE / 2)
    label(top, "VBN", "Metal3", rect(top, "Metal3", width - PIN_LENGTH, vbn_y - WIRE / 2, width, vbn_y + WIRE / 2))

    # VCTRL on Metal3 from the MCTRL gate strip to the right edge
    gate = mctrl.box("gate").center()
    via(top, gate.x, gate.y, "Metal2", "Metal3")
    rect(top, "Metal3", gate.x - REACH, gate.y - WIRE / 2, width, gate.y + WIRE / 2)
    label(top, "VCTRL", "Metal3", rect(top, "Metal3", width - PIN_LENGTH, gate.y - WIRE / 2, width, gate.y + WIRE / 2))
