# ----------------------------------------------------------------------------
# units.py   SPICE numbers with scale suffixes
# ----------------------------------------------------------------------------

import math
import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
                    r"(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text: str) -> float:
    """A SPICE number such as 2.097u or 4p; ValueError when unreadable."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"cannot read the number {text!r}")
    return value
