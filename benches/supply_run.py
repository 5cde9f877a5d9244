# ------------------------------------------------------------------------------
# supply_run.py: signoff command of the supply testbench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from maple import MapleError  # noqa: E402
from maple import bench, supply  # noqa: E402


def main():
    folder, corner, design, deck = bench.signoff_deck(ROOT, "supply")
    try:
        result = supply.search(design, lambda vctrl: bench.with_vctrl(deck, vctrl), folder / "runs", corner=corner)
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
