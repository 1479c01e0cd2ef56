# ----------------------------------------------------------------------------
# test_faults.py   the fault patches apply to the present tree
# ----------------------------------------------------------------------------

import subprocess
import tomllib
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((PROJECT / "signoff" / "spdt_ka.toml").read_text())
PATCHES = [fault["patch"] for fault in CONFIG.get("fault", [])
           if "patch" in fault]


def test_faults_have_patches():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_applies_without_fuzz(patch):
    # signoff plants each fault in a copy; a patch that no longer fits the
    # code would end its fault in error
    text = (PROJECT / patch).read_text()
    assert text.startswith("Deliberate test bug")
    result = subprocess.run(["patch", "--dry-run", "-p1", "-F0", "-s",
                             "-d", str(PROJECT), "-i", str(PROJECT / patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
