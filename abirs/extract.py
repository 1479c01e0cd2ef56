# ----------------------------------------------------------------------------
# extract.py   own extraction: kit deck devices joined with kpex capacitance
# ----------------------------------------------------------------------------

import csv
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from abirs import kit, units
from abirs.layout import layers

# kpex 0.6.12 stops before its own netlist on any layout with a spiral, as it
# has no mapping for the deck's inductor class. By then it has written the
# deck's device netlist and the 2.5D capacitance table, which are joined here.

DEVICE_SUFFIX = "_extracted.cir"
CAPACITANCE_SUFFIX = "_k25d_pex_netlist.csv"
NETLIST_SUFFIX = "_k25d_pex_netlist.spice"
SUBSTRATE = "VSUBS"
TAPS = ("ptap1", "ntap1")
MOS_KEEP = ("w", "l", "ng", "as", "ad", "ps", "pd")
RESISTOR_KEEP = ("w", "l", "ps", "b")
SPIRAL_KEEP = ("w", "s", "d", "nr_r")


class ExtractionError(RuntimeError):
    pass


def spice_number(raw: str) -> float:
    """A SPICE number such as 2.097u or 4p."""
    try:
        return units.spice_number(raw)
    except ValueError as error:
        raise ExtractionError(str(error)) from error


@dataclass
class Device:
    name: str
    kind: str
    nets: list
    params: dict = field(default_factory=dict)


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


def run_kpex(gds: Path, cell: str, schematic: Path, folder: Path,
             mode: str) -> Path:
    """Run kpex's 2.5D engine (mode CC or RC); return its run folder."""
    if mode not in ("CC", "RC"):
        raise ExtractionError(f"unknown kpex mode {mode}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    environment = kit.tool_environment(folder)
    command = [kpex_command(), "extract", "--pdk", "ihp-sg13g2",
               "--gds", str(gds), "--cell", cell,
               "--schematic", str(schematic), "--2.5D", "--mode", mode,
               "--cache-lvs", "False", "--out-dir", str(folder),
               "--threads", "1"]
    result = subprocess.run(command, env=environment, capture_output=True,
                            text=True, timeout=1800)
    (folder / "kpex_run.txt").write_text(result.stdout + result.stderr)
    run = folder / f"{cell}__{cell}"
    needed = (DEVICE_SUFFIX, CAPACITANCE_SUFFIX) if mode == "CC" \
        else (NETLIST_SUFFIX,)
    if mode == "RC" and result.returncode != 0:
        raise ExtractionError(f"kpex RC run failed (exit "
                              f"{result.returncode}); see "
                              f"{folder / 'kpex_run.txt'}")
    for suffix in needed:
        if not (run / f"{cell}{suffix}").is_file():
            raise ExtractionError(
                f"kpex wrote no {cell}{suffix} (exit {result.returncode}); "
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

def _logical_lines(text: str) -> list[str]:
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


def read_devices(path: Path) -> tuple[list[str], list[Device]]:
    """Ports and devices of the kit deck's netlist of one cell."""
    if not path.is_file():
        raise ExtractionError(f"device netlist missing: {path}")
    ports, devices, inside = None, [], False
    for line in _logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise ExtractionError(f"{path}: nested .subckt")
            ports, inside = words[2:], True
        elif head == ".ends":
            inside = False
        elif not inside:
            raise ExtractionError(f"{path}: line outside the subcircuit: "
                                  f"{line}")
        else:
            devices.append(_device(words, path))
    if ports is None:
        raise ExtractionError(f"{path}: no subcircuit")
    return ports, devices


def _device(words: list[str], path: Path) -> Device:
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, raw = word.partition("=")
            params[key.lower()] = raw
    counts = {"M": 4, "R": 2, "L": 2}
    letter = words[0][0].upper()
    if letter not in counts or len(positional) < counts[letter] + 1:
        raise ExtractionError(f"{path}: unparsed device line: "
                              f"{' '.join(words)}")
    kind = positional[-1]
    nets = positional[:-1]
    return Device(words[0], kind, nets, params)


def read_capacitances(path: Path) -> list[tuple[str, str, float]]:
    """Capacitances (F) of kpex's 2.5D table."""
    if not path.is_file():
        raise ExtractionError(f"capacitance table missing: {path}")
    rows = list(csv.reader(path.read_text().splitlines(), delimiter=";"))
    if not rows or [cell.strip() for cell in rows[0][:4]] != \
            ["Device", "Net1", "Net2", "Capacitance [fF]"]:
        raise ExtractionError(f"{path}: unexpected header")
    found = []
    for row in rows[1:]:
        if not row:
            continue
        if len(row) < 4:
            raise ExtractionError(f"{path}: short row {row}")
        try:
            femto = float(row[3])
        except ValueError as error:
            raise ExtractionError(f"{path}: unparsed value {row}") from error
        if not math.isfinite(femto) or femto < 0:
            raise ExtractionError(f"{path}: bad capacitance {row}")
        found.append((row[1], row[2], femto * 1e-15))
    return found


# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

class Names:
    """Maps the deck's net aliases (LA|la, LA,la) to one name."""

    def __init__(self, preferred: set[str], substrate: str):
        self.preferred = preferred
        self.substrate = substrate
        self.merged: dict[str, str] = {}

    def __call__(self, raw: str) -> str:
        if raw == SUBSTRATE:
            return self.substrate
        aliases = re.split(r"[|,]", raw)
        chosen = next((alias for alias in aliases if alias in self.preferred),
                      None)
        if chosen is None:
            chosen = re.sub(r"[^A-Za-z0-9_]", "_", aliases[0].lstrip("$"))
            chosen = f"n_{chosen}"
        return self.merged.get(chosen, chosen)

    def merge(self, first: str, second: str) -> None:
        """Join two nets, as a tap joins its net to the substrate."""
        a, b = self(first), self(second)
        keep, drop = (a, b) if a in self.preferred else (b, a)
        if keep != drop:
            self.merged[drop] = keep
            for key, target in list(self.merged.items()):
                if target == drop:
                    self.merged[key] = keep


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
# Join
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


def join(cell: str, ports: list[str], devices: list[Device],
         capacitances: list[tuple[str, str, float]], names: Names,
         spiral_branch, junctions: list[tuple[str, str, float, float]],
         header: str) -> str:
    """The extracted netlist: devices, wiring capacitance, spiral substrate
    branches and well junctions, with the schematic's port order."""
    for device in devices:
        if device.kind.lower() in TAPS:
            names.merge(device.nets[0], device.nets[1])

    lines, counters = [], {"X": 0}
    for device in devices:
        kind = device.kind.lower()
        if kind in TAPS:
            continue
        nets = [names(net) for net in device.nets]
        suffix = device.name.lstrip("MRL$")
        if kind.startswith("sg13_lv_") or kind.startswith("sg13_hv_"):
            params = " ".join(f"{key}={device.params[key]}"
                              for key in MOS_KEEP if key in device.params)
            lines.append(f"XM{suffix} {' '.join(nets)} {kind} {params} "
                         "pre_layout=0")
        elif kind in ("rppd", "rsil", "rhigh"):
            params = " ".join(f"{key}={device.params[key]}"
                              for key in RESISTOR_KEEP
                              if key in device.params)
            lines.append(f"XR{suffix} {' '.join(nets)} {kind} {params}")
        elif kind == "inductor":
            missing = [key for key in SPIRAL_KEEP if key not in device.params]
            if missing or len(nets) != 3:
                raise ExtractionError(f"spiral {device.name} lacks "
                                      f"{missing or 'its three terminals'}")
            params = " ".join(f"{key}={device.params[key]}"
                              for key in SPIRAL_KEEP)
            lines.append(f"XL{suffix} {' '.join(nets)} inductor2 {params} "
                         "postsim=1")
            for terminal in nets[:2]:
                lines += spiral_branch(f"L{suffix}", terminal, nets[2],
                                       device.params)
        else:
            raise ExtractionError(f"device {device.name} of kind "
                                  f"{device.kind} has no mapping")

    wiring = 0.0
    for index, (first, second, value) in enumerate(capacitances, 1):
        a, b = names(first), names(second)
        if a == b or value <= 0:
            continue
        wiring += value
        lines.append(f"CW{index} {a} {b} {_format(value)}")

    lines += junction_lines(junctions, names.substrate)

    used = {word for line in lines for word in line.split()[1:]}
    missing = [port for port in ports if port not in used]
    if missing:
        raise ExtractionError(f"{cell}: ports {missing} reach no device or "
                              "capacitance")
    return "\n".join([
        header,
        f"* wiring capacitance {wiring * 1e15:.2f} fF from kpex 2.5D",
        f".subckt {cell} {' '.join(ports)}",
        *lines,
        f".ends {cell}", ""])


# ----------------------------------------------------------------------------
# RC netlist of a cell without spirals
# ----------------------------------------------------------------------------

def rc_netlist(path: Path, cell: str, ports: list[str],
               junctions: list[tuple[str, str, float, float]],
               substrate: str, header: str) -> str:
    """kpex's own RC netlist with the schematic's port order, the kit
    models' extracted-layout switch and the well junctions added."""
    if not path.is_file():
        raise ExtractionError(f"RC netlist missing: {path}")
    lines = _logical_lines(path.read_text())
    body, found, closed = [], None, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if found is not None or len(words) < 2 or words[1] != cell:
                raise ExtractionError(f"{path}: unexpected {line}")
            found = words[2:]
        elif head == ".ends":
            closed = True
        elif found is None or closed:
            raise ExtractionError(f"{path}: line outside {cell}: {line}")
        elif head[0] in "rc" and len(words) == 4:
            spice_number(words[3])
            body.append(line)
        elif head[0] == "x" and len(words) > 2:
            kind = [word for word in words[1:] if "=" not in word][-1]
            if kind.startswith("sg13_lv_") or kind.startswith("sg13_hv_"):
                line += " pre_layout=0"
            elif kind not in ("rppd", "rsil", "rhigh"):
                raise ExtractionError(f"{path}: device {kind} has no mapping")
            body.append(line)
        else:
            raise ExtractionError(f"{path}: unparsed line: {line}")
    if found is None or not closed:
        raise ExtractionError(f"{path}: no complete subcircuit {cell}")
    missing = sorted(set(ports) - set(found))
    if missing:
        raise ExtractionError(f"{path}: ports {missing} not extracted")
    resistors = sum(1 for line in body if line[0] in "Rr")
    body += junction_lines(junctions, substrate)
    return "\n".join([
        header,
        f"* {resistors} wiring resistors from kpex 2.5D RC",
        f".subckt {cell} {' '.join(ports)}",
        *body,
        f".ends {cell}", ""])
