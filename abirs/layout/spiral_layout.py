# ----------------------------------------------------------------------------
# spiral_layout.py   octagonal spiral inductor cell on TopMetal2
# ----------------------------------------------------------------------------

import math

import klayout.db as db

from abirs import spiral_geometry as geometry
from abirs.layout import layers
from abirs.spiral_geometry import GeometryError, Spiral

DEVICE_TEXT = "inductor2"
PIN_DEPTH = 1.0       # um, IND pin reaches this far each side of the edge
TEXT_OFFSET = 2.0     # um, device and instance texts above and below centre

# ----------------------------------------------------------------------------
# Grid arithmetic
# ----------------------------------------------------------------------------
# Every edge is a line a x + b y = c with a, b in {-1, 0, 1} and c a whole
# number of grid steps. Neighbouring edges meet at 45 or 90 degrees, so all
# corners land on the grid and diagonal edges stay at exactly 45 degrees.
# Track edges are rounded outwards, so widths never fall under w.

EPSILON = 1e-6


def _grid() -> float:
    return geometry.spiral_rules()["grid"]


def _direction(start, end) -> tuple[int, int]:
    dx, dy = end[0] - start[0], end[1] - start[1]
    sx = (dx > EPSILON) - (dx < -EPSILON)
    sy = (dy > EPSILON) - (dy < -EPSILON)
    if sx and sy and abs(abs(dx) - abs(dy)) > 1e-6 * max(abs(dx), 1.0):
        raise GeometryError(f"segment {start} -> {end} is not at 45 degrees")
    if not sx and not sy:
        raise GeometryError(f"segment {start} -> {end} has no length")
    return sx, sy


def _meet(first, second) -> tuple[int, int]:
    a1, b1, c1 = first
    a2, b2, c2 = second
    det = a1 * b2 - a2 * b1
    if abs(det) != 1:
        raise GeometryError("two edges meet off the grid")
    return (c1 * b2 - c2 * b1) * det, (a1 * c2 - a2 * c1) * det


def _outline(points, width, start_extension, end_extension):
    """Mitred outline of a centre line, in grid steps."""
    grid = _grid()
    scaled = [(x / grid, y / grid) for x, y in points]
    half = width / 2 / grid
    left, right = [], []
    directions = []
    for start, end in zip(scaled, scaled[1:]):
        sx, sy = _direction(start, end)
        directions.append((sx, sy))
        a, b = -sy, sx
        base = a * start[0] + b * start[1]
        offset = half * math.hypot(a, b)
        left.append((a, b, math.ceil(base + offset - EPSILON)))
        right.append((a, b, math.floor(base - offset + EPSILON)))

    first, last = directions[0], directions[-1]
    if 0 not in first or 0 not in last:
        raise GeometryError("a track must start and end square to an axis")
    head = (first[0], first[1], math.floor(
        first[0] * scaled[0][0] + first[1] * scaled[0][1]
        - start_extension / grid + EPSILON))
    tail = (last[0], last[1], math.ceil(
        last[0] * scaled[-1][0] + last[1] * scaled[-1][1]
        + end_extension / grid - EPSILON))

    corners = [_meet(head, right[0])]
    corners += [_meet(one, two) for one, two in zip(right, right[1:])]
    corners.append(_meet(right[-1], tail))
    corners.append(_meet(tail, left[-1]))
    corners += [_meet(two, one) for one, two in reversed(list(zip(left,
                                                                  left[1:])))]
    corners.append(_meet(left[0], head))
    return corners


def _via_boxes(centre, width):
    """TopVia2 cuts of one w by w landing, as boxes in grid steps."""
    table = geometry.spiral_rules()
    grid = table["grid"]
    count = geometry.vias_per_side(width)
    cut, pitch = table["TV2_a"], table["TV2_a"] + table["TV2_b"]
    span = count * cut + (count - 1) * table["TV2_b"]
    size = round(cut / grid)
    x0 = round((centre[0] - span / 2) / grid)
    y0 = round((centre[1] - span / 2) / grid)
    step = round(pitch / grid)
    return [(x0 + i * step, y0 + j * step, x0 + i * step + size,
             y0 + j * step + size)
            for i in range(count) for j in range(count)]


# ----------------------------------------------------------------------------
# Placement figures
# ----------------------------------------------------------------------------

def _marker_half_steps(spiral: Spiral) -> int:
    return math.ceil(geometry.marker_half(spiral) / _grid() - EPSILON)


def _lead_end_steps(spiral: Spiral) -> int:
    """Centre of the outer lead landing, in grid steps below the origin."""
    grid = _grid()
    return -_marker_half_steps(spiral) - round(geometry.LEAD_STUB / grid) \
        - math.ceil(spiral.w / 2 / grid - EPSILON)


def lead_ends(spiral: Spiral) -> dict[str, tuple[float, float]]:
    """Centre of the TopMetal2 landings that end the leads, in um."""
    grid = _grid()
    x = geometry.lead_offset(spiral)
    y = round(_lead_end_steps(spiral) * grid, 6)
    return {"LA": (-x, y), "LB": (x, y)}


def bounding_box(spiral: Spiral) -> tuple[float, float, float, float]:
    """Cell extent (left, bottom, right, top) in um, origin at the centre."""
    grid = _grid()
    half = _marker_half_steps(spiral) * grid
    landing = math.ceil(spiral.w / 2 / grid - EPSILON)
    bottom = round((_lead_end_steps(spiral) - landing) * grid, 6)
    return (-round(half, 6), bottom, round(half, 6), round(half, 6))


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw_spiral(layout: db.Layout, name: str, spiral: Spiral,
                instance: str | None = None) -> db.Cell:
    """Draw one spiral as its own cell.

    A TEXT label holding the schematic instance name (instance, or the cell
    name when not given) is placed inside the IND marker, so that the spiral
    check can map the drawn spiral to its schematic line.
    """
    geometry.validate(spiral)
    grid = _grid()
    scale = grid / layout.dbu
    if abs(scale - round(scale)) > 1e-9 or round(scale) < 1:
        raise GeometryError(f"layout database unit {layout.dbu} um does not "
                            f"divide the {grid} um drawing grid")
    scale = round(scale)
    if layout.has_cell(name):
        raise GeometryError(f"cell {name!r} already exists")
    label = instance if instance is not None else name
    if not label or any(ch.isspace() for ch in label) \
            or label.lower().startswith(DEVICE_TEXT):
        raise GeometryError(f"instance label {label!r} is empty, has spaces "
                            f"or reads as the device text")

    # shapes first, so that nothing is drawn when one fails
    w = spiral.w
    runs = geometry.runs(spiral)
    tracks = [(run.layer, _outline(run.points, w, w / 2, w / 2))
              for run in runs]
    vias = []
    for run in runs[:-1]:
        vias += _via_boxes(run.points[-1], w)

    # each lead rises to a TopMetal2 landing outside the marker
    ends = (runs[0].points[0], runs[-1].points[-1])
    landings = []
    for x, y in ends:
        vias += _via_boxes((x, y), w)
        landings.append((math.floor((x - w / 2) / grid + EPSILON),
                         math.floor((y - w / 2) / grid + EPSILON),
                         math.ceil((x + w / 2) / grid - EPSILON),
                         math.ceil((y + w / 2) / grid - EPSILON)))

    keys = ("TopMetal2.drawing", "TopMetal1.drawing", "TopVia2.drawing",
            "IND.drawing", "IND.pin", "IND.text", "TEXT.drawing")
    numbers = {key: layers.gds(key) for key in keys}

    cell = layout.create_cell(name)

    def index(key):
        return layout.layer(*numbers[key])

    metal = {geometry.TOP: index("TopMetal2.drawing"),
             geometry.UNDER: index("TopMetal1.drawing")}
    via_layer = index("TopVia2.drawing")
    marker = index("IND.drawing")
    pin = index("IND.pin")
    pin_text = index("IND.text")
    text = index("TEXT.drawing")

    # turns, underpasses and leads
    for layer, corners in tracks:
        points = [db.Point(x * scale, y * scale) for x, y in corners]
        cell.shapes(metal[layer]).insert(db.Polygon(points))
    for x0, y0, x1, y1 in landings:
        cell.shapes(metal[geometry.TOP]).insert(
            db.Box(x0 * scale, y0 * scale, x1 * scale, y1 * scale))
    for x0, y0, x1, y1 in vias:
        cell.shapes(via_layer).insert(
            db.Box(x0 * scale, y0 * scale, x1 * scale, y1 * scale))

    # marker, pins and texts
    half = _marker_half_steps(spiral) * scale
    cell.shapes(marker).insert(db.Box(-half, -half, half, half))
    depth = round(PIN_DEPTH / grid) * scale
    for port, (x, _) in lead_ends(spiral).items():
        left = math.floor((x - w / 2) / grid + EPSILON) * scale
        right = math.ceil((x + w / 2) / grid - EPSILON) * scale
        cell.shapes(pin).insert(db.Box(left, -half - depth, right,
                                       -half + depth))
        at = db.Trans(db.Point((left + right) // 2, -half + depth // 2))
        cell.shapes(pin_text).insert(db.Text(port, at))
    offset = round(TEXT_OFFSET / grid) * scale
    cell.shapes(text).insert(db.Text(DEVICE_TEXT,
                                     db.Trans(db.Point(0, offset))))
    cell.shapes(text).insert(db.Text(label, db.Trans(db.Point(0, -offset))))
    return cell
