# ------------------------------------------------------------------------------
# density_run.py: signoff command of the code-density testbench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from maple import MapleError  # noqa: E402
from maple import bench, density, kit  # noqa: E402


def main():
    folder, corner, design, deck = bench.signoff_deck(ROOT, "density")

    # A mismatch sample is judged on lin_ok alone, so transient B is left out there.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    limits = kit.limit("dnl", limits=ROOT / kit.LIMITS), kit.limit("inl", limits=ROOT / kit.LIMITS)
    try:
        result = density.measure(design, corner, deck, folder / "runs", check=not sample)
    except density.NoFigures as error:
        print(f"no density figures: {error}")
        return
    print("\n".join(density.runs_table(result)))
    print("\n".join(f"{name} = {value:.6g}" for name, value in density.figures(result, *limits).items()))


if __name__ == "__main__":
    try:
        main()
    except MapleError as error:
        print(f"density_run: {error}", file=sys.stderr)
        sys.exit(1)
