# ----------------------------------------------------------------------------
# test_spdt_layout.py   floorplan, drawing and spiral check of the switch
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from abirs import build, design, limits, netlist, straps
from abirs.checks import spiral_check
from abirs.layout import spdt

DESIGN = Path(__file__).parents[1] / "designs" / "spdt_ka.toml"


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
