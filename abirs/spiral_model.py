# ----------------------------------------------------------------------------
# spiral_model.py   lumped model of the octagonal TopMetal2 spiral
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from fractions import Fraction
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

from abirs import inductance, stack
from abirs.spiral_geometry import (CLEAR_ZONE, CROSSOVER_MARGIN, Spiral,
                                   apothem, centerline, conductor_length,
                                   crossover_offset, lead_offset,
                                   least_inner_diameter, marker_half,
                                   underpass_area, validate, via_spacing,
                                   vias_per_side)

DESIGN_FREQUENCY = 33e9
MAX_TURNS = 6
LIBRARY = Path("models/inductor2.lib")
FIT_TABLE = Path("doc/spiral_inductance_fit.csv")

# ----------------------------------------------------------------------------
# Fitted coefficients
# ----------------------------------------------------------------------------
# K1 and K2 replace the published octagon values (2.25, 3.55), which read 9 to
# 11 % above the partial-inductance sum of the drawn spirals. They are the
# minimax fit of python -m abirs.spiral_model --fit-inductance over FIT_RANGE.
# The crowding coefficients are a least-squares fit to a two-dimensional
# current solve of one side of the winding (tests/crosssection.py) for w of
# 4 to 10 um, s of 2.1 to 4 um and 1 to 4 turns, at -40, 27 and 125 C.

K1 = 1.9325
K2 = 2.9862

CROWDING_BASE   = 1.2753    # every turn
CROWDING_EDGE   = 0.4101    # edge turns, per (n - 1) w / p

FIT_RANGE = {"w": (5.0, 10.0), "s": (2.1, 4.0), "d": (51.0, 120.0),
             "turns": (2, 4)}
FIT_GRID = {"w": (5.0, 6.0, 7.0, 8.0, 10.0), "s": (2.1, 2.5, 3.0, 4.0),
            "d": (45.0, 60.0, 75.0, 90.0, 105.0, 120.0),
            "turns": (2, 3, 4)}

TAN = math.sqrt(2) - 1
FOOTPRINT = 2 * TAN                 # octagon area over flat-to-flat squared
THICKNESS = {"TopMetal2": stack.TM2_THICKNESS * 1e6,
             "TopMetal1": stack.TM1_THICKNESS * 1e6}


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


class Resistance(NamedTuple):
    """Parts of Rs in ohms."""
    winding: float
    underpass: float
    leads: float
    vias: float

    @property
    def total(self) -> float:
        return self.winding + self.underpass + self.leads + self.vias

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


def _wheeler(spiral: Spiral, k1: float, k2: float) -> float:
    inner = spiral.d * 1e-6
    outer = spiral.outer_diameter * 1e-6
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return k1 * stack.MU_0 * spiral.turns ** 2 * average / (1 + k2 * fill)


def wheeler_inductance(spiral: Spiral) -> float:
    """Series inductance Ls in henries; spiral sizes in um."""
    validate(spiral)
    return _wheeler(spiral, K1, K2)


# ----------------------------------------------------------------------------
# Inductance fit
# ----------------------------------------------------------------------------

def in_fit_range(spiral: Spiral) -> bool:
    values = {"w": spiral.w, "s": spiral.s, "d": spiral.d,
              "turns": spiral.turns}
    return all(low - 1e-9 <= values[key] <= high + 1e-9
               for key, (low, high) in FIT_RANGE.items())


def drawn_inductance(spiral: Spiral) -> float:
    """Partial-inductance sum of the drawn centre line, in henries.

    The leads are cut at the edge of the IND marker, where the model's
    terminals sit, because the deck leaves the metal outside it as wiring.
    """
    segments = centerline(spiral)
    edge = -marker_half(spiral)
    segments[0] = segments[0]._replace(start=(segments[0].start[0], edge))
    segments[-1] = segments[-1]._replace(end=(segments[-1].end[0], edge))
    return inductance.partial_sum(segments, THICKNESS, spiral.w)


def fit_grid() -> list[Spiral]:
    """The drawable geometries of FIT_GRID, each (w, s, turns) also at its
    least drawable d, rounded up to a whole um."""
    grid = []
    for w in FIT_GRID["w"]:
        for s in FIT_GRID["s"]:
            for turns in FIT_GRID["turns"]:
                least = float(math.ceil(least_inner_diameter(w, s, turns)))
                inner = sorted({least} | {d for d in FIT_GRID["d"]
                                          if d >= least})
                grid += [Spiral(w, s, d, turns) for d in inner]
    return grid


def fit_wheeler(geometries: list[Spiral], sums: list[float]
                ) -> tuple[float, float, float]:
    """Minimax K1 and K2 against the sums; returns K1, K2, largest error."""
    from scipy.optimize import least_squares, minimize

    if not geometries or len(geometries) != len(sums):
        raise ValueError(f"the fit needs one sum for each of at least one "
                         f"geometry, not {len(sums)} for {len(geometries)}")
    if any(not (isinstance(value, float) and math.isfinite(value)
                and value > 0) for value in sums):
        raise ValueError("every partial-inductance sum must be a positive "
                         "finite number")

    def errors(k):
        return [_wheeler(spiral, k[0], k[1]) / value - 1
                for spiral, value in zip(geometries, sums)]

    start = least_squares(errors, [2.25, 3.55]).x
    best = minimize(lambda k: max(abs(e) for e in errors(k)), start,
                    method="Nelder-Mead",
                    options={"xatol": 1e-6, "fatol": 1e-9, "maxiter": 4000})
    k1, k2 = (round(value, 4) for value in best.x)
    return k1, k2, max(abs(e) for e in errors((k1, k2)))


def write_fit_table(path: Path, workers: int) -> tuple[float, float, float]:
    geometries = fit_grid()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        sums = list(pool.map(drawn_inductance, geometries))
    k1, k2, worst = fit_wheeler(geometries, sums)
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by python -m abirs.spiral_model "
                     f"--fit-inductance {path}; do not edit.\n")
        handle.write(f"# K1 = {k1}, K2 = {k2}, largest error "
                     f"{worst * 100:.2f} %\n")
        table = csv.writer(handle)
        table.writerow(["w_um", "s_um", "d_um", "turns", "sum_pH",
                        "wheeler_pH", "error_pct"])
        for spiral, value in zip(geometries, sums):
            model = _wheeler(spiral, k1, k2)
            table.writerow([spiral.w, spiral.s, spiral.d, spiral.turns,
                            f"{value * 1e12:.2f}", f"{model * 1e12:.2f}",
                            f"{(model / value - 1) * 100:.2f}"])
    return k1, k2, worst


# ----------------------------------------------------------------------------
# Series resistance
# ----------------------------------------------------------------------------

def skin_depth(resistivity: float, frequency: float) -> float:
    """Skin depth in metres."""
    return math.sqrt(resistivity / (math.pi * frequency * stack.MU_0))


@lru_cache(maxsize=None)
def edge_weights(turns: int) -> tuple[Fraction, Fraction]:
    """G0 and G1 of sum_k g_k a_k = G0 (d + w)/2 + G1 p, g_k = 1/(2 m + 1)^2.

    m is the number of turns between turn k and the nearer edge of the
    winding, and a_k = (d + w)/2 + (n - 1 - k) p the apothem of turn k.
    """
    first = second = Fraction(0)
    for k in range(turns):
        weight = Fraction(1, (2 * min(k, turns - 1 - k) + 1) ** 2)
        first += weight
        second += weight * (turns - 1 - k)
    return first, second


def crowding(spiral: Spiral) -> float:
    """Mean crowding factor of the winding, each turn weighted by its length.

    F_k = base + edge (n - 1) (w / p) / (2 m_k + 1)^2
    """
    n, w, pitch = spiral.turns, spiral.w, spiral.pitch
    first, second = edge_weights(n)
    half = (spiral.d + w) / 2
    weighted = (float(first) * half + float(second) * pitch) / (
        n * half + pitch * n * (n - 1) / 2)
    return CROWDING_BASE + CROWDING_EDGE * (n - 1) * w / pitch * weighted


def underpass_length(spiral: Spiral) -> float:
    """TopMetal1 centre-line length of one underpass, landing to landing."""
    x_via = crossover_offset(spiral) + spiral.w / 2
    return 2 * x_via - spiral.pitch + math.sqrt(2) * spiral.pitch


def lead_length_inside(spiral: Spiral) -> float:
    """TopMetal1 lead from its landing to the marker edge, 1.5 w + 10."""
    return marker_half(spiral) - apothem(spiral, 0)


def resistance_parts(spiral: Spiral, frequency: float = DESIGN_FREQUENCY,
                     temperature: float = stack.NOMINAL_TEMPERATURE
                     ) -> Resistance:
    """Rs by parts; frequency 0 gives the DC resistance.

    At the frequency the current flows in one skin depth around the whole
    perimeter of the track, 2 delta (w + t), and crowds towards the corners
    and towards the edges of the winding, where the field of the other
    turns adds. The crowding factor carries both.
    """
    _checked(spiral)
    if frequency < 0 or not math.isfinite(frequency):
        raise ValueError(f"frequency must be 0 or positive, not {frequency}")
    w = spiral.w * 1e-6
    under = (spiral.turns - 1) * underpass_length(spiral) * 1e-6
    winding = conductor_length(spiral) * 1e-6 - under
    leads = 2 * lead_length_inside(spiral) * 1e-6

    def per_length(rho, thickness, factor):
        if frequency == 0:
            return rho / (w * thickness)
        delta = skin_depth(rho, frequency)
        if thickness < 2 * delta:
            raise ValueError(f"the crowding form needs the skin depth under "
                             f"half the thickness, not {delta * 1e6:.2f} um "
                             f"at {frequency:g} Hz")
        return rho * factor / (2 * delta * (w + thickness))

    top = (stack.tm2_resistivity(), stack.TM2_THICKNESS)
    bottom = (stack.tm1_resistivity(), stack.TM1_THICKNESS)
    cuts = vias_per_side(spiral.w) ** 2
    rise = temperature - stack.NOMINAL_TEMPERATURE
    return Resistance(
        winding=winding * per_length(*top, crowding(spiral))
        * temperature_factor(stack.TM2_TEMPCO, rise, frequency),
        underpass=under * per_length(*bottom, CROWDING_BASE)
        * temperature_factor(stack.TM1_TEMPCO, rise, frequency),
        leads=leads * per_length(*bottom, CROWDING_BASE)
        * temperature_factor(stack.TM1_TEMPCO, rise, frequency),
        vias=2 * spiral.turns * stack.TOPVIA2_RESISTANCE / cuts)


def skin_coefficients(tempco: float) -> tuple[float, float]:
    """tc1 and tc2 of a skin-limited resistance, whose value follows the
    square root of resistivity, sqrt(1 + a x) to second order in x."""
    return tempco / 2, -tempco ** 2 / 8


def temperature_factor(tempco: float, rise: float, frequency: float) -> float:
    """R(T) / R(27 C): linear at DC, the SPICE tc1 and tc2 form at the
    frequency, as the resistors of the SPICE model carry it."""
    if frequency == 0:
        return 1 + tempco * rise
    first, second = skin_coefficients(tempco)
    return 1 + first * rise + second * rise ** 2


def series_resistance(spiral: Spiral, frequency: float = DESIGN_FREQUENCY,
                      temperature: float = stack.NOMINAL_TEMPERATURE
                      ) -> float:
    return resistance_parts(spiral, frequency, temperature).total


# ----------------------------------------------------------------------------
# Capacitances and substrate branch
# ----------------------------------------------------------------------------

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


def elements(spiral: Spiral,
             temperature: float = stack.NOMINAL_TEMPERATURE) -> Elements:
    """Element values of the model, Rs and the substrate branch at 33 GHz."""
    rp, cp = substrate_branch(spiral)
    return Elements(ls=wheeler_inductance(spiral),
                    rs=series_resistance(spiral, temperature=temperature),
                    cs_underpass=underpass_capacitance(spiral),
                    cs_sidewall=sidewall_capacitance(spiral),
                    cp=cp, rp=rp)


def q_equation2(spiral: Spiral, frequency: float = DESIGN_FREQUENCY,
                temperature: float = stack.NOMINAL_TEMPERATURE) -> float:
    """Equation 2 of the switch paper with LB grounded.

    The element values are those of the model, with Rs and the substrate
    branch fixed at 33 GHz, so the result is the Q of the SPICE model at any
    frequency.
    """
    e = elements(spiral, temperature)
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
.param lunder = {{(nr_r - 1)*(2*xvia - pitch + sqrt(2)*pitch)}}
.param llead  = {{2*(1.5*w + {clear})}}
.param skin2  = {{sqrt({rho2}/({pi}*{frequency}*{mu0}))}}
.param skin1  = {{sqrt({rho1}/({pi}*{frequency}*{mu0}))}}
.param edges  = {{{edges}}}
.param crowd2 = {{{base} + {edge}*(nr_r - 1)*w/pitch*edges
+               /(nr_r*(d + w)/2 + pitch*nr_r*(nr_r - 1)/2)}}
.param cuts   = {{floor((w - {via_room})/{via_pitch} + 1e-9) + 1}}
.param rwind  = {{{rho2}*(length - lunder)*crowd2/(2*skin2*(w + {tm2}))}}
.param runder = {{{rho1}*(lunder + llead)*{base}/(2*skin1*(w + {tm1}))}}
.param rvias  = {{2*nr_r*{rvia}/cuts^2}}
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
* Rs is split by layer, so that each part carries its own temperature
* coefficients, and stays a resistor that ngspice can give noise to.
LS  LA n1  {{lval}}
RS  n1 n2  {{rwind}} tc1={tc2a} tc2={tc2b}
RU  n2 n3  {{runder}} tc1={tc1a} tc2={tc1b}
RV  n3 LB  {{rvias}}
CS  LA LB  {{cside + cunder}}
CPA LA SUB {{cpval*keep}}
RPA LA SUB {{rpval}} m={{keep}}
CPB LB SUB {{cpval*keep}}
RPB LB SUB {{rpval}} m={{keep}}
.ends {name}
"""


def _edge_text(turns: int) -> str:
    first, second = edge_weights(turns)
    if not second:
        return _times(first, "(d + w)/2")
    return _linear("(d + w)/2", first, "pitch", second)


def spice_library() -> str:
    via_room, via_pitch = via_spacing()
    values = {
        "pi": _number(math.pi),
        "footprint": _number(FOOTPRINT),
        "margin": _number(CROSSOVER_MARGIN * 1e-6),
        "frequency": _number(DESIGN_FREQUENCY), "mu0": _number(stack.MU_0),
        "epsilon": _number(stack.EPSILON_0),
        "epsox": _number(stack.OXIDE_PERMITTIVITY),
        "epssi": _number(stack.SILICON_PERMITTIVITY),
        "rho2": _number(stack.tm2_resistivity()),
        "rho1": _number(stack.tm1_resistivity()),
        "tc2a": _number(skin_coefficients(stack.TM2_TEMPCO)[0]),
        "tc2b": _number(skin_coefficients(stack.TM2_TEMPCO)[1]),
        "tc1a": _number(skin_coefficients(stack.TM1_TEMPCO)[0]),
        "tc1b": _number(skin_coefficients(stack.TM1_TEMPCO)[1]),
        "tm1": _number(stack.TM1_THICKNESS),
        "clear": _number(CLEAR_ZONE / 1e6),
        "base": _number(CROWDING_BASE),
        "edge": _number(CROWDING_EDGE),
        "edges": _by_turns(_edge_text),
        "via_room": _number(via_room / 1e6),
        "via_pitch": _number(via_pitch / 1e6),
        "rvia": _number(stack.TOPVIA2_RESISTANCE),
        "rhosub": _number(stack.SUBSTRATE_RESISTIVITY),
        "tm2": _number(stack.TM2_THICKNESS),
        "tox": _number(stack.TM1_TM2_OXIDE),
        "height": _number(stack.TM2_HEIGHT),
        "k1": _number(K1), "k2": _number(K2),
        "side": _by_turns(_sidewall_text),
        "crossing": _by_turns(_crossover_text),
    }
    header = [
        "* Generated by abirs.spiral_model (python -m abirs.spiral_model "
        "--write-lib models/inductor2.lib); do not edit.",
        "* " + "-" * 76,
        "* inductor2.lib   lumped model of the octagonal TopMetal2 spiral",
        "* " + "-" * 76,
        "* SI units. The kit's LVS deck extracts the spiral as inductor, so",
        "* the same body is defined under both names. Rs follows the",
        "* simulation temperature through tc1 and tc2 about 27 C.",
        "",
    ]
    bodies = [BODY.format(name=name, **values)
              for name in ("inductor2", "inductor")]
    return "\n".join(header) + "\n".join(bodies)


def write_library(path: Path = LIBRARY) -> None:
    Path(path).write_text(spice_library())


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m abirs.spiral_model")
    parser.add_argument("--write-lib", type=Path, metavar="PATH",
                        help="write the SPICE library of the model")
    parser.add_argument("--fit-inductance", type=Path, metavar="PATH",
                        help="refit K1 and K2 and write the fit table")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    if args.write_lib is None and args.fit_inductance is None:
        parser.print_usage(sys.stderr)
        return 2
    if args.fit_inductance is not None:
        k1, k2, worst = write_fit_table(args.fit_inductance, args.workers)
        print(f"K1 = {k1}, K2 = {k2}, largest error {worst * 100:.2f} % "
              f"over {len(fit_grid())} geometries")
    if args.write_lib is not None:
        write_library(args.write_lib)
    return 0


if __name__ == "__main__":
    sys.exit(main())
