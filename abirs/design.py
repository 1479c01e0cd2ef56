# ----------------------------------------------------------------------------
# design.py   design files: reading and checking
# ----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from abirs.layout.switch import SwitchCell
from abirs.spiral_geometry import GeometryError, Spiral, validate


class DesignError(ValueError):
    pass


SPIRAL_KEYS = {"width": float, "spacing": float, "inner": float,
               "turns": int}
SWITCH_KEYS = {"fingers": int, "finger_width": float, "length": float,
               "resistor_width": float, "rg_length": float,
               "rb_length": float, "rn_length": float}
SHARED_KEYS = {"length": float, "resistor_width": float, "rg_length": float,
               "rb_length": float, "rn_length": float}
DEVICE_KEYS = {"fingers": int, "finger_width": float}
LOAD_KEYS = {"width": float, "length": float}
DEVICES = ("m1", "m2", "m3", "m4")
SHUNTS  = ("m2", "m4")     # drawn with a source at both outer edges
SPIRALS = ("l1", "l2", "l3", "l4")


@dataclass(frozen=True)
class Load:
    """The on-chip 50 Ohm termination, an rsil resistor (um)."""
    width: float
    length: float


@dataclass(frozen=True)
class Switch:
    """The whole SPDT switch: four switch cells, four spirals, the load."""
    devices: dict
    spirals: dict
    load: Load


def _fields(table: dict, keys: dict, where: str) -> dict:
    if not isinstance(table, dict):
        raise DesignError(f"{where}: expected a table")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise DesignError(f"{where}: unknown key {', '.join(unknown)}")
    values = {}
    for key, kind in keys.items():
        if key not in table:
            raise DesignError(f"{where}: missing key {key}")
        raw = table[key]
        if isinstance(raw, bool) or not isinstance(raw, (int, float)):
            raise DesignError(f"{where}.{key}: expected a number, "
                              f"got {raw!r}")
        if kind is int and (not float(raw).is_integer()):
            raise DesignError(f"{where}.{key}: expected a whole number")
        if not math.isfinite(raw) or raw <= 0:
            raise DesignError(f"{where}.{key}: must be positive and finite")
        values[key] = kind(raw)
    return values


def spiral_from(table: dict, where: str) -> Spiral:
    values = _fields(table, SPIRAL_KEYS, where)
    spiral = Spiral(w=values["width"], s=values["spacing"],
                    d=values["inner"], turns=values["turns"])
    try:
        validate(spiral)
    except GeometryError as error:
        raise DesignError(f"{where}: spiral cannot be drawn: {error}") \
            from error
    return spiral


def switch_from(table: dict, where: str) -> SwitchCell:
    values = _fields(table, SWITCH_KEYS, where)
    cell = SwitchCell(**values)
    if cell.length < 0.13:
        raise DesignError(f"{where}.length: under the 0.13 um minimum")
    hundredths = cell.finger_width * 100
    if cell.finger_width < 0.3 or abs(hundredths - round(hundredths)) > 1e-6:
        raise DesignError(f"{where}.finger_width: must be at least 0.3 um "
                          "and a multiple of 10 nm")
    if cell.resistor_width < 0.5:
        raise DesignError(f"{where}.resistor_width: under the 0.5 um rppd "
                          "minimum")
    return cell


def spdt_from(table: dict, where: str) -> Switch:
    if not isinstance(table, dict):
        raise DesignError(f"{where}: expected a table")
    parts = set(DEVICES) | set(SPIRALS) | {"rl"}
    unknown = sorted(set(table) - parts - set(SHARED_KEYS))
    if unknown:
        raise DesignError(f"{where}: unknown key {', '.join(unknown)}")
    shared = _fields({key: table[key] for key in SHARED_KEYS if key in table},
                     SHARED_KEYS, where)
    devices = {}
    for name in DEVICES:
        if name not in table:
            raise DesignError(f"{where}: missing table {name}")
        values = _fields(table[name], DEVICE_KEYS, f"{where}.{name}")
        fingers = values["fingers"]
        if name in SHUNTS and fingers % 2:
            raise DesignError(f"{where}.{name}.fingers: a shunt device needs "
                              "an even count, so that both outer diffusions "
                              f"are grounded sources (got {fingers})")
        devices[name.upper()] = switch_from(dict(shared, **values),
                                            f"{where}.{name}")
    spirals = {}
    for name in SPIRALS:
        if name not in table:
            raise DesignError(f"{where}: missing table {name}")
        spirals[name.upper()] = spiral_from(table[name], f"{where}.{name}")
    if "rl" not in table:
        raise DesignError(f"{where}: missing table rl")
    values = _fields(table["rl"], LOAD_KEYS, f"{where}.rl")
    if values["width"] < 0.5:
        raise DesignError(f"{where}.rl.width: under the 0.5 um rsil minimum")
    return Switch(devices=devices, spirals=spirals, load=Load(**values))


def load(path: Path) -> dict:
    """Read a design file; every error names the file and the key."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: design file not found")
    raw = path.read_bytes()
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        line = raw[:error.start].count(b"\n") + 1
        raise DesignError(f"{path}:{line}: byte 0x{raw[error.start]:02x} "
                          "is not UTF-8") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not a readable TOML file: {error}") \
            from error
    known = {"spiral_test", "switch_cell", "spdt_ka"}
    unknown = sorted(set(data) - known)
    if unknown:
        raise DesignError(f"{path}: unknown section {', '.join(unknown)}")
    if not data:
        raise DesignError(f"{path}: no cell is described")
    design = {}
    if "spiral_test" in data:
        design["spiral_test"] = spiral_from(data["spiral_test"],
                                            f"{path.name}:spiral_test")
    if "switch_cell" in data:
        design["switch_cell"] = switch_from(data["switch_cell"],
                                            f"{path.name}:switch_cell")
    if "spdt_ka" in data:
        design["spdt_ka"] = spdt_from(data["spdt_ka"], f"{path.name}:spdt_ka")
    return design
