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

import numpy as np

from abirs import stack
from abirs.spiral_geometry import Spiral, centerline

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


def turn_lengths(spiral: Spiral, layer: str = "TopMetal2") -> list[float]:
    """Drawn centre-line length of each turn on one layer, in um.

    A segment belongs to the turn whose apothem is nearest to that of its
    midpoint. The leads are left out.
    """
    outer = (spiral.d + spiral.w) / 2 + (spiral.turns - 1) * spiral.pitch
    lengths = [0.0] * spiral.turns
    for segment in centerline(spiral)[1:-1]:
        if segment.layer != layer:
            continue
        x = abs(segment.start[0] + segment.end[0]) / 2
        y = abs(segment.start[1] + segment.end[1]) / 2
        apothem = max(x, y, (x + y) / math.sqrt(2))
        turn = min(max(round((outer - apothem) / spiral.pitch), 0),
                   spiral.turns - 1)
        lengths[turn] += segment.length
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


if __name__ == "__main__":
    base, edge, worst = crowding_fit()
    print(f"base {base:.4f}, edge {edge:.4f}, largest track error "
          f"{worst * 100:.1f} %")
