# ------------------------------------------------------------------------------
# delay.py: one differential delay stage, mirrored about its centre
# ------------------------------------------------------------------------------
import math

from maple import MapleError

from .common import (NWELL_TO_NACTIV, PAD_HEIGHT, SPACE, STRAP, TAP_INSET, VDD_RAIL, VIA, VIA_ENDCAP, VSS_RAIL,
                     WIRE, Mos, bridge, label, rect, snap, supplies, tap, via, wire)

# ------------------------------------------------------------------------------
# Floorplan constants (um)
# ------------------------------------------------------------------------------
TAP_WIDTH = 0.78
DEVICE_GAP = 0.60
CENTRE_GAP = 0.80
EDGE_MARGIN = 0.40
TIE_TO_WELL = 0.30
TAP_GAP = 0.35
JOG = 0.60
TRACK_PITCH = WIRE + SPACE["Metal3"]
BAND = SPACE["Metal1"] + PAD_HEIGHT / 2
REACH = VIA / 2 + VIA_ENDCAP


def draw(layout, top, design):
    mos = design.mos

    # ------------------------------------------------------------------------------
    # Devices, built at the origin and moved into place below
    # ------------------------------------------------------------------------------
    tail = Mos(layout, "nmos", mos["delay.tail"], "delay.tail", gate="bottom", through="even")

    # the pair's drain strap is lifted when fingers are short, so that four tracks fit between gate and drain
    pair = mos["delay.pair"]
    pair_gap = max(SPACE["Metal1"], 2 * JOG + TRACK_PITCH + 0.05 - BAND - pair.w / pair.ng - STRAP / 2)
    pair_args = dict(gate="bottom", through="even", near_gap=snap(pair_gap))
    minn = Mos(layout, "nmos", pair, "delay.pair", **pair_args)
    minp = Mos(layout, "nmos", pair, "delay.pair", mirror=True, **pair_args)

    diode_args = dict(gate="bottom", through="odd", gate_via=False, tie_gate=True)
    mldn = Mos(layout, "pmos", mos["delay.load_diode"], "delay.load_diode", **diode_args)
    mldp = Mos(layout, "pmos", mos["delay.load_diode"], "delay.load_diode", mirror=True, **diode_args)
    # short load fingers would bring VBP down onto the OUTP jog
    load = mos["delay.load_bias"]
    load_gap = max(SPACE["Metal1"],
                   SPACE["Metal2"] + 0.05 + JOG + REACH + WIRE / 2 - STRAP / 2 - BAND - load.w / load.ng)
    load_args = dict(gate="top", through="even", near_gap=snap(load_gap))
    mlbn = Mos(layout, "pmos", load, "delay.load_bias", **load_args)
    mlbp = Mos(layout, "pmos", load, "delay.load_bias", mirror=True, **load_args)

    # ------------------------------------------------------------------------------
    # Columns about the centre line x = 0
    # ------------------------------------------------------------------------------
    minn.left_at(CENTRE_GAP / 2)
    minp.right_at(-CENTRE_GAP / 2)
    mldn.left_at(CENTRE_GAP / 2)
    mldp.right_at(-CENTRE_GAP / 2)
    mlbn.left_at(mldn.box("footprint").right + DEVICE_GAP)
    mlbp.right_at(mldp.box("footprint").left - DEVICE_GAP)
    tail.move(dx=-tail.box("active").center().x)

    side_tap = TAP_INSET + TAP_WIDTH + DEVICE_GAP
    half = max(mlbn.box("footprint").right + EDGE_MARGIN,
               max(abs(tail.box("footprint").left), tail.box("footprint").right) + side_tap,
               minn.box("footprint").right + side_tap)
    half = snap(math.ceil(half / 0.025) * 0.025)
    width = 2 * half
    for device in (tail, minn, minp, mldn, mldp, mlbn, mlbp):
        device.move(dx=half)

    # ------------------------------------------------------------------------------
    # Rows from VSS upwards
    # ------------------------------------------------------------------------------
    tail.move(dy=VSS_RAIL - tail.box("far").top)
    bar_tail = tail.box("near")
    for device in (minn, minp):
        device.move(dy=bar_tail.bottom - device.box("far").bottom)
    bar_out = minn.box("near")
    for device in (mldn, mldp):
        device.move(dy=bar_out.bottom - device.box("far").bottom)
    for device in (mlbn, mlbp):
        device.move(dy=bar_out.bottom - device.box("near").bottom)

    vdd_low = max(mlbn.box("far").bottom, mldn.box("near").bottom)
    height = snap(vdd_low + VDD_RAIL)

    well_low = min(device.box("well").bottom for device in (mldn, mldp, mlbn, mlbp))
    n_top = max(device.box("active").top for device in (minn, minp))
    if well_low - n_top < NWELL_TO_NACTIV:
        raise MapleError(f"maple_delay: n-well {well_low - n_top:.3f} um from the pair's active, under "
                         f"{NWELL_TO_NACTIV} um")

    for device in (tail, minn, minp, mldn, mldp, mlbn, mlbp):
        device.draw(top)

    # ------------------------------------------------------------------------------
    # Supplies, wells and taps
    # ------------------------------------------------------------------------------
    supplies(top, width, height, vdd_low)
    rect(top, "NWell", 0, well_low, width, height)

    # side ptaps beside the nMOS, below the well and the output bars
    side_low = VSS_RAIL + TAP_GAP
    side_high = min(well_low - TIE_TO_WELL, bar_out.bottom - SPACE["Metal1"])
    if side_high - side_low >= TAP_WIDTH:
        for x in (TAP_INSET, width - TAP_INSET - TAP_WIDTH):
            tap(top, "ptap1", x, side_low, x + TAP_WIDTH, side_high)
            rect(top, "Metal1", x, 0, x + TAP_WIDTH, side_high)

    # one implant over each pair of loads, since their pSD gap is under the rule
    for diode, load in ((mldn, mlbn), (mldp, mlbp)):
        bridge(top, "pSD", diode.box("implant"), load.box("implant"))

    # load straps up to VDD
    for device in (mldn, mldp):
        strap = device.box("near")
        rect(top, "Metal1", strap.left, strap.bottom, strap.right, vdd_low + 0.01)
    for device in (mlbn, mlbp):
        strap = device.box("far")
        rect(top, "Metal1", strap.left, strap.bottom, strap.right, max(strap.top, vdd_low + 0.01))

    # ------------------------------------------------------------------------------
    # Tail and output bars
    # ------------------------------------------------------------------------------
    pieces = [tail.box("near"), minn.box("far"), minp.box("far")]
    rect(top, "Metal1", min(box.left for box in pieces), bar_tail.bottom,
         max(box.right for box in pieces), bar_tail.top)
    for pair_device, diode, load in ((minp, mldp, mlbp), (minn, mldn, mlbn)):
        pieces = [pair_device.box("near"), diode.box("far"), load.box("near")]
        rect(top, "Metal1", min(box.left for box in pieces), bar_out.bottom,
             max(box.right for box in pieces), bar_out.top)

    # ------------------------------------------------------------------------------
    # Bias lines edge to edge on Metal2
    # ------------------------------------------------------------------------------
    for net, gate in (("VBN", tail.box("gate")), ("VBP", mlbn.box("gate"))):
        line = rect(top, "Metal2", 0, gate.bottom, width, gate.top)
        label(top, net, "Metal2", rect(top, "Metal2", 0, line.bottom, 2 * WIRE, line.top))

    # ------------------------------------------------------------------------------
    # Input and output tracks on Metal3
    # ------------------------------------------------------------------------------
    gate_y = minn.box("gate").center().y
    out_y = bar_out.center().y
    inputs = [("INP", minp.box("gate").center().x, gate_y + JOG), ("INN", minn.box("gate").center().x, gate_y - JOG)]
    outputs = [("OUTP", minp.box("near").center().x, out_y + JOG), ("OUTN", minn.box("near").center().x, out_y - JOG)]
    in_end = max(x for _, x, _ in inputs) + REACH
    out_start = min(x for _, x, _ in outputs) - REACH
    for net, x, y in inputs:
        wire(top, "Metal2", x, gate_y, x, y)
        via(top, x, y, "Metal2", "Metal3")
        rect(top, "Metal3", 0, y - WIRE / 2, in_end, y + WIRE / 2)
        label(top, net, "Metal3", rect(top, "Metal3", 0, y - WIRE / 2, 2 * WIRE, y + WIRE / 2))
    for net, x, y in outputs:
        via(top, x, out_y, "Metal1", "Metal2")
        wire(top, "Metal2", x, out_y, x, y)
        via(top, x, y, "Metal2", "Metal3")
        rect(top, "Metal3", out_start, y - WIRE / 2, width, y + WIRE / 2)
        label(top, net, "Metal3", rect(top, "Metal3", width - 2 * WIRE, y - WIRE / 2, width, y + WIRE / 2))

