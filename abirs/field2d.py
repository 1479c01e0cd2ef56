# ----------------------------------------------------------------------------
# field2d.py   two-dimensional capacitance and admittance solver
# ----------------------------------------------------------------------------
# Nodes sit on a rectilinear grid and the permittivity is constant in each
# cell. The five-point stencil used here is the stiffness matrix of linear
# elements on the grid with every cell cut into two triangles, so the
# discrete energy is an upper bound of the true energy for conductors that
# lie on grid lines, and the capacitances converge from above.

import math
from functools import lru_cache
from pathlib import Path
from typing import Callable, NamedTuple, Sequence

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

from abirs import kit, stack

EPSILON_0 = stack.EPSILON_0

# ----------------------------------------------------------------------------
# Mesh
# ----------------------------------------------------------------------------
# Steps are given as fractions of the smallest conductor feature, which is
# the least positive distance between two conductor edges (widths, gaps,
# thicknesses and heights over the ground plane).

EDGE_CELL      = 1 / 100   # first cell at a conductor edge
INTERFACE_CELL = 1 / 4     # first cell at a dielectric interface
LARGEST_CELL   = 1 / 6     # cap inside the conductor box
SPAN_CELL      = 1 / 30    # cap raised to this part of a long span
GROWTH         = 1.1       # ratio of neighbouring cells inside the box
OUTER_GROWTH   = 1.3       # ratio of neighbouring cells outside the box
FAR            = 60.0      # far boundary, in sizes of the conductor box
MAX_NODES      = 300_000


class Rectangle(NamedTuple):
    """Cross-section in um; a strip has bottom equal to top."""
    left: float
    right: float
    bottom: float
    top: float


class Shape(NamedTuple):
    """Conductor given as a node mask.

    inside(x, y) takes node coordinate arrays in um and returns a boolean
    array. bounds must enclose the boundary of the shape, and the mesh is
    uniform with step cell (um) inside bounds.
    """
    inside: Callable[[np.ndarray, np.ndarray], np.ndarray]
    bounds: Rectangle
    cell: float


class Layer(NamedTuple):
    """Horizontal band in um; top may be math.inf. Conductivity in S/m."""
    bottom: float
    top: float
    permittivity: float
    conductivity: float = 0.0


class Block(NamedTuple):
    """Rectangle of other permittivity, laid over the bands."""
    rectangle: Rectangle
    permittivity: float


Conductor = Rectangle | Shape

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------


def _fill(start: float, stop: float, first: float, last: float,
          cap: float) -> list[float]:
    """Nodes strictly inside (start, stop), growing from both ends."""
    low, high = [start], [stop]
    step_low, step_high = min(first, cap), min(last, cap)
    while True:
        gap = high[-1] - low[-1]
        step = min(step_low, step_high)
        if gap < 2 * step:
            count = max(1, round(gap / step))
            inner = [low[-1] + gap * k / count for k in range(1, count)]
            return low[1:] + inner + high[:0:-1]
        if step_low <= step_high:
            low.append(low[-1] + step_low)
            step_low = min(step_low * GROWTH, cap)
        else:
            high.append(high[-1] - step_high)
            step_high = min(step_high * GROWTH, cap)


def _extend(start: float, step: float, cap: float, far: float,
            direction: int) -> list[float]:
    """Nodes out to far, graded like the box up to cap, then faster."""
    nodes, position = [], start
    while abs(position - start) < far:
        position += direction * step
        nodes.append(position)
        step *= GROWTH if step < cap else OUTER_GROWTH
    return nodes


def _axis(steps: dict[float, float], caps: list[tuple[float, float, float]],
          cap: float, far: float, low_open: bool) -> np.ndarray:
    """Node coordinates along one axis.

    steps maps each key coordinate to its first cell, caps lists spans
    (start, stop, largest cell) with their own cap, and the axis extends
    far beyond the first key (when low_open) and the last key.
    """
    keys = sorted(steps)
    nodes = [keys[0]]
    for start, stop in zip(keys, keys[1:]):
        local = max(cap, SPAN_CELL * (stop - start))
        for span_start, span_stop, span_cap in caps:
            if _key(span_start) <= start and stop <= _key(span_stop):
                local = min(local, span_cap)
        nodes += _fill(start, stop, steps[start], steps[stop], local)
        nodes.append(stop)
    high = _extend(keys[-1], steps[keys[-1]], cap, far, +1)
    low = []
    if low_open:
        low = _extend(keys[0], steps[keys[0]], cap, far, -1)[::-1]
    return np.array(low + nodes + high)


def _key(value: float) -> float:
    # merge coordinates that differ only by rounding
    return round(value, 9)


def _add(steps: dict[float, float], value: float, step: float) -> None:
    value = _key(value)
    steps[value] = min(steps.get(value, math.inf), step)


def _feature(edges: Sequence[float]) -> float:
    values = sorted({_key(value) for value in edges})
    gaps = [b - a for a, b in zip(values, values[1:]) if b - a > 0]
    return min(gaps) if gaps else math.inf


def build_grid(conductors: Sequence[Conductor], layers: Sequence[Layer],
               blocks: Sequence[Block], ground: bool
               ) -> tuple[np.ndarray, np.ndarray]:
    """Node coordinates (x, y) in um for the given geometry."""
    boxes = [item if isinstance(item, Rectangle) else item.bounds
             for item in conductors]
    x_edges = [value for box in boxes for value in (box.left, box.right)]
    y_edges = [value for box in boxes for value in (box.bottom, box.top)]
    if ground:
        y_edges.append(0.0)
    shapes = [item for item in conductors if isinstance(item, Shape)]
    feature = min(_feature(x_edges), _feature(y_edges),
                  *(3 * item.cell for item in shapes))

    edge, cap = EDGE_CELL * feature, LARGEST_CELL * feature
    left, right = min(x_edges), max(x_edges)
    bottom, top = min(y_edges), max(y_edges)
    size = max(right - left, top - bottom)
    far = FAR * size

    x_steps, y_steps = {}, {}
    for value in x_edges:
        _add(x_steps, value, edge)
    for value in y_edges:
        _add(y_steps, value, edge)
    for item in shapes:
        for value in (item.bounds.left, item.bounds.right):
            _add(x_steps, value, item.cell)
        for value in (item.bounds.bottom, item.bounds.top):
            _add(y_steps, value, item.cell)

    # dielectric interfaces inside the reach of the far boundary
    interface = INTERFACE_CELL * feature
    y_low = 0.0 if ground else bottom - far
    for layer in layers:
        for value in (layer.bottom, layer.top):
            if y_low < value < top + far:
                _add(y_steps, value, interface)
    for block in blocks:
        box = block.rectangle
        for value in (box.left, box.right):
            if left - far < value < right + far:
                _add(x_steps, value, interface)
        for value in (box.bottom, box.top):
            if y_low < value < top + far:
                _add(y_steps, value, interface)
    if ground:
        y_steps = {value: step for value, step in y_steps.items()
                   if value >= 0}

    x_caps = [(item.bounds.left, item.bounds.right, item.cell)
              for item in shapes]
    y_caps = [(item.bounds.bottom, item.bounds.top, item.cell)
              for item in shapes]
    x = _axis(x_steps, x_caps, cap, far, low_open=True)
    y = _axis(y_steps, y_caps, cap, far, low_open=not ground)
    if x.size * y.size > MAX_NODES:
        raise ValueError(f"grid of {x.size} x {y.size} nodes exceeds "
                         f"{MAX_NODES}; the geometry spans too many of its "
                         f"smallest features")
    return x, y

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------


def _check(conductors: Sequence[Conductor], layers: Sequence[Layer],
           blocks: Sequence[Block], background: float, ground: bool) -> None:
    if not conductors:
        raise ValueError("no conductor given")
    for index, item in enumerate(conductors):
        if isinstance(item, Shape):
            box = item.bounds
            if not (item.cell > 0 and math.isfinite(item.cell)):
                raise ValueError(f"conductor {index}: cell must be positive")
        elif isinstance(item, Rectangle):
            box = item
        else:
            raise ValueError(f"conductor {index} is neither a Rectangle "
                             f"nor a Shape")
        if not all(math.isfinite(value) for value in box):
            raise ValueError(f"conductor {index} has a non-finite edge")
        if box.right <= box.left:
            raise ValueError(f"conductor {index} has width "
                             f"{box.right - box.left:g} um, not positive")
        if box.top < box.bottom:
            raise ValueError(f"conductor {index} has negative thickness "
                             f"{box.top - box.bottom:g} um")
        if ground and isinstance(item, Rectangle) and box.bottom <= 0:
            raise ValueError(f"conductor {index} reaches the ground plane "
                             f"at y = 0 (bottom {box.bottom:g} um)")

    rectangles = [(index, item) for index, item in enumerate(conductors)
                  if isinstance(item, Rectangle)]
    for first, (one, a) in enumerate(rectangles):
        for two, b in rectangles[first + 1:]:
            if (a.left <= b.right and b.left <= a.right
                    and a.bottom <= b.top and b.bottom <= a.top):
                raise ValueError(f"conductors {one} and {two} overlap "
                                 f"or touch")

    for layer in layers:
        if not layer.top > layer.bottom:
            raise ValueError(f"dielectric layer {layer} has no thickness")
        if not (layer.conductivity >= 0
                and math.isfinite(layer.conductivity)):
            raise ValueError(f"conductivity {layer.conductivity} of layer "
                             f"{layer} is not a finite number >= 0")
    for block in blocks:
        box = block.rectangle
        if not (all(math.isfinite(value) for value in box)
                and box.right > box.left and box.top > box.bottom):
            raise ValueError(f"dielectric block {box} has no area")
    for value in ([background] + [layer.permittivity for layer in layers]
                  + [block.permittivity for block in blocks]):
        if not (value > 0 and math.isfinite(value)):
            raise ValueError(f"relative permittivity {value} is not "
                             f"positive")

# ----------------------------------------------------------------------------
# Solve
# ----------------------------------------------------------------------------


def _permittivity(x: np.ndarray, y: np.ndarray, layers: Sequence[Layer],
                  blocks: Sequence[Block], background: float,
                  omega: float = 0.0) -> np.ndarray:
    """Relative permittivity of each cell, by its centre; with omega, the
    complex permittivity er - j sigma / (omega e0) of lossy layers."""
    x_mid = (x[1:] + x[:-1]) / 2
    y_mid = (y[1:] + y[:-1]) / 2
    lossy = omega > 0
    column = np.full(y_mid.size, float(background),
                     dtype=complex if lossy else float)
    for layer in layers:
        value = layer.permittivity
        if lossy:
            value = value - 1j * layer.conductivity / (omega * EPSILON_0)
        column[(y_mid > layer.bottom) & (y_mid < layer.top)] = value
    cells = np.repeat(column[None, :], x_mid.size, axis=0)
    for block in blocks:
        box = block.rectangle
        across = (x_mid > box.left) & (x_mid < box.right)
        up = (y_mid > box.bottom) & (y_mid < box.top)
        cells[np.ix_(across, up)] = block.permittivity
    return cells


def _laplacian(x: np.ndarray, y: np.ndarray, cells: np.ndarray):
    """Stiffness matrix in F/m per volt squared, nodes numbered i * ny + j."""
    nx, ny = x.size, y.size
    dx, dy = np.diff(x), np.diff(y)
    padded = np.zeros((nx + 1, ny + 1), dtype=cells.dtype)
    padded[1:-1, 1:-1] = cells
    dx_padded = np.concatenate([[0.0], dx, [0.0]])
    dy_padded = np.concatenate([[0.0], dy, [0.0]])
    index = np.arange(nx * ny).reshape(nx, ny)

    # links along x, between (i, j) and (i + 1, j)
    below = padded[1:-1, :-1] * dy_padded[None, :-1]
    above = padded[1:-1, 1:] * dy_padded[None, 1:]
    along_x = (below + above) / (2 * dx[:, None])

    # links along y, between (i, j) and (i, j + 1)
    before = padded[:-1, 1:-1] * dx_padded[:-1, None]
    after = padded[1:, 1:-1] * dx_padded[1:, None]
    along_y = (before + after) / (2 * dy[None, :])

    starts = np.concatenate([index[:-1, :].ravel(), index[:, :-1].ravel()])
    ends = np.concatenate([index[1:, :].ravel(), index[:, 1:].ravel()])
    weights = EPSILON_0 * np.concatenate([along_x.ravel(), along_y.ravel()])
    rows = np.concatenate([starts, ends, starts, ends])
    columns = np.concatenate([starts, ends, ends, starts])
    values = np.concatenate([weights, weights, -weights, -weights])
    size = nx * ny
    return coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()


def _labels(x: np.ndarray, y: np.ndarray, conductors: Sequence[Conductor],
            ground: bool) -> np.ndarray:
    """Conductor number of each node, -1 for grounded, -2 for free."""
    grid_x, grid_y = np.meshgrid(x, y, indexing="ij")
    labels = np.full(grid_x.shape, -2)
    labels[[0, -1], :] = -1
    labels[:, -1] = -1
    labels[:, 0] = -1
    tolerance = 1e-9
    for index, item in enumerate(conductors):
        if isinstance(item, Rectangle):
            mask = ((grid_x >= item.left - tolerance)
                    & (grid_x <= item.right + tolerance)
                    & (grid_y >= item.bottom - tolerance)
                    & (grid_y <= item.top + tolerance))
        else:
            mask = np.asarray(item.inside(grid_x, grid_y), dtype=bool)
            if mask.shape != grid_x.shape:
                raise ValueError(f"conductor {index}: mask has shape "
                                 f"{mask.shape}, expected {grid_x.shape}")
        if not mask.any():
            raise ValueError(f"conductor {index} holds no grid node")
        taken = labels[mask]
        clash = taken[taken >= 0]
        if clash.size:
            raise ValueError(f"conductors {int(clash[0])} and {index} "
                             f"overlap or touch")
        if ground and (mask[:, 0]).any():
            raise ValueError(f"conductor {index} reaches the ground plane")
        labels[mask] = index
    return labels.ravel()


def maxwell(conductors: Sequence[Conductor], layers: Sequence[Layer] = (),
            blocks: Sequence[Block] = (), background: float = 1.0,
            ground: bool = False) -> np.ndarray:
    """Maxwell capacitance matrix in F/m of the listed conductors.

    Sizes in um. Bands and blocks set the relative permittivity, with
    background elsewhere; conductivities of the bands are not used. With
    ground, a grounded plane lies at y = 0 and the domain is y >= 0. The far
    boundary is grounded as well, so without a ground plane only
    charge-neutral excitations (such as the odd mode of a pair) are
    independent of it.
    """
    conductors = list(conductors)
    _check(conductors, layers, blocks, background, ground)
    x, y = build_grid(conductors, layers, blocks, ground)
    cells = _permittivity(x, y, layers, blocks, background)
    return _solve(x, y, cells, conductors, ground)


def admittance(conductors: Sequence[Conductor], frequency: float,
               layers: Sequence[Layer] = (), blocks: Sequence[Block] = (),
               background: float = 1.0, ground: bool = False
               ) -> tuple[np.ndarray, np.ndarray]:
    """C and G matrices in F/m and S/m of the listed conductors.

    As maxwell, with each band of the given conductivity. The complex
    admittance per length at frequency (Hz) is G + j omega C. Bands
    without loss give maxwell's matrix for C and zeros for G.
    """
    if not (frequency > 0 and math.isfinite(frequency)):
        raise ValueError(f"frequency must be positive, got {frequency}")
    conductors = list(conductors)
    _check(conductors, layers, blocks, background, ground)
    omega = 2 * math.pi * frequency

    # without loss the real solve is maxwell's, with G zero
    lossy = any(layer.conductivity > 0 for layer in layers)
    x, y = build_grid(conductors, layers, blocks, ground)
    cells = _permittivity(x, y, layers, blocks, background,
                          omega if lossy else 0.0)
    matrix = _solve(x, y, cells, conductors, ground)
    if not lossy:
        return matrix, np.zeros_like(matrix)
    return matrix.real, -omega * matrix.imag


def _solve(x: np.ndarray, y: np.ndarray, cells: np.ndarray,
           conductors: list[Conductor], ground: bool) -> np.ndarray:
    """Charge matrix of the conductors for the given cells."""
    stiffness = _laplacian(x, y, cells)
    labels = _labels(x, y, conductors, ground)

    count = len(conductors)
    potentials = np.zeros((labels.size, count), dtype=cells.dtype)
    for index in range(count):
        potentials[labels == index, index] = 1.0
    free = np.flatnonzero(labels == -2)
    fixed = np.flatnonzero(labels != -2)
    if free.size:
        coupling = stiffness[free][:, fixed]
        solver = splu(stiffness[free][:, free].tocsc())
        potentials[free] = solver.solve(-(coupling @ potentials[fixed]))

    # charges, the flux out of the nodes of each conductor
    matrix = potentials.T @ (stiffness @ potentials)
    return (matrix + matrix.T) / 2


def grid_size(conductors: Sequence[Conductor], layers: Sequence[Layer] = (),
              blocks: Sequence[Block] = (), ground: bool = False
              ) -> tuple[int, int]:
    x, y = build_grid(list(conductors), layers, blocks, ground)
    return x.size, y.size

# ----------------------------------------------------------------------------
# Kit stack
# ----------------------------------------------------------------------------


class Stack(NamedTuple):
    layers: tuple[Layer, ...]              # bottom up, um, last one open
    metals: dict[str, tuple[float, float]]  # bottom and top in um


def read_stack(path: Path) -> Stack:
    """Dielectric bands and metal heights over the silicon surface.

    The silicon surface is the bottom of the field oxide. The ITF lists
    layers top down. A conductor stands on the top of the dielectric listed
    after it, so only dielectrics add height. The top dielectric (air) is
    taken as open upwards.
    """
    path = Path(path)
    layers = stack.read_itf(path)
    names = [name for _, name, _ in layers]
    if stack.FIELD_OXIDE not in names:
        raise stack.StackError(f"{path}: layer {stack.FIELD_OXIDE} missing")
    first = names.index(stack.FIELD_OXIDE)

    bands, metals, height = [], {}, 0.0
    for kind, name, fields in reversed(layers[:first + 1]):
        thickness = fields["THICKNESS"]
        if not thickness > 0:
            raise stack.StackError(f"{path}: {name} has thickness "
                                   f"{thickness}")
        if kind == "CONDUCTOR":
            metals[name] = (round(height, 9), round(height + thickness, 9))
            continue
        permittivity = fields.get("ER")
        if not isinstance(permittivity, float) or not permittivity > 0:
            raise stack.StackError(f"{path}: dielectric {name} has no "
                                   f"permittivity")
        bands.append(Layer(height, round(height + thickness, 9),
                           permittivity))
        height = bands[-1].top
    if not bands:
        raise stack.StackError(f"{path}: no dielectric above "
                               f"{stack.FIELD_OXIDE}")
    bands[-1] = bands[-1]._replace(top=math.inf)

    for name in ("TopMetal1", "TopMetal2"):
        if name not in metals:
            raise stack.StackError(f"{path}: layer {name} missing")
    found = metals["TopMetal2"][0] * 1e-6
    if abs(found - stack.TM2_HEIGHT) > stack.TOLERANCE * stack.TM2_HEIGHT:
        raise stack.StackError(
            f"{path}: TopMetal2 bottom at {found * 1e6:g} um, stack.py "
            f"has {stack.TM2_HEIGHT * 1e6:g} um")
    return Stack(tuple(bands), metals)


@lru_cache(maxsize=4)
def _kit_stack(path: str) -> Stack:
    return read_stack(Path(path))


def kit_stack() -> Stack:
    return _kit_stack(str(kit.itf_file()))

# ----------------------------------------------------------------------------
# Spiral cross-sections
# ----------------------------------------------------------------------------

PLATE_MARGIN = 40.0    # um, plate overhang in fringe_extension


def _positive(name: str, value: float) -> None:
    if not (value > 0 and math.isfinite(value)):
        raise ValueError(f"{name} must be positive, got {value}")


def bundle(w: float, s: float, turns: int,
           layer: str = "TopMetal2") -> np.ndarray:
    """Maxwell matrix in F/m of turns parallel tracks over the silicon.

    Width w and gap s in um. Track 0 is at one edge of the bundle.
    """
    _positive("width", w)
    _positive("gap", s)
    if int(turns) != turns or turns < 1:
        raise ValueError(f"turns must be a positive integer, got {turns}")
    section = kit_stack()
    if layer not in section.metals:
        raise ValueError(f"layer {layer} not in the stack")
    bottom, top = section.metals[layer]
    tracks = [Rectangle(k * (w + s), k * (w + s) + w, bottom, top)
              for k in range(int(turns))]
    return maxwell(tracks, section.layers, ground=True)


def overlap(w1: float, w2: float, offset: float = 0.0) -> np.ndarray:
    """Maxwell matrix in F/m of a TopMetal1 strip under a TopMetal2 strip.

    Widths in um; the strips are centred on each other, or the TopMetal2
    strip is moved sideways by offset (um). Index 0 is TopMetal1.
    """
    _positive("TopMetal1 width", w1)
    _positive("TopMetal2 width", w2)
    section = kit_stack()
    low, high = section.metals["TopMetal1"], section.metals["TopMetal2"]
    strips = [Rectangle(-w1 / 2, w1 / 2, *low),
              Rectangle(offset - w2 / 2, offset + w2 / 2, *high)]
    return maxwell(strips, section.layers, ground=True)


def plate_gap() -> tuple[float, float]:
    """Oxide between TopMetal1 and TopMetal2 in um, and its permittivity."""
    section = kit_stack()
    low, high = section.metals["TopMetal1"], section.metals["TopMetal2"]
    between = [band for band in section.layers
               if band.bottom < high[0] and low[1] < band.top]
    permittivities = {band.permittivity for band in between}
    if len(permittivities) != 1:
        raise stack.StackError("more than one permittivity between "
                               "TopMetal1 and TopMetal2")
    return high[0] - low[1], permittivities.pop()


def fringe_extension(w: float, layer: str) -> float:
    """Fringe extension in um on each side of a strip facing a wide plate.

    A strip of width w on layer (TopMetal1 or TopMetal2) faces a plate on
    the other one that overhangs it by PLATE_MARGIN each side. With the
    mutual capacitance C per metre, the oxide gap t and permittivity eps,
    C = eps / t (w + 2 dx). A right-angle crossing of a TopMetal1 strip w1
    under a TopMetal2 strip w2 then has about
    eps / t (w1 + 2 dx1) (w2 + 2 dx2), with dx1 = fringe_extension(w1,
    "TopMetal1") and dx2 = fringe_extension(w2, "TopMetal2"), because in a
    section across either strip the other one looks like a wide plate.
    The product takes the corner fringe as 4 dx1 dx2, which is an estimate
    without a three-dimensional solve behind it.

    dx2 keeps growing with the plate, because the field over the TopMetal2
    strip closes on the top of the plate far out. From 40 um to 20 um and
    160 um of overhang it moves by -1.9 % and +1.4 % at w 4 um, while dx1
    moves by less than 0.2 %.
    """
    _positive("width", w)
    plate = w + 2 * PLATE_MARGIN
    if layer == "TopMetal1":
        matrix = overlap(w, plate)
    elif layer == "TopMetal2":
        matrix = overlap(plate, w)
    else:
        raise ValueError(f"layer must be TopMetal1 or TopMetal2, got {layer}")
    gap, permittivity = plate_gap()
    width = -matrix[0, 1] * gap / (EPSILON_0 * permittivity)
    return (width - w) / 2


def crossing(w1: float, w2: float) -> float:
    """Right-angle crossing capacitance in F, TopMetal1 w1 under TopMetal2 w2.

    Widths in um, from fringe_extension of both strips.
    """
    gap, permittivity = plate_gap()
    first = w1 + 2 * fringe_extension(w1, "TopMetal1")
    second = w2 + 2 * fringe_extension(w2, "TopMetal2")
    return EPSILON_0 * permittivity * first * second * 1e-6 / gap
