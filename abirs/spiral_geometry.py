# ----------------------------------------------------------------------------
# spiral_geometry.py   octagonal spiral shape and its closed forms
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from functools import lru_cache
from typing import NamedTuple

from abirs import rules

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
# Lengths are in um. The octagon is regular, with flats on the x and y axes.

TAN = math.sqrt(2.0) - 1.0      # tan(22.5 deg), half flat over apothem
CLEAR_ZONE = 10.0               # um, IND marker margin beyond w
LEAD_STUB = 5.0                 # um, bare TopMetal1 lead outside the marker
CROSSOVER_MARGIN = 0.01         # um, added to s at the crossover gaps

TOP = "TopMetal2"
UNDER = "TopMetal1"


class GeometryError(ValueError):
    pass


@dataclass(frozen=True)
class Spiral:
    w: float
    s: float
    d: float
    turns: int

    @property
    def pitch(self) -> float:
        return self.w + self.s

    @property
    def outer_diameter(self) -> float:
        return self.d + 2 * self.turns * self.w + 2 * (self.turns - 1) * self.s


class Segment(NamedTuple):
    layer: str
    start: tuple[float, float]
    end: tuple[float, float]

    @property
    def length(self) -> float:
        return math.hypot(self.end[0] - self.start[0],
                          self.end[1] - self.start[1])


class Run(NamedTuple):
    layer: str
    points: list[tuple[float, float]]


# ----------------------------------------------------------------------------
# Kit rules
# ----------------------------------------------------------------------------

RULE_NAMES = ("grid", "TM1_a", "TM1_b", "TV2_a", "TV2_b", "TV2_c", "TV2_d",
              "TM2_a", "TM2_b")


@lru_cache(maxsize=1)
def spiral_rules() -> dict[str, float]:
    """TopMetal1, TopVia2 and TopMetal2 rules from the kit's DRC rule table."""
    try:
        return {name: rules.value(name) for name in RULE_NAMES}
    except rules.RuleError as error:
        raise GeometryError(str(error)) from error


# ----------------------------------------------------------------------------
# Derived dimensions
# ----------------------------------------------------------------------------

def apothem(spiral: Spiral, k: int) -> float:
    """Centre-line apothem of turn k (k = 0 outermost)."""
    return (spiral.d + spiral.w) / 2 + (spiral.turns - 1 - k) * spiral.pitch


def lead_offset(spiral: Spiral) -> float:
    """x of the lead centre lines, x_L = (w + s)/2 (leads at -x_L and +x_L).

    The lead landings are s apart. For a single turn this gap is the only
    TopMetal2 space, and the kit's LVS deck reads it as s.
    """
    return spiral.pitch / 2


def crossover_offset(spiral: Spiral) -> float:
    """x where the dipping TopMetal2 track ends, measured from the flat centre.

    x_e = (s + margin) sqrt(2) - p/2 + w/2 + w/sqrt(2), which keeps the end
    of the dipping track s + margin away from the diagonal of the other
    branch. The margin covers the grid rounding of the diagonal edges, so
    the deck never reads the crossover gap as the spacing. The TopVia2
    landing occupies x_e to x_e + w.
    """
    w, gap = spiral.w, spiral.s + CROSSOVER_MARGIN
    return gap * math.sqrt(2) - spiral.pitch / 2 + w / 2 + w / math.sqrt(2)


def marker_half(spiral: Spiral) -> float:
    """Half side of the square IND marker, d_out/2 + w + 10."""
    return spiral.outer_diameter / 2 + spiral.w + CLEAR_ZONE


def lead_end_y(spiral: Spiral) -> float:
    """Centre of the TopVia2 landing that ends each lead outside the
    marker, LEAD_STUB of bare TopMetal1 beyond the marker edge."""
    return -(marker_half(spiral) + LEAD_STUB + spiral.w / 2)


def via_spacing() -> tuple[float, float]:
    """Width taken by one TopVia2 cut with its enclosures, and cut pitch."""
    table = spiral_rules()
    enclosure = max(table["TV2_c"], table["TV2_d"])
    return (2 * enclosure + table["TV2_a"] + 2 * table["grid"],
            table["TV2_a"] + table["TV2_b"])


def vias_per_side(w: float) -> int:
    """TopVia2 cuts along one side of a w by w landing."""
    used, pitch = via_spacing()
    room = w - used
    if room < 0:
        return 0
    # the guard keeps an exact fit a fit, as in the SPICE model's floor()
    return int(math.floor(room / pitch + 1e-9)) + 1


# ----------------------------------------------------------------------------
# Closed forms
# ----------------------------------------------------------------------------

def conductor_length(spiral: Spiral) -> float:
    """Centre-line length of the winding, leads excluded, in um.

    With t = sqrt(2) - 1, p = w + s and n turns:

        l = 8 t n (d + w) + 2 t p (n - 1) (4 n + 1) - p

    The first two terms are the octagon perimeters 16 t a_k summed over the
    turns (a_k = (d + w)/2 + (n - 1 - k) p), plus 2 t p for each of the
    n - 1 crossovers, where two 45-degree jogs of length p sqrt(2) replace
    two flat pieces of length p. The last term is the gap 2 x_L = p between
    the lead centre lines on the outer bottom flat. SPICE form:
    8*(sqrt(2)-1)*n*(d+w) + 2*(sqrt(2)-1)*(w+s)*(n-1)*(4*n+1) - (w+s)
    """
    n, w, s, d = spiral.turns, spiral.w, spiral.s, spiral.d
    return (8 * TAN * n * (d + w) + 2 * TAN * (w + s) * (n - 1) * (4 * n + 1)
            - (w + s))


def underpass_area(spiral: Spiral) -> float:
    """TopMetal1 underpass area lying under the other branch, in um^2.

        A = (n - 1) w^2

    At each of the n - 1 crossovers the TopMetal1 diagonal and the
    TopMetal2 diagonal of the other branch cross at right angles, so they
    share one square of side w. The TopVia2 landings are not counted.
    """
    return (spiral.turns - 1) * spiral.w ** 2


def lead_length(spiral: Spiral) -> float:
    """Length of one lead between its two landing centres, in um.

        l_lead = 1.5 w + 10 + 5 + w / 2

    The lead runs on TopMetal1 from the outer bottom flat through the clear
    zone of the IND marker (w + 10), 5 um beyond the marker edge, and rises
    to TopMetal2 on a w by w landing there.
    """
    return -lead_end_y(spiral) - apothem(spiral, 0)


# ----------------------------------------------------------------------------
# Validation
# ----------------------------------------------------------------------------

def validate(spiral: Spiral) -> None:
    """Raise GeometryError when the spiral cannot be drawn clean."""
    label = f"spiral w={spiral.w} s={spiral.s} d={spiral.d} n={spiral.turns}"
    turns = spiral.turns
    if isinstance(turns, bool) or not isinstance(turns, int) or turns < 1:
        raise GeometryError(f"{label}: turns must be an integer of 1 or more")
    for name in ("w", "s", "d"):
        value = getattr(spiral, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise GeometryError(f"{label}: {name} must be a positive finite "
                                f"number")

    table = spiral_rules()
    least_width = max(table["TM2_a"], table["TM1_a"],
                      table["TV2_a"] + 2 * max(table["TV2_c"], table["TV2_d"]))
    if spiral.w < least_width:
        raise GeometryError(f"{label}: w is under {least_width} um (TopMetal2 "
                            f"width, TopMetal1 width and TopVia2 landing)")
    least_space = max(table["TM2_b"], table["TM1_b"])
    if spiral.s < least_space:
        raise GeometryError(f"{label}: s is under {least_space} um "
                            f"(TopMetal2 and TopMetal1 space)")

    least = least_inner_diameter(spiral.w, spiral.s, turns)
    if spiral.d < least - 1e-9:
        where = "crossovers" if turns > 1 and least == _crossover_limit(
            spiral.w, spiral.s) else "lead landings"
        raise GeometryError(f"{label}: d is too small for the {where} on "
                            f"the flats (d >= {least:.3f} um)")


def _crossover_limit(w: float, s: float) -> float:
    # dipping track end plus its landing on half the innermost flat
    reach = crossover_offset(Spiral(w, s, 0.0, 2)) + w
    return 2 * reach / TAN


def least_inner_diameter(w: float, s: float, turns: int) -> float:
    """Smallest d that holds the crossovers and lead landings on the flats.

    Lead landings: w + s/2 <= (d/2 + (n - 1) p) t.
    Crossovers (n > 1): x_e + w <= d t / 2 on the innermost flat.
    """
    pitch = w + s
    lead = 2 * (w + s / 2) / TAN - 2 * (turns - 1) * pitch
    if turns < 2:
        return lead
    return max(lead, _crossover_limit(w, s))


# ----------------------------------------------------------------------------
# Centre line
# ----------------------------------------------------------------------------

def _half(spiral: Spiral, k: int, side: str) -> list[tuple[float, float]]:
    # Octagon corners of one half, left halves upwards, right halves down.
    a = apothem(spiral, k)
    if side == "L":
        return [(-a * TAN, -a), (-a, -a * TAN), (-a, a * TAN), (-a * TAN, a)]
    return [(a * TAN, a), (a, a * TAN), (a, -a * TAN), (a * TAN, -a)]


def runs(spiral: Spiral) -> list[Run]:
    """Centre line from LA to LB split into runs of one layer each.

    Consecutive runs meet at the centre of a w by w TopVia2 landing.
    """
    n, p = spiral.turns, spiral.pitch
    x_lead = lead_offset(spiral)
    x_via = crossover_offset(spiral) + spiral.w / 2
    y_end = lead_end_y(spiral)
    outer = apothem(spiral, 0)

    # order of the halves from LA to LB
    inward = [(k, "L" if k % 2 == 0 else "R") for k in range(n)]
    outward = [(k, "R" if side == "L" else "L")
               for k, side in reversed(inward)]
    halves = inward + outward

    result = [Run(UNDER, [(-x_lead, y_end), (-x_lead, -outer)])]
    points = [(-x_lead, -outer)]
    for index, (k, side) in enumerate(halves):
        points.extend(_half(spiral, k, side))
        if index + 1 == len(halves):
            break
        following = halves[index + 1][0]
        if following == k:
            continue
        a_k, a_next = apothem(spiral, k), apothem(spiral, following)
        if side == "L" and following > k:
            # top crossover inward, stays on TopMetal2
            points += [(-p / 2, a_k), (p / 2, a_next)]
        elif side == "R" and following < k:
            # bottom crossover outward, stays on TopMetal2
            points += [(p / 2, -a_k), (-p / 2, -a_next)]
        elif side == "L":
            # top crossover outward, dips to TopMetal1
            start, end = (-x_via, a_k), (x_via, a_next)
            points.append(start)
            result.append(Run(TOP, points))
            result.append(Run(UNDER, [start, (-p / 2, a_k), (p / 2, a_next),
                                      end]))
            points = [end]
        else:
            # bottom crossover inward, dips to TopMetal1
            start, end = (x_via, -a_k), (-x_via, -a_next)
            points.append(start)
            result.append(Run(TOP, points))
            result.append(Run(UNDER, [start, (p / 2, -a_k), (-p / 2, -a_next),
                                      end]))
            points = [end]
    points.append((x_lead, -outer))
    result.append(Run(TOP, points))
    result.append(Run(UNDER, [(x_lead, -outer), (x_lead, y_end)]))
    return [Run(run.layer, _simplify(run.points)) for run in result]


def _simplify(points: list[tuple[float, float]]) -> list[tuple[float, float]]:
    # drop repeated points and points inside a straight stretch
    kept = []
    for point in points:
        if kept and math.dist(kept[-1], point) < 1e-9:
            continue
        if len(kept) >= 2:
            (x0, y0), (x1, y1) = kept[-2], kept[-1]
            cross = (x1 - x0) * (point[1] - y1) - (y1 - y0) * (point[0] - x1)
            forward = (x1 - x0) * (point[0] - x1) + (y1 - y0) * (point[1] - y1)
            if abs(cross) < 1e-9 and forward > 0:
                kept[-1] = point
                continue
        kept.append(point)
    return kept


def centerline(spiral: Spiral) -> list[Segment]:
    """Centre-line segments from LA to LB, leads first and last."""
    segments = []
    for run in runs(spiral):
        for start, end in zip(run.points, run.points[1:]):
            segments.append(Segment(run.layer, start, end))
    return segments


def marked_centerline(spiral: Spiral) -> list[Segment]:
    """Centre line with the leads cut at the edge of the IND marker, where
    the model's terminals sit, because the deck leaves the metal outside
    it as wiring."""
    segments = centerline(spiral)
    edge = -marker_half(spiral)
    segments[0] = segments[0]._replace(start=(segments[0].start[0], edge))
    segments[-1] = segments[-1]._replace(end=(segments[-1].end[0], edge))
    return segments


def turn_at(spiral: Spiral, point: tuple[float, float]) -> int:
    """Turn (0 outermost) whose centre-line octagon passes nearest to a
    point, in um."""
    x, y = abs(point[0]), abs(point[1])
    radius = max(x, y, (x + y) / math.sqrt(2))
    k = round((apothem(spiral, 0) - radius) / spiral.pitch)
    return min(max(k, 0), spiral.turns - 1)
