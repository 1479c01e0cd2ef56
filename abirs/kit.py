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


def tool_environment(scratch: Path) -> dict[str, str]:
    """Environment of one run of a kit tool, with its own temporary folder.

    The kit's PCell code writes via_stack_code_pre.py into the temporary
    folder, so two KLayout runs that share one break each other.
    """
    temporary = Path(scratch) / "tmp"
    temporary.mkdir(parents=True, exist_ok=True)
    return dict(os.environ, PDK=KIT_NAME, PDK_ROOT=str(pdk_root().parent),
                TMPDIR=str(temporary))
