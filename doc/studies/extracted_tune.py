# ------------------------------------------------------------------------------
# extracted_tune.py: tune deck on the extracted cells, timed
# ------------------------------------------------------------------------------
# Run from the repository root after `make extract`:
#   python3 doc/studies/extracted_tune.py CORNER FOLDER [--schematic] [--klu]
# The ring's own netlist is its schematic, because its layout is not drawn yet; maple_delay,
# maple_bias and maple_interp come from build/extracted/ unless --schematic is given. The deck is
# the tune testbench with every Vctrl point, and the run is one ngspice process on one thread.
# --klu selects ngspice's KLU solver in place of its default sparse solver.
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from maple import bench, design, kit, netlist  # noqa: E402

DRAWN = ("maple_delay", "maple_bias", "maple_interp")


def main(corner_name, folder, schematic=False, klu=False):
    loaded = design.load()
    cells = {cell: netlist.render(cell, loaded) for cell in netlist.CELLS}
    if not schematic:
        for cell in DRAWN:
            cells[cell] = Path(f"build/extracted/{cell}.spice").read_text()
    deck = bench.standalone(loaded, kit.corners()[corner_name], cells=cells)
    if klu:
        deck = deck.replace("\n.control\n", "\n.options klu\n.control\n", 1)

    start = time.monotonic()
    kit.run_ngspice(deck, folder)
    seconds = time.monotonic() - start

    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    post = subprocess.run([sys.executable, "benches/tune_post.py"], env=environment, capture_output=True, text=True, check=True)
    print(post.stdout, end="")
    print(f"netlist: {'schematic' if schematic else 'extracted ' + ', '.join(DRAWN)}, solver: {'klu' if klu else 'sparse'}")
    print(f"ngspice wall time: {seconds:.1f} s")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--klu", action="store_true")
    arguments = parser.parse_args()
    main(arguments.corner, arguments.folder, arguments.schematic, arguments.klu)
