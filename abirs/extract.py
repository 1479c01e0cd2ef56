# ----------------------------------------------------------------------------
# extract.py   kpex RC extraction, spiral models joined at leads
# ----------------------------------------------------------------------------

import csv
import gzip
import math
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from abirs import kit, units
from abirs.checks import spiral_check
from abirs.layout import layers
from abirs.spiral_geometry import Spiral

# Cells without spirals take kpex's RC network as it is. kpex 0.6.12 in RC
# mode refuses the IND pin layer (27/2), so a cell with spirals is extracted
# from a copy without them (see the section on cells with spirals).

NETLIST_SUFFIX = "_k25d_pex_netlist.spice"
REPORT_SUFFIX  = "_k25d_pex_report.rdb.gz"
KIT_RESISTORS = ("rppd", "rsil", "rhigh")


class ExtractionError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# kpex run
# ----------------------------------------------------------------------------

PROJECT = Path(__file__).resolve().parents[1]


def kpex_command() -> str:
    default = PROJECT / ".venv-kpex" / "bin" / "kpex"
    path = Path(os.environ.get("ABIRS_KPEX", default))
    if not path.is_file():
        raise ExtractionError(f"kpex not found at {path} (make env builds it)")
    return str(path)


def run_kpex(gds: Path, cell: str, schematic: Path, folder: Path) -> Path:
    """Run kpex's 2.5D engine in RC mode; return its run folder."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    environment = kit.tool_environment(folder)
    command = [kpex_command(), "extract", "--pdk", "ihp-sg13g2",
               "--gds", str(gds), "--cell", cell,
               "--schematic", str(schematic), "--2.5D", "--mode", "RC",
               "--cache-lvs", "False", "--out-dir", str(folder),
               "--threads", "1"]
    result = subprocess.run(command, env=environment, capture_output=True,
                            text=True, timeout=1800)
    (folder / "kpex_run.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractionError(f"{cell}: kpex RC run failed (exit "
                              f"{result.returncode}); see "
                              f"{folder / 'kpex_run.txt'}")
    run = folder / f"{Path(gds).stem}__{cell}"
    if not (run / f"{cell}{NETLIST_SUFFIX}").is_file():
        raise ExtractionError(f"{cell}: kpex wrote no {cell}{NETLIST_SUFFIX}; "
                              f"see {folder / 'kpex_run.txt'}")
    return run


def _read_cell(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractionError(f"unreadable layout {gds}: {error}") from error
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"{gds}: no cell {cell}")
    return layout, top


def has_spiral(gds: Path, cell: str) -> bool:
    """True when the cell holds an IND marker, which kpex RC cannot read."""
    layout, top = _read_cell(gds, cell)
    number, datatype = layers.gds("IND.drawing")
    return not top.begin_shapes_rec(layout.layer(number, datatype)).at_end()


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def logical_lines(text: str) -> list[str]:
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ExtractionError("continuation line before any line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


# ----------------------------------------------------------------------------
# Well junctions from the drawn wells
# ----------------------------------------------------------------------------

def drawn_wells(gds: Path, cell: str) -> list[dict]:
    """Each isolated well: NWell ring over nBuLay, with the labels inside."""
    layout, top = _read_cell(gds, cell)

    def region(name):
        number, datatype = layers.gds(name)
        return db.Region(top.begin_shapes_rec(layout.layer(number, datatype)))

    texts = []
    number, datatype = layers.gds("Metal1.text")
    iterator = top.begin_shapes_rec(layout.layer(number, datatype))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            point = iterator.trans() * shape.text.trans.disp
            texts.append((shape.text.string, db.Point(point.x, point.y)))
        iterator.next()

    wells = []
    nbl = region("nBuLay.drawing")
    for polygon in region("NWell.drawing").merged().each():
        if polygon.holes() != 1 or not nbl.interacting(
                db.Region(polygon)).count():
            continue
        hull = db.Polygon(list(polygon.each_point_hull()))
        hole = db.Polygon(list(polygon.each_point_hole(0)))
        inside = [name for name, point in texts if hole.inside(point)]
        on_ring = [name for name, point in texts
                   if polygon.inside(point)]
        scale = layout.dbu
        wells.append({
            "aw": hole.area() * scale ** 2 * 1e-12,
            "pw": hole.perimeter() * scale * 1e-6,
            "ab": hull.area() * scale ** 2 * 1e-12,
            "pb": hull.perimeter() * scale * 1e-6,
            "w": hull.bbox().width() * scale * 1e-6,
            "l": hull.bbox().height() * scale * 1e-6,
            "inside": inside, "ring": on_ring,
        })
    return wells


def well_nets(well: dict) -> tuple[str, str]:
    bodies = [name for name in well["inside"] if name.startswith("body")]
    rings = [name for name in well["ring"] if name.startswith("well")]
    if len(bodies) != 1 or len(rings) != 1:
        raise ExtractionError(
            f"isolated well needs one body label inside and one well label "
            f"on its ring, found {bodies} and {rings}")
    return bodies[0], rings[0]


# ----------------------------------------------------------------------------
# Netlist lines
# ----------------------------------------------------------------------------

def _format(value: float) -> str:
    return f"{value:.6g}"


def junction_lines(junctions: list[tuple[str, str, float, float]],
                   substrate: str) -> list[str]:
    """Body-to-well and well-to-substrate capacitors of each well."""
    lines = []
    for index, (body, well, body_well, well_sub) in enumerate(junctions, 1):
        lines.append(f"CJW{index} {body} {well} {_format(body_well)}")
        lines.append(f"CJS{index} {well} {substrate} {_format(well_sub)}")
    return lines


# ----------------------------------------------------------------------------
# Cells with spirals
# ----------------------------------------------------------------------------
# The copy for kpex loses each IND marker with the TopMetal1, TopMetal2 and
# TopVia2 inside it, as the kit deck drops that metal from the wiring, and
# each lead gets a label of its own just outside the marker edge. kpex then
# extracts the leads, straps and via arrays outside the marker, and the
# spiral model, which holds everything inside the marker, joins the two
# labelled nodes.

CUT_LAYERS = ("TopMetal2.drawing", "TopMetal2.pin", "TopMetal1.drawing",
              "TopMetal1.pin", "TopVia2.drawing")
CUT_TEXTS = ("TopMetal2.text", "TopMetal1.text", "TEXT.drawing")
MARKER_LAYERS = ("IND.drawing", "IND.pin", "IND.text")
LEAD_METALS = ("TopMetal2", "TopMetal1")
LEAD_INSET = 0.1      # um, lead-end label beyond the marker edge


@dataclass(frozen=True)
class CutSpiral:
    """One spiral taken out of the copy, with its labelled lead ends."""
    label: str
    spiral: Spiral
    ends: tuple[str, str]

    def instance(self, substrate: str) -> str:
        sizes = " ".join(f"{key}={_format(value)}u" for key, value in
                         (("w", self.spiral.w), ("s", self.spiral.s),
                          ("d", self.spiral.d)))
        return (f"{self.label} {self.ends[0]} {self.ends[1]} {substrate} "
                f"inductor2 {sizes} nr_r={self.spiral.turns} postsim=1")


def _texts(top: db.Cell, index: int) -> list[tuple[str, db.Point]]:
    return [(shape.text.string, shape.text.trans.disp)
            for shape in top.shapes(index).each() if shape.is_text()]


def _lead_end(cell: str, label: str, terminal: str, pin: db.Box,
              marker: db.Box, dbu: float) -> tuple[db.Point, db.Box]:
    """Label point and pin box just outside the marker edge that the
    spiral's IND pin crosses."""
    inset = round(LEAD_INSET / dbu)
    centre = pin.center()
    if pin.bottom < marker.bottom:
        y = marker.bottom
        return (db.Point(centre.x, y - inset),
                db.Box(pin.left, y - 2 * inset, pin.right, y))
    if pin.top > marker.top:
        y = marker.top
        return (db.Point(centre.x, y + inset),
                db.Box(pin.left, y, pin.right, y + 2 * inset))
    if pin.left < marker.left:
        x = marker.left
        return (db.Point(x - inset, centre.y),
                db.Box(x - 2 * inset, pin.bottom, x, pin.top))
    if pin.right > marker.right:
        x = marker.right
        return (db.Point(x + inset, centre.y),
                db.Box(x, pin.bottom, x + 2 * inset, pin.top))
    raise ExtractionError(f"{cell}: pin {terminal} of spiral {label} does "
                          f"not cross the edge of its IND marker")


def cut_spirals(gds: Path, cell: str, output: Path) -> list[CutSpiral]:
    """Write the copy without spirals; return the spirals taken out."""
    try:
        measured, problems = spiral_check.measure(gds)
    except spiral_check.CheckError as error:
        raise ExtractionError(f"{cell}: {error}") from error
    if problems:
        raise ExtractionError(f"{cell}: " + "; ".join(problems))
    layout, top = _read_cell(gds, cell)
    top.flatten(-1, True)
    dbu = layout.dbu

    def index(name):
        return layout.layer(*layers.gds(name))

    markers = db.Region(top.shapes(index("IND.drawing"))).merged()
    pins = [polygon.bbox() for polygon in
            db.Region(top.shapes(index("IND.pin"))).each()]
    pin_texts = _texts(top, index("IND.text"))
    taken = {text.lower() for name in CUT_TEXTS + tuple(
        f"{metal}.text" for metal in ("Metal1", "Metal2", "Metal3",
                                      "Metal4", "Metal5"))
        for text, _ in _texts(top, index(name))}
    by_centre = {(round(item.centre[0] / dbu), round(item.centre[1] / dbu)):
                 item for item in measured.values()}
    outside = {metal: db.Region(top.shapes(index(f"{metal}.drawing")))
               - markers for metal in LEAD_METALS}

    # lead ends, found before anything is cut
    spirals, labels = [], []
    for polygon in markers.each():
        box = polygon.bbox()
        item = by_centre.get((box.center().x, box.center().y))
        if item is None:
            raise ExtractionError(f"{cell}: IND marker at {box.center()} "
                                  "was not measured by the spiral check")
        ends = []
        for terminal in ("LA", "LB"):
            points = [at for text, at in pin_texts
                      if text.upper() == terminal and polygon.inside(at)]
            boxes = [pin for pin in pins
                     if len(points) == 1 and pin.contains(points[0])]
            if len(boxes) != 1:
                raise ExtractionError(f"{cell}: lead end {terminal} of spiral "
                                      f"{item.label} cannot be found (no "
                                      "single IND pin with its text)")
            at, pin_box = _lead_end(cell, item.label, terminal, boxes[0],
                                    box, dbu)
            probe = db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
            found = [metal for metal in LEAD_METALS
                     if outside[metal].interacting(probe).count()]
            if len(found) != 1:
                raise ExtractionError(
                    f"{cell}: lead end {terminal} of spiral {item.label} "
                    f"cannot be found: {len(found)} metals at "
                    f"({at.x * dbu:.3f}, {at.y * dbu:.3f}) outside the marker")
            node = f"lead_{item.label}_{terminal}".lower()
            if node in taken:
                raise ExtractionError(f"{cell}: label {node} is already used")
            ends.append(node)
            labels.append((found[0], node, at, pin_box))
        spirals.append(CutSpiral(item.label, Spiral(
            w=item.w, s=item.s, d=item.d, turns=item.turns), tuple(ends)))

    # the marked metal and texts go, the lead labels come
    for name in CUT_LAYERS:
        shapes = top.shapes(index(name))
        region = db.Region(shapes) - markers
        shapes.clear()
        shapes.insert(region)
    for name in CUT_TEXTS:
        shapes = top.shapes(index(name))
        inside = [shape for shape in shapes.each() if shape.is_text()
                  and markers.interacting(db.Region(db.Box(
                      shape.text.trans.disp, shape.text.trans.disp))).count()]
        for shape in inside:
            shapes.erase(shape)
    for name in MARKER_LAYERS:
        top.shapes(index(name)).clear()
    for metal, node, at, pin_box in labels:
        top.shapes(index(f"{metal}.pin")).insert(pin_box)
        top.shapes(index(f"{metal}.text")).insert(db.Text(node, db.Trans(at)))
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return spirals


def _connections(lines: list[str]) -> dict[str, int]:
    """Resistors and devices on each node; capacitors join no node."""
    count: dict[str, int] = {}
    for line in lines:
        words = line.split()
        if words[0][0].upper() not in "RX":
            continue
        for word in words[1:]:
            if "=" not in word:
                count[word] = count.get(word, 0) + 1
    return count


def check_joined(cell: str, lines: list[str],
                 spirals: list[CutSpiral]) -> None:
    """Each spiral model sits between its two lead ends, and each lead end
    is joined by a resistor or a device besides the model."""
    connections = _connections(lines)
    for spiral in spirals:
        models = [line for line in lines
                  if line.split()[0].upper() == spiral.label.upper()]
        if len(models) != 1 or models[0].split()[1:3] != list(spiral.ends):
            raise ExtractionError(f"{cell}: spiral {spiral.label} is not "
                                  "joined between its lead ends")
        for terminal, node in zip(("LA", "LB"), spiral.ends):
            if connections.get(node, 0) < 2:
                raise ExtractionError(
                    f"{cell}: lead end {terminal} of spiral {spiral.label} "
                    f"({node}) reaches no wiring in the extraction")


# ----------------------------------------------------------------------------
# RC netlist
# ----------------------------------------------------------------------------

def rc_netlist(path: Path, cell: str, ports: list[str],
               junctions: list[tuple[str, str, float, float]],
               substrate: str, header: str,
               spirals: list[CutSpiral] = (),
               spiral_network=None) -> str:
    """kpex's own RC netlist with the schematic's port order, the kit
    models' extracted-layout switch, the spiral models joined at their
    lead ends with their end node networks, and the well junctions."""
    if not path.is_file():
        raise ExtractionError(f"{cell}: RC netlist missing: {path}")
    try:
        lines = logical_lines(path.read_text())
    except ExtractionError as error:
        raise ExtractionError(f"{cell}: {path}: {error}") from error
    body, found, closed = [], None, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if found is not None or len(words) < 2 or words[1] != cell:
                raise ExtractionError(f"{cell}: {path}: unexpected {line}")
            found = words[2:]
        elif head == ".ends":
            closed = True
        elif found is None or closed:
            raise ExtractionError(f"{cell}: {path}: line outside the "
                                  f"subcircuit: {line}")
        elif head[0] in "rc" and len(words) == 4:
            try:
                units.spice_number(words[3])
            except ValueError as error:
                raise ExtractionError(f"{cell}: {path}: unparsed value in "
                                      f"{line}") from error
            body.append(line)
        elif head[0] == "x" and len(words) > 2:
            kind = [word for word in words[1:] if "=" not in word][-1]
            if kind.startswith("sg13_lv_") or kind.startswith("sg13_hv_"):
                line += " pre_layout=0"
            elif kind not in KIT_RESISTORS:
                raise ExtractionError(f"{cell}: {path}: device {kind} has "
                                      "no mapping")
            body.append(line)
        else:
            raise ExtractionError(f"{cell}: {path}: unparsed line: {line}")
    if found is None or not closed:
        raise ExtractionError(f"{cell}: {path}: no complete subcircuit")
    missing = sorted(set(ports) - set(found))
    if missing:
        raise ExtractionError(f"{cell}: {path}: ports {missing} not "
                              "extracted")
    resistors = sum(1 for line in body if line[0] in "Rr")

    notes = [f"* {resistors} wiring resistors from kpex 2.5D RC"]
    for spiral in spirals:
        body.append(spiral.instance(substrate))
        name = spiral.label[1:] if spiral.label[0] in "Xx" else spiral.label
        body += spiral_network(name, tuple(spiral.ends), substrate,
                               spiral.spiral)
    if spirals:
        check_joined(cell, body, list(spirals))
        notes.append(f"* spirals {' '.join(s.label for s in spirals)} "
                     "joined at their lead ends, postsim=1")
    body += junction_lines(junctions, substrate)
    return "\n".join([
        header, *notes,
        f".subckt {cell} {' '.join(ports)}",
        *body,
        f".ends {cell}", ""])


# ----------------------------------------------------------------------------
# Node places
# ----------------------------------------------------------------------------
# kpex's report gives the place of every node of its resistor network; the
# strap analysis finds each drawn strap's resistors by these places. Pins
# carry their own name in the netlist, every other node its net's name with
# a suffix, and the netlist writes "|" where the report writes ",".

NODE_ITEM = re.compile(
    r"^'\[R\] Extraction Result'\.Networks\.'Net (?P<net>[^']*)'\.Nodes\."
    r"'\[(?P<kind>[^\]]+)\] (?P<short>[^,]*), port net (?P<full>[^']*), "
    r"layer (?P<layer>\w+)'$")
PLACE = re.compile(r"^(?:polygon|box): \((?P<points>[^)]*)\)$")
NODE_HEADER = ("node", "net", "layer", "x_um", "y_um")
NODE_BANNER = "# generated by abirs.extract from "


@dataclass(frozen=True)
class Node:
    """One node of the extraction's resistor network, at its centre."""
    name: str
    net: str
    layer: str
    x: float
    y: float


def _place(text: str, where: str) -> tuple[float, float]:
    match = PLACE.match(text)
    if not match:
        raise ExtractionError(f"{where}: unparsed node place {text!r}")
    try:
        points = [tuple(float(value) for value in pair.split(","))
                  for pair in match.group("points").split(";")]
    except ValueError as error:
        raise ExtractionError(f"{where}: unparsed node place {text!r}") \
            from error
    if not points or any(len(point) != 2 for point in points):
        raise ExtractionError(f"{where}: unparsed node place {text!r}")
    xs, ys = zip(*points)
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def report_nodes(path: Path) -> list[Node]:
    """Nodes of kpex's resistor network with their places, from its
    report database."""
    path = Path(path)
    try:
        with gzip.open(path) as handle:
            root = ElementTree.parse(handle).getroot()
    except (OSError, EOFError, ElementTree.ParseError) as error:
        raise ExtractionError(f"{path}: unreadable kpex report: {error}") \
            from error
    nodes = []
    for item in root.iter("item"):
        category = item.findtext("category") or ""
        if ".Nodes." not in category:
            continue
        match = NODE_ITEM.match(category)
        places = [value.text for value in item.iter("value")
                  if value.text and PLACE.match(value.text)]
        if not match or len(places) != 1:
            raise ExtractionError(f"{path}: unparsed node item {category!r}")
        name = match.group("short") if match.group("kind") == "Pin" \
            else match.group("full").replace(",", "|")
        x, y = _place(places[0], f"{path}: node {name}")
        nodes.append(Node(name, match.group("net").replace(",", "|"),
                          match.group("layer"), x, y))
    if not nodes:
        raise ExtractionError(f"{path}: no resistor nodes in the kpex report")
    return nodes


def write_nodes(path: Path, nodes: list[Node], source: str) -> None:
    with open(path, "w", newline="") as handle:
        handle.write(f"{NODE_BANNER}{source}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(NODE_HEADER)
        writer.writerows((node.name, node.net, node.layer, repr(node.x),
                          repr(node.y)) for node in nodes)


def read_nodes(path: Path) -> dict[str, Node]:
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines()
                 if not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: cannot read node table: {error}") \
            from error
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != NODE_HEADER:
        raise ExtractionError(f"{path}: missing or wrong header, expected "
                              f"{','.join(NODE_HEADER)}")
    nodes = {}
    for number, row in enumerate(rows[1:], start=2):
        where = f"{path} row {number}"
        if len(row) != len(NODE_HEADER) or not all(row[:3]):
            raise ExtractionError(f"{where}: expected {len(NODE_HEADER)} "
                                  "non-empty fields")
        try:
            x, y = float(row[3]), float(row[4])
        except ValueError as error:
            raise ExtractionError(f"{where}: place is not a number") \
                from error
        if not (math.isfinite(x) and math.isfinite(y)):
            raise ExtractionError(f"{where}: place is not finite")
        if row[0] in nodes:
            raise ExtractionError(f"{where}: node {row[0]} given twice")
        nodes[row[0]] = Node(row[0], row[1], row[2], x, y)
    if not nodes:
        raise ExtractionError(f"{path}: no nodes")
    return nodes
