# ------------------------------------------------------------------------------
# delay.py: complementary delay stage, mirrored about its centre
# ------------------------------------------------------------------------------
import math

from maple import MapleError

from .common import (GRID, NTAP_INSET, NWELL_TO_NACTIV, PAD_HEIGHT, RING_CLEAR, RING_WIDTH, SPACE, STRAP, TAP_INSET,
                     VDD_RAIL, VIA, VIA_ENDCAP, VSS_RAIL, WELL_TO_PTAP, WIRE, Mos, bounds, guard_ring, label, rect,
                     ring_clearance, snap, supplies, via, wire)

# ------------------------------------------------------------------------------
# Floorplan constants (um)
# ------------------------------------------------------------------------------
IN_LINE     = 0.70
DEVICE_GAP  = 0.60
EDGE_MARGIN = 0.40
TRACK_PITCH = WIRE + SPACE["Metal3"]
BAND        = SPACE["Metal1"] + PAD_HEIGHT / 2
KEEPER_BAND = STRAP / 2 + BAND
REACH       = VIA / 2 + VIA_ENDCAP
PIN_LENGTH  = 2 * WIRE

# Metal3 tracks: INP over the inverter's gate band, INN over the tail bar, and each output on
# the row of the keeper gate strips, which keeps the two inputs and the two outputs well apart.
INP_RISE = TRACK_PITCH / 2
INN_FALL = KEEPER_BAND
OUT_JOG  = KEEPER_BAND

# inverter gate strip to the centre of its drain strap
STRIPS_CLEAR = KEEPER_BAND + WIRE + SPACE["Metal2"]
N_GATE_TO_DRAIN = max(STRIPS_CLEAR, INP_RISE + TRACK_PITCH + OUT_JOG)
P_GATE_TO_DRAIN = STRIPS_CLEAR


def drain_gap(device, need):
    """Gap from the inverter's fingers to its drain strap.

    Short fingers would bring the input strip within reach of the keeper's gate strip and of
    the output tracks, so the drain strap is lifted until they clear.
    """
    lift = need - BAND - device.w / device.ng - STRAP / 2
    return max(SPACE["Metal1"], math.ceil(round(lift / GRID, 6)) * GRID)


def gate_contacts(device):
    return [device.at(box) for name, box in device.shapes if name == "Cont"]


def widen(cell, strip, x):
    """Stretch a Metal2 gate strip along x until it covers a line at x."""
    return rect(cell, "Metal2", min(strip.left, x - WIRE / 2), strip.bottom, max(strip.right, x + WIRE / 2), strip.top)


class Half:
    """Inverter and keeper of one output; sign -1 is the P half left of the centre line."""

    def __init__(self, layout, mos, sign):
        mirror = sign < 0
        self.sign = sign
        inverter_n, inverter_p = mos["delay.inverter_n"], mos["delay.inverter_p"]
        self.inverter_n = Mos(layout, "nmos", inverter_n, "delay.inverter_n", gate="bottom", through="even",
                              mirror=mirror, near_gap=drain_gap(inverter_n, N_GATE_TO_DRAIN))
        self.inverter_p = Mos(layout, "pmos", inverter_p, "delay.inverter_p", gate="top", through="even",
                              mirror=mirror, near_gap=drain_gap(inverter_p, P_GATE_TO_DRAIN))
        # keeper drains on the odd columns, the fewer for an even ng
        self.keeper_n = Mos(layout, "nmos", mos["delay.keeper_n"], "delay.keeper_n", gate="top", through="odd",
                            mirror=mirror)
        self.keeper_p = Mos(layout, "pmos", mos["delay.keeper_p"], "delay.keeper_p", gate="bottom", through="odd",
                            mirror=mirror)
        self.devices = (self.inverter_n, self.inverter_p, self.keeper_n, self.keeper_p)
        self.keepers = (self.keeper_n, self.keeper_p)
        self.inverters = (self.inverter_n, self.inverter_p)
        self.keeper_line = self.drop = None

    # distances from the centre line, the same for both halves
    def inner_at(self, device, distance):
        if self.sign > 0:
            device.left_at(distance)
        else:
            device.right_at(-distance)

    def outer(self, box):
        return box.right if self.sign > 0 else -box.left

    def inner(self, box):
        return box.left if self.sign > 0 else -box.right

    def place_columns(self):
        """Keepers beside the input line, inverters beyond them, the output drop in between."""
        for device in self.keepers:
            self.inner_at(device, 0)
        strip_inner = min(self.inner(device.box("gate")) for device in self.keepers)
        keeper_inner = max(0.0, IN_LINE + WIRE / 2 + SPACE["Metal2"] - strip_inner)
        for device in self.keepers:
            self.inner_at(device, keeper_inner)

        keeper_outer = max(self.outer(device.box("footprint")) for device in self.keepers)
        for device in self.inverters:
            self.inner_at(device, keeper_outer + DEVICE_GAP)

        self.keeper_line = min(abs(box.center().x) for device in self.keepers for box in gate_contacts(device))
        strip_outer = max(self.outer(device.box("gate")) for device in self.keepers)
        self.drop = snap(max(keeper_outer + DEVICE_GAP / 2, strip_outer + SPACE["Metal2"] + WIRE / 2))


def draw(layout, top, design):
    mos = design.mos

    # ------------------------------------------------------------------------------
    # Devices at the origin, placed below
    # ------------------------------------------------------------------------------
    tail = Mos(layout, "nmos", mos["delay.tail"], "delay.tail", gate="bottom", through="even")
    header = Mos(layout, "pmos", mos["delay.header"], "delay.header", gate="top", through="even")
    halves = [Half(layout, mos, sign) for sign in (-1, 1)]
    devices = [tail, header] + [device for half in halves for device in half.devices]

    # ------------------------------------------------------------------------------
    # Columns about the centre line x = 0: input lines, keepers, output drops, inverters
    # ------------------------------------------------------------------------------
    for half in halves:
        half.place_columns()
    for device in (tail, header):
        device.move(dx=-device.box("active").center().x)

    def reach(box):
        return max(abs(box.left), box.right)

    # each MOS group inside its ring's sides
    extent = max(reach(device.box("footprint")) for device in devices) + EDGE_MARGIN
    for device in devices:
        side = NTAP_INSET if device.kind == "pmos" else TAP_INSET
        extent = max(extent, side + RING_WIDTH + reach(ring_clearance(device)))
    centre = snap(math.ceil(extent / 0.025) * 0.025)
    width = 2 * centre
    for device in devices:
        device.move(dx=centre)

    def at(half, distance):
        return snap(centre + half.sign * distance)

    # ------------------------------------------------------------------------------
    # Rows from VSS upwards: tail, nMOS, both rings' free sides, pMOS, header
    # ------------------------------------------------------------------------------
    tail.move(dy=VSS_RAIL - tail.box("far").top)
    tail_low = tail.box("near").bottom

    rise = max(max(half.inverter_n.box("near").bottom - half.inverter_n.box("far").bottom,
                   half.keeper_n.box("far").bottom - half.keeper_n.box("near").bottom) for half in halves)
    out_low = snap(tail_low + rise)
    for half in halves:
        half.inverter_n.move(dy=out_low - half.inverter_n.box("near").bottom)
        half.keeper_n.move(dy=out_low - half.keeper_n.box("far").bottom)
    nmos = [tail] + [device for half in halves for device in (half.inverter_n, half.keeper_n)]
    ptap_reach = snap(max([out_low + STRAP + RING_CLEAR] + [ring_clearance(device).top for device in nmos]))
    ntap_reach = snap(ptap_reach + RING_WIDTH + WELL_TO_PTAP + NTAP_INSET + RING_WIDTH)

    # pMOS drain bars a ring clearance over the ntap ring, or higher where a device reaches lower
    p_out_low = snap(ntap_reach + RING_CLEAR)
    for half in halves:
        half.inverter_p.move(dy=p_out_low - half.inverter_p.box("near").bottom)
        half.keeper_p.move(dy=p_out_low - half.keeper_p.box("far").bottom)
    lift = snap(max(0.0, ntap_reach - min(ring_clearance(device).bottom for half in halves
                                           for device in (half.inverter_p, half.keeper_p))))
    for half in halves:
        half.inverter_p.move(dy=lift)
        half.keeper_p.move(dy=lift)
    p_out_low = snap(p_out_low + lift)

    head_low = max(max(half.inverter_p.box("far").bottom, half.keeper_p.box("near").bottom) for half in halves)
    header.move(dy=head_low - header.box("near").bottom)
    vdd_low = header.box("far").bottom
    height = snap(vdd_low + VDD_RAIL)

    pmos = [header] + [device for half in halves for device in (half.inverter_p, half.keeper_p)]
    well_low = snap(ntap_reach - RING_WIDTH - NTAP_INSET)
    n_top = max(device.box("active").top for device in nmos)
    if well_low - n_top < NWELL_TO_NACTIV - 1e-9:
        raise MapleError(f"maple_delay: n-well {well_low - n_top:.3f} um from the nMOS active, under "
                         f"{NWELL_TO_NACTIV} um")

    for device in devices:
        device.draw(top)

    # ------------------------------------------------------------------------------
    # Supplies, rings, well and implant
    # ------------------------------------------------------------------------------
    ptap_row, ntap_row = supplies(top, width, height, vdd_low)
    guard_ring(top, "ptap", ptap_row, ptap_reach)
    guard_ring(top, "ntap", ntap_row, ntap_reach)
    rect(top, "NWell", 0, well_low, width, height)

    # One implant over every pMOS, because the gaps between their own are under the pSD spacing.
    implant = bounds([device.box("implant") for device in pmos])
    rect(top, "pSD", implant.left, implant.bottom, implant.right, implant.top)

    # ------------------------------------------------------------------------------
    # Tail, head and output bars
    # ------------------------------------------------------------------------------
    tail_bar = tail.box("near")
    head_top = head_low + STRAP
    pieces = [tail_bar]
    for half in halves:
        strap = half.inverter_n.box("far")
        rect(top, "Metal1", strap.left, tail_bar.bottom, strap.right, strap.top)
        riser = half.keeper_n.box("near")
        rect(top, "Metal1", riser.left, tail_bar.bottom, riser.right, riser.top)
        pieces += [strap, riser]
    rect(top, "Metal1", min(box.left for box in pieces), tail_bar.bottom, max(box.right for box in pieces),
         tail_bar.top)

    pieces = [header.box("near")]
    for half in halves:
        strap = half.inverter_p.box("far")
        rect(top, "Metal1", strap.left, strap.bottom, strap.right, head_top)
        riser = half.keeper_p.box("near")
        rect(top, "Metal1", riser.left, riser.bottom, riser.right, head_top)
        pieces += [strap, riser]
    rect(top, "Metal1", min(box.left for box in pieces), head_low, max(box.right for box in pieces), head_top)

    # one drain bar in each ring, joined at the drop
    for half in halves:
        drop = at(half, half.drop)
        for low, pieces in ((out_low, (half.inverter_n.box("near"), half.keeper_n.box("far"))),
                            (p_out_low, (half.inverter_p.box("near"), half.keeper_p.box("far")))):
            rect(top, "Metal1", min(min(box.left for box in pieces), drop - REACH), low,
                 max(max(box.right for box in pieces), drop + REACH), low + STRAP)

    # ------------------------------------------------------------------------------
    # Bias lines edge to edge on Metal2
    # ------------------------------------------------------------------------------
    for net, gate in (("VBN", tail.box("gate")), ("VBP", header.box("gate"))):
        line = rect(top, "Metal2", 0, gate.bottom, width, gate.top)
        label(top, net, "Metal2", rect(top, "Metal2", 0, line.bottom, PIN_LENGTH, line.top))

    # ------------------------------------------------------------------------------
    # Inputs: one line per half near the centre, out to the left edge on Metal3
    # ------------------------------------------------------------------------------
    # Both lines reach down to the INN track, so that the two inputs carry the same Metal2.
    gate_n = halves[0].inverter_n.box("gate").center().y
    gate_p = halves[0].inverter_p.box("gate").center().y
    for half, net, track_y in ((halves[0], "INP", gate_n + INP_RISE), (halves[1], "INN", gate_n - INN_FALL)):
        x = at(half, IN_LINE)
        for device in half.inverters:
            widen(top, device.box("gate"), x)
        wire(top, "Metal2", x, snap(gate_n - INN_FALL), x, gate_p)
        track_y = snap(track_y)
        via(top, x, track_y, "Metal2", "Metal3")
        rect(top, "Metal3", 0, track_y - WIRE / 2, x + REACH, track_y + WIRE / 2)
        label(top, net, "Metal3", rect(top, "Metal3", 0, track_y - WIRE / 2, PIN_LENGTH, track_y + WIRE / 2))

    # ------------------------------------------------------------------------------
    # Outputs: drop from both bars to the Metal3 track, which also feeds the far keepers
    # ------------------------------------------------------------------------------
    n_out_y = snap(out_low + STRAP / 2)
    p_out_y = snap(p_out_low + STRAP / 2)
    tracks = {"OUTP": snap(p_out_y + OUT_JOG), "OUTN": snap(n_out_y - OUT_JOG)}
    for half in halves:
        x = at(half, half.keeper_line)
        low, high = half.keeper_n.box("gate"), half.keeper_p.box("gate")
        widen(top, low, x)
        widen(top, high, x)
        wire(top, "Metal2", x, low.center().y, x, high.center().y)

    # Both tracks start at the P half's drop, so that each output carries the same Metal3.
    start = at(halves[0], halves[0].drop) - REACH
    for half, keepers, net in ((halves[0], halves[1], "OUTP"), (halves[1], halves[0], "OUTN")):
        y = tracks[net]
        x = at(half, half.drop)
        via(top, x, n_out_y, "Metal1", "Metal2")
        via(top, x, p_out_y, "Metal1", "Metal2")
        wire(top, "Metal2", x, min(y, n_out_y), x, max(y, p_out_y))
        via(top, x, y, "Metal2", "Metal3")
        via(top, at(keepers, keepers.keeper_line), y, "Metal2", "Metal3")
        rect(top, "Metal3", start, y - WIRE / 2, width, y + WIRE / 2)
        label(top, net, "Metal3", rect(top, "Metal3", width - PIN_LENGTH, y - WIRE / 2, width, y + WIRE / 2))
