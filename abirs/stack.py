# ----------------------------------------------------------------------------
# stack.py   SG13G2 back-end stack constants for the spiral model
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from abirs import kit

# ----------------------------------------------------------------------------
# Constants, SI units
# ----------------------------------------------------------------------------
# Typical values. Sources are the SG13G2 Process Specification Rev. 1.2 and
# the kit's typical interconnect technology file, which carries the same
# numbers (checked by check_itf).

TM2_SHEET_RESISTANCE  = 0.011       # ohm/sq   RSTM2, spec 2.13
TM1_SHEET_RESISTANCE  = 0.018       # ohm/sq   RSTM1, spec 2.13
TM2_TEMPCO            = 3800e-6     # 1/K      TC1RSTM2, spec 2.13
TM1_TEMPCO            = 3700e-6     # 1/K      TC1RSTM1, spec 2.13
TOPVIA2_RESISTANCE    = 1.1         # ohm/cut  RTV2, spec 2.14
NOMINAL_TEMPERATURE   = 27.0        # C        spec 1.2, Tnom
TM2_THICKNESS         = 3.0e-6      # m        TTM2, spec 2.16
TM1_THICKNESS         = 2.0e-6      # m        TTM1, spec 2.16
TM1_TM2_OXIDE         = 2.8e-6      # m        TILTM2, spec 2.16
TM2_HEIGHT            = 11.23e-6    # m        spec 2.16, TILTM2 down to TSTI
OXIDE_PERMITTIVITY    = 4.1         # relative spec 1.1 Fig. 1.1.1, ITF ER
SUBSTRATE_RESISTIVITY = 0.5         # ohm m    RSBLK 50 ohm cm, spec 2.13
SILICON_PERMITTIVITY  = 11.9        # relative spec 1.1 Fig. 1.1.2

# TM2_HEIGHT is the sum of spec 2.16 from the bottom of TopMetal2 down to the
# bottom of the shallow trench oxide (TILTM2, TTM1, TILDTM1, Metal5 to
# Metal1 with their isolators, TILD0, TSTI), because the spiral sits over
# field where the silicon starts under the trench oxide.

EPSILON_0 = 8.8541878128e-12      # F/m
MU_0      = 4e-7 * math.pi        # H/m

TOLERANCE = 0.005


class StackError(RuntimeError):
    pass


def tm2_resistivity(temperature: float = NOMINAL_TEMPERATURE) -> float:
    return (TM2_SHEET_RESISTANCE * TM2_THICKNESS
            * (1 + TM2_TEMPCO * (temperature - NOMINAL_TEMPERATURE)))


def tm1_resistivity(temperature: float = NOMINAL_TEMPERATURE) -> float:
    return (TM1_SHEET_RESISTANCE * TM1_THICKNESS
            * (1 + TM1_TEMPCO * (temperature - NOMINAL_TEMPERATURE)))


def table() -> dict[str, float]:
    return {
        "TM2_SHEET_RESISTANCE": TM2_SHEET_RESISTANCE,
        "TM1_SHEET_RESISTANCE": TM1_SHEET_RESISTANCE,
        "TM2_THICKNESS": TM2_THICKNESS,
        "TM1_THICKNESS": TM1_THICKNESS,
        "TM1_TM2_OXIDE": TM1_TM2_OXIDE,
        "TM2_HEIGHT": TM2_HEIGHT,
        "OXIDE_PERMITTIVITY": OXIDE_PERMITTIVITY,
    }

# ----------------------------------------------------------------------------
# Interconnect technology file
# ----------------------------------------------------------------------------
# The file lists layers from the top down. A conductor stands on the top of
# the dielectric listed after it, so TopMetal1 fills the lower part of the
# dielectric listed just above it.

LAYER_LINE = re.compile(
    r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}\s*$")
KEY_VALUE = re.compile(r"(\w+)\s*=\s*(\S+)")
FIELD_OXIDE = "fox"


def read_itf(path: Path) -> list[tuple[str, str, dict[str, float]]]:
    """Layer lines of an ITF as (kind, name, numeric fields), top down."""
    path = Path(path)
    if not path.is_file():
        raise StackError(f"technology file missing: {path}")
    layers = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not re.match(r"^\s*(DIELECTRIC|CONDUCTOR)\b", line):
            continue
        match = LAYER_LINE.match(line)
        if not match:
            raise StackError(f"{path}:{number}: unreadable layer line")
        kind, name, body = match.groups()
        fields = {}
        for key, text in KEY_VALUE.findall(body):
            try:
                fields[key] = float(text)
            except ValueError:
                fields[key] = text
        if not isinstance(fields.get("THICKNESS"), float):
            raise StackError(f"{path}:{number}: {name} has no thickness")
        layers.append((kind, name, fields))
    if not layers:
        raise StackError(f"{path}: no layers found")
    return layers


def itf_values(path: Path) -> dict[str, float]:
    """The table's quantities as the ITF gives them, in SI units."""
    layers = read_itf(path)
    names = [name for _, name, _ in layers]
    for needed in ("TopMetal2", "TopMetal1", FIELD_OXIDE):
        if needed not in names:
            raise StackError(f"{path}: layer {needed} missing")

    top2 = names.index("TopMetal2")
    top1 = names.index("TopMetal1")
    fox = names.index(FIELD_OXIDE)
    if not top2 < top1 < fox:
        raise StackError(f"{path}: layers out of order")
    tm2 = layers[top2][2]
    tm1 = layers[top1][2]
    for name, fields in (("TopMetal2", tm2), ("TopMetal1", tm1)):
        if not isinstance(fields.get("RPSQ"), float):
            raise StackError(f"{path}: {name} has no sheet resistance")

    between = [fields for kind, _, fields in layers[top2 + 1:top1]
               if kind == "DIELECTRIC"]
    if len(between) != 1:
        raise StackError(f"{path}: expected one dielectric around TopMetal1")
    below = [fields for kind, _, fields in layers[top2 + 1:fox + 1]
             if kind == "DIELECTRIC"]
    if any(not isinstance(fields.get("ER"), float) for fields in below):
        raise StackError(f"{path}: dielectric without permittivity")

    height = sum(fields["THICKNESS"] for fields in below)
    electrical = sum(fields["THICKNESS"] / fields["ER"] for fields in below)
    return {
        "TM2_SHEET_RESISTANCE": tm2["RPSQ"],
        "TM1_SHEET_RESISTANCE": tm1["RPSQ"],
        "TM2_THICKNESS": tm2["THICKNESS"] * 1e-6,
        "TM1_THICKNESS": tm1["THICKNESS"] * 1e-6,
        "TM1_TM2_OXIDE": (between[0]["THICKNESS"] - tm1["THICKNESS"]) * 1e-6,
        "TM2_HEIGHT": height * 1e-6,
        "OXIDE_PERMITTIVITY": height / electrical,
    }


def check_itf(path: Path | None = None) -> None:
    """Raise StackError when a constant differs from the ITF by over 0.5 %."""
    found = itf_values(kit.itf_file() if path is None else path)
    wrong = []
    for name, value in table().items():
        if abs(found[name] - value) > TOLERANCE * abs(value):
            wrong.append(f"{name} {value:g} against ITF {found[name]:g}")
    if wrong:
        raise StackError("stack differs from ITF: " + ", ".join(wrong))
