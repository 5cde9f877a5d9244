# ------------------------------------------------------------------------------
# probe_post.py: linearity figures of one mismatch probe run
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from maple import MapleError  # noqa: E402
from maple import design, probe  # noqa: E402

DESIGN = Path(__file__).resolve().parent.parent / "design" / "maple_ring.yaml"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MapleError("SIGNOFF_DIR is not set")
    found, period, current, ok = probe.measure(Path(folder), design.load(DESIGN))
    figures = {
        "period_ns": period * 1e9,
        "idd_ma": current * 1e3,
        "dnl_max_lsb": found.dnl_max,
        "inl_max_lsb": found.inl_max,
        "inl_fit_max_lsb": found.inl_fit_max,
        "half_diff_lsb": found.half_difference,
        "lin_ok": int(ok),
    }
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))


if __name__ == "__main__":
    try:
        main()
    except MapleError as error:
        print(f"probe_post: {error}", file=sys.stderr)
        sys.exit(1)
