# ----------------------------------------------------------------------------
# limits.py   rows of a locked specification file
# ----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[1]


class LimitError(ValueError):
    pass


def load(path: Path) -> dict:
    """The whole limits file; every error names the file."""
    path = Path(path)
    if not path.is_file():
        raise LimitError(f"{path}: limits file not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LimitError(f"{path}: not a readable TOML file: {error}") \
            from error


def spec_bound(path: Path, row: str, bound: str) -> float:
    """The min or max of one [[spec]] row; every error names the file."""
    data = load(path)
    rows = [spec for spec in data.get("spec", [])
            if isinstance(spec, dict) and spec.get("name") == row]
    if len(rows) != 1:
        raise LimitError(f"{path}: expected one spec row {row}, "
                         f"found {len(rows)}")
    value = rows[0].get(bound)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise LimitError(f"{path}: spec row {row} has no numeric {bound}")
    return float(value)


def area_limit(path: Path = PROJECT / "signoff" / "spdt_ka.limits.toml"
               ) -> float:
    """The specification's bounding-box row of the switch, in um2."""
    return spec_bound(path, "area", "max")
