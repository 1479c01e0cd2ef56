# ----------------------------------------------------------------------------
# test_spdt_layout.py   floorplan, drawing and spiral check of the switch
# ----------------------------------------------------------------------------

import dataclasses
import importlib.util
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from abirs import build, design, limits, netlist, straps
from abirs import rules
from abirs.checks import spiral_check
from abirs.layout import spdt
from abirs.layout import layers

DESIGN = Path(__file__).parents[1] / "designs" / "spdt_ka.toml"
MUTANTS = Path(__file__).parent / "cases" / "mutants"


@pytest.fixture(scope="module")
def switch():
    return design.load(DESIGN)["spdt_ka"]


@pytest.fixture(scope="module")
def drawn(switch, tmp_path_factory):
    folder = tmp_path_factory.mktemp("spdt")
    plan = spdt.floorplan(switch, limits.area_limit())
    gds = folder / "spdt_ka.gds"
    routed = build.spdt_layout_file(switch, plan, gds, folder / "scratch")
    schematic = folder / "spdt_ka.spice"
    schematic.write_text(netlist.spdt_ka(switch))
    return plan, gds, schematic, routed


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def test_floorplan_box_is_the_drawn_box(drawn):
    plan, gds, _, _ = drawn
    layout = db.Layout()
    layout.read(str(gds))
    extent = layout.cell("spdt_ka").dbbox()
    drawn_box = (extent.left, extent.bottom, extent.right, extent.top)
    print(f"floorplan {plan.box}, drawn {drawn_box}")
    assert drawn_box == pytest.approx(plan.box, abs=0.001)


def test_area_limit_just_past_the_floorplan(switch):
    area = spdt.floorplan(switch, limits.area_limit()).area
    assert spdt.floorplan(switch, area + 1).area == pytest.approx(area)
    with pytest.raises(spdt.FloorplanError, match="do not fit"):
        spdt.floorplan(switch, area - 1)


def test_arms_mirror_about_the_rfin_axis(drawn):
    plan = drawn[0]
    series = plan.devices["M1"], plan.devices["M3"]
    assert series[0].side == -series[1].side
    assert series[0].centre == pytest.approx(series[1].centre)
    assert series[0].inner_bar == pytest.approx(series[1].inner_bar)


# ----------------------------------------------------------------------------
# Spirals and straps
# ----------------------------------------------------------------------------

def test_spiral_check_passes_on_all_four(drawn):
    _, gds, schematic, _ = drawn
    measured, problems = spiral_check.measure(gds)
    assert problems == []
    assert sorted(measured) == ["XL1", "XL2", "XL3", "XL4"]
    assert spiral_check.check_netlist(gds, schematic) == []


def test_spiral_check_fails_on_a_changed_spiral(switch, tmp_path):
    # The layout draws L2 with a 2 um wider inner diameter than the
    # schematic, as a wrong spiral in the generator would.
    spirals = dict(switch.spirals)
    spirals["L2"] = dataclasses.replace(spirals["L2"],
                                        d=spirals["L2"].d + 2.0)
    changed = dataclasses.replace(switch, spirals=spirals)
    plan = spdt.floorplan(changed, limits.area_limit())
    gds = tmp_path / "spdt_ka.gds"
    build.spdt_layout_file(changed, plan, gds, tmp_path / "scratch")
    schematic = tmp_path / "spdt_ka.spice"
    schematic.write_text(netlist.spdt_ka(switch))
    with pytest.raises(build.BuildError, match="XL2"):
        build.check_spirals("spdt_ka", gds, schematic)


def test_straps_are_the_routed_rf_paths(drawn):
    # The ground tie between the two pads is listed too; it is the one
    # path over the plan's 0.05 nH, and no signal strap may reach it.
    routed = {strap.name: strap for strap in drawn[3]}
    signal = {"rfin_m1", "ant_m1", "ant_m2", "ant_pad", "vss_m2", "rfin_m3",
              "ld_m3", "ld_m4", "vss_m4", "vss_rl"}
    assert set(routed) == signal | {"vss_bus", "vss_bar"}
    print("\n".join(straps.report(routed.values())))
    for name in signal:
        assert straps.inductance(routed[name]) < 60e-12, name


# ----------------------------------------------------------------------------
# Geometric checks of the drawn block
# ----------------------------------------------------------------------------
# Only kit devices draw these layers, and in this block the highest of them
# is the top of the tallest switch cell.

DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell", "nBuLay",
                 "SalBlock", "PolyRes", "EXTBlock", "RES")


def _read(gds: Path) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell("spdt_ka"):
        raise ValueError(f"{gds} holds no spdt_ka cell")
    return layout, layout.cell("spdt_ka")


def _region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*layers.gds(f"{name}.drawing"))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def bar_problems(gds: Path, plan) -> list[str]:
    """Planned bars that TopMetal1 does not wholly cover or that hold no
    TopVia2, and TopVia2 cuts off either top metal."""
    layout, cell = _read(gds)
    metal = _region(layout, cell, "TopMetal1")
    cuts = _region(layout, cell, "TopVia2")
    if cuts.is_empty():
        return ["no TopVia2 drawn"]
    problems = []
    for name, device in plan.devices.items():
        for which in ("inner_bar", "outer_bar"):
            u1, u2, y1, y2 = getattr(device, which)
            x1, x2 = sorted((device.side * u1, device.side * u2))
            bar = db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
            if not (bar - metal).is_empty():
                share = (bar & metal).area() / bar.area()
                problems.append(f"{name} {which}: TopMetal1 covers "
                                f"{100 * share:.2f} % of it")
            if cuts.interacting(bar).is_empty():
                problems.append(f"{name} {which}: no TopVia2 on it")
    for name in ("TopMetal1", "TopMetal2"):
        stray = cuts.not_inside(_region(layout, cell, name)).count()
        if stray:
            problems.append(f"{stray} TopVia2 cuts off {name}")
    return problems


def cut_space_problems(gds: Path) -> list[str]:
    """TopVia2 cuts that are no TV2.a square or stand closer than TV2.b."""
    layout, cell = _read(gds)
    cuts = _region(layout, cell, "TopVia2")
    if cuts.is_empty():
        return ["no TopVia2 drawn"]
    size = round(rules.value("TV2_a") / layout.dbu)
    problems = [f"TopVia2 at {polygon.bbox().to_dtype(layout.dbu)} is no "
                "TV2.a square" for polygon in cuts.each()
                if not (polygon.is_box() and polygon.bbox().width() == size
                        and polygon.bbox().height() == size)]
    space = rules.value("TV2_b")
    close = cuts.space_check(round(space / layout.dbu))
    if not close.is_empty():
        pair = next(iter(close.each()))
        problems.append(f"{close.count()} pairs of TopVia2 cuts closer than "
                        f"TV2.b ({space} um), the first at "
                        f"{pair.bbox().to_dtype(layout.dbu)}")
    return problems


def bus_gap_problems(gds: Path, plan) -> list[str]:
    """The first control line of the plan must stand BUS_GAP over the
    tallest drawn cell, which the cell extents of the floorplan set."""
    layout, cell = _read(gds)
    devices = db.Region()
    for name in DEVICE_LAYERS:
        devices += _region(layout, cell, name)
    if devices.is_empty():
        return ["no device layers drawn"]
    tallest = devices.bbox().top * layout.dbu
    first = spdt.LINES[0]
    gap = plan.lines[first] - spdt.LINE_WIDTH / 2 - tallest
    if abs(gap - spdt.BUS_GAP) > layout.dbu / 2:
        return [f"the {first} line stands {gap:.3f} um over the tallest "
                f"cell in place of {spdt.BUS_GAP} um"]
    return []


def test_bars_lie_wholly_on_topmetal1(drawn):
    plan, gds, _, _ = drawn
    assert bar_problems(gds, plan) == []


def test_topvia2_cuts_keep_tv2_b(drawn):
    assert cut_space_problems(drawn[1]) == []


def test_first_line_keeps_bus_gap_over_the_cells(drawn):
    plan, gds, _, _ = drawn
    assert bus_gap_problems(gds, plan) == []


# ----------------------------------------------------------------------------
# The geometric checks on small layouts
# ----------------------------------------------------------------------------

def _write(path: Path, shapes) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("spdt_ka")
    for name, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layers.gds(f"{name}.drawing"))
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


# one device on each side of the axis, each bar 2 by 5 um
BARS = SimpleNamespace(devices={
    "M1": SimpleNamespace(side=-1, inner_bar=(10.0, 12.0, 0.0, 5.0),
                          outer_bar=(20.0, 22.0, 0.0, 5.0)),
    "M3": SimpleNamespace(side=+1, inner_bar=(10.0, 12.0, 0.0, 5.0),
                          outer_bar=(20.0, 22.0, 0.0, 5.0)),
})


def _bar_shapes(metal_top: float = 5.0, cut_left: float = 0.55):
    shapes = []
    for side in (-1, +1):
        for u in (10.0, 20.0):
            x1, x2 = sorted((side * u, side * (u + 2.0)))
            shapes += [("TopMetal1", (x1, 0.0, x2, metal_top)),
                       ("TopMetal2", (x1, 0.0, x2, 5.0))]
            left = x1 + cut_left
            shapes.append(("TopVia2", (left, 2.0, left + 0.9, 2.9)))
    return shapes


def test_bar_check_passes_on_covered_bars(tmp_path):
    assert bar_problems(_write(tmp_path / "bars.gds", _bar_shapes()),
                       BARS) == []


def test_bar_check_fails_just_short_of_the_bar(tmp_path):
    gds = _write(tmp_path / "bars.gds", _bar_shapes(metal_top=4.999))
    problems = bar_problems(gds, BARS)
    assert len(problems) == 4
    assert all("TopMetal1 covers 99.98 % of it" in problem
               for problem in problems)


def test_bar_check_fails_on_a_cut_just_off_topmetal1(tmp_path):
    gds = _write(tmp_path / "bars.gds", _bar_shapes(cut_left=-0.001))
    assert bar_problems(gds, BARS) == ["4 TopVia2 cuts off TopMetal1",
                                       "4 TopVia2 cuts off TopMetal2"]


def test_bar_check_fails_without_cuts(tmp_path):
    shapes = [shape for shape in _bar_shapes() if shape[0] != "TopVia2"]
    gds = _write(tmp_path / "bars.gds", shapes)
    assert bar_problems(gds, BARS) == ["no TopVia2 drawn"]


def test_bar_check_fails_on_a_bar_without_cuts(tmp_path):
    shapes = _bar_shapes()
    del shapes[2]
    problems = bar_problems(_write(tmp_path / "bars.gds", shapes), BARS)
    assert problems == ["M1 inner_bar: no TopVia2 on it"]


def _cut_pair(gap: float, size: float = 0.9):
    return [("TopVia2", (0.0, 0.0, 0.9, 0.9)),
            ("TopVia2", (0.9 + gap, 0.0, 0.9 + gap + size, size))]


def test_cut_space_check_passes_at_tv2_b(tmp_path):
    gds = _write(tmp_path / "cuts.gds", _cut_pair(rules.value("TV2_b")))
    assert cut_space_problems(gds) == []


def test_cut_space_check_fails_just_under_tv2_b(tmp_path):
    gds = _write(tmp_path / "cuts.gds",
                 _cut_pair(rules.value("TV2_b") - 0.001))
    problems = cut_space_problems(gds)
    assert len(problems) == 1
    assert problems[0].startswith("1 pairs of TopVia2 cuts closer than TV2.b")


def test_cut_space_check_fails_on_a_cut_just_over_tv2_a(tmp_path):
    gds = _write(tmp_path / "cuts.gds",
                 _cut_pair(rules.value("TV2_b"), size=0.901))
    problems = cut_space_problems(gds)
    assert len(problems) == 1
    assert problems[0].endswith("is no TV2.a square")


def test_cut_space_check_fails_without_cuts(tmp_path):
    gds = _write(tmp_path / "cuts.gds", [("TopMetal1", (0.0, 0.0, 1.0, 1.0))])
    assert cut_space_problems(gds) == ["no TopVia2 drawn"]


LINE_AT = SimpleNamespace(lines={spdt.LINES[0]: 10.0})
CELL_TOP = 10.0 - spdt.LINE_WIDTH / 2 - spdt.BUS_GAP


@pytest.mark.parametrize("tops", [(CELL_TOP, CELL_TOP - 1.0),
                                  (CELL_TOP - 1.0, CELL_TOP)])
def test_bus_gap_check_takes_the_tallest_cell(tops, tmp_path):
    shapes = [("EXTBlock", (index * 5.0, 0.0, index * 5.0 + 1.0, top))
              for index, top in enumerate(tops)]
    assert bus_gap_problems(_write(tmp_path / "cells.gds", shapes),
                            LINE_AT) == []


@pytest.mark.parametrize("error", [-0.001, 0.001])
def test_bus_gap_check_fails_just_off_bus_gap(error, tmp_path):
    shapes = [("NWell", (0.0, 0.0, 1.0, CELL_TOP + error))]
    problems = bus_gap_problems(_write(tmp_path / "cells.gds", shapes),
                                LINE_AT)
    assert problems == [f"the {spdt.LINES[0]} line stands "
                        f"{spdt.BUS_GAP - error:.3f} um over the tallest "
                        f"cell in place of {spdt.BUS_GAP} um"]


def test_bus_gap_check_fails_without_cells(tmp_path):
    gds = _write(tmp_path / "cells.gds", [("Metal4", (0.0, 0.0, 1.0, 1.0))])
    assert bus_gap_problems(gds, LINE_AT) == ["no device layers drawn"]


@pytest.mark.parametrize("check", [
    lambda gds: bar_problems(gds, BARS),
    cut_space_problems,
    lambda gds: bus_gap_problems(gds, LINE_AT),
], ids=["bars", "cut_space", "bus_gap"])
def test_geometric_checks_fail_on_a_bad_file(check, tmp_path):
    with pytest.raises(RuntimeError):
        check(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(RuntimeError):
        check(garbled)
    other = tmp_path / "other.gds"
    layout = db.Layout()
    layout.create_cell("elsewhere")
    layout.write(str(other))
    with pytest.raises(ValueError, match="no spdt_ka cell"):
        check(other)


# ----------------------------------------------------------------------------
# Mutants of the generator
# ----------------------------------------------------------------------------
# Each patch plants one bug in a copy of the generator, and the check beside
# it must fail on the mutant and pass on the product.

@pytest.fixture(scope="module")
def pcell_file(drawn):
    # the kit PCells that the drawn block loaded, to save a klayout run
    path = drawn[1].parent / "scratch" / "spdt_pcells.gds"
    assert path.is_file()
    return path


def _generator(patch: Path, folder: Path):
    """A copy of the layout generator with the patch applied."""
    copy = folder / "abirs" / "layout" / "spdt.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(spdt.__file__, copy)
    result = subprocess.run(["patch", "-p1", "-F0", "-s", "-d", str(folder),
                             "-i", str(patch)], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert copy.read_text() != Path(spdt.__file__).read_text()
    spec = importlib.util.spec_from_file_location(f"mutant_{patch.stem}",
                                                  copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _draw(generator, switch, pcell_file: Path, gds: Path):
    """Flat layout of the block as the build writes it; returns the plan."""
    plan = generator.floorplan(switch, limits.area_limit())
    build.spdt_layout_file(switch, plan, gds, gds.parent, generator,
                           pcell_file)
    return plan


@pytest.mark.parametrize("name, check, says", [
    ("cell_off_bars", bar_problems, "16 TopVia2 cuts off TopMetal1"),
    ("bar_via_space", lambda gds, plan: cut_space_problems(gds),
     "16 pairs of TopVia2 cuts closer than TV2.b"),
    ("column_margin", bus_gap_problems, "stands 1.600 um over"),
], ids=["cell_off_bars", "bar_via_space", "column_margin"])
def test_geometric_check_catches_its_mutant(name, check, says, drawn, switch,
                                            pcell_file, tmp_path):
    patch = MUTANTS / f"{name}.patch"
    assert patch.read_text().startswith("# Deliberate test bug")
    plan, gds, _, _ = drawn
    assert check(gds, plan) == []

    generator = _generator(patch, tmp_path / "copy")
    mutant_gds = tmp_path / "spdt_ka.gds"
    problems = check(mutant_gds, _draw(generator, switch, pcell_file,
                                       mutant_gds))
    print("\n".join(problems))
    assert any(says in problem for problem in problems)
