# ----------------------------------------------------------------------------
# inductance.py   partial-inductance sum over straight bars
# ----------------------------------------------------------------------------

import math
from functools import lru_cache
from typing import Mapping, NamedTuple, Sequence

import numpy as np

MU_0 = 4e-7 * math.pi
UM = 1e-6

# ----------------------------------------------------------------------------
# Quadrature
# ----------------------------------------------------------------------------
# Orders are fixed. The outer line integral uses panels graded towards both
# ends, because bars that meet end to end give a logarithmic kernel there.

LINE_ORDER = 8
PANEL_EDGES = (0.0, 0.002, 0.01, 0.04, 0.15, 0.35, 0.5,
               0.65, 0.85, 0.96, 0.99, 0.998, 1.0)
WIDTH_ORDER = 4
THICKNESS_ORDER = 2


class Bar(NamedTuple):
    start: tuple[float, float]
    end: tuple[float, float]
    width: float
    thickness: float
    height: float = 0.0         # of the bar's middle, over the plane

    @property
    def length(self) -> float:
        return math.dist(self.start, self.end)


def panels(edges, order: int) -> tuple[np.ndarray, np.ndarray]:
    """Gauss-Legendre nodes and weights of each panel between the edges."""
    nodes, weights = np.polynomial.legendre.leggauss(order)
    points, scales = [], []
    for low, high in zip(edges, edges[1:]):
        points.append(low + (nodes + 1) * (high - low) / 2)
        scales.append(weights * (high - low) / 2)
    return np.concatenate(points), np.concatenate(scales)


def _section_nodes(order: int) -> tuple[np.ndarray, np.ndarray]:
    # positions in [-1/2, 1/2] and weights summing to one
    nodes, weights = np.polynomial.legendre.leggauss(order)
    return nodes / 2, weights / 2


LINE = panels(PANEL_EDGES, LINE_ORDER)
ACROSS = _section_nodes(WIDTH_ORDER)
DEPTH = _section_nodes(THICKNESS_ORDER)


# ----------------------------------------------------------------------------
# Self and mutual terms
# ----------------------------------------------------------------------------

@lru_cache(maxsize=4096)
def segment_self(length: float, width: float, thickness: float) -> float:
    """Partial self inductance of a straight rectangular bar, in henries.

    Sizes in um. The exact volume integral of a uniform current, which
    stays right on a piece shorter than its width plus thickness, where
    Grover's form for a long bar does not hold.
    """
    if not (length > 0 and width > 0 and thickness > 0):
        raise ValueError("bar length and cross-section must be positive")
    sizes = (length, width, thickness)
    total = sum(_pyramid(sizes[axis], *(sizes[other] for other in
                                         range(3) if other != axis))
                for axis in range(3))
    return MU_0 / (4 * math.pi) * 8 * total / (width * thickness) ** 2 * UM


def grover_self(length: float, width: float, thickness: float) -> float:
    """Grover's self inductance of a long bar, in henries; sizes in um.

    L = mu0 l / (2 pi) [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l].
    """
    if not (length > 0 and width + thickness > 0):
        raise ValueError("bar length and cross-section must be positive")
    section = width + thickness
    return (MU_0 * length * UM / (2 * math.pi)
            * (math.log(2 * length / section) + 0.5
               + 0.2235 * section / length))


# The self term is 8 int (a - u)(b - v)(c - w) / r over the box a b c of
# the bar. It is split into the three pyramids from the origin to the far
# faces, on which the radial integral is a polynomial and the 1/r
# singularity drops out, leaving a smooth integral over each face.

FACE_ORDER = 6
FACE_STEPS = (0.25, 1.0, 4.0)                # panel edges over the height


def _face_nodes(size: float, height: float) -> tuple[np.ndarray, np.ndarray]:
    """Gauss-Legendre panels on [0, size], graded towards 0 on the scale
    of the pyramid's height, then doubling."""
    edges = [0.0] + [height * step for step in FACE_STEPS
                     if height * step < size]
    while 0 < edges[-1] < size / 2:
        edges.append(edges[-1] * 2)
    edges.append(size)
    return panels(edges, FACE_ORDER)


def _pyramid(height: float, first: float, second: float) -> float:
    """Share of the pyramid on the face at the height, over first by second."""
    y, wy = _face_nodes(first, height)
    z, wz = _face_nodes(second, height)
    y, z = y[:, None], z[None, :]
    weight = (first * second / 6 - (first * z + second * y) / 12
              + y * z / 20)
    radius = np.sqrt(height ** 2 + y ** 2 + z ** 2)
    return float(height ** 2 * np.einsum("i,ij,j->", wy, weight / radius,
                                         wz))


def _filaments(bar: Bar) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Start points, common direction and weights of the filaments of a bar."""
    start = np.array([*bar.start, bar.height])
    end = np.array([*bar.end, bar.height])
    direction = (end - start) / bar.length
    lateral = np.array([-direction[1], direction[0], 0.0])
    vertical = np.array([0.0, 0.0, 1.0])
    across, across_weights = ACROSS
    depth, depth_weights = DEPTH
    offsets = (across[:, None, None] * bar.width * lateral
               + depth[None, :, None] * bar.thickness * vertical)
    weights = across_weights[:, None] * depth_weights[None, :]
    return (start + offsets.reshape(-1, 3), direction,
            weights.reshape(-1))


def _line_integral(points: np.ndarray, origins: np.ndarray,
                   direction: np.ndarray, length: float) -> np.ndarray:
    """Integral of 1/r along straight filaments, seen from given points.

    points has shape (..., 3), origins (m, 3); the result is (..., m).
    """
    relative = points[..., None, :] - origins
    along = relative @ direction
    squared = np.maximum(np.einsum("...i,...i", relative, relative)
                         - along ** 2, 0.0)
    height = np.sqrt(squared) + 1e-12 * length
    return np.arcsinh(along / height) - np.arcsinh((along - length) / height)


def mutual(segment_a: Bar, segment_b: Bar) -> float:
    """Partial mutual inductance of two straight bars, in henries.

    Sizes in um. The bars run parallel to one plane, each at its own
    height, with currents from start to end. The Neumann integral
    mu0 / (4 pi) sum cos(angle) int int dl dl' / r is averaged over
    filaments across the width and thickness of each bar, with the inner
    line integral in closed form and the outer one by
    Gauss-Legendre panels.
    """
    starts_a, direction_a, weights_a = _filaments(segment_a)
    starts_b, direction_b, weights_b = _filaments(segment_b)
    cosine = float(direction_a @ direction_b)
    if abs(cosine) < 1e-12:
        return 0.0
    positions, line_weights = LINE
    length_a = segment_a.length
    points = (starts_a[:, None, :]
              + positions[None, :, None] * length_a * direction_a)
    inner = _line_integral(points, starts_b, direction_b, segment_b.length)
    outer = np.einsum("a,p,apb,b->", weights_a, line_weights, inner,
                      weights_b) * length_a
    return MU_0 / (4 * math.pi) * cosine * outer * UM


# ----------------------------------------------------------------------------
# Loop sum
# ----------------------------------------------------------------------------

def partial_sum(segments: Sequence, thickness: Mapping[str, float] | float,
                width: float | None = None) -> float:
    """Loop inductance of a chain of straight pieces, in henries.

    segments are Bar values, or centre-line segments with a layer name, a
    start and an end (spiral_geometry.Segment) together with the track
    width. thickness maps layer names to thicknesses in um, or is one
    thickness for every layer. Currents run from start to end of each
    piece, and the loop is the sum of every self and mutual term.
    """
    bars = []
    for segment in segments:
        if isinstance(segment, Bar):
            bars.append(segment)
            continue
        if width is None:
            raise ValueError("centre-line segments need the track width")
        if isinstance(thickness, Mapping):
            if segment.layer not in thickness:
                raise ValueError(f"no thickness for layer {segment.layer}")
            depth = thickness[segment.layer]
        else:
            depth = thickness
        bars.append(Bar(tuple(segment.start), tuple(segment.end), width,
                        depth))

    total = sum(segment_self(bar.length, bar.width, bar.thickness)
                for bar in bars)
    for index, first in enumerate(bars):
        for second in bars[index + 1:]:
            total += 2 * mutual(first, second)
    return total
