# ----------------------------------------------------------------------------
# build.py   netlists, layouts and extractions of a design file
# ----------------------------------------------------------------------------

import shutil
import tempfile
from collections.abc import Callable
from pathlib import Path

import klayout.db as db

from abirs import design as design_file
from abirs import (extract, junctions, limits, netlist, progress,
                   spiral_coupling, spiral_model, strap_analysis, straps)
from abirs.checks import spiral_check
from abirs.layout import kit_pcells
from abirs.layout import spdt as spdt_layout
from abirs.layout import spiral_layout
from abirs.layout import switch as switch_layout
from abirs.layout.primitives import pin, substrate_tap, label
from abirs.spiral_geometry import Spiral

OUTPUTS = ("netlist", "gds", "pex", "straps")
SUBSTRATE_NETS = {"spiral_test": "sub", "switch_cell": "vss",
                  "spdt_ka": "vss"}
PORTS = {"spiral_test": list(netlist.SPIRAL_PORTS),
         "switch_cell": list(netlist.SWITCH_PORTS),
         "spdt_ka": list(netlist.SPDT_PORTS)}
TAP_SIZE = 2.0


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

    # ports on the TopMetal2 lead landings, outside the marker
    for terminal, (x, y) in spiral_layout.lead_ends(spiral).items():
        half = spiral.w / 2
        pin(top, "TopMetal2", terminal.lower(), x - half, y - half, x + half,
            y + half)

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


def spdt_layout_file(switch, plan: spdt_layout.Floorplan, path: Path,
                     scratch: Path, generator=spdt_layout,
                     pcell_gds: Path | None = None) -> list[straps.Strap]:
    """Whole switch, flattened; returns its RF straps. The tests hand in a
    copy of the generator and the kit PCells that an earlier draw made."""
    if pcell_gds is None:
        pcell_gds = kit_pcells.draw(generator.pcell_requests(switch),
                                    scratch / "spdt_pcells.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    pcells = kit_pcells.load(layout, pcell_gds)
    top, routed = generator.draw(layout, switch, pcells, plan)
    top.flatten(-1, True)
    layout.cleanup()
    layout.write(str(path))
    return routed


def check_spirals(name: str, gds: Path, schematic: Path) -> str:
    failures = spiral_check.check_netlist(gds, schematic)
    if failures:
        raise BuildError(f"{name}: spiral check failed:\n  "
                         + "\n  ".join(failures))
    return f"{name}: spiral check passed"


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def extract_cell(name: str, gds: Path, schematic: Path, scratch: Path,
                 output: Path) -> str:
    """Own extraction of one cell; returns a line for the build report.

    kpex's RC mode cannot read the spiral's pin layer, so a cell with
    spirals is extracted from a copy without them, and each spiral model is
    joined between its labelled lead ends.
    """
    wells = []
    for well in extract.drawn_wells(gds, name):
        body, ring = extract.well_nets(well)
        values = junctions.capacitances(well, scratch / f"junction_{body}")
        wells.append((body, ring, values["body_well"], values["well_sub"]))
    header = (f"* {name} extracted netlist, written by abirs.extract from "
              "kpex 2.5D RC")

    spirals, source = [], gds
    if extract.has_spiral(gds, name):
        source = scratch / f"cut_{name}" / f"{name}.gds"
        spirals = extract.cut_spirals(gds, name, source)
    run = extract.run_kpex(source, name, schematic, scratch / f"kpex_{name}")
    text = extract.rc_netlist(run / f"{name}{extract.NETLIST_SUFFIX}",
                              name, PORTS[name], wells, SUBSTRATE_NETS[name],
                              header, spirals, spiral_model.end_network)
    output.write_text(text)
    extract.write_nodes(output.with_name(f"{name}_nodes.csv"),
                        extract.report_nodes(run / f"{name}"
                                             f"{extract.REPORT_SUFFIX}"),
                        f"the kpex report of {name}")
    resistors = sum(1 for line in text.splitlines() if line[:1] in "Rr")
    joined = f", spirals {' '.join(s.label for s in spirals)} joined" \
        if spirals else ""
    return f"{name}: kpex RC extraction, {resistors} resistors{joined}"


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def check_fit_range(design_path: Path, design: dict) -> None:
    """Refuse a spiral outside the model's fitted range before anything is
    drawn."""
    for name, item in design.items():
        if isinstance(item, Spiral):
            spirals = {f"[{name}]": item}
        elif isinstance(item, design_file.Switch):
            spirals = {f"[{name}.{label.lower()}]": spiral
                       for label, spiral in item.spirals.items()}
        else:
            continue
        for label, spiral in spirals.items():
            try:
                spiral_model.check_fit_range(spiral, label)
            except spiral_model.FitRangeError as error:
                raise BuildError(f"{design_path}: {error}") from error


def spiral_pairs(plan: spdt_layout.Floorplan
                 ) -> list[spiral_coupling.Pair]:
    """Mutual inductance of every pair of the block's placed spirals."""
    placed = {}
    for name, (spiral, trans) in spdt_layout.placed_spirals(plan).items():
        def place(point, trans=trans):
            moved = trans * db.DPoint(*point)
            return (moved.x, moved.y)
        placed[name] = (spiral, spiral_coupling.placed_bars(spiral, place))
    return spiral_coupling.pairs(placed)


def build(design_path: Path, root: Path = Path("."),
          say: Callable[[str], None] | None = None) -> list[str]:
    """Build every cell of a design file; nothing is written on failure.
    Each report line goes to say as it is made."""
    design = design_file.load(design_path)
    check_fit_range(design_path, design)
    build_dir = root / "build"
    staging = Path(tempfile.mkdtemp(prefix="abirs-build-"))
    report = progress.Report(say)
    try:
        for folder in OUTPUTS:
            (staging / folder).mkdir()
        scratch = staging / "scratch"
        scratch.mkdir()

        for name, item in design.items():
            schematic = staging / "netlist" / f"{name}.spice"
            gds = staging / "gds" / f"{name}.gds"
            if name == "spiral_test":
                report.append(spiral_model.rule_line(name, item))
                schematic.write_text(netlist.spiral_test(item))
                spiral_test_layout(item, gds)
                report.append(check_spirals(name, gds, schematic))
            elif name == "spdt_ka":
                try:
                    plan = spdt_layout.floorplan(item, limits.area_limit())
                except (spdt_layout.FloorplanError,
                        limits.LimitError) as error:
                    raise BuildError(f"{design_path}: [{name}]: {error}") \
                        from error
                x1, y1, x2, y2 = plan.box
                report.append(f"{name}: floorplan {x2 - x1:.1f} by "
                              f"{y2 - y1:.1f} um, {plan.area:.0f} um2")
                report += [spiral_model.rule_line(f"{name} {label}", spiral)
                           for label, spiral in item.spirals.items()]
                schematic.write_text(netlist.spdt_ka(item))
                routed = spdt_layout_file(item, plan, gds, scratch)
                report.append(check_spirals(name, gds, schematic))
                report += straps.report(routed)
                straps.write_csv(staging / "straps" / f"{name}.csv", routed,
                                 f"abirs build {design_path}")
                coupled = spiral_pairs(plan)
                report += spiral_coupling.report(coupled)
                spiral_coupling.write_csv(
                    staging / "straps" / f"{name}_spirals.csv", coupled,
                    f"abirs build {design_path}")
                strap_analysis.write_grounds(
                    staging / "straps" / f"{name}_grounds.csv",
                    spdt_layout.port_grounds(plan), f"{design_path}")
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
    return list(report)
