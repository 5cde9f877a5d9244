# ------------------------------------------------------------------------------
# kit.py: kit paths, corners and plain ngspice runs
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import MapleError

KIT = "ihp-sg13g2"
LIMITS = Path("signoff/maple_ring.limits.toml")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT).is_dir():
        raise MapleError(f"kit {KIT} not found under {root}; set PDK_ROOT")
    return root


def check_kit(name):
    if name != KIT:
        raise MapleError(f"unknown kit {name!r}; only {KIT} is on this machine")
    return name


def models():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models"


def _limits(limits):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MapleError(f"{limits}: cannot read the specification ({error})") from None
    check_kit(data.get("kit"))
    return data


def limit(row, bound="max", limits=LIMITS):
    """One bound of a row of the specification, read from the locked limits file."""
    for spec in _limits(limits).get("spec", []):
        if spec.get("name") == row:
            value = spec.get(bound)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise MapleError(f"{limits}: row {row} has no numeric {bound}")
            return float(value)
    raise MapleError(f"{limits}: no row {row}")


def corners(limits=LIMITS):
    """The specification's corners, read from the locked limits file."""
    data = _limits(limits)
    found = {}
    for entry in data.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      entry.get("res", "typ"), entry.get("cap", "typ"))
    if not found:
        raise MapleError(f"{limits}: no corners")
    return found


def header(corner, mismatch=False):
    """Model libraries of one corner; resistors and capacitors follow the MOS corner.

    With mismatch, the kit's mismatch libraries draw every device that keeps mm_ok=1.
    """
    folder = models()
    suffix = "_mismatch" if mismatch else ""
    return "\n".join([
        f".lib {folder}/cornerMOSlv.lib mos_{corner.process}{suffix}",
        f".lib {folder}/cornerRES.lib res_{corner.res}{suffix}",
        f".lib {folder}/cornerCAP.lib cap_{corner.cap}{suffix}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


def spiceinit():
    source = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        return source.read_text()
    except OSError:
        raise MapleError(f"the kit's .spiceinit is missing at {source}") from None


def run_ngspice(deck, folder):
    """One batch ngspice run in its own folder, one thread; the log is returned."""
    if shutil.which("ngspice") is None:
        raise MapleError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ten digits, as in signoff's runs: the default six leave crossing times late in a record
    # on a 0.1 ps grid, which is 0.4 % of a bin
    (folder / ".spiceinit").write_text(spiceinit() + "\nset num_threads=1\nset numdgt=10\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK=KIT, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise MapleError(f"ngspice failed in {folder}: {(errors or ['exit code %d' % done.returncode])[0]}")
    return log
