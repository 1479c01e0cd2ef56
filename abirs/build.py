# ----------------------------------------------------------------------------
# build.py   netlists, layouts and extractions of a design file
# ----------------------------------------------------------------------------

import shutil
import tempfile
from pathlib import Path

import klayout.db as db

from abirs import design as design_file
from abirs import extract, junctions, netlist, spiral_model
from abirs.checks import spiral_check
from abirs.layout import kit_pcells
from abirs.layout import spiral_layout
from abirs.layout import switch as switch_layout
from abirs.layout.primitives import pin, substrate_tap, label
from abirs.spiral_geometry import Spiral

OUTPUTS = ("netlist", "gds", "pex")
SUBSTRATE_NETS = {"spiral_test": "sub", "switch_cell": "vss"}
PORTS = {"spiral_test": list(netlist.SPIRAL_PORTS),
         "switch_cell": list(netlist.SWITCH_PORTS)}
INNER_NETS = {"gate", "body", "well"}
TAP_SIZE = 2.0
PIN_LENGTH = 2.0    # um, inside the lead stub outside the marker


class BuildError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

def spiral_test_layout(spiral: Spiral, path: Path) -> None:
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("spiral_test")
    cell = spiral_layout.draw_spiral(layout, "spiral_L1", spiral,
                                     instance="XL1")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))

    # leads labelled outside the marker, where the deck keeps the metal
    for terminal, (x, y) in spiral_layout.lead_ends(spiral).items():
        half = spiral.w / 2
        pin(top, "TopMetal1", terminal.lower(), x - half, y, x + half,
            y + PIN_LENGTH)

    # substrate tap beside the marker
    left, bottom = cell.dbbox().left, cell.dbbox().bottom
    tap = (left - 5.0 - TAP_SIZE, bottom, left - 5.0, bottom + TAP_SIZE)
    substrate_tap(top, *tap)
    label(top, "Metal1", "sub", (tap[0] + tap[2]) / 2, (tap[1] + tap[3]) / 2)
    layout.write(str(path))


def switch_cell_layout(cell: switch_layout.SwitchCell, path: Path,
                       scratch: Path) -> None:
    requests = switch_layout.pcell_requests(cell, "switch")
    pcell_gds = kit_pcells.draw(requests, scratch / "switch_pcells.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    pcells = kit_pcells.load(layout, pcell_gds)
    top = switch_layout.draw(layout, "switch_cell", cell, pcells, "switch")
    top.flatten(-1, True)
    layout.cleanup()
    layout.write(str(path))


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def spiral_branch(name: str, terminal: str, substrate: str,
                  params: dict) -> list[str]:
    """Substrate network of a drawn spiral, from the deck's sizes."""
    drawn = Spiral(w=extract.spice_number(params["w"]) * 1e6,
                   s=extract.spice_number(params["s"]) * 1e6,
                   d=extract.spice_number(params["d"]) * 1e6,
                   turns=int(extract.spice_number(params["nr_r"])))
    return spiral_model.substrate_network(name, terminal, substrate, drawn)


def extract_cell(name: str, gds: Path, schematic: Path, scratch: Path,
                 output: Path) -> str:
    """Own extraction of one cell; returns a line for the build report.

    Cells without spirals take kpex's RC network. kpex cannot take the
    deck's inductor into either its RC network or its netlist, so cells
    with spirals join the deck's devices with the 2.5D capacitances.
    """
    wells = []
    for well in extract.drawn_wells(gds, name):
        body, ring = extract.well_nets(well)
        values = junctions.capacitances(well, scratch / f"junction_{body}")
        wells.append((body, ring, values["body_well"], values["well_sub"]))
    header = (f"* {name} extracted netlist, written by abirs.extract from "
              "the kit LVS deck and kpex 2.5D")

    if not extract.has_spiral(gds, name):
        run = extract.run_kpex(gds, name, schematic, scratch / f"kpex_{name}",
                               "RC")
        text = extract.rc_netlist(run / f"{name}{extract.NETLIST_SUFFIX}",
                                  name, PORTS[name], wells,
                                  SUBSTRATE_NETS[name], header)
        output.write_text(text)
        return f"{name}: kpex RC extraction, {text.count(chr(10) + 'R')} " \
               "wiring resistors"

    run = extract.run_kpex(gds, name, schematic, scratch / f"kpex_{name}",
                           "CC")
    _, devices = extract.read_devices(run / f"{name}{extract.DEVICE_SUFFIX}")
    capacitances = extract.read_capacitances(
        run / f"{name}{extract.CAPACITANCE_SUFFIX}")
    names = extract.Names(set(PORTS[name]) | INNER_NETS,
                          SUBSTRATE_NETS[name])
    text = extract.join(name, PORTS[name], devices, capacitances, names,
                        spiral_branch, wells, header)
    output.write_text(text)
    wiring = sum(value for _, _, value in capacitances)
    return f"{name}: kpex 2.5D capacitance {wiring * 1e15:.2f} fF, joined " \
           "with the deck's devices"


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build(design_path: Path, root: Path = Path(".")) -> list[str]:
    """Build every cell of a design file; nothing is written on failure."""
    design = design_file.load(design_path)
    build_dir = root / "build"
    staging = Path(tempfile.mkdtemp(prefix="abirs-build-"))
    report = []
    try:
        for folder in OUTPUTS:
            (staging / folder).mkdir()
        scratch = staging / "scratch"
        scratch.mkdir()

        for name, item in design.items():
            schematic = staging / "netlist" / f"{name}.spice"
            gds = staging / "gds" / f"{name}.gds"
            if name == "spiral_test":
                schematic.write_text(netlist.spiral_test(item))
                spiral_test_layout(item, gds)
                failures = spiral_check.check_netlist(gds, schematic)
                if failures:
                    raise BuildError("spiral check failed:\n  "
                                     + "\n  ".join(failures))
                report.append(f"{name}: spiral check passed")
            else:
                schematic.write_text(netlist.switch_cell(item))
                (staging / "netlist" / f"{name}_isolbox.spice").write_text(
                    netlist.switch_cell_isolbox(item))
                switch_cell_layout(item, gds, scratch)
            report.append(extract_cell(name, gds, schematic, scratch,
                                       staging / "pex" / f"{name}.spice"))

        for folder in OUTPUTS:
            target = build_dir / folder
            target.mkdir(parents=True, exist_ok=True)
            for path in (staging / folder).iterdir():
                shutil.move(str(path), target / path.name)
            report.append(f"wrote build/{folder}/")
        kpex_keep = build_dir / "kpex"
        if kpex_keep.exists():
            shutil.rmtree(kpex_keep)
        shutil.move(str(scratch), kpex_keep)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return report
