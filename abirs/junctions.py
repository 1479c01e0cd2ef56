# ----------------------------------------------------------------------------
# junctions.py   well junction capacitances at their DC bias
# ----------------------------------------------------------------------------

import math
from pathlib import Path

from abirs import ngspice

FREQUENCY = 1e9    # Hz, well below any junction corner


def capacitances(junction: dict[str, float], folder: Path, vdd: float = 1.2,
                 corner: str = "tt") -> dict[str, float]:
    """Small-signal capacitance (F) of the two junctions of an isolated well.

    The kit's isolbox splits into dpwdnw (p-well to well, aw and pw) and
    ddnwpsub (well to substrate, ab and pb). The body sits at 0 V and the
    well at vdd, as in the switch.
    """
    for key in ("aw", "pw", "ab", "pb", "l", "w"):
        if key not in junction or not math.isfinite(junction[key]) \
                or junction[key] <= 0:
            raise ValueError(f"junction size {key} missing or not positive")
    inner = " ".join(f"{key}={junction[key]:.6g}"
                     for key in ("l", "w", "aw", "pw"))
    outer = " ".join(f"{key}={junction[key]:.6g}"
                     for key in ("l", "w", "ab", "pb"))
    deck = f"""well junctions at DC bias
{ngspice.kit_header(corner)}
Xinner pw nw dpwdnw {inner}
Xouter nw2 0 ddnwpsub {outer}
Vbody pw 0 dc 0 ac 1
Vwell nw 0 dc {vdd}
Vwell2 nw2 0 dc {vdd} ac 1
.control
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let c_inner = -imag(i(Vbody))/(2*pi*{FREQUENCY:g})
let c_outer = -imag(i(Vwell2))/(2*pi*{FREQUENCY:g})
echo "c_body_well = $&c_inner"
echo "c_well_sub = $&c_outer"
.endc
.end
"""
    output = ngspice.run(deck, folder)
    body_well, well_sub = ngspice.require(ngspice.figures(output),
                                          "c_body_well", "c_well_sub")
    if body_well <= 0 or well_sub <= 0:
        raise ngspice.SimulationError("junction capacitance not positive")
    return {"body_well": body_well, "well_sub": well_sub}
