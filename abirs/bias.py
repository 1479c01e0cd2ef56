# ----------------------------------------------------------------------------
# bias.py   body and well operating points against their intended bias
# ----------------------------------------------------------------------------

import math

LIMIT_MV = 10.0


class BiasError(ValueError):
    pass


def largest_offset(voltages: dict[str, float], bodies: list[str],
                   wells: list[str], vdd: float) -> tuple[str, float]:
    """Net and distance (V) of the body farthest from 0 V or the well
    farthest from vdd."""
    if not bodies and not wells:
        raise BiasError("no body or well net to judge")
    worst, distance = None, -1.0
    for net, target in [(net, 0.0) for net in bodies] + \
            [(net, vdd) for net in wells]:
        if net not in voltages:
            raise BiasError(f"no operating point for {net}")
        value = voltages[net]
        if not math.isfinite(value):
            raise BiasError(f"operating point of {net} is not a number")
        if abs(value - target) > distance:
            worst, distance = net, abs(value - target)
    return worst, distance


def check(voltages: dict[str, float], bodies: list[str], wells: list[str],
          vdd: float, limit_mv: float = LIMIT_MV) -> list[str]:
    """Failures, one line each; empty when every net is within the limit."""
    net, distance = largest_offset(voltages, bodies, wells, vdd)
    if distance * 1e3 > limit_mv:
        return [f"{net} is {distance * 1e3:.1f} mV from its bias "
                f"(limit {limit_mv:g} mV)"]
    return []
