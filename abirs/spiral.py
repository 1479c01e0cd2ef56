# ----------------------------------------------------------------------------
# spiral.py   lumped model of the octagonal TopMetal2 spiral
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from fractions import Fraction
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

from abirs import stack
from abirs.spiral_geometry import (CROSSOVER_MARGIN, Spiral, conductor_length,
                                   crossover_offset, lead_offset,
                                   underpass_area, validate)

DESIGN_FREQUENCY = 33e9
MAX_TURNS = 6
LIBRARY = Path("models/inductor2.lib")

# Modified Wheeler coefficients for octagonal spirals
K1 = 2.25
K2 = 3.55

TAN = math.sqrt(2) - 1
FOOTPRINT = 2 * TAN                 # octagon area over flat-to-flat squared


@dataclass(frozen=True)
class Elements:
    ls: float
    rs: float
    cs_underpass: float
    cs_sidewall: float
    cp: float
    rp: float

    @property
    def cs(self) -> float:
        return self.cs_underpass + self.cs_sidewall

# ----------------------------------------------------------------------------
# Winding order and voltage weights
# ----------------------------------------------------------------------------
# The voltage falls linearly along the winding, so two conductors at path
# positions x_a and x_b couple through ((x_a - x_b) / l)^2 of a capacitance
# across the terminals. Path distances are linear forms t (a D0 + b p), with
# t = tan(22.5 deg), D0 the centre-line flat-to-flat width of the outer turn
# and D_k = D0 - 2 k p. Each half is 4 t D_k long from flat middle to flat
# middle, and each pass through a crossover adds t p.


# A facing pair of halves of turns k and k + 1 on one side. Their middles
# are t (a D0 + b p) apart on the path, and the flats lose the facing length
# via x_v + pitch p + lead x_L, where x_v and x_L are the distances from the
# middle of a flat to a crossover via landing and to a lead centre line.

class Facing(NamedTuple):
    inner: int
    a: int
    b: int
    via: Fraction
    pitch: Fraction
    lead: Fraction


def winding_order(turns: int) -> list[tuple[int, str]]:
    """Halves (turn, side) from LA to LB, left halves upwards."""
    inward = [(k, "L" if k % 2 == 0 else "R") for k in range(turns)]
    outward = [(k, "R" if side == "L" else "L")
               for k, side in reversed(inward)]
    return inward + outward


def _starts(turns: int) -> list[tuple[int, int]]:
    order = winding_order(turns)
    position, starts = (0, 0), []
    for index, (k, _) in enumerate(order):
        starts.append(position)
        position = (position[0] + 4, position[1] - 8 * k)
        if index + 1 < len(order) and order[index + 1][0] != k:
            position = (position[0], position[1] + 1)
    return starts


def _flat_gap(turn: int, flat: str, turns: int) -> str:
    # what interrupts a turn's flat: outer or inner branch of a crossover,
    # the lead landings, or nothing at the innermost join
    if flat == "top":
        if turn % 2 == 1:
            return "inner"
        return "outer" if turn + 1 < turns else "none"
    if turn == 0:
        return "lead"
    if turn % 2 == 0:
        return "inner"
    return "outer" if turn + 1 < turns else "none"


# Gaps in x are outer (-p/2, x_v), inner (-x_v, p/2) and lead (-x_L, x_L),
# with x_v > x_L >= p/2. Lengths of their unions as (x_v, p, x_L):
GAP_UNION = {
    frozenset(["outer", "inner"]): (2, 0, 0),
    frozenset(["outer", "none"]): (1, Fraction(1, 2), 0),
    frozenset(["inner", "none"]): (1, Fraction(1, 2), 0),
    frozenset(["lead", "outer"]): (1, 0, 1),
    frozenset(["lead", "none"]): (0, 0, 2),
}


@lru_cache(maxsize=None)
def sidewall_terms(turns: int) -> tuple[Facing, ...]:
    """Facing halves of turns k and k + 1, one term per side.

    The right side mirrors the left with the path reversed, so its path
    distances are those of the left with the sign changed.
    """
    order = winding_order(turns)
    middles = {half: (start[0] + 2, start[1] - 4 * half[0])
               for half, start in zip(order, _starts(turns))}
    terms = []
    for k in range(turns - 1):
        lost = [Fraction(0)] * 3
        for flat in ("top", "bottom"):
            pair = frozenset([_flat_gap(k, flat, turns),
                              _flat_gap(k + 1, flat, turns)])
            for i, value in enumerate(GAP_UNION[pair]):
                lost[i] += Fraction(value) / 2
        outer, inner = middles[(k, "L")], middles[(k + 1, "L")]
        terms.append(Facing(k + 1, outer[0] - inner[0], outer[1] - inner[1],
                            *lost))
    return tuple(terms)


@lru_cache(maxsize=None)
def crossover_terms(turns: int) -> tuple[tuple[int, int], ...]:
    """Path distance (a, b) between the two branches of each crossover.

    Crossover k is passed at the end of inward half k and at the end of
    outward half k + 1.
    """
    starts = _starts(turns)
    terms = []
    for k in range(turns - 1):
        inward, outward = starts[k + 1], starts[2 * turns - 1 - k]
        terms.append((outward[0] - inward[0], outward[1] - inward[1]))
    return tuple(terms)


# ----------------------------------------------------------------------------
# Element values
# ----------------------------------------------------------------------------


def _checked(spiral: Spiral) -> Spiral:
    validate(spiral)
    if spiral.turns > MAX_TURNS:
        raise ValueError(f"the model covers 1 to {MAX_TURNS} turns, "
                         f"not {spiral.turns}")
    return spiral


def wheeler_inductance(spiral: Spiral) -> float:
    """Series inductance Ls in henries; spiral sizes in um."""
    validate(spiral)
    inner = spiral.d * 1e-6
    outer = spiral.outer_diameter * 1e-6
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return K1 * stack.MU_0 * spiral.turns ** 2 * average / (1 + K2 * fill)


def skin_depth(frequency: float) -> float:
    return math.sqrt(stack.tm2_resistivity()
                     / (math.pi * frequency * stack.MU_0))


def series_resistance(spiral: Spiral,
                      frequency: float = DESIGN_FREQUENCY) -> float:
    length = conductor_length(_checked(spiral)) * 1e-6
    delta = skin_depth(frequency)
    return (stack.tm2_resistivity() * length
            / (spiral.w * 1e-6 * delta
               * (1 - math.exp(-stack.TM2_THICKNESS / delta))))


def _outer_centre(spiral: Spiral) -> tuple[float, float]:
    # D0 and p in metres
    return ((spiral.outer_diameter - spiral.w) * 1e-6, spiral.pitch * 1e-6)


def sidewall_capacitance(spiral: Spiral) -> float:
    _checked(spiral)
    d0, pitch = _outer_centre(spiral)
    via = (crossover_offset(spiral) + spiral.w / 2) * 1e-6
    lead = lead_offset(spiral) * 1e-6
    length = conductor_length(spiral) * 1e-6
    total = 0.0
    for term in sidewall_terms(spiral.turns):
        facing = 2 * (4 * TAN * (d0 - 2 * term.inner * pitch)
                  - float(term.via) * via - float(term.pitch) * pitch
                  - float(term.lead) * lead)
        total += facing * (TAN * (term.a * d0 + term.b * pitch) / length) ** 2
    return (stack.EPSILON_0 * stack.OXIDE_PERMITTIVITY * stack.TM2_THICKNESS
            / (spiral.s * 1e-6) * total)


def underpass_capacitance(spiral: Spiral) -> float:
    _checked(spiral)
    if spiral.turns == 1:
        return 0.0
    d0, pitch = _outer_centre(spiral)
    length = conductor_length(spiral) * 1e-6
    weight = sum((TAN * (a * d0 + b * pitch) / length) ** 2
                 for a, b in crossover_terms(spiral.turns))
    area = underpass_area(spiral) * 1e-12 / (spiral.turns - 1)
    return (stack.EPSILON_0 * stack.OXIDE_PERMITTIVITY / stack.TM1_TM2_OXIDE
            * area * weight)


def substrate_parts(spiral: Spiral) -> tuple[float, float, float]:
    """Cox, Csi and Rsi of one terminal."""
    _checked(spiral)
    area = conductor_length(spiral) * spiral.w * 1e-12
    cox = (stack.EPSILON_0 * stack.OXIDE_PERMITTIVITY / stack.TM2_HEIGHT
           * area / 2)
    radius = spiral.outer_diameter * 1e-6 * math.sqrt(FOOTPRINT / math.pi)
    csi = 2 * stack.EPSILON_0 * stack.SILICON_PERMITTIVITY * radius
    rsi = stack.SUBSTRATE_RESISTIVITY / (2 * radius)
    return cox, csi, rsi


def substrate_branch(spiral: Spiral,
                     frequency: float = DESIGN_FREQUENCY
                     ) -> tuple[float, float]:
    """Parallel Rp (ohm) and Cp (F) from one terminal to the substrate."""
    cox, csi, rsi = substrate_parts(spiral)
    omega = 2 * math.pi * frequency
    rp = 1 / (omega ** 2 * cox ** 2 * rsi) + rsi * (cox + csi) ** 2 / cox ** 2
    cp = (cox * (1 + omega ** 2 * (cox + csi) * csi * rsi ** 2)
          / (1 + omega ** 2 * (cox + csi) ** 2 * rsi ** 2))
    return rp, cp


def substrate_network(name: str, terminal: str, substrate: str,
                      spiral: Spiral) -> list[str]:
    """SPICE lines of one terminal's substrate network for an extraction.

    Cox runs from the terminal to an inner node, and Rsi and Csi from there
    to the substrate. At the design frequency this equals the parallel Rp
    and Cp that the model drops with postsim=1. The series form is used
    because signoff reads a resistor between two nets as wiring, which
    would join the terminal to the substrate.
    """
    cox, csi, rsi = substrate_parts(spiral)
    node = f"{name}_{terminal}_sub"
    return [f"CX{name}_{terminal} {terminal} {node} {cox:.6g}",
            f"RX{name}_{terminal} {node} {substrate} {rsi:.6g}",
            f"CY{name}_{terminal} {node} {substrate} {csi:.6g}"]


def elements(spiral: Spiral) -> Elements:
    """Element values of the model, substrate branch at 33 GHz."""
    rp, cp = substrate_branch(spiral)
    return Elements(ls=wheeler_inductance(spiral),
                    rs=series_resistance(spiral),
                    cs_underpass=underpass_capacitance(spiral),
                    cs_sidewall=sidewall_capacitance(spiral),
                    cp=cp, rp=rp)


def q_equation2(spiral: Spiral, frequency: float = DESIGN_FREQUENCY) -> float:
    """Equation 2 of the switch paper with LB grounded.

    The element values are those of the model, with the substrate branch
    reduced at 33 GHz, so the result is the Q of the SPICE model at any
    frequency.
    """
    e = elements(spiral)
    omega = 2 * math.pi * frequency
    ratio = omega * e.ls / e.rs
    capacitance = e.cs + e.cp
    return (ratio * e.rp / (e.rp + (ratio ** 2 + 1) * e.rs)
            * (1 - e.rs ** 2 * capacitance / e.ls
               - omega ** 2 * e.ls * capacitance))


def self_resonance(spiral: Spiral) -> float:
    """Frequency where equation 2 crosses zero, LB grounded."""
    e = elements(spiral)
    capacitance = e.cs + e.cp
    return math.sqrt(1 / (e.ls * capacitance)
                     - e.rs ** 2 / e.ls ** 2) / (2 * math.pi)

# ----------------------------------------------------------------------------
# SPICE library
# ----------------------------------------------------------------------------


def _number(value) -> str:
    if isinstance(value, Fraction) and value.denominator == 1:
        return str(value.numerator)
    if isinstance(value, int):
        return str(value)
    return repr(float(value))


def _times(value, name: str) -> str:
    return name if value == 1 else f"{_number(value)}*{name}"


def _linear(first: str, a, second: str, b) -> str:
    sign = "-" if b < 0 else "+"
    return f"{_times(a, first)} {sign} {_times(abs(b), second)}"


def _sidewall_text(turns: int) -> str:
    lines = []
    for term in sidewall_terms(turns):
        facing = f"4*tn*(dcl - {2 * term.inner}*pitch)"
        for value, name in ((term.via, "xvia"), (term.pitch, "pitch"),
                            (term.lead, "xlead")):
            if value:
                facing += f" - {_times(value, name)}"
        distance = _linear("dcl", term.a, "pitch", term.b)
        lines.append(f"2*({facing})*({distance})^2")
    return "\n+   + ".join(lines) if lines else "0"


def _crossover_text(turns: int) -> str:
    lines = [f"({_linear('dcl', a, 'pitch', b)})^2"
             for a, b in crossover_terms(turns)]
    return " + ".join(lines) if lines else "0"


def _by_turns(text) -> str:
    # nr_r outside 1 to 6 ends in 1/0, which stops ngspice
    branches = [f"nr_r == {n} ? ({text(n)}) :"
                for n in range(1, MAX_TURNS + 1)]
    return "\n+   " + "\n+   ".join(branches) + " 1/0"


BODY = """\
.subckt {name} LA LB SUB w=5e-6 s=2.1e-6 d=60e-6 nr_r=3 postsim=0
.param tn     = {{sqrt(2) - 1}}
.param pitch  = {{w + s}}
.param dout   = {{d + 2*nr_r*w + 2*(nr_r - 1)*s}}
.param dcl    = {{dout - w}}
.param length = {{8*tn*nr_r*(d + w)
+               + 2*tn*pitch*(nr_r - 1)*(4*nr_r + 1) - pitch}}
.param aunder = {{(nr_r - 1)*w*w}}
.param xvia   = {{(s + {margin})*sqrt(2) - pitch/2 + w + w/sqrt(2)}}
.param xlead  = {{pitch/2}}
.param lval   = {{{k1}*{mu0}*nr_r^2*(dout + d)/2
+               /(1 + {k2}*(dout - d)/(dout + d))}}
.param delta  = {{sqrt({rho}/({pi}*{frequency}*{mu0}))}}
.param rval   = {{{rho}*length/(w*delta*(1 - exp(-{tm2}/delta)))}}
.param cside  = {{{epsilon}*{epsox}*{tm2}/s*(tn/length)^2*({side})}}
.param cunder = {{{epsilon}*{epsox}/{tox}*aunder/max(nr_r - 1, 1)
+               *(tn/length)^2*({crossing})}}
.param radius = {{dout*sqrt({footprint}/{pi})}}
.param cox    = {{{epsilon}*{epsox}/{height}*length*w/2}}
.param csi    = {{2*{epsilon}*{epssi}*radius}}
.param rsi    = {{{rhosub}/(2*radius)}}
.param omega  = {{2*{pi}*{frequency}}}
.param rpval  = {{1/(omega^2*cox^2*rsi) + rsi*(cox + csi)^2/cox^2}}
.param cpval  = {{cox*(1 + omega^2*(cox + csi)*csi*rsi^2)
+               /(1 + omega^2*(cox + csi)^2*rsi^2)}}
* postsim=1 opens Cp and Rp through a zero capacitance and a zero multiplier,
* which ngspice takes as open circuits, where an infinite resistor would fail.
.param keep   = {{postsim > 0 ? 0 : 1}}
LS  LA n1  {{lval}}
RS  n1 LB  {{rval}}
CS  LA LB  {{cside + cunder}}
CPA LA SUB {{cpval*keep}}
RPA LA SUB {{rpval}} m={{keep}}
CPB LB SUB {{cpval*keep}}
RPB LB SUB {{rpval}} m={{keep}}
.ends {name}
"""


def spice_library() -> str:
    values = {
        "pi": _number(math.pi),
        "footprint": _number(FOOTPRINT),
        "margin": _number(CROSSOVER_MARGIN * 1e-6),
        "frequency": _number(DESIGN_FREQUENCY), "mu0": _number(stack.MU_0),
        "epsilon": _number(stack.EPSILON_0),
        "epsox": _number(stack.OXIDE_PERMITTIVITY),
        "epssi": _number(stack.SILICON_PERMITTIVITY),
        "rho": _number(stack.tm2_resistivity()),
        "rhosub": _number(stack.SUBSTRATE_RESISTIVITY),
        "tm2": _number(stack.TM2_THICKNESS),
        "tox": _number(stack.TM1_TM2_OXIDE),
        "height": _number(stack.TM2_HEIGHT),
        "k1": _number(K1), "k2": _number(K2),
        "side": _by_turns(_sidewall_text),
        "crossing": _by_turns(_crossover_text),
    }
    header = [
        "* Generated by abirs.spiral (python -m abirs.spiral --write-lib "
        "models/inductor2.lib); do not edit.",
        "* " + "-" * 76,
        "* inductor2.lib   lumped model of the octagonal TopMetal2 spiral",
        "* " + "-" * 76,
        "* SI units. The kit's LVS deck extracts the spiral as inductor, so",
        "* the same body is defined under both names.",
        "",
    ]
    bodies = [BODY.format(name=name, **values)
              for name in ("inductor2", "inductor")]
    return "\n".join(header) + "\n".join(bodies)


def write_library(path: Path = LIBRARY) -> None:
    Path(path).write_text(spice_library())


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m abirs.spiral")
    parser.add_argument("--write-lib", type=Path, metavar="PATH",
                        help="write the SPICE library of the model")
    args = parser.parse_args(argv)
    if args.write_lib is None:
        parser.print_usage(sys.stderr)
        return 2
    write_library(args.write_lib)
    return 0


if __name__ == "__main__":
    sys.exit(main())
