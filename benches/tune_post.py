# ------------------------------------------------------------------------------
# tune_post.py: ring period figures from the tune sweep
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from maple import MapleError  # noqa: E402
from maple import tune  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MapleError("SIGNOFF_DIR is not set")
    lines, figures = tune.report(Path(folder))
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except MapleError as error:
        print(f"tune_post: {error}", file=sys.stderr)
        sys.exit(1)
