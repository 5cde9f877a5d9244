# ------------------------------------------------------------------------------
# ring.py: whole ring, interleaved stages between two string rows
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import klayout.db as db

from maple import MapleError

from . import bias, cntbuf, delay, interp
from .common import label, rect, snap, via, wire

# ------------------------------------------------------------------------------
# Floorplan constants (um)
# ------------------------------------------------------------------------------
PITCH        = 16.0     # stage to stage; two pitches hold one maple_interp
OUTER        = 3.0      # string row to the block edge, where the tap pins sit
INNER_GAP    = 1.4      # string row to the stage row
ROUTE        = 0.2      # Metal4 and Metal5 routes
PIN_LENGTH   = 0.4
EDGE_MARGIN  = 1.0

# Metal5 tracks beside a string row, outwards from its edge. The source stage's N output and the
# destination stage's N output swing in opposite directions, so their tracks lie farthest apart,
# with both P outputs between them.
TRACK_B      = 0.6
TRACK_A      = 1.5
TRACK_C      = 2.4

# Metal4 risers inside a string's side edges. Each stage's P and N outputs swing in opposite
# directions, so their risers stand 2 um apart, the P riser near the edge.
RISER_NEAR   = 0.15
RISER_FAR    = 2.1

# stage pins: Metal3 out into the gap beside the cell, then up to Metal5
STACK_P      = 0.5
STACK_N      = 1.6
STACK_WIDTH  = 0.22     # over the via pads, so a short stack leaves no notch
STACK_MINIMUM = 0.7     # length of a stack's Metal4 for M4.d

# Metal5 lanes over the stage row, from the row's centre line. Forward stages (left to right)
# use the upper lanes and backward stages the lower ones, symmetric about the centre line, so
# that a net whose risers both go up has the same riser length as one whose risers both go down.
# The P and N lanes of one direction lie 2 um apart.
LANES = {("forward", "P"): 2.6, ("forward", "N"): 0.6, ("backward", "N"): -0.6, ("backward", "P"): -2.6}

# bias jogs beside maple_bias, counted from its right edge
BIAS_GAP     = 4.0
JOG_VCTRL    = 0.8
JOG_VBN      = 1.6
JOG_VBP      = 2.4

# counter-clock buffer beside the first upper string, its Metal3 stubs over that string's edge
BUFFER_GAP   = 0.45
BUFFER_DROP  = 0.5      # below the upper string row, or lower where the top rail demands it
BUFFER_CLEAR = 0.35     # P stub's end short of the N riser
BUFFER_RAIL  = 0.24     # M2.b, the buffer's OUT pin to the top VSS rail
BUFFER_FLOOR = 0.62     # NW.b, the buffer's n-well to the stage row's

# supplies
SPINE        = 0.5      # VSS spine from the block's left edge
RAIL_INSET   = 0.36     # Metal2 VSS rail from the block's top and bottom edges
RAIL_WIDTH   = 0.3
STRAP        = 1.0      # Metal1 strap width
DROP_INSET   = 1.0      # Metal2 drops to a string's outer ring, from its side edges


@dataclass
class Pin:
    metal: str
    box: db.DBox


def pins(cell):
    """Pin shapes of a drawn child cell by net name, in its own frame."""
    layout = cell.layout()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        metal = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5"}.get(info.layer)
        if metal is None:
            continue
        shapes = [shape.dbox for shape in cell.shapes(layout.layer(info.layer, 2)).each()]
        for text in cell.shapes(index).each():
            if not text.is_text():
                continue
            point = db.DPoint(text.dtext.x, text.dtext.y)
            boxes = [box for box in shapes if box.contains(point)]
            if boxes:
                found.setdefault(text.dtext.string, []).append(Pin(metal, boxes[0]))
    return found


def interleaved(stages):
    """Stage numbers (1-based) slot by slot: 1, n, 2, n-1, ..."""
    low, high, order = 1, stages, []
    while low <= high:
        order.append(low)
        if low != high:
            order.append(high)
        low, high = low + 1, high - 1
    return order


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
class Floorplan:
    def __init__(self, design, sizes):
        self.stages = design.stages
        self.taps = design.taps
        self.order = interleaved(self.stages)
        self.slot = {stage: index for index, stage in enumerate(self.order)}
        (self.delay_w, self.delay_h), (self.interp_w, self.interp_h) = sizes["maple_delay"], sizes["maple_interp"]
        self.bias_w, self.bias_h = sizes["maple_bias"]
        self.buffer_w, self.buffer_h = sizes["maple_cntbuf"]
        if 2 * PITCH < self.interp_w + 0.5 or PITCH < self.delay_w + 2 * (STACK_N + 0.6):
            raise MapleError(f"maple_ring: a stage pitch of {PITCH} um does not hold the drawn cells")
        if self.bias_h + 2.0 > self.delay_h:
            raise MapleError("maple_ring: maple_bias is taller than the stage row")

        # rows from the bottom edge
        self.lower_string = OUTER
        self.row = self.lower_string + self.interp_h + INNER_GAP
        self.upper_string = self.row + self.delay_h + INNER_GAP
        self.height = snap(self.upper_string + self.interp_h + OUTER)
        self.middle = self.row + self.delay_h / 2

        # columns from the left edge: bias, its jogs, then the slots
        self.bias_x = EDGE_MARGIN
        self.first = snap(self.bias_x + self.bias_w + BIAS_GAP + self.interp_w / 2)
        self.width = snap(self.x(self.stages - 1) + self.interp_w / 2 + EDGE_MARGIN)
        self.bias_y = snap(self.row + (self.delay_h - self.bias_h) / 2)

        # counter-clock buffer turned a quarter, its OUT pin on its upper edge
        under_rail = self.height - RAIL_INSET - RAIL_WIDTH / 2 - BUFFER_RAIL
        self.buffer_y = snap(min(self.upper_string - BUFFER_DROP, under_rail - self.buffer_w))
        if self.buffer_y < self.row + self.delay_h + BUFFER_FLOOR:
            raise MapleError("maple_ring: maple_cntbuf does not fit between the stage row and the top rail")

    def x(self, slot):
        return self.first + slot * PITCH

    def lane(self, stage):
        """Forward lane for the stages placed left to right, except the turning stage."""
        return "forward" if stage < (self.stages + 1) // 2 else "backward"

    def connections(self):
        """(source stage, destination stage, centre slot, upper row, mirrored) of every string pair."""
        found = []
        for source in range(1, self.stages + 1):
            destination = source % self.stages + 1
            a, b = self.slot[source], self.slot[destination]
            if b > a:
                found.append((source, destination, (a + b) // 2, True, False))
            elif source == self.stages:
                found.append((source, destination, b, False, False))
            else:
                found.append((source, destination, max(a, b) if a - b == 1 else (a + b) // 2, False, True))
        return found


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def children(layout, design):
    drawn = {}
    for name, module in (("maple_delay", delay), ("maple_interp", interp), ("maple_bias", bias),
                         ("maple_cntbuf", cntbuf)):
        cell = layout.create_cell(name)
        module.draw(layout, cell, design)
        box = cell.dbbox()
        if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
            raise MapleError(f"maple_ring: {name} is not drawn from the origin")
        drawn[name] = cell
    return drawn


def pin(found, cell, name, trans):
    entries = found.get(name)
    if not entries:
        raise MapleError(f"maple_ring: {cell} has no pin {name}")
    return Pin(entries[0].metal, entries[0].box.transformed(trans))


class Ring:
    def __init__(self, layout, top, design):
        self.top = top
        self.design = design
        self.cells = children(layout, design)
        self.pins = {name: pins(cell) for name, cell in self.cells.items()}
        sizes = {name: (cell.dbbox().width(), cell.dbbox().height()) for name, cell in self.cells.items()}
        self.plan = Floorplan(design, sizes)
        self.stage_points = {}     # (stage, polarity): x of every point on its lane
        self.risers = {}           # (stage, polarity): (x, track y) of every riser
        self.lane_of = {}

    def place(self, name, trans):
        self.top.insert(db.DCellInstArray(self.cells[name].cell_index(), trans))

    # ------------------------------------------------------------------------------
    # Stages
    # ------------------------------------------------------------------------------
    def stages(self):
        plan = self.plan
        self.delay_trans = {}
        for stage in plan.order:
            slot = plan.slot[stage]
            centre = plan.x(slot)
            if slot % 2 == 0:
                trans = db.DTrans(db.DVector(centre - plan.delay_w / 2, plan.row))
            else:
                trans = db.DTrans(db.DTrans.M90, db.DVector(centre + plan.delay_w / 2, plan.row))
            self.place("maple_delay", trans)
            self.delay_trans[stage] = trans

        # stage pins up to the lanes
        for stage in plan.order:
            trans = self.delay_trans[stage]
            previous = (stage - 2) % plan.stages + 1
            for port, polarity, net_stage, outward in (("OUTP", "P", stage, 1), ("OUTN", "N", stage, 1),
                                                       ("INP", "P", previous, -1), ("INN", "N", previous, -1)):
                found = pin(self.pins["maple_delay"], "maple_delay", port, trans)
                side = 1 if plan.slot[stage] % 2 == 0 else -1
                direction = outward * side
                edge = found.box.right if direction > 0 else found.box.left
                x = snap(edge + direction * (STACK_P if polarity == "P" else STACK_N))
                y = found.box.center().y
                if direction > 0:
                    rect(self.top, "Metal3", found.box.left, found.box.bottom, x + 0.2, found.box.top)
                else:
                    rect(self.top, "Metal3", x - 0.2, found.box.bottom, found.box.right, found.box.top)
                lane_y = self.lane_y(net_stage, polarity)
                via(self.top, x, y, "Metal3", "Metal4", along="y")
                wire(self.top, "Metal4", x, y, x, lane_y, STACK_WIDTH)
                middle = (y + lane_y) / 2
                rect(self.top, "Metal4", x - STACK_WIDTH / 2, middle - STACK_MINIMUM / 2, x + STACK_WIDTH / 2,
                     middle + STACK_MINIMUM / 2)
                via(self.top, x, lane_y, "Metal4", "Metal5", along="y")
                self.stage_points.setdefault((net_stage, polarity), []).append(x)

        # rails and bias lines across the gaps
        ordered = [self.delay_trans[stage] for stage in plan.order]
        for first, second in zip(ordered, ordered[1:]):
            for port in ("VSS", "VDD", "VBN", "VBP"):
                a = pin(self.pins["maple_delay"], "maple_delay", port, first).box
                b = pin(self.pins["maple_delay"], "maple_delay", port, second).box
                metal = "Metal1" if port in ("VSS", "VDD") else "Metal2"
                left, right = (a, b) if a.left < b.left else (b, a)
                rect(self.top, metal, left.right - 0.1, left.bottom, right.left + 0.1, left.top)

    def lane_y(self, stage, polarity):
        lane = self.plan.lane(stage)
        return snap(self.plan.middle + LANES[(lane, polarity)])

    # ------------------------------------------------------------------------------
    # Strings
    # ------------------------------------------------------------------------------
    def strings(self):
        plan = self.plan
        width, height = plan.interp_w, plan.interp_h
        for source, destination, centre, upper, mirrored in plan.connections():
            left = plan.x(centre) - width / 2
            if upper:
                trans = db.DTrans(db.DTrans.M0, db.DVector(left, plan.upper_string + height))
                edge_y, outward, block_edge = plan.upper_string + height, 1, plan.height
            elif mirrored:
                trans = db.DTrans(db.DTrans.M90, db.DVector(left + width, plan.lower_string))
                edge_y, outward, block_edge = plan.lower_string, -1, 0.0
            else:
                trans = db.DTrans(db.DVector(left, plan.lower_string))
                edge_y, outward, block_edge = plan.lower_string, -1, 0.0
            self.place("maple_interp", trans)
            source_edge, source_in = (left + width, -1) if mirrored else (left, 1)
            dest_edge, dest_in = (left, 1) if mirrored else (left + width, -1)
            self.string_routes(source, destination, trans, edge_y, outward, block_edge,
                               (source_edge, source_in), (dest_edge, dest_in))
            self.string_ground(left, edge_y, outward, upper)

    def string_routes(self, source, destination, trans, edge_y, outward, block_edge, source_side, dest_side):
        plan = self.plan
        found = self.pins["maple_interp"]
        track = {name: snap(edge_y + outward * offset) for name, offset in (("a", TRACK_A), ("b", TRACK_B),
                                                                           ("c", TRACK_C))}
        first_tap = (source - 1) * plan.taps

        # ends: (port, track, side, riser offset, stage and polarity of the net)
        ends = (("P0", "a", source_side, RISER_NEAR, (source, "P")),
                ("N0", "b", source_side, RISER_FAR, (source, "N")),
                (f"P{plan.taps}", "c", dest_side, RISER_FAR, (destination, "N")),
                (f"N{plan.taps}", "a", dest_side, RISER_NEAR, (destination, "P")))
        for port, name, (edge, inward), offset, net in ends:
            box = pin(found, "maple_interp", port, trans).box
            x, y = box.center().x, track[name]
            wire(self.top, "Metal4", x, box.center().y, x, y, ROUTE)
            via(self.top, x, y, "Metal4", "Metal5", along="x")
            riser = snap(edge + inward * offset)
            wire(self.top, "Metal5", x, y, riser, y, ROUTE)
            via(self.top, riser, y, "Metal4", "Metal5", along="x")
            self.risers.setdefault(net, []).append((riser, y))
            self.stage_points.setdefault(net, []).append(riser)

        # taps out to the edge, stage outputs included
        for index in range(plan.taps):
            for polarity in "PN":
                box = pin(found, "maple_interp", f"{polarity}{index}", trans).box
                x = box.center().x
                reach = box.top if outward < 0 else box.bottom
                rect(self.top, "Metal4", x - ROUTE / 2, min(reach, block_edge), x + ROUTE / 2, max(reach, block_edge))
                pin_box = db.DBox(x - ROUTE / 2, min(block_edge, block_edge - outward * PIN_LENGTH),
                                  x + ROUTE / 2, max(block_edge, block_edge - outward * PIN_LENGTH))
                label(self.top, f"T{polarity}{first_tap + index}", "Metal4", pin_box)

    def string_ground(self, left, edge_y, outward, upper):
        """Metal2 drops from the VSS rail at the block edge to the string's outer ring."""
        plan = self.plan
        rail_y = plan.height - RAIL_INSET if upper else RAIL_INSET
        ring_y = edge_y - outward * 0.18
        for x in (left + DROP_INSET, left + plan.interp_w - DROP_INSET):
            via(self.top, x, ring_y, "Metal1", "Metal2", along="x")
            wire(self.top, "Metal2", x, ring_y, x, rail_y, RAIL_WIDTH)

        # lower strings also reach the stage row's VSS rail in Metal1
        if not upper:
            top = edge_y + plan.interp_h
            for x in (left + 3.0, left + plan.interp_w / 2, left + plan.interp_w - 3.0):
                rect(self.top, "Metal1", x - STRAP / 2, top - 0.3, x + STRAP / 2, plan.row + 0.45)

    # ------------------------------------------------------------------------------
    # Lanes over the stage row
    # ------------------------------------------------------------------------------
    def lanes(self):
        spans = {net: [min(points), max(points)] for net, points in self.stage_points.items()}
        for net, (low, high) in spans.items():
            y = self.lane_y(*net)
            wire(self.top, "Metal5", low, y, high, y, ROUTE)

        # A net whose risers all come from one side has them run on to the centre line, so that
        # every stage output carries the riser length of a net fed from both string rows.
        for net, risers in self.risers.items():
            lane_y = self.lane_y(*net)
            sides = {track_y > self.plan.middle for _, track_y in risers}
            for x, track_y in risers:
                end = self.plan.middle if len(sides) == 1 else lane_y
                wire(self.top, "Metal4", x, track_y, x, end, ROUTE)
                via(self.top, x, lane_y, "Metal4", "Metal5", along="x")

    # ------------------------------------------------------------------------------
    # Bias, buffer and supplies
    # ------------------------------------------------------------------------------
    def bias_block(self):
        plan = self.plan
        trans = db.DTrans(db.DVector(plan.bias_x, plan.bias_y))
        self.place("maple_bias", trans)
        found = self.pins["maple_bias"]
        right = plan.bias_x + plan.bias_w
        first = self.delay_trans[plan.order[0]]
        stage_pins = self.pins["maple_delay"]

        # VCTRL down to the bottom edge
        vctrl = pin(found, "maple_bias", "VCTRL", trans).box
        x = snap(right + JOG_VCTRL)
        rect(self.top, "Metal3", vctrl.left, vctrl.bottom, x + 0.15, vctrl.top)
        rect(self.top, "Metal3", x - 0.15, 0.0, x + 0.15, vctrl.top)
        label(self.top, "VCTRL", "Metal3", db.DBox(x - 0.15, 0.0, x + 0.15, PIN_LENGTH))

        # VBN and VBP to the stage row's Metal2 lines
        for port, jog in (("VBN", JOG_VBN), ("VBP", JOG_VBP)):
            source = pin(found, "maple_bias", port, trans).box
            line = pin(stage_pins, "maple_delay", port, first).box
            x = snap(right + jog)
            y = line.center().y
            rect(self.top, "Metal3", source.left, source.bottom, x + 0.15, source.top)
            rect(self.top, "Metal3", x - 0.15, min(y, source.bottom), x + 0.15, max(y, source.top))
            via(self.top, x, y, "Metal2", "Metal3", along="x")
            rect(self.top, "Metal2", x - 0.3, line.bottom, line.left + 0.1, line.top)

        # rails of the stage row out to the left edge, with the bias strapped to them
        vss = pin(stage_pins, "maple_delay", "VSS", first).box
        vdd = pin(stage_pins, "maple_delay", "VDD", first).box
        rect(self.top, "Metal1", SPINE - 0.3, vss.bottom, vss.left + 0.1, vss.top)
        rect(self.top, "Metal1", plan.bias_x, vdd.bottom, vdd.left + 0.1, vdd.top)
        label(self.top, "VDD", "Metal1", db.DBox(plan.bias_x, vdd.bottom, plan.bias_x + 1.0, vdd.top))
        bias_vss = pin(found, "maple_bias", "VSS", trans).box
        bias_vdd = pin(found, "maple_bias", "VDD", trans).box
        for fraction in (0.1, 0.5, 0.9):
            x = plan.bias_x + fraction * plan.bias_w
            rect(self.top, "Metal1", x - STRAP / 2, vss.top - 0.1, x + STRAP / 2, bias_vss.bottom + 0.1)
            rect(self.top, "Metal1", x - STRAP / 2, bias_vdd.top - 0.1, x + STRAP / 2, vdd.bottom + 0.1)

    def buffer_block(self):
        """maple_cntbuf turned a quarter, its inputs facing the first upper string's source risers."""
        plan = self.plan
        upper_left = plan.x(1) - plan.interp_w / 2
        right = snap(upper_left - BUFFER_GAP)
        trans = db.DTrans(db.DTrans.R90, db.DVector(right, plan.buffer_y))
        self.place("maple_cntbuf", trans)
        found = self.pins["maple_cntbuf"]

        # inputs across to the risers; the P stub runs on to match the N stub's length
        risers = {"P": snap(upper_left + RISER_NEAR), "N": snap(upper_left + RISER_FAR)}
        ports = {"P": pin(found, "maple_cntbuf", "INP", trans).box, "N": pin(found, "maple_cntbuf", "INN", trans).box}
        for polarity in "PN":
            port, riser = ports[polarity], risers[polarity]
            y = port.center().y
            end = riser if polarity == "N" else snap(risers["N"] - BUFFER_CLEAR)
            wire(self.top, "Metal3", port.left + 0.1, y, end, y, ROUTE)
            via(self.top, riser, y, "Metal3", "Metal4", along="x")

        # CNT_CLK up to the top edge
        out = pin(found, "maple_cntbuf", "OUT", trans).box
        x, y = out.center().x, out.center().y
        via(self.top, x, y, "Metal2", "Metal3", along="y")
        rect(self.top, "Metal3", x - 0.15, y - 0.2, x + 0.15, plan.height)
        label(self.top, "CNT_CLK", "Metal3", db.DBox(x - 0.15, plan.height - PIN_LENGTH, x + 0.15, plan.height))

        # VSS up to the top rail, VDD down to the stage row's rail
        vss = pin(found, "maple_cntbuf", "VSS", trans).box
        vdd = pin(found, "maple_cntbuf", "VDD", trans).box
        x = vss.center().x
        via(self.top, x, vss.top - 0.3, "Metal1", "Metal2", along="y")
        wire(self.top, "Metal2", x, vss.top - 0.3, x, plan.height - RAIL_INSET, RAIL_WIDTH)
        stage_vdd = pin(self.pins["maple_delay"], "maple_delay", "VDD", self.delay_trans[plan.order[0]]).box
        rect(self.top, "Metal1", vdd.left, stage_vdd.top - 0.1, vdd.right, vdd.bottom + 0.1)

    def ground(self):
        """VSS rails in Metal2 along both edges, joined by the spine on the left."""
        plan = self.plan
        right = plan.width - EDGE_MARGIN
        for y in (RAIL_INSET, plan.height - RAIL_INSET):
            rect(self.top, "Metal2", SPINE - RAIL_WIDTH / 2, y - RAIL_WIDTH / 2, right, y + RAIL_WIDTH / 2)
        rect(self.top, "Metal2", SPINE - RAIL_WIDTH / 2, RAIL_INSET, SPINE + RAIL_WIDTH / 2, plan.height - RAIL_INSET)
        first = self.delay_trans[plan.order[0]]
        vss = pin(self.pins["maple_delay"], "maple_delay", "VSS", first).box
        via(self.top, SPINE, vss.center().y, "Metal1", "Metal2", along="y")
        label(self.top, "VSS", "Metal2", db.DBox(SPINE - RAIL_WIDTH / 2, RAIL_INSET, SPINE + RAIL_WIDTH / 2, RAIL_INSET + 1.0))


def draw(layout, top, design):
    if design.architecture != "complementary":
        raise MapleError(f"maple_ring: the layout draws the complementary ring, not the {design.architecture} one")
    ring = Ring(layout, top, design)
    ring.stages()
    ring.strings()
    ring.lanes()
    ring.bias_block()
    ring.buffer_block()
    ring.ground()
