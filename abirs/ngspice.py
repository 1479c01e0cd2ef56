# ----------------------------------------------------------------------------
# ngspice.py   batch ngspice runs, one folder and one thread each
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from abirs import kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")
ERROR_LINE = re.compile(r"^\s*(error|.*\berror\b:)", re.IGNORECASE)

CORNER_LIBS = {
    "tt": ("mos_tt", "res_typ", "dio_tt"),
    "ss": ("mos_ss", "res_wcs", "dio_ss"),
    "ff": ("mos_ff", "res_bcs", "dio_ff"),
}


class SimulationError(RuntimeError):
    pass


def kit_header(corner: str = "tt") -> str:
    """Model lines of the kit for one process corner."""
    if corner not in CORNER_LIBS:
        raise SimulationError(f"unknown corner {corner!r}")
    mos, res, diode = CORNER_LIBS[corner]
    return (f".lib cornerMOSlv.lib {mos}\n"
            f".lib cornerRES.lib {res}\n"
            f".lib cornerDIO.lib {diode}\n")


def write_spiceinit(folder: Path) -> None:
    # The kit's init file is copied beside the deck, with one thread added.
    source = kit.ngspice_dir() / ".spiceinit"
    if not source.is_file():
        raise SimulationError(f"kit init file missing: {source}")
    text = source.read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def run(deck: str, folder: Path, timeout_s: float = 900.0) -> str:
    """Run one deck in batch mode in its own folder and return its output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    write_spiceinit(folder)
    (folder / "deck.sp").write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2",
                       PDK_ROOT=str(kit.pdk_root().parent))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                env=environment, capture_output=True,
                                text=True, timeout=timeout_s)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice timed out in {folder}") from error

    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit {result.returncode} in {folder}")
    for line in output.splitlines():
        if ERROR_LINE.match(line) and "no error" not in line.lower():
            raise SimulationError(f"ngspice error in {folder}: {line.strip()}")
    return output


def figures(output: str) -> dict[str, float]:
    """Lines of the form 'name = number', last value of each name."""
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def require(found: dict[str, float], *names: str) -> list[float]:
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"figures not printed: {', '.join(missing)}")
    return [found[name] for name in names]
