# ----------------------------------------------------------------------------
# spiral_check.py   drawn spirals compared with the schematic's inductor2 lines
# ----------------------------------------------------------------------------
"""Spiral layout check.

A drawn spiral is an IND marker holding the text inductor2 on TEXT. It is
mapped to its schematic instance by the second TEXT label inside the same
marker, which holds the instance name exactly as the schematic writes it
(the first token of the inductor2 line, compared without regard to case).

w, s, d and the turn count follow the kit's LVS deck. w and s are the
smallest projected width and space of the TopMetal2 inside the marker, the
turn count is the number of separate TopMetal2 pieces, and d is the width of
the TopMetal1 and TopMetal2 extent less 2 n w and 2 (n - 1) s. The conductor
length is the area of TopMetal2 and of the TopMetal1 underpasses over w, with
each TopVia2 landing counted once, less one half landing at each lead end.
The underpass area is the overlap of TopMetal1 and TopMetal2 inside the
marker, leaving out every overlap that holds a TopVia2 (the landings).
"""

import argparse
import fnmatch
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from abirs import spiral_geometry as geometry
from abirs import units
from abirs.layout import layers

TOLERANCE = 0.01
QUANTITIES = ("w", "s", "d", "turns", "conductor_length", "underpass_area")
DEVICE_PATTERN = "inductor2*"


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Expected:
    w: float
    s: float
    d: float
    turns: int
    conductor_length: float
    underpass_area: float

    @classmethod
    def from_spiral(cls, spiral: geometry.Spiral) -> "Expected":
        return cls(spiral.w, spiral.s, spiral.d, spiral.turns,
                   geometry.conductor_length(spiral),
                   geometry.underpass_area(spiral))


@dataclass(frozen=True)
class Measured(Expected):
    label: str = ""
    centre: tuple[float, float] = (0.0, 0.0)


@dataclass
class Report:
    measured: dict[str, Measured] = field(default_factory=dict)
    failures: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.failures


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def spice_number(text: str) -> float:
    try:
        return units.spice_number(text)
    except ValueError as error:
        raise CheckError(str(error)) from error


def expected_from_netlist(path) -> dict[str, Expected]:
    """Expected values of every inductor2 line of a SPICE schematic."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: schematic not found")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        text = re.split(r"\s[$;]", raw)[0].rstrip()
        if not text.strip() or text.lstrip()[0] in "*.":
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise CheckError(f"{path}: continuation line without a start")
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())

    found = {}
    for line in lines:
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        models = [i for i, token in enumerate(tokens)
                  if token.lower() == "inductor2"]
        if not models:
            continue
        name = tokens[0]
        params = {}
        for token in tokens[models[0] + 1:]:
            if "=" not in token:
                raise CheckError(f"{path}: {name}: cannot read {token!r}")
            key, value = token.split("=", 1)
            params[key.lower()] = value
        missing = [key for key in ("w", "s", "d", "nr_r") if key not in params]
        if missing:
            raise CheckError(f"{path}: {name} lacks {', '.join(missing)}")
        turns = spice_number(params["nr_r"])
        if turns != int(turns):
            raise CheckError(f"{path}: {name}: nr_r={params['nr_r']} is not "
                             f"a whole number")
        sizes = [round(spice_number(params[key]) * 1e6, 9)
                 for key in ("w", "s", "d")]
        spiral = geometry.Spiral(*sizes, int(turns))
        key = name.upper()
        if key in found:
            raise CheckError(f"{path}: inductor {name} appears twice")
        found[key] = Expected.from_spiral(spiral)
    if not found:
        raise CheckError(f"{path}: no inductor2 line")
    return found


# ----------------------------------------------------------------------------
# Layout reading
# ----------------------------------------------------------------------------

class _Shapes:
    def __init__(self, path: Path):
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except Exception as error:
            raise CheckError(f"{path}: cannot read GDS ({error})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells, one expected")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        self._regions = {}

    def _index(self, key):
        return self.layout.find_layer(*layers.gds(key))

    def region(self, key) -> db.Region:
        if key not in self._regions:
            index = self._index(key)
            found = db.Region()
            if index is not None:
                found = db.Region(self.top.begin_shapes_rec(index)).merged()
            self._regions[key] = found
        return self._regions[key].dup()

    def texts(self, key) -> list[tuple[str, db.Point]]:
        index = self._index(key)
        if index is None:
            return []
        found = []
        shapes = self.top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, text.position()))
            shapes.next()
        return found


def _inside(point: db.Point, polygon: db.Polygon) -> bool:
    return polygon.inside(point)


def _area(region: db.Region) -> int:
    return sum(polygon.area() for polygon in region.merged().each())


def _measure(shapes: _Shapes, marker: db.Polygon, label: str) -> Measured:
    dbu = shapes.dbu
    area_unit = dbu * dbu
    region = db.Region(marker)
    top = shapes.region("TopMetal2.drawing")
    under = shapes.region("TopMetal1.drawing")
    vias = shapes.region("TopVia2.drawing")
    pins = shapes.region("IND.pin")

    # deck layers
    core = (top + under).merged() & region
    metal = (top & core).merged()
    ports = (pins & core).interacting(region.edges())
    pin_texts = [(text, at) for text, at in shapes.texts("IND.text")
                 if _inside(at, marker)]
    names = {text.upper() for text, at in pin_texts
              if any(polygon.inside(at) for polygon in ports.each())}
    if ports.count() != 2 or not {"LA", "LB"} <= names:
        raise CheckError(f"{label}: LA and LB pins on IND.pin with IND.text "
                         f"labels where the leads cross the marker edge are "
                         f"missing")
    if metal.is_empty():
        raise CheckError(f"{label}: no TopMetal2 inside the IND marker")

    # w, s and turns
    longest = max(edge.length() for edge in marker.each_edge())
    projection = db.Metrics.Projection
    widths = [pair.distance() for pair in metal.width_check(
        longest, metrics=projection, min_projection=10).each()]
    widths = [value for value in widths if value > 0]
    spaces = [pair.distance() for pair in metal.space_check(
        longest, metrics=projection).each()]
    if not widths or not spaces:
        raise CheckError(f"{label}: TopMetal2 width or space cannot be "
                         f"measured")
    width, space = min(widths), min(spaces)
    turns = metal.count()

    # d as the deck takes it
    extents = core.extents().edges()
    port_edges = extents.interacting(ports)
    span = extents.not_interacting(port_edges).length()
    inner = span - 2 * turns * width - 2 * (turns - 1) * space

    # conductor length over the winding
    underpasses = under.inside(region)
    landings = (underpasses & top).merged().interacting(vias)
    area = _area(top & region) + _area(underpasses) - _area(landings)
    length = area / width - width

    # TopMetal1 under TopMetal2 away from the landings
    overlap = (under & top & region).merged()
    crossed = _area(overlap.not_interacting(vias))

    centre = marker.bbox().center()
    return Measured(w=width * dbu, s=space * dbu, d=inner * dbu,
                    turns=turns, conductor_length=length * dbu,
                    underpass_area=crossed * area_unit, label=label,
                    centre=(centre.x * dbu, centre.y * dbu))


def measure(gds_path) -> tuple[dict[str, Measured], list[str]]:
    """Drawn spirals of a GDS by instance label, and the problems found."""
    path = Path(gds_path)
    if not path.is_file():
        raise CheckError(f"{path}: GDS not found")
    shapes = _Shapes(path)
    dbu = shapes.dbu
    markers = list(shapes.region("IND.drawing").each())
    texts = shapes.texts("TEXT.drawing")
    problems = []
    measured = {}

    def where(point):
        return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"

    for text, at in texts:
        is_device = fnmatch.fnmatch(text.lower(), DEVICE_PATTERN)
        if is_device and not any(_inside(at, marker) for marker in markers):
            problems.append(f"text {text} at {where(at)} lies outside every "
                            f"IND marker")
    for marker in markers:
        inside = [(text, at) for text, at in texts if _inside(at, marker)]
        devices = [text for text, _ in inside
                   if fnmatch.fnmatch(text.lower(), DEVICE_PATTERN)]
        labels = [text for text, _ in inside
                  if not fnmatch.fnmatch(text.lower(), DEVICE_PATTERN)]
        centre = where(marker.bbox().center())
        if not devices:
            problems.append(f"IND marker at {centre} holds no inductor2 text")
            continue
        if len(labels) != 1:
            problems.append(f"IND marker at {centre} holds {len(labels)} "
                            f"instance labels, one expected")
            continue
        label = labels[0].upper()
        if label in measured:
            problems.append(f"{label}: drawn twice")
            continue
        try:
            measured[label] = _measure(shapes, marker, label)
        except CheckError as error:
            problems.append(str(error))
    return measured, problems


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def _compare(label: str, quantity: str, drawn: float,
             expected: float) -> str | None:
    if expected == 0:
        difference = 0.0 if drawn == 0 else math.inf
    else:
        difference = (drawn - expected) / expected
    if quantity == "turns":
        failed = drawn != expected
    else:
        failed = not abs(difference) <= TOLERANCE
    if not failed:
        return None
    return (f"{label}: {quantity} drawn {drawn:.4f} expected {expected:.4f} "
            f"difference {difference * 100:+.2f} %")


def check(gds_path, expected: dict[str, Expected]) -> Report:
    """Compare every drawn spiral of a GDS with its expected values."""
    report = Report()
    if not expected:
        report.failures.append("no expected spirals given")
        return report
    try:
        measured, problems = measure(gds_path)
    except CheckError as error:
        report.failures.append(str(error))
        return report
    report.measured = measured
    report.failures += problems

    wanted = {name.upper(): values for name, values in expected.items()}
    for label, values in wanted.items():
        if label not in measured:
            report.failures.append(f"{label}: spiral not found in the GDS")
            continue
        drawn = measured[label]
        for quantity in QUANTITIES:
            line = _compare(label, quantity, getattr(drawn, quantity),
                            getattr(values, quantity))
            if line:
                report.failures.append(line)
    for label in measured:
        if label not in wanted:
            report.failures.append(f"{label}: drawn but not in the schematic")
    return report


def check_netlist(gds_path, netlist_path) -> list[str]:
    """Failures of a GDS against a schematic; empty when it passes."""
    try:
        expected = expected_from_netlist(netlist_path)
    except CheckError as error:
        return [str(error)]
    return check(gds_path, expected).failures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m abirs.checks.spiral_check",
        description="Compare drawn spirals with the schematic's inductor2 "
                    "lines.")
    parser.add_argument("gds")
    parser.add_argument("--netlist", required=True)
    arguments = parser.parse_args(argv)

    try:
        expected = expected_from_netlist(arguments.netlist)
        report = check(arguments.gds, expected)
    except Exception as error:
        print(f"FAIL {error}")
        print("spiral check: FAIL")
        return 1

    for label, drawn in sorted(report.measured.items()):
        print(f"{label:<8} w {drawn.w:8.3f}  s {drawn.s:7.3f}  "
              f"d {drawn.d:8.3f}  turns {drawn.turns}  "
              f"length {drawn.conductor_length:9.2f}  "
              f"underpass {drawn.underpass_area:8.2f}")
    for line in report.failures:
        print(f"FAIL {line}")
    print(f"spiral check: {'PASS' if report.passed else 'FAIL'}")
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
