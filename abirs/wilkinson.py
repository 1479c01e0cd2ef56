# ----------------------------------------------------------------------------
# wilkinson.py   lumped Wilkinson divider element values
# ----------------------------------------------------------------------------

import math
from numbers import Real


def _check(z_ohm: float, frequency: float) -> None:
    for name, value in (("impedance", z_ohm), ("frequency", frequency)):
        if (not isinstance(value, Real) or isinstance(value, bool)
                or not math.isfinite(value)):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
        if value <= 0:
            raise ValueError(f"{name} must be positive, got {value!r}")


def inductance(z_ohm: float, frequency: float) -> float:
    """Series inductance of the lumped quarter-wave section, henries."""
    _check(z_ohm, frequency)
    return z_ohm / (2 * math.pi * frequency)


def capacitance(z_ohm: float, frequency: float) -> float:
    """Shunt capacitance of the lumped quarter-wave section, farads."""
    _check(z_ohm, frequency)
    return 1 / (2 * math.pi * frequency * z_ohm)
