# ------------------------------------------------------------------------------
# wiring.py: estimate of the ring's own wiring before it is drawn
# ------------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import MapleError, kit

# Routes are planned on Metal2, the layer with the most capacitance per um of the four routing
# layers, at the minimum width, with one neighbour at the channel pitch.
LAYER          = "metal2"
WIRE_WIDTH_UM  = 0.2
NEIGHBOUR_UM   = 1.0

# The counter-clock buffer is placed at the edge beside the TP0 and TN0 pins, and a short stub
# joins each of its inputs to its tap wire.
BUFFER_STUB_UM = 5.0


@dataclass(frozen=True)
class Metal:
    area: float
    perimeter: float
    sidewall: float
    offset: float

    def per_um(self, width=WIRE_WIDTH_UM, neighbour=NEIGHBOUR_UM):
        """aF per um of a wire of that width, both edges to substrate and one neighbour beside it."""
        return self.area * width + 2 * self.perimeter + self.sidewall / (neighbour + self.offset)


@dataclass(frozen=True)
class Plan:
    pitch: float
    rows: int
    row_height: float
    string_distance: float
    output_length: float
    tap_length: float
    output_ff: float
    tap_ff: float
    buffer_ff: float = 0.0


# ------------------------------------------------------------------------------
# Kit capacitance
# ------------------------------------------------------------------------------
def tech_file():
    return kit.pdk_root() / kit.KIT / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


def metal(layer=LAYER, path=None):
    """The nominal capacitance rules of one metal from Magic's extraction rules of the kit."""
    path = Path(path) if path else tech_file()
    try:
        text = path.read_text()
    except OSError as error:
        raise MapleError(f"{path}: cannot read the kit's extraction rules ({error.__class__.__name__})") from None

    # the nominal section starts at 'variants ()' and ends at the next variants line
    match = re.search(r"^\s*variants \(\)\s*$(.*?)^\s*variants ", text, re.S | re.M)
    if not match:
        raise MapleError(f"{path}: no nominal 'variants ()' section")
    section = match.group(1)
    short = layer.replace("metal", "m")

    def rule(keyword, fields):
        found = re.search(rf"^\s*{keyword}\s+all{short}\s+{layer}((?:\s+[-+0-9.eE]+){{{fields}}})\s*$", section, re.M)
        if not found:
            raise MapleError(f"{path}: no {keyword} rule for {layer}")
        try:
            return [float(value) for value in found.group(1).split()]
        except ValueError:
            raise MapleError(f"{path}: garbled {keyword} rule for {layer}") from None

    area, = rule("defaultareacap", 1)
    perimeter, = rule("defaultperimeter", 1)
    sidewall, offset = rule("defaultsidewall", 2)
    if min(area, perimeter, sidewall) <= 0 or NEIGHBOUR_UM + offset <= 0:
        raise MapleError(f"{path}: capacitance rules of {layer} are not positive")
    return Metal(area, perimeter, sidewall, offset)


# ------------------------------------------------------------------------------
# Floorplan arithmetic
# ------------------------------------------------------------------------------
def plan(stages, delay_size, interp_size, rules):
    """Planned wire lengths (um) and capacitances (fF) of one stage output and one inner tap.

    delay_size and interp_size are (width, height) of the drawn cells in um; maple_interp holds
    the P and N strings side by side. The stages stand in one row in interleaved order, so every
    stage-to-stage wire spans two pitches, and each string lies beside the wire it spans. A row
    of stages pitches holds stages // 2 strings, and the rows are split above and below the
    stages. A stage output runs two pitches to the next input, down half a stage height at each
    end, and to the two strings it starts and ends. Tap pins sit on the edge next to each string.
    """
    delay_width, delay_height = delay_size
    interp_width, interp_height = interp_size
    if stages < 3 or min(delay_width, delay_height, interp_width, interp_height) <= 0:
        raise MapleError("cell sizes must be positive and the ring must have 3 stages or more")
    string_width = interp_width / 2
    pitch = max(delay_width, string_width / 2)
    rows = math.ceil(2 * stages / (stages // 2))
    side = math.ceil(rows / 2)

    # mean distance from the stage row to a string row, and from a string row to its edge
    string_distance = sum(index - 0.5 for index in range(1, side + 1)) / side * interp_height
    output_length = 2 * pitch + delay_height + 2 * string_distance
    tap_length = sum(side - index + 0.5 for index in range(1, side + 1)) / side * interp_height

    per_um = rules.per_um() * 1e-3
    return Plan(pitch, rows, interp_height, string_distance, output_length, tap_length,
                output_length * per_um, tap_length * per_um, BUFFER_STUB_UM * per_um)


def cell_size(path):
    """Width and height in um of the top cell of a GDS file."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MapleError(f"{path}: cannot read the layout ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MapleError(f"{path}: {len(tops)} top cells, expected 1")
    box = tops[0].dbbox()
    if box.empty():
        raise MapleError(f"{path}: the top cell is empty")
    return box.width(), box.height()


def capacitors(design, plan_):
    """SPICE lines of the estimated wiring: one capacitor to VSS on every tap net of maple_ring, with
    the buffer's stubs on TP0 and TN0."""
    lines = []
    for index in range(design.stages * design.taps):
        value = plan_.output_ff if index % design.taps == 0 else plan_.tap_ff
        value += plan_.buffer_ff if index == 0 else 0.0
        for polarity in "PN":
            lines.append(f"CW{polarity}{index} T{polarity}{index} VSS {value:.4g}f")
    return lines
