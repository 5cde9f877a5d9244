# ------------------------------------------------------------------------------
# density_run.py: signoff command of the code-density testbench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from maple import MapleError  # noqa: E402
from maple import density, kit  # noqa: E402
from maple import design as design_file  # noqa: E402


def whole_deck(base, header, cells):
    """The rendered deck with signoff's models and cells in place of its own includes."""
    lines = base.splitlines()
    body = [line for line in lines[2:] if not line.startswith(".include") and not line.startswith(".param vdd")]
    return "\n".join(lines[:2] + [f".include {header}", f".include {cells}"] + body) + "\n"


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MapleError(f"{' '.join(missing)} not set; signoff runs this command")
    folder, header, cells, corner = (os.environ[name] for name in names)
    design = design_file.load(ROOT / "design" / "maple_ring.yaml")
    design.tuning.check_corners(kit.corners(ROOT / kit.LIMITS))
    try:
        base = (ROOT / "benches" / "density.sp").read_text()
    except OSError:
        raise MapleError("benches/density.sp is missing; run make netlists") from None

    # A mismatch sample is judged on lin_ok alone, so transient B is left out there.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    limits = kit.limit("dnl", limits=ROOT / kit.LIMITS), kit.limit("inl", limits=ROOT / kit.LIMITS)
    try:
        result = density.measure(design, corner, whole_deck(base, header, cells), Path(folder) / "runs",
                                 check=not sample)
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
