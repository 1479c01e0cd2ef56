# ----------------------------------------------------------------------------
# crosssection.py   two-dimensional current solve of a spiral side
# ----------------------------------------------------------------------------
# The second simulation for the series resistance of the spiral model. The
# tracks of one side of the spiral lie side by side and carry the same
# current. Each track is cut into rectangular filaments on a mesh graded
# towards its surfaces, and the filament currents follow from the partial
# resistance and inductance per unit length, with one voltage per track.

import itertools
import math
import sys
import time

import numpy as np

from abirs import stack
from abirs.spiral_geometry import Spiral, centerline, turn_at
from abirs.spiral_model import bounded_minimax

MU_0 = 4e-7 * math.pi
UM = 1e-6

# ----------------------------------------------------------------------------
# Mesh
# ----------------------------------------------------------------------------

FINE = 0.2         # first cell, in skin depths
COARSE = 1.5       # largest cell, in skin depths
GROWTH = 1.25      # ratio of neighbouring cells


def graded_edges(length: float, depth: float) -> np.ndarray:
    """Cell edges over [0, length], fine at both ends, in um."""
    half = length / 2
    edges, step = [0.0], FINE * depth
    while edges[-1] + step < half:
        edges.append(edges[-1] + step)
        step = min(step * GROWTH, COARSE * depth)
    left = np.array(edges + [half])
    return np.concatenate([left, length - left[-2::-1]])


def skin_depth(resistivity: float, frequency: float) -> float:
    """Skin depth in um; resistivity in ohm m."""
    return math.sqrt(resistivity / (math.pi * frequency * MU_0)) / UM

# ----------------------------------------------------------------------------
# Solve
# ----------------------------------------------------------------------------


def track_resistances(turns: int, width: float, space: float,
                      thickness: float, resistivity: float,
                      frequency: float) -> np.ndarray:
    """Resistance per metre of each track when all carry the same current.

    Sizes in um, resistivity in ohm m. Track 0 is at one edge of the group.
    """
    depth = skin_depth(resistivity, frequency)
    across = graded_edges(width, depth)
    through = graded_edges(thickness, depth)
    x_mid = (across[1:] + across[:-1]) / 2
    y_mid = (through[1:] + through[:-1]) / 2
    x_size = np.diff(across)
    y_size = np.diff(through)

    x, y, a, b, track = [], [], [], [], []
    for index in range(turns):
        grid_x, grid_y = np.meshgrid(x_mid + index * (width + space), y_mid,
                                     indexing="ij")
        size_x, size_y = np.meshgrid(x_size, y_size, indexing="ij")
        x.append(grid_x.ravel())
        y.append(grid_y.ravel())
        a.append(size_x.ravel())
        b.append(size_y.ravel())
        track.append(np.full(grid_x.size, index))
    x, y, a, b = (np.concatenate(values) for values in (x, y, a, b))
    track = np.concatenate(track)
    count = x.size

    # self terms by the geometric mean distance of a rectangle
    distance = np.hypot(x[:, None] - x[None, :], y[:, None] - y[None, :])
    np.fill_diagonal(distance, 0.2235 * (a + b))
    inductance = -MU_0 / (2 * math.pi) * np.log(distance * UM)
    resistance = resistivity / (a * b * UM * UM)

    omega = 2 * math.pi * frequency
    system = np.zeros((count + turns, count + turns), dtype=complex)
    system[:count, :count] = 1j * omega * inductance
    system[np.arange(count), np.arange(count)] += resistance
    right = np.zeros(count + turns, dtype=complex)
    for index in range(turns):
        members = track == index
        system[:count, count + index][members] = -1.0
        system[count + index, :count][members] = 1.0
        right[count + index] = 1.0
    currents = np.linalg.solve(system, right)[:count]

    loss = resistance * np.abs(currents) ** 2
    return np.array([loss[track == index].sum() for index in range(turns)])

# ----------------------------------------------------------------------------
# Drawn winding
# ----------------------------------------------------------------------------


def segment_turn(spiral: Spiral, segment) -> int:
    """The turn whose apothem is nearest to that of a segment's midpoint."""
    return turn_at(spiral, ((segment.start[0] + segment.end[0]) / 2,
                            (segment.start[1] + segment.end[1]) / 2))


def turn_lengths(spiral: Spiral, layer: str = "TopMetal2") -> list[float]:
    """Drawn centre-line length of each turn on one layer, in um.

    A segment belongs to the turn whose apothem is nearest to that of its
    midpoint. The leads are left out.
    """
    lengths = [0.0] * spiral.turns
    for segment in centerline(spiral)[1:-1]:
        if segment.layer == layer:
            lengths[segment_turn(spiral, segment)] += segment.length
    return lengths


def winding_resistance(spiral: Spiral, thickness: float, resistivity: float,
                       frequency: float) -> float:
    """TopMetal2 winding resistance in ohms from the solve of one side."""
    per_metre = track_resistances(spiral.turns, spiral.w, spiral.s,
                                  thickness, resistivity, frequency)
    return float(sum(value * length * UM for value, length
                     in zip(per_metre, turn_lengths(spiral))))

# ----------------------------------------------------------------------------
# Crowding fit
# ----------------------------------------------------------------------------
# The spiral model's crowding coefficients come from this fit:
# python tests/crosssection.py, run from the project's root.

FIT_WIDTHS = (4.0, 5.0, 6.0, 7.0, 8.0, 10.0)
FIT_SPACES = (2.1, 2.5, 3.0, 4.0)
FIT_TURNS = (1, 2, 3, 4)
FIT_TEMPERATURES = (-40.0, 27.0, 125.0)


def crowding_fit(frequency: float = 33e9) -> tuple[float, float, float]:
    """Least-squares base and edge coefficients and the largest error.

    Each track's solved resistance is divided by rho / (2 delta (w + t)),
    and the quotient is fitted as base + edge (n - 1) (w / p) / (2 m + 1)^2
    in relative terms.
    """
    rows, targets = [], []
    for temperature, width, space, turns in itertools.product(
            FIT_TEMPERATURES, FIT_WIDTHS, FIT_SPACES, FIT_TURNS):
        rho = stack.tm2_resistivity(temperature)
        depth = skin_depth(rho, frequency)
        thickness = stack.TM2_THICKNESS / UM
        solved = track_resistances(turns, width, space, thickness, rho,
                                   frequency)
        unit = rho / (2 * depth * (width + thickness) * UM * UM)
        for index, value in enumerate(solved):
            edge = min(index, turns - 1 - index)
            rows.append([1.0, (turns - 1) * width / (width + space)
                         / (2 * edge + 1) ** 2])
            targets.append(value / unit)
    rows, targets = np.array(rows), np.array(targets)
    coefficients = np.linalg.lstsq(rows / targets[:, None],
                                   np.ones_like(targets), rcond=None)[0]
    worst = np.max(np.abs(rows @ coefficients / targets - 1))
    return float(coefficients[0]), float(coefficients[1]), float(worst)


# ----------------------------------------------------------------------------
# Skin factor fit
# ----------------------------------------------------------------------------
# A wider form for the series ladder's anchors, fitted over 20 to 45 GHz on
# a grid beyond the crowding fit's: python tests/crosssection.py skin. The
# factor is that of the winding as a whole, the mean over its tracks, which
# equals the length-weighted mean when the factor is symmetric about the
# middle turn and the turn lengths are linear in the turn index.
#
#   F = (c0 + c1 delta/w + c2 ln(w/t)) (1 + M),   M = 0 for one track
#   M = a (t/s)^(e0 + e1 ln(w/t)) (n - 1)^(g0 + g1 ln(w/t)) (1 - k delta/t)
#
# The first bracket is fitted to single tracks of both top metals, M to the
# groups of TopMetal2 tracks, the worst relative error made least.

SKIN_WIDTHS = (2.1, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
SKIN_SPACES = (2.1, 3.0, 4.0, 5.0)
SKIN_TURNS = (1, 2, 3, 4, 5)
SKIN_FREQUENCIES = (20e9, 26.5e9, 33e9, 40e9, 45e9)
SKIN_NAMES = ("c0", "c1", "c2", "a", "e0", "e1", "g0", "g1", "k")


def single_factor(coefficients: dict[str, float], width: float,
                  thickness: float, depth: float) -> float:
    c = coefficients
    return (c["c0"] + c["c1"] * depth / width
            + c["c2"] * math.log(width / thickness))


def skin_factor(coefficients: dict[str, float], turns: int, width: float,
                space: float, thickness: float, depth: float) -> float:
    """Mean factor of a group of tracks over rho / (2 delta (w + t))."""
    single = single_factor(coefficients, width, thickness, depth)
    if turns == 1:
        return single
    c = coefficients
    shape = math.log(width / thickness)
    group = (c["a"] * (thickness / space) ** (c["e0"] + c["e1"] * shape)
             * (turns - 1) ** (c["g0"] + c["g1"] * shape)
             * (1 - c["k"] * depth / thickness))
    return single * (1 + group)


def _skin_samples() -> tuple[list, list]:
    # (width, thickness, depth, factor) of single tracks and
    # (turns, width, space, depth, mean factor) of TopMetal2 groups
    singles, groups = [], []
    top = stack.TM2_THICKNESS / UM
    bottom = stack.TM1_THICKNESS / UM
    for temperature, frequency in itertools.product(FIT_TEMPERATURES,
                                                    SKIN_FREQUENCIES):
        for thickness, rho in ((top, stack.tm2_resistivity(temperature)),
                               (bottom, stack.tm1_resistivity(temperature))):
            depth = skin_depth(rho, frequency)
            for width in SKIN_WIDTHS:
                unit = rho / (2 * depth * (width + thickness) * UM * UM)
                value = track_resistances(1, width, 2.1, thickness, rho,
                                          frequency)[0]
                singles.append((width, thickness, depth, value / unit))
        rho = stack.tm2_resistivity(temperature)
        depth = skin_depth(rho, frequency)
        for width, space, turns in itertools.product(
                SKIN_WIDTHS, SKIN_SPACES, SKIN_TURNS[1:]):
            unit = rho / (2 * depth * (width + top) * UM * UM)
            solved = track_resistances(turns, width, space, top, rho,
                                       frequency)
            groups.append((turns, width, space, depth,
                           float(solved.mean()) / unit))
        print(f"skin: {temperature:g} C, {frequency / 1e9:g} GHz solved, "
              f"{len(singles)} tracks and {len(groups)} groups", flush=True)
    return singles, groups


def skin_fit(singles: list, groups: list) -> dict[str, float]:
    """Unrounded coefficients, the first bracket by least squares on the
    single tracks and M by the least worst error on the groups."""
    from scipy.optimize import least_squares

    rows = np.array([[1.0, depth / width, math.log(width / thickness)]
                     for width, thickness, depth, _ in singles])
    targets = np.array([value for *_, value in singles])
    first = np.linalg.lstsq(rows / targets[:, None], np.ones_like(targets),
                            rcond=None)[0]
    top = stack.TM2_THICKNESS / UM

    def coefficients(values) -> dict[str, float]:
        return dict(zip(SKIN_NAMES, map(float, [*first, *values])))

    def factors(values) -> np.ndarray:
        c = coefficients(values)
        return np.array([skin_factor(c, turns, width, space, top, depth)
                         for turns, width, space, depth, _ in groups])

    turns, width, space, depth, value = np.array(groups).T
    single = np.array([single_factor(coefficients([]), width, top, depth)
                       for _, width, _, depth, _ in groups])
    shape = np.log(width / top)
    spacing, count = np.log(top / space), np.log(turns - 1)

    def errors(values) -> np.ndarray:
        return factors(values) / value - 1

    def jacobian(values) -> np.ndarray:
        a, _, _, _, _, k = values
        scale = (factors(values) - single) / value
        return np.column_stack([scale / a, scale * spacing,
                                scale * spacing * shape, scale * count,
                                scale * count * shape,
                                -scale * depth / (top - k * depth)])

    # least squares first, then the worst error made least from there
    start = least_squares(errors, [0.1, 0.8, 0.0, 0.75, 0.2, 1.0],
                          jac=jacobian).x

    # Nelder-Mead on the largest error stalled short of the optimum, at a
    # point that moved with the last bits of the solve, and those change
    # with the BLAS thread count. The bound form converges to the point
    # where seven groups share the largest error.
    try:
        return coefficients(bounded_minimax(errors, jacobian, start,
                                            "skin fit"))
    except ValueError as error:
        raise RuntimeError(str(error)) from error


def skin_worst(coefficients: dict[str, float], singles: list,
               groups: list) -> tuple[float, float]:
    """Largest relative errors of single tracks and of TopMetal2 groups."""
    top = stack.TM2_THICKNESS / UM
    single = max(abs(single_factor(coefficients, width, thickness, depth)
                     / value - 1)
                 for width, thickness, depth, value in singles)
    group = max(abs(skin_factor(coefficients, turns, width, space, top,
                                depth) / value - 1)
                for turns, width, space, depth, value in groups)
    return single, group


if __name__ == "__main__":
    if sys.argv[1:] == ["skin"]:
        from abirs.spiral_model import SKIN

        began = time.monotonic()
        singles, groups = _skin_samples()
        fitted = skin_fit(singles, groups)
        rounded = {name: round(value, 4) for name, value in fitted.items()}
        print(", ".join(f"{name} {value}" for name, value in rounded.items()))
        print("skin: unrounded "
              + ", ".join(f"{name} {value:.8f}"
                          for name, value in fitted.items()))
        for label, values in (("fit", rounded), ("model", SKIN)):
            single, group = skin_worst(values, singles, groups)
            print(f"skin: largest error of the {label}'s coefficients "
                  f"{single * 100:.2f} % on single tracks, "
                  f"{group * 100:.2f} % on groups")
        print(f"skin: {time.monotonic() - began:.0f} s", flush=True)
    else:
        base, edge, worst = crowding_fit()
        print(f"base {base:.4f}, edge {edge:.4f}, largest track error "
              f"{worst * 100:.1f} %")
