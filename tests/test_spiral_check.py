# ----------------------------------------------------------------------------
# test_spiral_check.py   spiral layout check against drawn copies
# ----------------------------------------------------------------------------

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from abirs.checks import spiral_check
from abirs.checks.spiral_check import CheckError, Expected, check, measure
from abirs.layout import layers
from abirs.layout.spiral_layout import draw_spiral
from abirs.spiral_geometry import Spiral

GEOMETRIES = [Spiral(5, 2.1, 60, 3), Spiral(4, 2.1, 50, 2),
              Spiral(8, 3, 90, 2), Spiral(3, 2.1, 40, 4),
              Spiral(6, 2.5, 70, 1)]
BASE = GEOMETRIES[0]
CASES = Path(__file__).parent / "cases" / "spiral"
ROOT = Path(__file__).resolve().parents[1]
CONTINUOUS = ("w", "s", "d", "conductor_length", "underpass_area")


def write_spiral(path: Path, spiral: Spiral) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    draw_spiral(layout, "spiral", spiral, instance="L1")
    layout.write(str(path))
    return path


def edited_copy(source: Path, target: Path, edit) -> Path:
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()

    def shapes(key):
        return top.shapes(layout.layer(*layers.gds(key)))

    edit(layout, shapes)
    layout.write(str(target))
    return target


def resized(delta_nm: int):
    def edit(layout, shapes):
        metal = shapes("TopMetal2.drawing")
        grown = db.Region(metal).sized(delta_nm)
        metal.clear()
        metal.insert(grown)
    return edit


def failure(report, quantity):
    lines = [line for line in report.failures
             if line.startswith(f"L1: {quantity} ")]
    assert len(lines) == 1, report.failures
    return float(re.search(r"difference ([-+][0-9.]+) %", lines[0]).group(1))


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return write_spiral(tmp_path_factory.mktemp("spiral") / "base.gds", BASE)


@pytest.fixture(scope="module")
def drawn(base):
    measured, problems = measure(base)
    assert not problems
    return measured["L1"]


def shifted(drawn, quantity, factor):
    # expected values equal to the drawing except one quantity
    values = {name: getattr(drawn, name)
              for name in ("w", "s", "d", "turns", "conductor_length",
                           "underpass_area")}
    values[quantity] = values[quantity] / factor
    return {"L1": Expected(**values)}


# ----------------------------------------------------------------------------
# Passing drawings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("spiral", GEOMETRIES)
def test_generator_passes(tmp_path, spiral):
    gds = write_spiral(tmp_path / "spiral.gds", spiral)
    report = check(gds, {"L1": Expected.from_spiral(spiral)})
    assert report.passed, report.failures
    assert report.measured["L1"].turns == spiral.turns


@pytest.mark.parametrize("quantity", CONTINUOUS)
@pytest.mark.parametrize("factor", [1.009, 0.991])
def test_passes_at_0p9_percent(base, drawn, quantity, factor):
    report = check(base, shifted(drawn, quantity, factor))
    assert report.passed, report.failures


# ----------------------------------------------------------------------------
# Expected values 1.1 % away
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("quantity", CONTINUOUS)
@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_fails_at_1p1_percent(base, drawn, quantity, factor):
    report = check(base, shifted(drawn, quantity, factor))
    assert not report.passed
    assert failure(report, quantity) == pytest.approx(
        (factor - 1) * 100, abs=0.01)


@pytest.mark.parametrize("turns", [BASE.turns - 1, BASE.turns + 1])
def test_fails_on_other_turns(base, drawn, turns):
    expected = dataclasses.replace(Expected.from_spiral(BASE), turns=turns)
    report = check(base, {"L1": expected})
    assert not report.passed
    assert failure(report, "turns") * (BASE.turns - turns) > 0


# ----------------------------------------------------------------------------
# Drawn copies changed
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("target", [1.012, 0.988])
def test_fails_on_drawn_width(base, drawn, tmp_path, target):
    delta = round((BASE.w * target - drawn.w) / 2 * 1000)
    copy = edited_copy(base, tmp_path / "width.gds", resized(delta))
    report = check(copy, {"L1": Expected.from_spiral(BASE)})
    difference = failure(report, "w")
    assert 1.0 < abs(difference) < 1.5
    assert difference * (target - 1) > 0


@pytest.mark.parametrize("target", [1.012, 0.988])
def test_fails_on_drawn_space(base, drawn, tmp_path, target):
    delta = round((drawn.s - BASE.s * target) / 2 * 1000)
    copy = edited_copy(base, tmp_path / "space.gds", resized(delta))
    report = check(copy, {"L1": Expected.from_spiral(BASE)})
    difference = failure(report, "s")
    assert 1.0 < abs(difference) < 1.5
    assert difference * (target - 1) > 0


def cut_outer_turn(layout, shapes):
    # a 3 um gap across the left side of the outer turn
    edge = BASE.outer_diameter / 2
    box = db.DBox(-edge - 1, -1.5, -edge + BASE.w + BASE.s / 2, 1.5)
    metal = shapes("TopMetal2.drawing")
    kept = db.Region(metal) - db.Region(box.to_itype(layout.dbu))
    metal.clear()
    metal.insert(kept)


def bridge_underpasses(layout, shapes):
    # TopMetal2 over every underpass joins the pieces it connects
    marker = db.Region(shapes("IND.drawing"))
    underpasses = db.Region(shapes("TopMetal1.drawing")).inside(marker)
    shapes("TopMetal2.drawing").insert(underpasses)


@pytest.mark.parametrize("edit, sign", [(cut_outer_turn, +1),
                                        (bridge_underpasses, -1)])
def test_fails_on_drawn_turns(base, tmp_path, edit, sign):
    copy = edited_copy(base, tmp_path / "turns.gds", edit)
    report = check(copy, {"L1": Expected.from_spiral(BASE)})
    assert failure(report, "turns") * sign > 0


# ----------------------------------------------------------------------------
# Missing or broken input
# ----------------------------------------------------------------------------

def remove_marker(layout, shapes):
    shapes("IND.drawing").clear()


def remove_device_text(layout, shapes):
    text = shapes("TEXT.drawing")
    for shape in list(text.each()):
        if shape.is_text() and shape.text.string == "inductor2":
            text.erase(shape)


def remove_pins(layout, shapes):
    shapes("IND.pin").clear()


@pytest.mark.parametrize("edit, words", [
    (remove_marker, "outside every IND marker"),
    (remove_device_text, "holds no inductor2 text"),
    (remove_pins, "LA and LB pins"),
])
def test_fails_on_missing_layer(base, tmp_path, edit, words):
    copy = edited_copy(base, tmp_path / "missing.gds", edit)
    report = check(copy, {"L1": Expected.from_spiral(BASE)})
    assert not report.passed
    assert any(words in line for line in report.failures), report.failures
    assert "L1: spiral not found in the GDS" in report.failures


def test_fails_on_missing_file(tmp_path):
    report = check(tmp_path / "absent.gds", {"L1": Expected.from_spiral(BASE)})
    assert not report.passed
    assert "not found" in report.failures[0]


def test_fails_on_garbled_file(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"\x00\x06\x00\x02junk\xff\xfe not a stream")
    report = check(junk, {"L1": Expected.from_spiral(BASE)})
    assert not report.passed
    assert "cannot read GDS" in report.failures[0]


def test_fails_without_expected_spirals(base):
    assert not check(base, {}).passed


def test_fails_on_unknown_spiral(base):
    report = check(base, {"L7": Expected.from_spiral(BASE)})
    assert "L7: spiral not found in the GDS" in report.failures
    assert "L1: drawn but not in the schematic" in report.failures


# ----------------------------------------------------------------------------
# Schematic and command line
# ----------------------------------------------------------------------------

def test_schematic_values():
    expected = spiral_check.expected_from_netlist(CASES / "pair.spice")
    assert set(expected) == {"L1", "XL2"}
    assert expected["XL2"] == Expected.from_spiral(Spiral(4, 2.1, 50, 2))


def test_schematic_without_turns_fails():
    with pytest.raises(CheckError, match="lacks nr_r"):
        spiral_check.expected_from_netlist(CASES / "pair_no_turns.spice")


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    for index, (instance, spiral) in enumerate((("L1", BASE),
                                                ("XL2", GEOMETRIES[1]))):
        cell = draw_spiral(layout, f"spiral_{instance}", spiral,
                           instance=instance)
        offset = db.Trans(db.Point(index * 200_000, 0))
        top.insert(db.CellInstArray(cell.cell_index(), offset))
    path = tmp_path_factory.mktemp("pair") / "pair.gds"
    layout.write(str(path))
    return path


def test_check_netlist(pair):
    assert spiral_check.check_netlist(pair, CASES / "pair.spice") == []
    failures = spiral_check.check_netlist(pair, CASES / "pair_no_turns.spice")
    assert len(failures) == 1 and "lacks nr_r" in failures[0]


def run_cli(gds, netlist):
    return subprocess.run([sys.executable, "-m", "abirs.checks.spiral_check",
                           str(gds), "--netlist", str(netlist)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_passes(pair):
    result = run_cli(pair, CASES / "pair.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().endswith("spiral check: PASS")


def test_cli_fails_on_other_diameter(pair):
    result = run_cli(pair, CASES / "pair_wide.spice")
    assert result.returncode == 1
    assert re.search(r"FAIL XL2: d drawn 50\.\d+ expected 51\.0+ "
                     r"difference -1\.9\d %", result.stdout), result.stdout


def test_cli_fails_on_bad_schematic(pair):
    result = run_cli(pair, CASES / "pair_no_turns.spice")
    assert result.returncode == 1
    assert "lacks nr_r" in result.stdout
