# ------------------------------------------------------------------------------
# supply_run.py: signoff command of the supply testbench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from maple import MapleError  # noqa: E402
from maple import design as design_file  # noqa: E402
from maple import bench, kit, supply  # noqa: E402


def deck_maker(base, header, cells):
    """The rendered deck with signoff's models and cells in place of its own includes."""
    lines = base.splitlines()
    body = [line for line in lines[2:] if not line.startswith(".include") and not line.startswith(".param vdd")]
    head = lines[:2] + [f".include {header}", f".include {cells}"]
    text = "\n".join(head + body) + "\n"
    return lambda vctrl: bench.with_vctrl(text, vctrl)


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MapleError(f"{' '.join(missing)} not set; signoff runs this command")
    folder, header, cells, corner = (os.environ[name] for name in names)
    design = design_file.load(ROOT / "design" / "maple_ring.yaml")
    design.tuning.check_corners(kit.corners(ROOT / kit.LIMITS))
    try:
        base = (ROOT / "benches" / "supply.sp").read_text()
    except OSError:
        raise MapleError("benches/supply.sp is missing; run make netlists") from None

    try:
        result = supply.search(design, deck_maker(base, header, cells), Path(folder) / "runs", corner=corner)
    except supply.SimulationError:
        raise
    except MapleError as error:
        # no operating point: no figure is printed, so the current row fails
        print(f"no operating point: {error}")
        return
    print("\n".join(supply.runs_table(result)))
    print("\n".join(f"{name} = {value:.6g}" for name, value in supply.figures(result).items()))


if __name__ == "__main__":
    try:
        main()
    except MapleError as error:
        print(f"supply_run: {error}", file=sys.stderr)
        sys.exit(1)
