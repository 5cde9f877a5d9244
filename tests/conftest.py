# ------------------------------------------------------------------------------
# conftest.py: tests import the package of this checkout
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

# An editable install of another clone would otherwise win on sys.path.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
