# ----------------------------------------------------------------------------
# spiral_model.py   sectioned model of the octagonal TopMetal2 spiral
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from fractions import Fraction
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

import numpy as np

from abirs import inductance, skin_ladder, spiral_capacitance, stack
from abirs.spiral_geometry import (CLEAR_ZONE, CROSSOVER_MARGIN, TOP, Spiral,
                                   Segment, apothem, conductor_length,
                                   crossover_offset, lead_offset,
                                   least_inner_diameter, marked_centerline,
                                   marker_half, validate, via_spacing,
                                   vias_per_side)

DESIGN_FREQUENCY = 33e9
MAX_TURNS = 5
LIBRARY = Path("models/inductor2.lib")
FIT_TABLE = Path("doc/spiral_inductance_fit.csv")

# ----------------------------------------------------------------------------
# Fitted coefficients
# ----------------------------------------------------------------------------
# Ls is the data-fitted monomial of Mohan, Hershenson, Boyd and Lee, one set
# for each turn count, L = beta d_out^a1 w^a2 d_avg^a3 s^a4 with sizes in um
# and beta in pH. The modified Wheeler form with one K1 and K2 misses the
# drawn sums by up to 8.7 % over FIT_RANGE. The sets are the minimax fit of
# python -m abirs.spiral_model --fit-inductance.

INDUCTANCE = {
    1: ( 1.02771, -0.25191, -0.15261,  1.47511,  0.00402),
    2: ( 4.24310, -1.55268, -0.08247,  2.73798, -0.03194),
    3: ( 9.53923, -1.50534, -0.07616,  2.67664, -0.04073),
    4: (19.60836, -1.66804, -0.04967,  2.79846, -0.02956),
    5: (31.18102, -1.61609, -0.04629,  2.73576, -0.02974),
}

# The skin factor F of Rs is fitted by python tests/crosssection.py skin to
# a two-dimensional current solve of the tracks of one side of the winding,
# for w of 2.1 to 10 um, s of 2.1 to 5 um, 1 to 5 turns, 20 to 45 GHz and
# -40, 27 and 125 C:
#
#   F = (c0 + c1 delta/w + c2 ln(w/t)) (1 + M),   M = 0 for one track
#   M = a (t/s)^(e0 + e1 ln(w/t)) (n - 1)^(g0 + g1 ln(w/t)) (1 - k delta/t)

SKIN = {"c0": 1.1826, "c1": 1.0944, "c2": 0.1256,
        "a":  0.1647, "e0": 1.0124, "e1": -0.2067,
        "g0": 0.6716, "g1": 0.1393, "k":  1.9482}

# k between the two sections, a + b (d_out - d)/(d_out + d) + c p/(d_out + d)
# for each turn count, least squares on the partial sums of the two halves
# (python -m abirs.spiral_model --fit-coupling).

SECTION_COUPLING = (
    (-0.0367, -0.3822,  -1.2345),
    ( 0.6920,  1.0881,  -7.5650),
    ( 0.6817,  1.1311,  -9.4843),
    ( 0.8467,  1.4350, -14.3911),
    ( 0.8353,  1.4144, -16.7652),
)

# The silicon under the spiral is two surface nodes, one shared by the end
# sections and one under the middle (section 1.4 of the method). Their six
# elements at 27 C and 33 GHz are monomials of one turn count in the same
# sizes as Ls, G in mS and C in fF, fitted minimax to the lossy solve of a
# cut across the spiral (python -m abirs.spiral_substrate --fit).

SUBSTRATE = {
    "g_lateral": {
        1: ( 0.00580636,  1.12529, 0.08193, -0.40953,  0.00000),
        2: (  0.0164775, -0.49376, 0.22616,  1.45545, -0.32130),
        3: (  0.0247475, -0.26269, 0.26613,  1.23511, -0.35065),
        4: (  0.0384272, -0.35154, 0.28819,  1.30906, -0.35445),
        5: (  0.0475979, -0.26290, 0.29251,  1.22719, -0.36092),
    },
    "c_lateral": {
        1: (    0.14666,  1.08804, 0.16335, -0.29045,  0.00000),
        2: (   0.419538, -0.40072, 0.29304,  1.37167, -0.27418),
        3: (   0.685293, -0.31412, 0.33126,  1.27467, -0.29326),
        4: (    1.04021, -0.37896, 0.34447,  1.33103, -0.29908),
        5: (    1.31349, -0.29898, 0.35106,  1.25200, -0.30423),
    },
    "g_end": {
        1: (0.000418121, -0.08155, 0.00278,  1.57187,  0.00000),
        2: (0.000927888,  2.66658, 0.01905, -1.49071, -0.00780),
        3: ( 0.00116009,  2.35313, 0.02891, -1.21282, -0.02378),
        4: ( 0.00131755,  2.11323, 0.03462, -0.98993, -0.02825),
        5: ( 0.00149035,  1.89206, 0.04571, -0.78638, -0.02489),
    },
    "c_end": {
        1: (  0.0231357, -0.06311, 0.00152,  1.55168,  0.00000),
        2: (  0.0312698,  2.59605, 0.01291, -1.34664,  0.02590),
        3: (  0.0334817,  2.35761, 0.02065, -1.11693,  0.00956),
        4: (  0.0378218,  2.10199, 0.03599, -0.88186,  0.00548),
        5: (  0.0400909,  1.96746, 0.04060, -0.75359,  0.00389),
    },
    "g_middle": {
        1: (0.000909393,  0.01595, 0.04695,  1.13729,  0.00000),
        2: ( 0.00084152, -4.20387, 0.14213,  5.36291,  0.14488),
        3: (0.000657415, -6.09177, 0.22511,  7.30845,  0.31416),
        4: (0.000375283, -7.87989, 0.31937,  9.23527,  0.50057),
        5: (0.000203817, -9.82974, 0.46519, 11.33957,  0.71165),
    },
    "c_middle": {
        1: (  0.0422219, -0.01039, 0.11202,  1.14139,  0.00000),
        2: (  0.0347261, -1.76772, 0.10768,  2.95763,  0.07591),
        3: (  0.0280008, -2.31234, 0.10816,  3.56048,  0.13042),
        4: (  0.0221553, -2.65607, 0.11740,  3.96478,  0.17003),
        5: (  0.0170539, -2.94132, 0.13231,  4.31491,  0.20596),
    },
}
SUBSTRATE_UNIT = {"g": 1e-3, "c": 1e-15}

# Lattice-limited hole mobility goes as T^-2.2, so the silicon's resistance
# rises as (T / 300.15 K)^2.2. The model carries that as the second-order
# resistor law of SPICE about 27 C, within 0.2 % from -40 to 125 C.

MOBILITY_EXPONENT = 2.2
SILICON_TC1 = MOBILITY_EXPONENT / (stack.NOMINAL_TEMPERATURE + 273.15)
SILICON_TC2 = (MOBILITY_EXPONENT * (MOBILITY_EXPONENT - 1) / 2
               / (stack.NOMINAL_TEMPERATURE + 273.15) ** 2)

FIT_RANGE = {"w": (2.1, 10.0), "s": (2.1, 5.0), "d": (15.0, 120.0),
             "turns": (1, MAX_TURNS)}
FIT_GRID = {"w": (2.1, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0),
            "s": (2.1, 3.0, 4.0, 5.0),
            "d": (15.0, 30.0, 45.0, 60.0, 75.0, 90.0, 105.0, 120.0),
            "turns": tuple(range(1, MAX_TURNS + 1))}

PICO = 1e-12
TAN = math.sqrt(2) - 1
THICKNESS = {"TopMetal2": stack.TM2_THICKNESS * 1e6,
             "TopMetal1": stack.TM1_THICKNESS * 1e6}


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
# Winding order and path positions
# ----------------------------------------------------------------------------
# Path positions are linear forms t (a D0 + b p), with t = tan(22.5 deg), D0
# the centre-line flat-to-flat width of the outer turn and D_k = D0 - 2 k p.
# Each half is 4 t D_k long from flat middle to flat middle, and each pass
# through a crossover adds t p. The section shape functions of the
# capacitance weights are written further down.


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
    inward: tuple[int, int]     # middle of the inward half, from the join
    outward: tuple[int, int]    # middle of the outward half, from the join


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
    offsets = {half: (middle, inward) for half, (_, inward, middle, _)
               in zip(order, half_terms(turns))}
    terms = []
    for k in range(turns - 1):
        lost = [Fraction(0)] * 3
        for flat in ("top", "bottom"):
            pair = frozenset([_flat_gap(k, flat, turns),
                              _flat_gap(k + 1, flat, turns)])
            for i, value in enumerate(GAP_UNION[pair]):
                lost[i] += Fraction(value) / 2
        outer, inner = middles[(k, "L")], middles[(k + 1, "L")]
        ends = sorted((offsets[(k, "L")], offsets[(k + 1, "L")]),
                      key=lambda item: not item[1])
        terms.append(Facing(k + 1, outer[0] - inner[0], outer[1] - inner[1],
                            *lost, ends[0][0], ends[1][0]))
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


def monomial_sizes(spiral: Spiral) -> tuple[float, float, float, float]:
    """d_out, w, d_avg and s in um, the variables of every monomial."""
    outer = spiral.outer_diameter
    return outer, spiral.w, (outer + spiral.d) / 2, spiral.s


def monomial(spiral: Spiral, coefficients: tuple,
             unit: float = PICO) -> float:
    """beta * unit times each size to its power, for (beta, a1..a4)."""
    beta, *powers = coefficients
    return beta * unit * math.prod(
        size ** power for size, power in zip(monomial_sizes(spiral), powers))


def series_inductance(spiral: Spiral) -> float:
    """Series inductance Ls in henries; spiral sizes in um."""
    _checked(spiral)
    return monomial(spiral, INDUCTANCE[spiral.turns])


# ----------------------------------------------------------------------------
# Inductance fit
# ----------------------------------------------------------------------------

class FitRangeError(ValueError):
    pass


def _sizes(spiral: Spiral) -> dict[str, float]:
    return {"w": spiral.w, "s": spiral.s, "d": spiral.d,
            "turns": spiral.turns}


def in_fit_range(spiral: Spiral) -> bool:
    try:
        check_fit_range(spiral, "")
    except FitRangeError:
        return False
    return True


def check_fit_range(spiral: Spiral, name: str) -> None:
    """Refuse a spiral outside the range that the model was fitted on."""
    for key, (low, high) in FIT_RANGE.items():
        value = _sizes(spiral)[key]
        unit = "" if key == "turns" else " um"
        if value < low - 1e-9:
            raise FitRangeError(f"spiral {name}: {key} {value:g}{unit} is "
                                f"under the model's fitted range, which "
                                f"starts at {low:g}{unit}")
        if value > high + 1e-9:
            raise FitRangeError(f"spiral {name}: {key} {value:g}{unit} is "
                                f"over the model's fitted range, which ends "
                                f"at {high:g}{unit}")


def drawn_inductance(spiral: Spiral) -> float:
    """Partial-inductance sum of the drawn centre line with the leads cut
    at the marker edge, in henries."""
    return inductance.partial_sum(marked_centerline(spiral), THICKNESS,
                                  spiral.w)


def fit_grid() -> list[Spiral]:
    """The drawable geometries of FIT_GRID, each (w, s, turns) also at its
    least drawable d, rounded up to a whole um."""
    grid = []
    low, high = FIT_RANGE["d"]
    for turns in FIT_GRID["turns"]:
        for w in FIT_GRID["w"]:
            for s in FIT_GRID["s"]:
                least = max(low, float(math.ceil(
                    least_inner_diameter(w, s, turns))))
                inner = sorted({least} | {d for d in FIT_GRID["d"]
                                          if d >= least})
                grid += [Spiral(w, s, d, turns) for d in inner if d <= high]
    return grid


def bounded_minimax(errors, slopes, start: np.ndarray, label: str,
                    tolerance: float = 1e-15) -> np.ndarray:
    """Parameters that make the largest of the errors least, from start.

    Nelder-Mead on the largest error stalls short of the optimum at a
    point that moves with the last bits of the data, so the bound t on
    every error is made least by SLSQP with the exact slopes. An exact fit
    has no bound left to lower, which SLSQP cannot step on.
    """
    from scipy.optimize import minimize

    if np.max(np.abs(errors(start))) <= 1e-9:
        return start
    size = len(errors(start))
    bounds = {"type": "ineq",
              "fun": lambda z: np.concatenate([z[-1] - errors(z[:-1]),
                                               z[-1] + errors(z[:-1])]),
              "jac": lambda z: np.block([
                  [-slopes(z[:-1]), np.ones((size, 1))],
                  [slopes(z[:-1]), np.ones((size, 1))]])}
    best = minimize(lambda z: z[-1],
                    np.append(start, np.max(np.abs(errors(start)))),
                    jac=lambda z: np.eye(z.size)[-1], method="SLSQP",
                    constraints=[bounds],
                    options={"maxiter": 200, "ftol": tolerance})
    if not best.success:
        raise ValueError(f"{label} did not converge: {best.message}")
    return best.x[:-1]


def fit_monomial(geometries: list[Spiral], sums: list[float]
                 ) -> tuple[tuple[float, ...], float]:
    """Minimax monomial of one turn count against the sums; returns beta
    in pH and the four powers, rounded, and the largest error."""
    if len(geometries) < 5 or len(geometries) != len(sums):
        raise ValueError(f"the fit needs one sum for each of at least five "
                         f"geometries, not {len(sums)} for "
                         f"{len(geometries)}")
    if len({spiral.turns for spiral in geometries}) != 1:
        raise ValueError("the fit takes one turn count at a time")
    if any(not (isinstance(value, float) and math.isfinite(value)
                and value > 0) for value in sums):
        raise ValueError("every partial-inductance sum must be a positive "
                         "finite number")

    # least squares on the logarithms, then the minimax from there
    columns = np.array([[1.0, *map(math.log, monomial_sizes(spiral))]
                        for spiral in geometries])
    target = np.log(np.array(sums) / PICO)
    start = np.linalg.lstsq(columns, target, rcond=None)[0]

    def errors(vector):
        return np.exp(columns @ vector - target) - 1

    def slopes(vector):
        return np.exp(columns @ vector - target)[:, None] * columns

    vector = bounded_minimax(errors, slopes, start,
                             f"the inductance fit of {geometries[0].turns} "
                             "turns")
    coefficients = (round(math.exp(vector[0]), 5),
                    *(round(float(value), 5) for value in vector[1:]))
    misses = [monomial(spiral, coefficients) / value - 1
              for spiral, value in zip(geometries, sums)]
    return coefficients, max(abs(miss) for miss in misses)


def write_fit_table(path: Path, workers: int
                    ) -> dict[int, tuple[tuple[float, ...], float]]:
    """Fit every turn count; coefficients and largest error by turns."""
    geometries = fit_grid()
    began = time.monotonic()
    sums = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for value in pool.map(drawn_inductance, geometries):
            sums.append(value)
            if len(sums) % 50 == 0 or len(sums) == len(geometries):
                print(f"fit-inductance: {len(sums)} of {len(geometries)} "
                      f"drawn sums, {time.monotonic() - began:.0f} s",
                      flush=True)
    fits = {}
    for turns in FIT_GRID["turns"]:
        rows = [(spiral, value) for spiral, value in zip(geometries, sums)
                if spiral.turns == turns]
        fits[turns] = fit_monomial([spiral for spiral, _ in rows],
                                   [value for _, value in rows])
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by python -m abirs.spiral_model "
                     f"--fit-inductance {path}; do not edit.\n")
        handle.write("# L = beta d_out^a1 w^a2 d_avg^a3 s^a4; "
                     + "; ".join(f"{turns} turns beta {c[0]} a1 {c[1]} a2 "
                                 f"{c[2]} a3 {c[3]} a4 {c[4]} largest error "
                                 f"{worst * 100:.2f} %"
                                 for turns, (c, worst) in fits.items())
                     + "\n")
        table = csv.writer(handle)
        table.writerow(["w_um", "s_um", "d_um", "turns", "sum_pH",
                        "model_pH", "error_pct"])
        for spiral, value in zip(geometries, sums):
            model = monomial(spiral, fits[spiral.turns][0])
            table.writerow([spiral.w, spiral.s, spiral.d, spiral.turns,
                            f"{value * 1e12:.2f}", f"{model * 1e12:.2f}",
                            f"{(model / value - 1) * 100:.2f}"])
    return fits


# ----------------------------------------------------------------------------
# Section coupling fit
# ----------------------------------------------------------------------------

COUPLING_TABLE = Path("doc/spiral_coupling_fit.csv")
COUPLING_GRID = {"w": (2.1, 4.0, 6.0, 10.0), "s": (2.1, 3.5, 5.0),
                 "d": (15.0, 30.0, 50.0, 80.0, 120.0),
                 "turns": tuple(range(1, MAX_TURNS + 1))}


def drawn_sections(spiral: Spiral) -> tuple[list, list]:
    """Drawn centre line split at the innermost join into the two sections,
    as bars, leads cut at the marker edge."""
    segments = marked_centerline(spiral)
    inner = apothem(spiral, spiral.turns - 1)
    first, second = [], []
    for segment in segments:
        (x0, y0), (x1, y1) = segment.start, segment.end
        if (not second and segment.layer == TOP and abs(y0 - y1) < 1e-9
                and abs(abs(y0) - inner) < 1e-6 and min(x0, x1) < 0
                < max(x0, x1)):
            first.append(Segment(segment.layer, segment.start, (0.0, y0)))
            second.append(Segment(segment.layer, (0.0, y0), segment.end))
            continue
        (second if second else first).append(segment)
    if not second:
        raise ValueError(f"spiral w={spiral.w} s={spiral.s} d={spiral.d} "
                         f"n={spiral.turns}: no innermost join found")

    def bars(pieces):
        return [inductance.Bar(tuple(piece.start), tuple(piece.end),
                               spiral.w, THICKNESS[piece.layer])
                for piece in pieces]
    return bars(first), bars(second)


def drawn_section_coupling(spiral: Spiral) -> float:
    """k of the two sections from the partial sums of the drawn halves."""
    first, second = drawn_sections(spiral)
    own = [inductance.partial_sum(bars, 0.0) for bars in (first, second)]
    mutual = sum(inductance.mutual(a, b) for a in first for b in second)
    return mutual / math.sqrt(own[0] * own[1])


def coupling_grid(sizes: dict = COUPLING_GRID) -> list[Spiral]:
    """The drawable geometries of the sizes, each (w, s, turns) also at its
    least drawable d, rounded up to a whole um."""
    grid = []
    for turns in sizes["turns"]:
        for w in sizes["w"]:
            for s in sizes["s"]:
                least = float(math.ceil(least_inner_diameter(w, s, turns)))
                inner = sorted({max(least, sizes["d"][0])}
                               | {d for d in sizes["d"] if d >= least})
                grid += [Spiral(w, s, d, turns) for d in inner]
    return grid


def _coupling_columns(spiral: Spiral) -> tuple[float, float, float]:
    outer, inner = spiral.outer_diameter, spiral.d
    return 1.0, (outer - inner) / (outer + inner), spiral.pitch / (outer
                                                                    + inner)


def write_coupling_table(path: Path, workers: int,
                         sizes: dict = COUPLING_GRID
                         ) -> dict[int, tuple[float, float, float, float]]:
    """Least-squares fit of k for each turn count; coefficients with the
    largest error by turns. Prints a line as each turn count is fitted."""
    began = time.monotonic()
    grid = coupling_grid(sizes)
    groups = sorted({spiral.turns for spiral in grid})
    fits = {}
    drawn = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = {spiral: pool.submit(drawn_section_coupling, spiral)
                for spiral in grid}
        for turns in groups:
            rows = [(spiral, jobs[spiral].result()) for spiral in grid
                    if spiral.turns == turns]
            drawn.update(rows)
            columns = np.array([_coupling_columns(spiral)
                                for spiral, _ in rows])
            values = np.array([k for _, k in rows])
            solution = np.linalg.lstsq(columns, values, rcond=None)[0]
            coefficients = [round(float(value), 4) for value in solution]
            worst = float(np.max(np.abs(columns @ coefficients - values)))
            fits[turns] = (*coefficients, worst)
            print(f"fit-coupling: {turns} turns, {len(rows)} spirals, "
                  f"a {coefficients[0]} b {coefficients[1]} "
                  f"c {coefficients[2]}, largest error {worst:.3f}, "
                  f"{time.monotonic() - began:.0f} s", flush=True)
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by python -m abirs.spiral_model "
                     f"--fit-coupling {path}; do not edit.\n")
        handle.write("# k = a + b (d_out - d)/(d_out + d) + c p/(d_out + d); "
                     + "; ".join(f"{n} turns a {a} b {b} c {c} largest "
                                 f"error {worst:.3f}" for n, (a, b, c, worst)
                                 in fits.items()) + "\n")
        table = csv.writer(handle)
        table.writerow(["w_um", "s_um", "d_um", "turns", "k_drawn",
                        "k_fit"])
        for spiral in grid:
            k = drawn[spiral]
            a, b, c, _ = fits[spiral.turns]
            one, fill, pitch = _coupling_columns(spiral)
            table.writerow([spiral.w, spiral.s, spiral.d, spiral.turns,
                            f"{k:.4f}", f"{a + b * fill + c * pitch:.4f}"])
    return fits


# ----------------------------------------------------------------------------
# Series resistance
# ----------------------------------------------------------------------------

def skin_depth(resistivity: float, frequency: float) -> float:
    """Skin depth in metres."""
    return math.sqrt(resistivity / (math.pi * frequency * stack.MU_0))


def skin_factor(turns: int, w: float, s: float, thickness: float,
                depth: float) -> float:
    """Mean skin factor of a group of tracks over rho / (2 delta (w + t));
    sizes and the skin depth in um."""
    shape = math.log(w / thickness)
    single = SKIN["c0"] + SKIN["c1"] * depth / w + SKIN["c2"] * shape
    if turns == 1:
        return single
    group = (SKIN["a"] * (thickness / s) ** (SKIN["e0"] + SKIN["e1"] * shape)
             * (turns - 1) ** (SKIN["g0"] + SKIN["g1"] * shape)
             * (1 - SKIN["k"] * depth / thickness))
    return single * (1 + group)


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
    """Rs by parts in the closed form; frequency 0 gives the DC resistance.

    At the frequency the current flows in one skin depth around the whole
    perimeter of the track, 2 delta (w + t), and crowds towards the corners
    and towards the edges of the winding, which the skin factor carries.
    The resistivities are taken at the temperature.
    """
    _checked(spiral)
    if frequency < 0 or not math.isfinite(frequency):
        raise ValueError(f"frequency must be 0 or positive, not {frequency}")
    w = spiral.w * 1e-6
    under = (spiral.turns - 1) * underpass_length(spiral) * 1e-6
    winding = conductor_length(spiral) * 1e-6 - under
    leads = 2 * lead_length_inside(spiral) * 1e-6

    def per_length(rho, thickness, turns):
        if frequency == 0:
            return rho / (w * thickness)
        delta = skin_depth(rho, frequency)
        if thickness < 2 * delta:
            raise ValueError(f"the skin form needs the skin depth under "
                             f"half the thickness, not {delta * 1e6:.2f} um "
                             f"at {frequency:g} Hz")
        factor = skin_factor(turns, spiral.w, spiral.s, thickness * 1e6,
                             delta * 1e6)
        return rho * factor / (2 * delta * (w + thickness))

    top = (stack.tm2_resistivity(temperature), stack.TM2_THICKNESS)
    bottom = (stack.tm1_resistivity(temperature), stack.TM1_THICKNESS)
    cuts = vias_per_side(spiral.w) ** 2
    return Resistance(
        winding=winding * per_length(*top, spiral.turns),
        underpass=under * per_length(*bottom, 1),
        leads=leads * per_length(*bottom, 1),
        vias=2 * spiral.turns * stack.TOPVIA2_RESISTANCE / cuts)


# ----------------------------------------------------------------------------
# Series ladder
# ----------------------------------------------------------------------------
# Rs(f) of the metal is carried by the fixed R-L ladder of abirs.skin_ladder,
# held on the closed form of resistance_parts at its two anchors, so that a
# transient sees the same Rs as an .ac run. Every R of the ladder carries
# the TopMetal2 coefficient, the TopMetal1 part too (its own is 3 % lower).
# The TopVia2 arrays stay outside the ladder without a coefficient.


def ladder(spiral: Spiral) -> skin_ladder.Ladder:
    """Ladder of the metal of the whole spiral at 27 C."""
    _checked(spiral)

    def metal(frequency):
        parts = resistance_parts(spiral, frequency)
        return parts.total - parts.vias
    try:
        return skin_ladder.ladder(metal(0.0), metal)
    except ValueError as error:
        raise ValueError(f"spiral w={spiral.w} s={spiral.s} d={spiral.d} "
                         f"n={spiral.turns}: {error}") from None


def vias(spiral: Spiral) -> float:
    return resistance_parts(spiral, 0.0).vias


def ladder_impedance(spiral: Spiral, frequency: float,
                     temperature: float = stack.NOMINAL_TEMPERATURE
                     ) -> complex:
    """Series R of the whole spiral with the ladder's own inductance."""
    return (skin_ladder.impedance(ladder(spiral), frequency, temperature)
            + vias(spiral))


def series_resistance(spiral: Spiral, frequency: float = DESIGN_FREQUENCY,
                      temperature: float = stack.NOMINAL_TEMPERATURE
                      ) -> float:
    """Rs of the model, the real part of its ladder."""
    return ladder_impedance(spiral, frequency, temperature).real

# ----------------------------------------------------------------------------
# Capacitance per length
# ----------------------------------------------------------------------------
# From the fits of the two-dimensional solve of the turn bundle in the kit's
# stack, in F/m. Every turn of a bundle of three or more is an edge turn or
# an inner turn; the two turns of a pair and a lone track have fits of their
# own.


def per_length(spiral: Spiral) -> dict[str, float]:
    w, s = spiral.w, spiral.s
    return {
        "coupling": spiral_capacitance.coupling(w, s),
        "edge": spiral_capacitance.ground_edge(w, s),
        "inner": spiral_capacitance.ground_inner(w, s),
        "pair": spiral_capacitance.ground_pair(w, s),
        "single": spiral_capacitance.ground_single(w, "TopMetal2"),
        "lead": spiral_capacitance.ground_single(w, "TopMetal1"),
        "leads": spiral_capacitance.lead_pair(w, s),
        "crossing": spiral_capacitance.crossing(w, w),
    }


def turn_kind(turn: int, turns: int) -> str:
    if turns == 1:
        return "single"
    if turns == 2:
        return "pair"
    return "edge" if turn in (0, turns - 1) else "inner"

# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------
# The winding is split at its middle, the innermost join, into two sections
# of equal inductance, LA to M and M to LB, coupled by k. Every capacitance
# along the path is shared among LA, M and LB by the linear shape functions
# of the sections (the consistent matrix of a two-element ladder): a
# coupling c between path offsets u_a < 0 < u_b from the middle, with P the
# path length, gives 4 c u_a (u_a + u_b) / P^2 across LA-M,
# 4 c u_b (u_a + u_b) / P^2 across M-LB and -4 c u_a u_b / P^2 across LA-LB.
# The left and right sides mirror each other, so the two sides together
# give 4 c (u_a + u_b)^2 / P^2 on each section and no negative capacitor.
# One section (sections = 1) puts every coupling across LA-LB with the
# weight ((u_b - u_a) / P)^2 and half of the capacitance to ground on each
# lead, which is the form of equation 2.

SECTIONS = 2


class Elements(NamedTuple):
    """Element values at 27 C; capacitances in farads, conductances in
    siemens."""
    ls: float               # whole spiral, low frequency
    l_section: float        # each section, main inductor
    k_section: float
    series: skin_ladder.Ladder  # metal of the whole spiral
    vias: float
    c_section: float        # LA-M and M-LB each
    c_across: float         # LA-LB
    cox_end: float          # LA and LB each, to the end node's silicon
    cox_middle: float       # M to the middle node
    g_lateral: float        # each lead's silicon to the end node
    c_lateral: float
    g_end: float            # end node to SUB
    c_end: float
    g_middle: float         # middle node to SUB
    c_middle: float

    @property
    def cs(self) -> float:
        """Turn-to-turn capacitance as a one-section model carries it."""
        return self.c_across + self.c_section / 2


def _value(form, dcl: float, pitch: float) -> float:
    return TAN * (float(form[0]) * dcl + float(form[1]) * pitch)


@lru_cache(maxsize=None)
def half_terms(turns: int) -> tuple[tuple[int, bool, tuple, tuple], ...]:
    """(turn, inward, middle offset u, length) of every half, as linear
    forms t (a D0 + b p); u is measured from the innermost join."""
    order = winding_order(turns)
    join = (4 * turns, (turns - 1) * (1 - 4 * turns))
    terms = []
    for index, ((k, _), start) in enumerate(zip(order, _starts(turns))):
        middle = (start[0] + 2 - join[0], start[1] - 4 * k - join[1])
        terms.append((k, index < turns, middle, (4, -8 * k)))
    return tuple(terms)


@lru_cache(maxsize=None)
def underpass_terms(turns: int) -> tuple[tuple[int, bool, tuple], ...]:
    """(crossover k, inward, middle offset u) of the branch that dips to
    TopMetal1 at each crossover: the outward branch at the top crossovers
    (k even), the inward one at the bottom crossovers (k odd)."""
    starts = _starts(turns)
    join = (4 * turns, (turns - 1) * (1 - 4 * turns))
    terms = []
    for k in range(turns - 1):
        inward = k % 2 == 1
        start = starts[k + 1] if inward else starts[2 * turns - 1 - k]
        terms.append((k, inward, (start[0] - join[0],
                                  start[1] - Fraction(1, 2) - join[1])))
    return tuple(terms)


def path_length(spiral: Spiral) -> float:
    """Centre-line path from flat middle to flat middle, in um: the winding
    with the lead gap p, the span of the section shape functions."""
    return conductor_length(spiral) + spiral.pitch


def section_coupling(spiral: Spiral) -> float:
    """k between the two sections, from the fit of the partial sums."""
    a, b, c = SECTION_COUPLING[spiral.turns - 1]
    outer, inner = spiral.outer_diameter, spiral.d
    return (a + b * (outer - inner) / (outer + inner)
            + c * spiral.pitch / (outer + inner))


def _ground_weights(spiral: Spiral, values: dict[str, float]
                    ) -> tuple[float, float]:
    """Capacitance to the silicon on LA for two sections, and in all."""
    dcl, pitch = _outer_centre_um(spiral)
    length = path_length(spiral)
    end = total = 0.0
    for k, inward, middle, size in half_terms(spiral.turns):
        piece = (values[turn_kind(k, spiral.turns)] * 1e-6
                 * _value(size, dcl, pitch))
        total += piece
        if inward:
            end += piece * -2 * _value(middle, dcl, pitch) / length

    # each underpass holds TopMetal1 in place of TopMetal2 of its turns
    for k, inward, middle in underpass_terms(spiral.turns):
        replaced = (values[turn_kind(k, spiral.turns)]
                    + values[turn_kind(k + 1, spiral.turns)]) / 2
        piece = ((values["lead"] - replaced) * 1e-6
                 * underpass_length(spiral))
        total += piece
        if inward:
            end += piece * -2 * _value(middle, dcl, pitch) / length
    return end, total


def _outer_centre_um(spiral: Spiral) -> tuple[float, float]:
    return spiral.outer_diameter - spiral.w, spiral.pitch


def _turn_couplings(spiral: Spiral, values: dict[str, float]
                    ) -> tuple[float, float, float]:
    """Sidewall, crossover and lead couplings as (section, across, one
    section), in farads."""
    dcl, pitch = _outer_centre_um(spiral)
    via = crossover_offset(spiral) + spiral.w / 2
    lead = lead_offset(spiral)
    length = path_length(spiral)
    section = across = single = 0.0
    for term in sidewall_terms(spiral.turns):
        facing = (4 * TAN * (dcl - 2 * term.inner * pitch)
                  - float(term.via) * via - float(term.pitch) * pitch
                  - float(term.lead) * lead)
        c = values["coupling"] * facing * 1e-6
        inward = _value(term.inward, dcl, pitch) / length
        outward = _value(term.outward, dcl, pitch) / length
        section += 4 * c * (inward + outward) ** 2
        across += -8 * c * inward * outward
        single += 2 * c * (outward - inward) ** 2
    for a, b in crossover_terms(spiral.turns):
        weight = (TAN * (a * dcl + b * pitch) / length) ** 2
        across += values["crossing"] * weight
        single += values["crossing"] * weight
    leads = values["leads"] * lead_length_inside(spiral) * 1e-6
    return section, across + leads, single + leads


def surface_network(spiral: Spiral) -> dict[str, float]:
    """The six silicon elements of SUBSTRATE at 27 C, in S and F."""
    _checked(spiral)
    return {name: monomial(spiral, fits[spiral.turns],
                            SUBSTRATE_UNIT[name[0]])
            for name, fits in SUBSTRATE.items()}


def silicon_conductance(temperature: float) -> float:
    """Silicon conductance at temperature over that at 27 C."""
    rise = temperature - stack.NOMINAL_TEMPERATURE
    return 1 / (1 + SILICON_TC1 * rise + SILICON_TC2 * rise ** 2)


def elements(spiral: Spiral, sections: int = SECTIONS) -> Elements:
    _checked(spiral)
    if sections not in (1, 2):
        raise ValueError(f"the model has 1 or 2 sections, not {sections}")
    values = per_length(spiral)
    series = ladder(spiral)
    ls = series_inductance(spiral)
    main = ls - series.inductance
    k = section_coupling(spiral)
    end, ground = _ground_weights(spiral, values)
    lead = values["lead"] * lead_length_inside(spiral) * 1e-6
    section, across, single = _turn_couplings(spiral, values)
    network = surface_network(spiral)
    g_end, c_end = network["g_end"], network["c_end"]

    # one section has no middle node, so its silicon joins the end node
    if sections == 1:
        end, section, across = ground / 2, 0.0, single
        g_end += network["g_middle"]
        c_end += network["c_middle"]
    return Elements(
        ls=ls, l_section=main / (2 * (1 + k)), k_section=k, series=series,
        vias=vias(spiral),
        c_section=section, c_across=across,
        cox_end=end + lead, cox_middle=ground - 2 * end,
        g_lateral=network["g_lateral"], c_lateral=network["c_lateral"],
        g_end=g_end, c_end=c_end,
        g_middle=network["g_middle"], c_middle=network["c_middle"])


def end_network(name: str, ends: tuple[str, str], substrate: str,
                spiral: Spiral) -> list[str]:
    """SPICE lines of the end node's network for an extraction: the two
    oxide capacitances, each lead's silicon to the end node and the end
    node's path to SUB, the network that postsim = 1 drops whole.

    Cox runs from each lead end to an inner node, so signoff, which reads
    a resistor between two nets as wiring, never joins a lead to SUB.
    """
    e = elements(spiral)
    node = f"{name}_sub_end"
    law = f"tc1={SILICON_TC1:.6g} tc2={SILICON_TC2:.6g}"
    lines = []
    for tag, terminal in zip("AB", ends):
        inner = f"{name}_sub_{tag.lower()}"
        lines += [f"CX{name}_{tag} {terminal} {inner} {e.cox_end:.6g}",
                  f"RL{name}_{tag} {inner} {node} {1 / e.g_lateral:.6g} "
                  f"{law}",
                  f"CL{name}_{tag} {inner} {node} {e.c_lateral:.6g}"]
    return lines + [f"RE{name} {node} {substrate} {1 / e.g_end:.6g} {law}",
                    f"CE{name} {node} {substrate} {e.c_end:.6g}"]

# ----------------------------------------------------------------------------
# Two-port
# ----------------------------------------------------------------------------


def node_admittance(spiral: Spiral, frequency: float,
                    temperature: float = stack.NOMINAL_TEMPERATURE,
                    sections: int = SECTIONS,
                    surface_grounded: bool = False) -> np.ndarray:
    """Admittance matrix of LA, M and LB with SUB as the reference."""
    return _admittance(elements(spiral, sections), frequency, temperature,
                       surface_grounded)


# nodes of the full network; the last four are eliminated
LA, MID, LB, SILICON_A, SILICON_B, END, MIDDLE = range(7)


def _stamp(matrix: np.ndarray, i: int, j: int | None, y: complex) -> None:
    matrix[i, i] += y
    if j is not None:
        matrix[j, j] += y
        matrix[i, j] -= y
        matrix[j, i] -= y


SHORT = 1e9    # S, ties a silicon node to SUB


def _admittance(e: Elements, frequency: float, temperature: float,
                surface_grounded: bool = False,
                node_coupling: tuple[float, float] = (0.0, 0.0)
                ) -> np.ndarray:
    omega = 2 * math.pi * frequency
    resistive = (skin_ladder.impedance(e.series, frequency, temperature)
                 + e.vias) / 2
    self_term = resistive + 1j * omega * e.l_section
    mutual = 1j * omega * e.k_section * e.l_section
    branches = np.linalg.inv(np.array([[self_term, mutual],
                                       [mutual, self_term]]))
    incidence = np.zeros((2, 7))
    incidence[0, [LA, MID]] = 1, -1
    incidence[1, [MID, LB]] = 1, -1
    matrix = incidence.T @ branches @ incidence
    for i, j, c in ((LA, MID, e.c_section), (MID, LB, e.c_section),
                    (LA, LB, e.c_across)):
        _stamp(matrix, i, j, 1j * omega * c)

    # silicon, with its conductances at the temperature
    scale = silicon_conductance(temperature)
    lateral = scale * e.g_lateral + 1j * omega * e.c_lateral
    for lead, silicon in ((LA, SILICON_A), (LB, SILICON_B)):
        _stamp(matrix, lead, silicon, 1j * omega * e.cox_end)
        _stamp(matrix, silicon, END, lateral)
    _stamp(matrix, END, None, scale * e.g_end + 1j * omega * e.c_end)
    _stamp(matrix, MID, MIDDLE, 1j * omega * e.cox_middle)
    _stamp(matrix, MIDDLE, None,
           scale * e.g_middle + 1j * omega * e.c_middle)
    if any(node_coupling):
        _stamp(matrix, END, MIDDLE,
               scale * node_coupling[0] + 1j * omega * node_coupling[1])
    if surface_grounded:
        for node in (SILICON_A, SILICON_B, END, MIDDLE):
            _stamp(matrix, node, None, SHORT)

    # eliminate the silicon nodes
    kept, inner = [LA, MID, LB], [SILICON_A, SILICON_B, END, MIDDLE]
    return (matrix[np.ix_(kept, kept)] - matrix[np.ix_(kept, inner)]
            @ np.linalg.solve(matrix[np.ix_(inner, inner)],
                              matrix[np.ix_(inner, kept)]))


def lead_branch(spiral: Spiral, frequency: float,
                temperature: float = stack.NOMINAL_TEMPERATURE) -> complex:
    """Admittance of the one-section substrate network seen from LA with
    LB and SUB grounded: Cox_A in series with the silicon, which meets
    the end node's path to SUB in parallel with the way to LB."""
    e = elements(spiral, sections=1)
    omega = 2 * math.pi * frequency
    scale = silicon_conductance(temperature)
    lateral = scale * e.g_lateral + 1j * omega * e.c_lateral
    oxide = 1j * omega * e.cox_end
    to_lb = 1 / (1 / lateral + 1 / oxide)
    node = scale * e.g_end + 1j * omega * e.c_end + to_lb
    return 1 / (1 / oxide + 1 / lateral + 1 / node)


def _input(matrix: np.ndarray, grounded: bool) -> complex:
    if grounded:
        voltages = np.linalg.solve(matrix[:2, :2], np.array([1, 0]))
        return complex(voltages[0])
    voltages = np.linalg.solve(matrix, np.array([1, 0, -1]))
    return complex(voltages[0] - voltages[2])


def impedance(spiral: Spiral, frequency: float,
              temperature: float = stack.NOMINAL_TEMPERATURE,
              sections: int = SECTIONS, grounded: bool = True) -> complex:
    """Zin at LA with LB grounded, or across the leads with SUB grounded."""
    return _input(node_admittance(spiral, frequency, temperature, sections),
                  grounded)


def quality(spiral: Spiral, frequency: float = DESIGN_FREQUENCY,
            temperature: float = stack.NOMINAL_TEMPERATURE) -> float:
    """Im(Z)/Re(Z) of the sectioned model with LB grounded."""
    z = impedance(spiral, frequency, temperature)
    return z.imag / z.real


def effective_inductance(spiral: Spiral, frequency: float,
                         temperature: float = stack.NOMINAL_TEMPERATURE
                         ) -> float:
    """Im(Z)/omega with LB grounded, henries."""
    return impedance(spiral, frequency, temperature).imag / (
        2 * math.pi * frequency)


RESONANCE_SCAN = (1e9, 400e9, 300)      # Hz, start, stop, points


def self_resonance(spiral: Spiral, sections: int = SECTIONS,
                   grounded: bool = True, surface_grounded: bool = False,
                   node_coupling: tuple[float, float] = (0.0, 0.0)
                   ) -> float:
    """First zero of Im(Z) from above, LB grounded or across the leads,
    with the silicon's nodes as the model has them or all tied to SUB.
    node_coupling (S, F) adds an element between the end and middle
    nodes, which the model leaves out (section 1.4 of the method)."""
    from scipy.optimize import brentq

    e = elements(spiral, sections)
    low, high, points = RESONANCE_SCAN

    def reactance(f):
        return _input(_admittance(e, f, stack.NOMINAL_TEMPERATURE,
                                  surface_grounded, node_coupling),
                      grounded).imag

    frequencies = np.geomspace(low, high, points)
    previous = reactance(frequencies[0])
    for f0, f1 in zip(frequencies, frequencies[1:]):
        current = reactance(f1)
        if previous > 0 >= current:
            return brentq(reactance, f0, f1, xtol=1e3)
        previous = current
    raise ValueError(f"spiral w={spiral.w} s={spiral.s} d={spiral.d} "
                     f"n={spiral.turns}: no self-resonance below "
                     f"{high / 1e9:g} GHz")

# ----------------------------------------------------------------------------
# Self-resonance rule and spiral chooser
# ----------------------------------------------------------------------------
# The self-resonance with LB grounded must stay 1.1 times above the top of
# the band, so that a spiral whose capacitance is 20 % above the model's
# still resonates above the band.

BAND_TOP        = 40e9       # Hz
RESONANCE_RULE  = 1.1
CHOOSER_GRID = {"w": FIT_GRID["w"], "s": FIT_GRID["s"],
                "turns": FIT_GRID["turns"]}
CHOOSER_D = FIT_RANGE["d"]   # um, inner diameters searched
D_STEP = 0.5                 # um, d is rounded up to this step


class SpiralChoiceError(ValueError):
    pass


def least_resonance(band_top: float = BAND_TOP) -> float:
    return RESONANCE_RULE * band_top


def rule_line(label: str, spiral: Spiral,
              band_top: float = BAND_TOP) -> str:
    """Build report line of one spiral with its self-resonance."""
    resonance = self_resonance(spiral)
    bound = self_resonance(spiral, surface_grounded=True)
    line = (f"{label}: w {spiral.w:g} s {spiral.s:g} d {spiral.d:g} "
            f"n {spiral.turns}, Ls {series_inductance(spiral) * 1e12:.0f} "
            f"pH, self-resonance {resonance / 1e9:.1f} GHz with LB grounded "
            f"({bound / 1e9:.1f} GHz with the surface nodes grounded)")
    if resonance < least_resonance(band_top):
        line += (f", under the rule's {least_resonance(band_top) / 1e9:.1f}"
                 " GHz (listed until the sizing replaces it)")
    return line


def choose(inductance: float, band_top: float = BAND_TOP,
           frequency: float = DESIGN_FREQUENCY) -> Spiral:
    """Spiral of the given Ls with the highest Q at the frequency among
    those whose self-resonance meets the rule."""
    from scipy.optimize import brentq

    if not (isinstance(inductance, float) and math.isfinite(inductance)
            and inductance > 0):
        raise SpiralChoiceError(f"asked inductance must be a positive "
                                f"number of henries, not {inductance!r}")
    least = least_resonance(band_top)
    best, best_q, highest = None, -math.inf, 0.0
    for turns in CHOOSER_GRID["turns"]:
        for w in CHOOSER_GRID["w"]:
            for s in CHOOSER_GRID["s"]:
                low = max(CHOOSER_D[0], least_inner_diameter(w, s, turns))
                high = CHOOSER_D[1]
                if low >= high:
                    continue

                def excess(d):
                    return series_inductance(Spiral(w, s, d, turns)) \
                        - inductance
                if excess(low) > 0 or excess(high) < 0:
                    continue
                d = math.ceil(brentq(excess, low, high) / D_STEP) * D_STEP
                spiral = Spiral(w, s, min(d, high), turns)
                check_fit_range(spiral, f"w {w:g} s {s:g} d {spiral.d:g} "
                                f"n {turns} of the chooser")
                try:
                    resonance = self_resonance(spiral)
                except ValueError:
                    continue
                highest = max(highest, resonance)
                if resonance < least:
                    continue
                q = quality(spiral, frequency)
                if q > best_q:
                    best, best_q = spiral, q
    if best is None:
        raise SpiralChoiceError(
            f"no spiral of {inductance * 1e12:.0f} pH meets the "
            f"self-resonance rule ({RESONANCE_RULE:g} times "
            f"{band_top / 1e9:g} GHz, {least / 1e9:.1f} GHz with LB "
            f"grounded); the highest found is {highest / 1e9:.1f} GHz")
    return best


def q_equation2(spiral: Spiral, frequency: float = DESIGN_FREQUENCY,
                temperature: float = stack.NOMINAL_TEMPERATURE) -> float:
    """Equation 2 of the switch paper with LB grounded, on one section.

    Rs and Ls are the ladder's series values at the frequency and Rp and
    Cp the parallel form of the substrate network seen from LA, so the
    result is the exact Q of the model with sections = 1.
    """
    e = elements(spiral, sections=1)
    omega = 2 * math.pi * frequency
    series = (ladder_impedance(spiral, frequency, temperature)
              + 1j * omega * 2 * e.l_section * (1 + e.k_section))
    rs, ls = series.real, series.imag / omega
    branch = lead_branch(spiral, frequency, temperature)
    rp, cp = 1 / branch.real, branch.imag / omega
    ratio = omega * ls / rs
    capacitance = e.c_across + cp
    return (ratio * rp / (rp + (ratio ** 2 + 1) * rs)
            * (1 - rs ** 2 * capacitance / ls
               - omega ** 2 * ls * capacitance))

# ----------------------------------------------------------------------------
# SPICE library
# ----------------------------------------------------------------------------


def _number(value) -> str:
    if isinstance(value, Fraction) and value.denominator == 1:
        return str(value.numerator)
    if isinstance(value, int):
        return str(value)
    return repr(float(value))


def _signed(value) -> str:
    """A term to follow another: '+ 0.5' or '- 0.5'."""
    return f"- {_number(-value)}" if value < 0 else f"+ {_number(value)}"


def _times(value, name: str) -> str:
    return name if value == 1 else f"{_number(value)}*{name}"


def _linear(first: str, a, second: str, b) -> str:
    if not b:
        return _times(a, first)
    if not a:
        return _times(b, second) if b > 0 else f"-{_times(-b, second)}"
    sign = "-" if b < 0 else "+"
    return f"{_times(a, first)} {sign} {_times(abs(b), second)}"


def _form(form) -> str:
    return f"tn*({_linear('dcl', form[0], 'pitch', form[1])})"


def _facing_text(term: Facing) -> str:
    facing = f"4*tn*(dcl - {2 * term.inner}*pitch)"
    for value, name in ((term.via, "xvia"), (term.pitch, "pitch"),
                        (term.lead, "xlead")):
        if value:
            facing += f" - {_times(value, name)}"
    return facing


def _section_text(turns: int) -> str:
    lines = []
    for term in sidewall_terms(turns):
        total = (term.inward[0] + term.outward[0],
                 term.inward[1] + term.outward[1])
        lines.append(f"4*({_facing_text(term)})*({_form(total)})^2")
    return "\n+   + ".join(lines) if lines else "0"


def _across_text(turns: int) -> str:
    lines = [f"8*({_facing_text(term)})*({_form(term.inward)})"
             f"*({_form(term.outward)})" for term in sidewall_terms(turns)]
    return "-" + "\n+   - ".join(lines) if lines else "0"


def _single_text(turns: int) -> str:
    lines = []
    for term in sidewall_terms(turns):
        distance = (term.outward[0] - term.inward[0],
                    term.outward[1] - term.inward[1])
        lines.append(f"2*({_facing_text(term)})*({_form(distance)})^2")
    return "\n+   + ".join(lines) if lines else "0"


def _crossover_text(turns: int) -> str:
    lines = [f"({_form((a, b))})^2" for a, b in crossover_terms(turns)]
    return " + ".join(lines) if lines else "0"


KIND_PARAMETER = {"single": "csingle", "pair": "cpair", "edge": "cedge",
                  "inner": "cinner"}


def _ground_text(turns: int, inward_only: bool) -> str:
    """Sum over halves of c_kind times the length, or, for the lead's
    share, times -2 u / P over the inward halves."""
    sums: dict[str, list] = {}
    for k, inward, middle, size in half_terms(turns):
        if inward_only and not inward:
            continue
        kind = KIND_PARAMETER[turn_kind(k, turns)]
        sums.setdefault(kind, [])
        sums[kind].append((middle, size))
    terms = []
    for kind, halves in sums.items():
        if inward_only:
            # product of two linear forms, collected as a quadratic form
            quadratic = [Fraction(0)] * 3
            for (a, b), (c, d) in halves:
                quadratic[0] += a * c
                quadratic[1] += a * d + b * c
                quadratic[2] += b * d
            parts = [(-2 * value, name) for value, name in zip(
                quadratic, ("dcl^2", "dcl*pitch", "pitch^2")) if value]
            text = f"{_number(parts[0][0])}*{parts[0][1]}" + "".join(
                f" {_signed(value)}*{name}" for value, name in parts[1:])
            terms.append(f"{kind}*tn*tn*({text})/plen")
        else:
            a = sum(size[0] for _, size in halves)
            b = sum(size[1] for _, size in halves)
            terms.append(f"{kind}*{_form((a, b))}")
    for k, inward, middle in underpass_terms(turns):
        if inward_only and not inward:
            continue
        replaced = (f"(clead - ({KIND_PARAMETER[turn_kind(k, turns)]} + "
                    f"{KIND_PARAMETER[turn_kind(k + 1, turns)]})/2)*lcross")
        if inward_only:
            terms.append(f"{replaced}*(-2)*{_form(middle)}/plen")
        else:
            terms.append(replaced)
    return " + ".join(terms)


def _coupling_text(turns: int) -> str:
    a, b, c = SECTION_COUPLING[turns - 1]
    return (f"{_number(a)} {_signed(b)}*(dout - d)/(dout + d)"
            f" {_signed(c)}*pitch/(dout + d)")


def _monomial_text(coefficients: tuple, unit: float) -> str:
    # the sizes in um are the body's parameters dsize, wsize, asize, ssize
    beta, *powers = coefficients
    sizes = ("dsize", "wsize", "asize", "ssize")
    return f"{_number(beta * unit)}" + "".join(
        f"*pow({size}, {_number(power)})"
        for size, power in zip(sizes, powers))


def _inductance_text(turns: int) -> str:
    return _monomial_text(INDUCTANCE[turns], PICO)


def _substrate_text(name: str, turns: int) -> str:
    return _monomial_text(SUBSTRATE[name][turns], SUBSTRATE_UNIT[name[0]])


def _by_turns(text) -> str:
    # nr_r outside the fitted turn counts ends in 1/0, which stops ngspice
    branches = [f"nr_r == {n} ? ({text(n)}) :"
                for n in range(1, MAX_TURNS + 1)]
    return "\n+   " + "\n+   ".join(branches) + " 1/0"


BODY = """\
.subckt {name} LA LB SUB w=5e-6 s=2.1e-6 d=60e-6 nr_r=3 postsim=0 sections=2
* geometry
.param tn     = {{sqrt(2) - 1}}
.param pitch  = {{w + s}}
.param dout   = {{d + 2*nr_r*w + 2*(nr_r - 1)*s}}
* sizes in um, the variables of the monomials
.param dsize  = {{dout/1e-6}}
.param wsize  = {{w/1e-6}}
.param asize  = {{(dout + d)/2e-6}}
.param ssize  = {{s/1e-6}}
.param dcl    = {{dout - w}}
.param length = {{8*tn*nr_r*(d + w)
+               + 2*tn*pitch*(nr_r - 1)*(4*nr_r + 1) - pitch}}
.param plen   = {{length + pitch}}
.param xvia   = {{(s + {margin})*sqrt(2) - pitch/2 + w + w/sqrt(2)}}
.param xlead  = {{pitch/2}}
.param lcross = {{2*xvia - pitch + sqrt(2)*pitch}}
.param lunder = {{(nr_r - 1)*lcross}}
.param lin    = {{1.5*w + {clear}}}
* series resistance
.param cuts   = {{floor((w - {via_room})/{via_pitch} + 1e-9) + 1}}
.param rvias  = {{2*nr_r*{rvia}/cuts^2}}
.param lwind  = {{length - lunder}}
.param llow   = {{lunder + 2*lin}}
.param rdc    = {{{rho2}*lwind/(w*{tm2}) + {rho1}*llow/(w*{tm1})}}
.param shape2 = {{ln(w/{tm2})}}
.param shape1 = {{ln(w/{tm1})}}
.param group  = {{nr_r == 1 ? 0 : {a}*pow({tm2}/s, {e0} {e1}*shape2)
+               *pow(max(nr_r - 1, 1), {g0} {g1}*shape2)}}
{anchors}
.param rhalf  = {{rdc/2}}
.param thalfa = {{rta/2}}
.param thalfb = {{rtb/2}}
{ladder}
* inductance
.param lval   = {{{inductance}}}
.param ksec   = {{{coupling}}}
.param lsec   = {{(lval - 2*(sal1 + sal2))/(2*(1 + ksec))}}
* capacitance per length
.param ccoup  = {{{c_coupling}}}
.param cedge  = {{{c_edge}}}
.param cinner = {{{c_inner}}}
.param cpair  = {{{c_pair}}}
.param csingle = {{{c_single}}}
.param clead  = {{{c_lead}}}
.param cleads = {{{c_leads}}}
.param ccross = {{{c_crossing}}}
* capacitance along the winding
.param csec   = {{ccoup/plen^2*({section})}}
.param cacr   = {{ccoup/plen^2*({across})
+               + ccross/plen^2*({crossing}) + cleads*lin}}
.param cone   = {{ccoup/plen^2*({single})
+               + ccross/plen^2*({crossing}) + cleads*lin}}
.param gall   = {{{ground}}}
.param gend   = {{{ground_end}}}
.param gx     = {{sections == 1 ? gall/2 : gend}}
.param cxend  = {{gx + clead*lin}}
.param cxmid  = {{gall - 2*gx}}
* silicon, two surface nodes
.param gsl    = {{{g_lateral}}}
.param csl    = {{{c_lateral}}}
.param gse    = {{{g_end}}}
.param cse    = {{{c_end}}}
.param gsm    = {{{g_middle}}}
.param csm    = {{{c_middle}}}
.param gsx    = {{sections == 1 ? gse + gsm : gse}}
.param csx    = {{sections == 1 ? cse + csm : cse}}
* postsim=1 opens both Cox of the end node through a zero capacitance, so
* the end node's network hangs from SUB alone, because the extraction
* writes that network itself.
.param keep   = {{postsim > 0 ? 0 : 1}}
* section LA to mid
LS1 LA a1  {{lsec}}
{section_a}
RV1 a2 mid {{rvias/2}}
* section mid to LB
LS2 mid b1 {{lsec}}
{section_b}
RV2 b2 LB  {{rvias/2}}
KS  LS1 LS2 {{ksec}}
* turn to turn
CAM LA mid {{sections == 1 ? 0 : csec}}
CMB mid LB {{sections == 1 ? 0 : csec}}
CAB LA LB  {{sections == 1 ? cone : cacr}}
* end node
CXA LA xa  {{cxend*keep}}
RLA xa se  {{1/gsl}} tc1={silicon_tc1} tc2={silicon_tc2}
CLA xa se  {{csl}}
CXB LB xb  {{cxend*keep}}
RLB xb se  {{1/gsl}} tc1={silicon_tc1} tc2={silicon_tc2}
CLB xb se  {{csl}}
RSE se SUB {{1/gsx}} tc1={silicon_tc1} tc2={silicon_tc2}
CSE se SUB {{csx}}
* middle node
CXM mid xm {{cxmid}}
RSM xm SUB {{1/gsm}} tc1={silicon_tc1} tc2={silicon_tc2}
CSM xm SUB {{csm}}
.ends {name}
"""


def _anchor_text(name: str, frequency: float) -> str:
    """Closed-form Rs of the metal at an anchor, as .param lines."""
    values = {"pi": _number(math.pi), "mu0": _number(stack.MU_0),
              "rho2": _number(stack.tm2_resistivity()),
              "rho1": _number(stack.tm1_resistivity()),
              "tm2": _number(stack.TM2_THICKNESS),
              "tm1": _number(stack.TM1_THICKNESS),
              "f": _number(frequency), "n": name,
              **{key: _number(value) for key, value in SKIN.items()}}
    return """\
.param d2{n}    = {{sqrt({rho2}/({pi}*{f}*{mu0}))}}
.param d1{n}    = {{sqrt({rho1}/({pi}*{f}*{mu0}))}}
.param f2{n}    = {{({c0} + {c1}*d2{n}/w + {c2}*shape2)
+               *(1 + group*(1 - {k}*d2{n}/{tm2}))}}
.param f1{n}    = {{{c0} + {c1}*d1{n}/w + {c2}*shape1}}
.param rt{n}    = {{{rho2}*lwind*f2{n}/(2*d2{n}*(w + {tm2}))
+               + {rho1}*llow*f1{n}/(2*d1{n}*(w + {tm1}))}}""".format(**values)


def spice_library() -> str:
    via_room, via_pitch = via_spacing()
    values = {
        "pi": _number(math.pi),
        "margin": _number(CROSSOVER_MARGIN * 1e-6),
        "mu0": _number(stack.MU_0),
        "rho2": _number(stack.tm2_resistivity()),
        "rho1": _number(stack.tm1_resistivity()),
        "tm1": _number(stack.TM1_THICKNESS),
        "tm2": _number(stack.TM2_THICKNESS),
        "clear": _number(CLEAR_ZONE / 1e6),
        "anchors": "\n".join(_anchor_text(name, frequency) for name, frequency
                             in zip("ab", skin_ladder.ANCHORS)),
        "ladder": "\n".join(line for prefix in ("sa", "sb")
                             for line in skin_ladder.param_lines(
                                 "rhalf", "thalfa", "thalfb", prefix)),
        "section_a": "\n".join(skin_ladder.element_lines("sa", "a1", "a2",
                                                          "rhalf")),
        "section_b": "\n".join(skin_ladder.element_lines("sb", "b1", "b2",
                                                          "rhalf")),
        "a": _number(SKIN["a"]), "e0": _number(SKIN["e0"]),
        "g0": _number(SKIN["g0"]), "e1": _signed(SKIN["e1"]),
        "g1": _signed(SKIN["g1"]),
        "via_room": _number(via_room / 1e6),
        "via_pitch": _number(via_pitch / 1e6),
        "rvia": _number(stack.TOPVIA2_RESISTANCE),
        "silicon_tc1": _number(SILICON_TC1),
        "silicon_tc2": _number(SILICON_TC2),
        **{name: _by_turns(lambda n, name=name: _substrate_text(name, n))
           for name in SUBSTRATE},
        "inductance": _by_turns(_inductance_text),
        "coupling": _by_turns(_coupling_text),
        "c_coupling": spiral_capacitance.spice_coupling(),
        "c_edge": spiral_capacitance.spice_ground_edge(),
        "c_inner": spiral_capacitance.spice_ground_inner(),
        "c_pair": spiral_capacitance.spice_ground_pair(),
        "c_single": spiral_capacitance.spice_ground_single("TopMetal2"),
        "c_lead": spiral_capacitance.spice_ground_single("TopMetal1"),
        "c_leads": spiral_capacitance.spice_lead_pair(),
        "c_crossing": spiral_capacitance.spice_crossing("w", "w"),
        "section": _by_turns(_section_text),
        "across": _by_turns(_across_text),
        "single": _by_turns(_single_text),
        "crossing": _by_turns(_crossover_text),
        "ground": _by_turns(lambda n: _ground_text(n, False)),
        "ground_end": _by_turns(lambda n: _ground_text(n, True)),
    }
    header = [
        "* Generated by abirs.spiral_model (python -m abirs.spiral_model "
        "--write-lib models/inductor2.lib); do not edit.",
        "* " + "-" * 76,
        "* inductor2.lib   sectioned model of the octagonal TopMetal2 spiral",
        "* " + "-" * 76,
        "* SI units. The kit's LVS deck extracts the spiral as inductor, so",
        "* the same body is defined under both names. Every metal resistor",
        "* follows the simulation temperature through tc1 about 27 C, and",
        "* every silicon resistor through tc1 and tc2.",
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
                        help="refit the inductance and write the fit table")
    parser.add_argument("--fit-coupling", type=Path, metavar="PATH",
                        help="refit the section coupling and write its table")
    parser.add_argument("--choose", type=float, metavar="HENRIES",
                        help="print the spiral that the chooser picks for Ls")
    parser.add_argument("--workers", type=int,
                        default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    if (args.write_lib is None and args.fit_inductance is None
            and args.fit_coupling is None and args.choose is None):
        parser.print_usage(sys.stderr)
        return 2
    if args.choose is not None:
        try:
            spiral = choose(args.choose)
        except SpiralChoiceError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(rule_line("chosen", spiral) + f", Q {quality(spiral):.1f} at "
              f"{DESIGN_FREQUENCY / 1e9:g} GHz")
    if args.fit_coupling is not None:
        began = time.monotonic()
        fits = write_coupling_table(args.fit_coupling, args.workers)
        print(f"fit-coupling: {len(coupling_grid())} spirals in {len(fits)} "
              f"groups, largest error "
              f"{max(fit[3] for fit in fits.values()):.3f} in k, "
              f"{time.monotonic() - began:.0f} s", flush=True)
    if args.fit_inductance is not None:
        began = time.monotonic()
        fits = write_fit_table(args.fit_inductance, args.workers)
        for turns, (coefficients, worst) in fits.items():
            print(f"fit-inductance: {turns} turns, beta {coefficients[0]} "
                  f"a1 {coefficients[1]} a2 {coefficients[2]} a3 "
                  f"{coefficients[3]} a4 {coefficients[4]}, largest error "
                  f"{worst * 100:.2f} %", flush=True)
        print(f"fit-inductance: {len(fit_grid())} geometries, "
              f"{time.monotonic() - began:.0f} s", flush=True)
    if args.write_lib is not None:
        write_library(args.write_lib)
    return 0


if __name__ == "__main__":
    sys.exit(main())
