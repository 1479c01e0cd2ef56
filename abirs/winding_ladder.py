# ----------------------------------------------------------------------------
# winding_ladder.py   coupled-bar ladder of the drawn spiral in ngspice
# ----------------------------------------------------------------------------
# The second simulation of the spiral model. The drawn centre line is cut
# into short bars, each an inductor and a resistor, with a K element for
# every coupled pair and the capacitances of a two-dimensional electrostatic
# solve of the turn bundle at the nodes between the bars.

import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from abirs import field2d, ngspice, spiral_model, stack
from abirs.inductance import Bar, mutual, segment_self
from abirs.post import waveform
from abirs.spiral_geometry import (TOP, UNDER, Spiral,
                                   marked_centerline, turn_at, validate)

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

MAX_BAR            = 10.0       # um, longest bar
PARALLEL_TOLERANCE = 0.25       # of the pitch, on the distance of two bars
COUPLED_PITCHES    = (1, 2)     # bundle neighbours that are coupled
START_HZ           = 1e9
STOP_HZ            = 60e9
EXTENDED_HZ        = 400e9
POINTS_PER_DECADE  = 100        # coarse sweep, step ratio 1.023
REFINE_POINTS      = 41         # linear, across the bracket of a resonance
SPOT_HZ            = (1e9, 26.5e9, 33e9, 40e9)
SPOT_STEP_HZ       = 1e3        # between the points of a spot run
HOLD_OHM           = 1e12       # LB to ground across the leads, DC only

CASES = ("surface", "substrate")
SILICON = tuple(spiral_model.SUBSTRATE)      # six silicon elements
DRIVES = ("grounded", "across")


class LadderError(RuntimeError):
    pass


class LadderBar(NamedTuple):
    bar: Bar
    layer: str
    part: str       # winding, underpass or lead


@dataclass
class Ladder:
    """Element values of a ladder, bar i running from node i to node i + 1.

    Node 0 is LA and the last node LB. couplings holds (node, node, F).
    surface holds the model's six silicon elements at 27 C
    (spiral_model.surface_network, S and F), which only the substrate
    case needs.
    """
    label: str
    bars: list[LadderBar]
    inductance: np.ndarray
    resistance: np.ndarray
    ground: np.ndarray
    couplings: list[tuple[int, int, float]] = field(default_factory=list)
    surface: dict[str, float] | None = None
    skin: np.ndarray | None = None      # per bar R1, L1, R2, L2

    @property
    def nodes(self) -> int:
        return len(self.bars) + 1


@dataclass(frozen=True)
class Sweep:
    """Input impedance of one deck, in ohms against frequency in Hz."""
    drive: str
    frequency: np.ndarray
    impedance: np.ndarray
    spot: dict[float, complex]
    resonance: float | None
    seconds: float

    @property
    def inductance(self) -> np.ndarray:
        return self.impedance.imag / (2 * math.pi * self.frequency)

    def inductance_at(self, frequency: float) -> float:
        return self.spot[frequency].imag / (2 * math.pi * frequency)


@dataclass(frozen=True)
class Result:
    spiral: Spiral
    case: str
    bars: int
    grounded: Sweep
    across: Sweep


# ----------------------------------------------------------------------------
# Bars
# ----------------------------------------------------------------------------

def bar_count(length: float) -> int:
    """Equal bars of at most MAX_BAR in a segment; the guard keeps an
    exact multiple from taking one bar more."""
    if not (math.isfinite(length) and length > 0):
        raise LadderError(f"segment length {length} um is not positive")
    return max(1, math.ceil(length / MAX_BAR - 1e-9))


def ladder_bars(spiral: Spiral) -> list[LadderBar]:
    """The centre line from LA to LB in equal bars of at most MAX_BAR.

    The leads are cut at the IND marker edge, as in
    spiral_model.drawn_inductance.
    """
    validate(spiral)
    segments = marked_centerline(spiral)

    bars = []
    for index, segment in enumerate(segments):
        if segment.layer == TOP:
            part = "winding"
        elif index in (0, len(segments) - 1):
            part = "lead"
        else:
            part = "underpass"
        count = bar_count(segment.length)
        (x0, y0), (x1, y1) = segment.start, segment.end
        for i in range(count):
            start = (x0 + (x1 - x0) * i / count, y0 + (y1 - y0) * i / count)
            end = (x0 + (x1 - x0) * (i + 1) / count,
                   y0 + (y1 - y0) * (i + 1) / count)
            bar = Bar(start, end, spiral.w,
                      spiral_model.THICKNESS[segment.layer])
            bars.append(LadderBar(bar, segment.layer, part))
    return bars


def inductance_matrix(bars: list[LadderBar]) -> np.ndarray:
    """Partial self and mutual inductances of the bars, in henries."""
    count = len(bars)
    matrix = np.zeros((count, count))
    for i, first in enumerate(bars):
        matrix[i, i] = segment_self(first.bar.length, first.bar.width,
                                    first.bar.thickness)
        for j in range(i + 1, count):
            matrix[i, j] = matrix[j, i] = mutual(first.bar, bars[j].bar)

    # a matrix that is not positive definite would make the ladder active
    least = np.linalg.eigvalsh(matrix)[0]
    if not least > 0:
        raise LadderError(f"partial inductance matrix not positive definite "
                          f"(least eigenvalue {least:.3e} H)")
    return matrix


def bar_resistances(spiral: Spiral, bars: list[LadderBar]
                    ) -> tuple[np.ndarray, np.ndarray]:
    """DC resistance of each bar in ohms, and its share of the spiral
    model's skin ladder (R1, L1, R2, L2).

    The metal's ladder (spiral_model.ladder) is shared out over the bars in
    proportion to their DC resistance, so the ladder's loss follows
    frequency as the model's does. Each TopVia2 array at a change of layer
    takes an equal share of the via part, half in each of the two bars
    that meet there.
    """
    sheet = {TOP: stack.tm2_resistivity() / stack.TM2_THICKNESS,
             UNDER: stack.tm1_resistivity() / stack.TM1_THICKNESS}
    dc = np.array([sheet[item.layer] * item.bar.length / spiral.w
                   for item in bars])
    metal = spiral_model.ladder(spiral)
    share = dc / dc.sum()
    skin = np.outer(share, [metal.r1, metal.l1, metal.r2, metal.l2])
    values = share * metal.r0

    changes = [i for i in range(1, len(bars))
               if bars[i].layer != bars[i - 1].layer]
    if len(changes) != 2 * spiral.turns:
        raise LadderError(f"{len(changes)} layer changes along the ladder, "
                          f"where {2 * spiral.turns} TopVia2 arrays are "
                          f"drawn")
    vias = spiral_model.vias(spiral)
    for node in changes:
        values[node - 1] += vias / len(changes) / 2
        values[node] += vias / len(changes) / 2
    return values, skin


def _part_key(part: str) -> str:
    return "leads" if part == "lead" else part


# ----------------------------------------------------------------------------
# Capacitances
# ----------------------------------------------------------------------------

def _midpoint(bar: Bar) -> np.ndarray:
    return (np.array(bar.start) + np.array(bar.end)) / 2


def _direction(bar: Bar) -> np.ndarray:
    return (np.array(bar.end) - np.array(bar.start)) / bar.length


def parallel_overlap(first: Bar, second: Bar
                     ) -> tuple[float, float, bool] | None:
    """Distance and projected overlap of two parallel bars, in um, and
    whether the second runs the same way as the first; None when the bars
    are not parallel or do not overlap."""
    along = _direction(first)
    other = _direction(second)
    if abs(along[0] * other[1] - along[1] * other[0]) > 1e-9:
        return None
    offset = _midpoint(second) - np.array(first.start)
    distance = abs(along[0] * offset[1] - along[1] * offset[0])
    ends = sorted([float((np.array(point) - np.array(first.start)) @ along)
                   for point in (second.start, second.end)])
    overlap = min(first.length, ends[1]) - max(0.0, ends[0])
    if overlap <= 1e-6:
        return None
    return distance, overlap, bool(along @ other > 0)


def _crossing_point(first: Bar, second: Bar) -> np.ndarray | None:
    p, q = np.array(first.start), np.array(second.start)
    r, u = np.array(first.end) - p, np.array(second.end) - q
    denominator = r[0] * u[1] - r[1] * u[0]
    if abs(denominator) < 1e-12:
        return None
    offset = q - p
    t = (offset[0] * u[1] - offset[1] * u[0]) / denominator
    v = (offset[0] * r[1] - offset[1] * r[0]) / denominator
    if -1e-9 <= t <= 1 + 1e-9 and -1e-9 <= v <= 1 + 1e-9:
        return p + t * r
    return None


def node_capacitances(spiral: Spiral, bars: list[LadderBar]
                      ) -> tuple[np.ndarray, list[tuple[int, int, float]]]:
    """Capacitance of each node to ground and between nodes, in farads.

    Every TopMetal2 bar is track k of the n-turn bundle of field2d.bundle,
    k being its turn. It has the row sum of track k per length to ground,
    half at each end node. Two parallel TopMetal2 bars of turns k and
    k + m, m pitches apart (m = 1 or 2), couple by the bundle's coupling of
    those tracks times their projected overlap, half between their nearer
    start nodes and half between their nearer end nodes. TopMetal1 bars
    have the ground capacitance of a single TopMetal1 track, and the two
    leads, one pitch apart, couple by the coupling of a TopMetal1 pair
    the same way. At each crossover the underpass couples to the TopMetal2
    track above it by field2d's crossing capacitance, between the nodes of
    each nearest to the crossing.
    """
    top = np.asarray(field2d.bundle(spiral.w, spiral.s, spiral.turns, TOP))
    under = np.asarray(field2d.bundle(spiral.w, spiral.s, 1, UNDER))
    if top.shape != (spiral.turns, spiral.turns) or under.shape != (1, 1):
        raise LadderError(f"field2d.bundle returned matrices of shape "
                          f"{top.shape} and {under.shape}")
    if not (np.all(np.isfinite(top)) and np.all(np.isfinite(under))):
        raise LadderError("field2d.bundle returned a value that is not "
                          "finite")
    per_length = top.sum(axis=1)
    if np.any(per_length <= 0) or under[0, 0] <= 0:
        raise LadderError("field2d.bundle gave a capacitance to ground that "
                          "is not positive")

    # ground
    ground = np.zeros(len(bars) + 1)
    turns = []
    for index, item in enumerate(bars):
        if item.layer == TOP:
            turn = turn_at(spiral, tuple(_midpoint(item.bar)))
            share = per_length[turn] * item.bar.length * 1e-6 / 2
        else:
            turn = None
            share = under[0, 0] * item.bar.length * 1e-6 / 2
        turns.append(turn)
        ground[index] += share
        ground[index + 1] += share

    # neighbouring tracks
    def track_coupling(i: int, j: int, m: int) -> float | None:
        if abs(turns[i] - turns[j]) != m:
            return None
        return -top[turns[i], turns[j]]

    winding = [i for i, item in enumerate(bars) if item.layer == TOP]
    couplings = side_couplings(spiral, bars, winding, COUPLED_PITCHES,
                               track_coupling)

    # the two leads, one pitch apart
    pair = np.asarray(field2d.bundle(spiral.w, spiral.s, 2, UNDER))
    leads = [i for i, item in enumerate(bars) if item.part == "lead"]
    couplings += side_couplings(spiral, bars, leads, (1,),
                                lambda i, j, m: -pair[0, 1])

    # crossovers
    crossing = float(field2d.crossing(spiral.w, spiral.w))
    if not (math.isfinite(crossing) and crossing > 0):
        raise LadderError(f"field2d.crossing gave {crossing} F")
    points = _node_points(bars)
    found = []
    for i, first in enumerate(bars):
        if first.part != "underpass":
            continue
        for j, second in enumerate(bars):
            if second.layer != TOP:
                continue
            point = _crossing_point(first.bar, second.bar)
            if point is None:
                continue
            if any(np.linalg.norm(point - seen) < 1e-6 for seen in found):
                continue
            found.append(point)
            couplings.append((_nearest(points, (i, i + 1), point),
                              _nearest(points, (j, j + 1), point),
                              crossing))
    if len(found) != spiral.turns - 1:
        raise LadderError(f"{len(found)} crossings of an underpass and "
                          f"TopMetal2, where {spiral.turns - 1} are drawn")
    return ground, couplings


def side_couplings(spiral: Spiral, bars: list[LadderBar],
                   members: list[int], pitches: tuple[int, ...],
                   per_length) -> list[tuple[int, int, float]]:
    """Couplings of parallel bars m pitches apart, m in pitches.

    per_length(i, j, m) gives F/m, or None for a pair that is not coupled.
    Half of each coupling goes between the nearer start nodes of the two
    bars and half between their nearer end nodes.
    """
    found = []
    pitch = spiral.pitch
    for index, i in enumerate(members):
        for j in members[index + 1:]:
            side = parallel_overlap(bars[i].bar, bars[j].bar)
            if side is None:
                continue
            distance, overlap, same_way = side
            m = round(distance / pitch)
            if m not in pitches \
                    or abs(distance - m * pitch) > PARALLEL_TOLERANCE * pitch:
                continue
            value = per_length(i, j, m)
            if value is None:
                continue
            if not (math.isfinite(value) and value > 0):
                raise LadderError(f"field2d coupling of bars {i} and {j} "
                                  f"is {value} F/m, not positive")
            pairs = ((i, j), (i + 1, j + 1)) if same_way \
                else ((i, j + 1), (i + 1, j))
            found += [(a, b, value * overlap * 1e-6 / 2) for a, b in pairs]
    return found


def _node_points(bars: list[LadderBar]) -> np.ndarray:
    return np.array([bars[0].bar.start] + [item.bar.end for item in bars])


def _nearest(points: np.ndarray, nodes: tuple[int, int],
             point: np.ndarray) -> int:
    return min(nodes, key=lambda node: np.linalg.norm(points[node] - point))


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

def build(spiral: Spiral) -> Ladder:
    """Ladder of a drawn spiral; GeometryError when it cannot be drawn."""
    validate(spiral)
    bars = ladder_bars(spiral)
    ground, couplings = node_capacitances(spiral, bars)
    surface = spiral_model.surface_network(spiral)
    label = (f"spiral w={spiral.w:g} s={spiral.s:g} d={spiral.d:g} "
             f"n={spiral.turns}")
    resistance, skin = bar_resistances(spiral, bars)

    # The partial inductances hold the internal inductance at DC, which the
    # skin branches carry from here on. The matrix is scaled as a whole so
    # that no coupling factor changes.
    inductance = inductance_matrix(bars)
    inductance *= 1 - (skin[:, 1] + skin[:, 3]).sum() / inductance.sum()
    return Ladder(label, bars, inductance, resistance, ground, couplings,
                  surface=surface, skin=skin)


def _node(ladder: Ladder, index: int) -> str:
    if index == 0:
        return "la"
    if index == ladder.nodes - 1:
        return "lb"
    return f"n{index}"


def silicon(ladder: Ladder) -> dict[str, float]:
    """The six silicon elements of the substrate case, checked."""
    if ladder.surface is None:
        raise LadderError(f"{ladder.label}: no silicon values for the "
                          f"substrate case")
    missing = [name for name in SILICON if name not in ladder.surface]
    if missing:
        raise LadderError(f"{ladder.label}: silicon values lack "
                          f"{', '.join(missing)}")
    values = {}
    for name in SILICON:
        try:
            value = float(ladder.surface[name])
        except (TypeError, ValueError):
            value = math.nan
        # the conductances are written as resistances
        if not (math.isfinite(value) and value > 0
                and math.isfinite(1 / value)):
            raise LadderError(f"{ladder.label}: silicon {name} is "
                              f"{ladder.surface[name]!r}, not a positive "
                              f"finite number")
        values[name] = value
    return values


def lead_shares(ladder: Ladder) -> np.ndarray:
    """Signed share of each node's capacitance to ground that goes to the
    silicon of its lead, negative on LA's half of the path.

    The share is 2 |u| / P of the linear shape functions, u being the
    node's offset from the middle of the ladder path and P its length.
    """
    lengths = np.array([item.bar.length for item in ladder.bars])
    position = np.concatenate([[0.0], np.cumsum(lengths)])
    total = position[-1]
    if not (math.isfinite(total) and total > 0):
        raise LadderError(f"{ladder.label}: ladder path of {total} um")
    return 2 * (position - total / 2) / total


def element_lines(ladder: Ladder, case: str) -> list[str]:
    """SPICE lines of the ladder between LA, LB and ground (node 0).

    In the surface case every capacitance to ground ends on node 0, the
    silicon surface. The substrate case has the silicon network of the
    spiral model. Each node's capacitance to ground C is shared by the
    linear shape functions: a C goes to the silicon node of its lead (sa
    on LA's half of the path, sb on LB's) and (1 - a) C to the middle
    silicon node sm (lead_shares). sa and sb reach the end node se
    through the lateral conductance and capacitance, se reaches ground
    through g_end and c_end, and sm through g_middle and c_middle.
    """
    if case not in CASES:
        raise LadderError(f"unknown case {case!r}, not one of "
                          f"{', '.join(CASES)}")
    count = len(ladder.bars)
    if ladder.inductance.shape != (count, count) \
            or ladder.resistance.shape != (count,) \
            or ladder.ground.shape != (count + 1,):
        raise LadderError(f"{ladder.label}: element arrays do not fit "
                          f"{count} bars")

    if not np.all(np.isfinite(ladder.inductance)):
        raise LadderError(f"{ladder.label}: an inductance is not finite")
    coupled = np.array([value for _, _, value in ladder.couplings])
    for name, values in (("self inductance", np.diag(ladder.inductance)),
                         ("resistance", ladder.resistance),
                         ("coupling capacitance", coupled)):
        if not (np.all(np.isfinite(values)) and np.all(values > 0)):
            raise LadderError(f"{ladder.label}: a {name} is not a positive "
                              f"finite number")
    if not (np.all(np.isfinite(ladder.ground)) and np.all(ladder.ground >= 0)):
        raise LadderError(f"{ladder.label}: a capacitance to ground is "
                          f"negative or not finite")
    for a, b, _ in ladder.couplings:
        if a == b or not (0 <= a < count + 1 and 0 <= b < count + 1):
            raise LadderError(f"{ladder.label}: coupling between nodes "
                              f"{a} and {b}")

    if ladder.skin is not None and (
            ladder.skin.shape != (count, 4)
            or not (np.all(np.isfinite(ladder.skin))
                    and np.all(ladder.skin > 0))):
        raise LadderError(f"{ladder.label}: skin branches are not {count} "
                          f"rows of positive finite values")

    lines = ["* bars"]
    for i in range(count):
        lines.append(f"L{i} {_node(ladder, i)} m{i} "
                     f"{ladder.inductance[i, i]:.9g}")
        if ladder.skin is None:
            lines.append(f"R{i} m{i} {_node(ladder, i + 1)} "
                         f"{ladder.resistance[i]:.9g}")
            continue
        r1, l1, r2, l2 = ladder.skin[i]
        lines += [f"R{i} m{i} p{i} {ladder.resistance[i]:.9g}",
                  f"RA{i} p{i} q{i} {r1:.9g}", f"LA{i} p{i} q{i} {l1:.9g}",
                  f"RB{i} q{i} {_node(ladder, i + 1)} {r2:.9g}",
                  f"LB{i} q{i} {_node(ladder, i + 1)} {l2:.9g}"]

    # perpendicular bars have no mutual inductance and get no K line
    lines.append("* coupled bars")
    for i in range(count):
        for j in range(i + 1, count):
            value = ladder.inductance[i, j]
            if value == 0:
                continue
            factor = value / math.sqrt(ladder.inductance[i, i]
                                       * ladder.inductance[j, j])
            if not abs(factor) < 1:
                raise LadderError(f"{ladder.label}: coupling factor "
                                  f"{factor:.6f} of bars {i} and {j}")
            lines.append(f"K{i}_{j} L{i} L{j} {factor:.9g}")

    lines.append("* capacitance to ground")
    if case == "surface":
        for index, value in enumerate(ladder.ground):
            if value > 0:
                lines.append(f"CG{index} {_node(ladder, index)} 0 "
                             f"{value:.9g}")
    else:
        values = silicon(ladder)
        for index, (value, share) in enumerate(zip(ladder.ground,
                                                   lead_shares(ladder))):
            node = _node(ladder, index)
            lead = abs(share) * value
            if lead > 0:
                side = "sa" if share < 0 else "sb"
                lines.append(f"CE{index} {node} {side} {lead:.9g}")
            if value - lead > 0:
                lines.append(f"CM{index} {node} sm {value - lead:.9g}")

        lines += ["* silicon",
                  f"RLA sa se {1 / values['g_lateral']:.9g}",
                  f"CLA sa se {values['c_lateral']:.9g}",
                  f"RLB sb se {1 / values['g_lateral']:.9g}",
                  f"CLB sb se {values['c_lateral']:.9g}",
                  f"RSE se 0 {1 / values['g_end']:.9g}",
                  f"CSE se 0 {values['c_end']:.9g}",
                  f"RSM sm 0 {1 / values['g_middle']:.9g}",
                  f"CSM sm 0 {values['c_middle']:.9g}"]

    lines.append("* capacitance between nodes")
    for index, (a, b, value) in enumerate(ladder.couplings):
        lines.append(f"CC{index} {_node(ladder, a)} {_node(ladder, b)} "
                     f"{value:.9g}")
    return lines


def deck(ladder: Ladder, case: str, drive: str,
         analyses: list[tuple[str, str]]) -> str:
    """ngspice deck of one drive, a 1 A source into LA.

    grounded: LB at ground, source from ground into LA.
    across: source from LB into LA, with LB held at DC by HOLD_OHM only.
    analyses holds the arguments of each ac line and its data file.
    """
    if drive not in DRIVES:
        raise LadderError(f"unknown drive {drive!r}, not one of "
                          f"{', '.join(DRIVES)}")
    lines = [f"* {ladder.label} {case} {drive}, generated by "
             f"abirs.winding_ladder (python -m abirs.winding_ladder)"]
    lines += element_lines(ladder, case)
    lines.append("* drive")
    if drive == "grounded":
        lines += ["VLB lb 0 0", "IIN 0 la AC 1"]
    else:
        # no DC path to ground otherwise, so the operating point would fail
        lines += [f"RHOLD lb 0 {HOLD_OHM:g}", "IIN lb la AC 1"]

    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for arguments, name in analyses:
        lines += [f"ac {arguments}", "let zin = v(la) - v(lb)",
                  f"wrdata {name} zin"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# The coarse sweep brackets the first fall of Im Z through zero, and a
# second run sweeps the bracket linearly at REFINE_POINTS, so the
# interpolated zero is good to well under 0.2 %. ngspice gives one point for
# lin 2 and the data reader wants two, so a spot run has three points and
# the first is used.

def falls(frequency: np.ndarray, impedance: np.ndarray) -> np.ndarray:
    """Indices i where Im Z is above zero at point i and not at i + 1."""
    frequency = np.asarray(frequency, dtype=float)
    reactance = np.asarray(impedance).imag
    if frequency.ndim != 1 or frequency.shape != reactance.shape \
            or len(frequency) < 2:
        raise LadderError("resonance search needs one impedance for each of "
                          "two or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(reactance))):
        raise LadderError("resonance search got a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise LadderError("resonance search needs increasing frequencies")
    return np.nonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))[0]


def first_resonance(frequency: np.ndarray, impedance: np.ndarray
                    ) -> float | None:
    """First frequency where Im Z falls through zero, linearly
    interpolated between sweep points; None when it does not."""
    found = falls(frequency, impedance)
    if len(found) == 0:
        return None
    i = found[0]
    reactance = np.asarray(impedance).imag
    return float(frequency[i] + (frequency[i + 1] - frequency[i])
                 * reactance[i] / (reactance[i] - reactance[i + 1]))


def _read(path: Path) -> tuple[np.ndarray, np.ndarray]:
    try:
        frequency, columns = waveform.read_complex(path, ("zin",))
    except waveform.WaveformError as error:
        raise LadderError(str(error)) from error
    return frequency, columns["zin"]


def _run(text: str, folder: Path) -> float:
    began = time.perf_counter()
    ngspice.run(text, folder)
    return time.perf_counter() - began


def _spot_analyses(frequencies: tuple[float, ...]) -> list[tuple[str, str]]:
    for value in frequencies:
        if not (math.isfinite(value) and value > 0):
            raise LadderError(f"spot frequency {value} Hz is not positive")
    return [(f"lin 3 {value:.9g} {value + 2 * SPOT_STEP_HZ:.9g}",
             f"spot{index}.dat") for index, value in enumerate(frequencies)]


def _read_spots(folder: Path, frequencies: tuple[float, ...]
                ) -> dict[float, complex]:
    spot = {}
    for index, value in enumerate(frequencies):
        points, values = _read(folder / f"spot{index}.dat")
        if abs(points[0] - value) > SPOT_STEP_HZ / 10:
            raise LadderError(f"{folder}: spot{index}.dat does not start "
                              f"at {value:g} Hz")
        spot[value] = complex(values[0])
    return spot


def spot_impedance(ladder: Ladder, case: str, drive: str, folder: Path,
                   frequencies: tuple[float, ...]) -> dict[float, complex]:
    """Impedance at the given frequencies alone, in one run."""
    if not frequencies:
        raise LadderError("no spot frequency given")
    folder = Path(folder)
    ngspice.run(deck(ladder, case, drive, _spot_analyses(frequencies)),
                folder)
    return _read_spots(folder, frequencies)


def simulate(ladder: Ladder, case: str, drive: str, folder: Path,
             spots: tuple[float, ...] = SPOT_HZ) -> Sweep:
    """Impedance of one drive from START_HZ to STOP_HZ, with the spot
    frequencies, and its first resonance up to EXTENDED_HZ.

    Each ngspice run has its own folder under folder.
    """
    folder = Path(folder)
    analyses = [(f"dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
                 "sweep.dat")] + _spot_analyses(spots)
    seconds = _run(deck(ladder, case, drive, analyses), folder / "sweep")
    frequency, impedance = _read(folder / "sweep" / "sweep.dat")
    spot = _read_spots(folder / "sweep", spots)

    # extension above STOP_HZ
    searched, values = frequency, impedance
    if len(falls(searched, values)) == 0:
        analyses = [(f"dec {POINTS_PER_DECADE} {STOP_HZ:g} {EXTENDED_HZ:g}",
                     "sweep.dat")]
        seconds += _run(deck(ladder, case, drive, analyses),
                        folder / "extension")
        more, extra = _read(folder / "extension" / "sweep.dat")
        if abs(more[0] - STOP_HZ) > 1e-6 * STOP_HZ:
            raise LadderError(f"{folder}: the extension does not start at "
                              f"{STOP_HZ:g} Hz")
        searched = np.concatenate([searched, more[1:]])
        values = np.concatenate([values, extra[1:]])
    found = falls(searched, values)
    if len(found) == 0:
        return Sweep(drive, frequency, impedance, spot, None, seconds)

    # bracket
    low, high = searched[found[0]], searched[found[0] + 1]
    analyses = [(f"lin {REFINE_POINTS} {low:.12g} {high:.12g}", "sweep.dat")]
    seconds += _run(deck(ladder, case, drive, analyses), folder / "refine")
    fine, fine_values = _read(folder / "refine" / "sweep.dat")
    resonance = first_resonance(fine, fine_values)
    if resonance is None:
        raise LadderError(f"{folder}: Im Z falls through zero between "
                          f"{low:.6g} and {high:.6g} Hz in the sweep but "
                          f"not in the refined run")
    return Sweep(drive, frequency, impedance, spot, resonance, seconds)


def characterise(spiral: Spiral, case: str, folder: Path) -> Result:
    """Both drives of one spiral in one substrate case."""
    ladder = build(spiral)
    sweeps = {drive: simulate(ladder, case, drive, Path(folder) / drive)
              for drive in DRIVES}
    return Result(spiral, case, len(ladder.bars), sweeps["grounded"],
                  sweeps["across"])


def _ghz(value: float | None) -> str:
    return (f"none below {EXTENDED_HZ / 1e9:g} GHz" if value is None
            else f"{value / 1e9:.2f} GHz")


# ----------------------------------------------------------------------------
# Model against ladder
# ----------------------------------------------------------------------------
# The geometries of the method document's table: a single turn, the signed
# spiral_test, the first spiral_test and two spirals of the first switch.

TABLE = (("single turn", Spiral(4.0, 2.1, 60.0, 1)),
         ("spiral_test", Spiral(4.0, 5.0, 60.5, 3)),
         ("first spiral_test", Spiral(5.0, 2.1, 60.0, 3)),
         ("L1 of spdt_ka", Spiral(4.0, 2.1, 50.5, 3)),
         ("L4 of spdt_ka", Spiral(4.0, 2.1, 43.0, 4)))


class Row(NamedTuple):
    name: str
    spiral: Spiral
    source: str                     # model, or the ladder case
    inductance: tuple[float, ...]   # H at SPOT_HZ, LB grounded
    grounded: float | None          # self-resonance, Hz
    across: float | None


def model_row(name: str, spiral: Spiral) -> Row:
    """The sectioned model's two-port, as spiral_model computes it."""
    return Row(name, spiral, "model",
               tuple(spiral_model.effective_inductance(spiral, f)
                     for f in SPOT_HZ),
               spiral_model.self_resonance(spiral),
               spiral_model.self_resonance(spiral, grounded=False))


def ladder_row(name: str, spiral: Spiral, case: str, folder: Path) -> Row:
    result = characterise(spiral, case, folder)
    return Row(name, spiral, f"ladder, {case}",
               tuple(result.grounded.inductance_at(f) for f in SPOT_HZ),
               result.grounded.resonance, result.across.resonance)


def _ladder_job(job: tuple[str, Spiral, str, Path]) -> Row:
    return ladder_row(*job)


def compare(folder: Path, workers: int = 1,
            table=TABLE) -> list[Row]:
    """Model and both ladder cases of every geometry, one ngspice thread a
    run, each run in its own folder. Prints a line as each ladder ends."""
    from concurrent.futures import ProcessPoolExecutor

    jobs = [(name, spiral, case,
             Path(folder) / f"{name.replace(' ', '_')}_{case}")
            for name, spiral in table for case in CASES]
    began = time.monotonic()
    ladders = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for row in pool.map(_ladder_job, jobs):
            ladders.append(row)
            print(f"table: {row.name}, {row.source}, SRF grounded "
                  f"{_ghz(row.grounded)}, {len(ladders)} of {len(jobs)}, "
                  f"{time.monotonic() - began:.0f} s", flush=True)
    rows = []
    for index, (name, spiral) in enumerate(table):
        rows.append(model_row(name, spiral))
        rows += ladders[len(CASES) * index:len(CASES) * (index + 1)]
    return rows


def _cell(value: float | None, scale: float, digits: int) -> str:
    if value is None:
        return f"above {EXTENDED_HZ / 1e9:g}"
    return f"{value * scale:.{digits}f}"


def table_lines(rows: list[Row], command: str) -> list[str]:
    """The reStructuredText table of the method document."""
    header = ["Spiral", "w/s/d um, turns", "Source"] + [
        f"L {f / 1e9:g} GHz pH" for f in SPOT_HZ] + [
        "SRF grounded GHz", "SRF across GHz"]
    body = []
    for row in rows:
        geometry = (f"{row.spiral.w:g}/{row.spiral.s:g}/{row.spiral.d:g}, "
                    f"{row.spiral.turns}")
        body.append([row.name, geometry, row.source]
                    + [_cell(value, 1e12, 0) for value in row.inductance]
                    + [_cell(row.grounded, 1e-9, 1),
                       _cell(row.across, 1e-9, 1)])
    widths = [max(len(line[i]) for line in [header] + body)
              for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(cell.ljust(width) for cell, width
                        in zip(cells, widths)).rstrip()
    return [f".. Generated by {command}; do not edit.", "", rule,
            line(header), rule, *[line(cells) for cells in body], rule]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m abirs.winding_ladder")
    parser.add_argument("--w", type=float)
    parser.add_argument("--s", type=float)
    parser.add_argument("--d", type=float)
    parser.add_argument("--turns", type=int)
    parser.add_argument("--case", choices=CASES, default="surface")
    parser.add_argument("--folder", type=Path,
                        help="default build/winding_ladder/GEOMETRY_CASE")
    parser.add_argument("--table", type=Path, metavar="RST",
                        help="write the model against the ladder for the "
                             "method document's geometries")
    parser.add_argument("--workers", type=int, default=1)
    arguments = parser.parse_args(argv)
    if arguments.table is not None:
        folder = arguments.folder or Path("build/winding_ladder/table")
        began = time.monotonic()
        try:
            rows = compare(folder, arguments.workers)
        except (ValueError, RuntimeError) as error:
            print(f"winding_ladder: error: {error}", file=sys.stderr)
            return 2
        command = (f"python -m abirs.winding_ladder --table "
                   f"{arguments.table}")
        arguments.table.write_text("\n".join(table_lines(rows, command))
                                   + "\n")
        ladders = sum(row.source != "model" for row in rows)
        print(f"table: {len(rows) - ladders} spirals against {ladders} "
              f"ladders, written to {arguments.table}, "
              f"{time.monotonic() - began:.0f} s", flush=True)
        return 0
    sizes = (arguments.w, arguments.s, arguments.d, arguments.turns)
    if any(value is None for value in sizes):
        parser.error("--w, --s, --d and --turns are needed without --table")
    spiral = Spiral(arguments.w, arguments.s, arguments.d, arguments.turns)
    folder = arguments.folder or Path("build/winding_ladder") / (
        f"w{spiral.w:g}_s{spiral.s:g}_d{spiral.d:g}_n{spiral.turns}_"
        f"{arguments.case}")
    try:
        result = characterise(spiral, arguments.case, folder)
    except (ValueError, RuntimeError) as error:
        print(f"winding_ladder: error: {error}", file=sys.stderr)
        return 2

    print(f"{spiral.w:g}/{spiral.s:g}/{spiral.d:g} um, {spiral.turns} "
          f"turns, {arguments.case}: {result.bars} bars")
    drawn = spiral_model.drawn_inductance(spiral)
    print(f"  drawn partial sum      {drawn * 1e12:9.1f} pH")
    for frequency in SPOT_HZ:
        print(f"  L at {frequency / 1e9:5.1f} GHz        "
              f"{result.grounded.inductance_at(frequency) * 1e12:9.1f} pH")
    print(f"  resonance, LB grounded {_ghz(result.grounded.resonance)}")
    print(f"  resonance, across      {_ghz(result.across.resonance)}")
    print(f"  ngspice                {result.grounded.seconds:.1f} s "
          f"grounded, {result.across.seconds:.1f} s across")
    return 0


if __name__ == "__main__":
    sys.exit(main())
