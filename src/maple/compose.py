# ------------------------------------------------------------------------------
# compose.py: the ring's schematic over extracted cells and estimated wiring
# ------------------------------------------------------------------------------
import re
from pathlib import Path

from . import MapleError, netlist, wiring

DRAWN = ("maple_delay", "maple_bias", "maple_interp", "maple_cntbuf")
WIRING = ("none", "estimate", "drawn")


def subckt_ports(text, cell):
    match = re.search(rf"^\s*\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise MapleError(f"no .subckt {cell}")
    ports = match.group(1).split()
    if not re.search(rf"^\s*\.ends\b", text[match.end():], re.M | re.I):
        raise MapleError(f"no .ends after .subckt {cell}")
    return [port.upper() for port in ports]


def extracted_cells(design, folder):
    """The drawn cells from signoff's extraction, each with the schematic's ports."""
    if not Path(folder).is_dir():
        raise MapleError(f"{folder}: no such folder of extracted cells; run make extract first")
    found = {}
    for cell in DRAWN:
        path = Path(folder) / f"{cell}.spice"
        try:
            text = path.read_text()
        except OSError:
            raise MapleError(f"{path}: missing; run make extract first") from None
        try:
            ports = subckt_ports(text, cell)
        except MapleError as error:
            raise MapleError(f"{path}: {error}") from None
        expected = subckt_ports(netlist.render(cell, design), cell)
        if ports != expected:
            raise MapleError(f"{path}: ports {' '.join(ports)} differ from the schematic's {' '.join(expected)}")
        found[cell] = text
    return found


def wiring_plan(design, gds_folder="build/gds"):
    """The wiring estimate from the drawn cells' sizes and the kit's metal capacitance."""
    paths = {cell: Path(gds_folder) / f"{cell}.gds" for cell in ("maple_delay", "maple_interp")}
    for path in paths.values():
        if not path.is_file():
            raise MapleError(f"{path}: missing, needed by the wiring estimate; run make layout first")
    sizes = {cell: wiring.cell_size(path) for cell, path in paths.items()}
    return wiring.plan(design.stages, sizes["maple_delay"], sizes["maple_interp"], wiring.metal())


def drawn_ring(design, folder):
    """The flat extraction of the drawn maple_ring, with its own wiring."""
    path = Path(folder) / "maple_ring.spice"
    try:
        text = path.read_text()
    except OSError:
        raise MapleError(f"{path}: missing; run make extract first") from None
    try:
        ports = subckt_ports(text, "maple_ring")
    except MapleError as error:
        raise MapleError(f"{path}: {error}") from None
    if ports != subckt_ports(netlist.render("maple_ring", design), "maple_ring"):
        raise MapleError(f"{path}: ports differ from the schematic's")
    if re.search(r"^\s*X\S*\s.*\bmaple_(delay|bias|interp|cntbuf)\s*$", text, re.M | re.I):
        raise MapleError(f"{path}: not flat, it calls a cell of its own")
    return text


def cells(design, extracted=None, plan=None, ring=False):
    """Cell netlists keyed by name: schematics, the drawn cells from the extracted folder where
    one is given, the estimated wiring as capacitors inside maple_ring where a plan is, and the
    drawn ring's own extraction in place of maple_ring where ring is set."""
    if ring and (not extracted or plan):
        raise MapleError("the drawn ring needs the extracted folder and no wiring estimate")
    found = {cell: netlist.render(cell, design) for cell in netlist.CELLS}
    if extracted:
        found.update(extracted_cells(design, extracted))
    if ring:
        found["maple_ring"] = drawn_ring(design, extracted)
        return found
    return with_wiring(found, design, plan) if plan else found


def with_wiring(cells, design, plan):
    """The cell netlists with the estimated wiring as capacitors inside maple_ring."""
    ring = cells["maple_ring"]
    end = ".ends maple_ring"
    if ring.count(end) != 1:
        raise MapleError("maple_ring netlist has no single .ends")
    return {**cells, "maple_ring": ring.replace(end, "\n".join(wiring.capacitors(design, plan) + [end]))}
