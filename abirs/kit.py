# ----------------------------------------------------------------------------
# kit.py   locations of the SG13G2 kit files
# ----------------------------------------------------------------------------

import os
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / KIT_NAME
    if not path.is_dir():
        raise KitError(f"kit {KIT_NAME} not found under PDK_ROOT={root}")
    return path


def tech_dir() -> Path:
    return pdk_root() / "libs.tech"


def klayout_dir() -> Path:
    return tech_dir() / "klayout"


def ngspice_dir() -> Path:
    return tech_dir() / "ngspice"


def itf_file() -> Path:
    return tech_dir() / "parasitics" / "itf" / "sg13g2_typ.itf"


def lvs_script() -> Path:
    return klayout_dir() / "tech" / "lvs" / "run_lvs.py"


def drc_script() -> Path:
    return klayout_dir() / "tech" / "drc" / "run_drc.py"
