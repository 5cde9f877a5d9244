# ------------------------------------------------------------------------------
# draw.py: KLayout entry that draws one cell to GDS
# ------------------------------------------------------------------------------
# Run as: klayout -zz -r src/maple/layout/draw.py -rd cell=maple_delay
#           -rd design=design/maple_ring.yaml -rd out=build/gds/maple_delay.gds
# with KLAYOUT_PATH at the kit's klayout folder, so the SG13_dev PCells load.
import importlib
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db  # noqa: E402

from maple import MapleError  # noqa: E402
from maple import design as design_file  # noqa: E402

GENERATORS = {"maple_delay": "delay", "maple_bias": "bias", "maple_interp": "interp", "maple_cntbuf": "cntbuf",
              "maple_ring": "ring"}


def main(cell_name, design_path, out_path):
    if not out_path:
        raise MapleError("no output path given (-rd out=...)")
    if cell_name not in GENERATORS:
        raise MapleError(f"no layout generator for cell {cell_name!r}")
    design = design_file.load(design_path)
    module = importlib.import_module(f"maple.layout.{GENERATORS[cell_name]}")

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    module.draw(layout, top, design)

    # write beside the target, then rename, so a failed run leaves no half file
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    scratch = out_path.with_name(out_path.name + ".tmp.gds")
    layout.write(str(scratch))
    os.replace(scratch, out_path)


try:
    main(globals().get("cell", ""), globals().get("design", str(design_file.DEFAULT)), globals().get("out", ""))
except MapleError as error:
    sys.stderr.write(f"maple layout: {error}\n")
    sys.stderr.flush()
    os._exit(1)
