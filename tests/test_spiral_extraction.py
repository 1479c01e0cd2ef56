# ----------------------------------------------------------------------------
# test_spiral_extraction.py   lead and via resistance of cells with spirals
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from abirs import build, cli, extract, ngspice, stack
from abirs.design import load
from abirs.layout import layers
from abirs.spiral_geometry import LEAD_STUB, vias_per_side

PROJECT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "build" / "spiral_only.toml"
BENCH = PROJECT / "benches" / "spdt_ka" / "spiral_ac.sp"
LIBRARY = PROJECT / "models" / "inductor2.lib"
FAKE_KPEX = CASES / "extract" / "fake_kpex.py"
RC_CASE = CASES / "extract" / "spiral_rc.spice"
SPIRAL = load(DESIGN)["spiral_test"]
CUTS = vias_per_side(SPIRAL.w) ** 2


# ----------------------------------------------------------------------------
# Build, layout edits and the bench
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def spiral_build(tmp_path_factory):
    root = tmp_path_factory.mktemp("spiral")
    build.build(DESIGN, root=root)
    return root


def edited(root: Path, folder: Path, edit) -> Path:
    """A copy of the built layout with one edit, extracted again."""
    layout = db.Layout()
    layout.read(str(root / "build" / "gds" / "spiral_test.gds"))
    top = layout.cell("spiral_test")
    top.flatten(-1, True)
    edit(layout, top)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "spiral_test.gds"
    layout.write(str(gds))
    netlist = folder / "pex.spice"
    build.extract_cell("spiral_test", gds,
                       root / "build" / "netlist" / "spiral_test.spice",
                       folder / "scratch", netlist)
    return netlist


def shapes(layout: db.Layout, top: db.Cell, name: str) -> db.Shapes:
    return top.shapes(layout.layer(*layers.gds(name)))


def marker_bottom(layout: db.Layout, top: db.Cell) -> int:
    return db.Region(shapes(layout, top, "IND.drawing")).bbox().bottom


def one_cut_left(layout: db.Layout, top: db.Cell) -> None:
    """All but one TopVia2 cut of the outer landing of lead LA removed."""
    bottom = marker_bottom(layout, top)
    cuts = shapes(layout, top, "TopVia2.drawing")
    landing = [shape for shape in cuts.each()
               if shape.bbox().top < bottom and shape.bbox().right < 0]
    assert len(landing) == CUTS
    for shape in landing[1:]:
        cuts.erase(shape)


def longer_lead(layout: db.Layout, top: db.Cell) -> None:
    """Lead LA drawn with twice its bare length outside the marker."""
    bottom = marker_bottom(layout, top)
    step = round(LEAD_STUB / layout.dbu)
    line = bottom - step // 2
    below = db.Region(db.Box(-10 ** 7, -10 ** 7, 0, line))
    for name in ("TopMetal1.drawing", "TopMetal2.drawing", "TopVia2.drawing",
                 "TopMetal2.pin"):
        layer = shapes(layout, top, name)
        region = db.Region(layer)
        moved = (region & below).moved(0, -step)
        if name == "TopMetal1.drawing":
            crossing = region & db.Region(db.Box(-10 ** 7, line - 1, 0,
                                                 line + 1))
            box = crossing.bbox()
            moved += db.Region(db.Box(box.left, line - step, box.right,
                                      line))
        layer.clear()
        layer.insert((region - below) + moved)
    texts = shapes(layout, top, "TopMetal2.text")
    for shape in list(texts.each()):
        if shape.text.string == "la":
            shape.text = shape.text.moved(0, -step)


def bench(netlist: Path, folder: Path, wiring_capacitance: bool = True
          ) -> float:
    """Re(Z) at 33 GHz from spiral_ac, LB grounded."""
    text = netlist.read_text()
    if not wiring_capacitance:
        text = "\n".join(line for line in text.splitlines()
                         if not line.startswith("Cext_"))
    cell = folder / "cell.spice"
    folder.mkdir(parents=True, exist_ok=True)
    cell.write_text(text + "\n")
    title, *body = BENCH.read_text().splitlines()
    deck = "\n".join([title, f".include {LIBRARY}", f".include {cell}",
                      *body]) + "\n"
    found = ngspice.figures(ngspice.run(deck, folder / "run"))
    return ngspice.require(found, "r_33g_ohm")[0]


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

def via_array() -> float:
    return stack.TOPVIA2_RESISTANCE / CUTS


def lead() -> float:
    """Label just outside the marker to the TopVia2 array, through it."""
    length = LEAD_STUB - extract.LEAD_INSET + SPIRAL.w / 2
    return stack.TM1_SHEET_RESISTANCE * length / SPIRAL.w + via_array()


# ----------------------------------------------------------------------------
# Resistance in the extraction
# ----------------------------------------------------------------------------

def test_spiral_extraction_has_lead_resistors(spiral_build):
    text = (spiral_build / "build" / "pex" / "spiral_test.spice").read_text()
    lines = text.splitlines()
    assert sum(1 for line in lines if line.startswith("Rext_")) >= 4
    (model,) = [line for line in lines if line.startswith("XL1 ")]
    assert model.split()[1:4] == ["lead_xl1_la", "lead_xl1_lb", "sub"]
    assert model.endswith("postsim=1")


def test_one_via_cut_adds_the_cut_resistance(spiral_build, tmp_path):
    intact = bench(spiral_build / "build" / "pex" / "spiral_test.spice",
                   tmp_path / "intact")
    netlist = edited(spiral_build, tmp_path / "cut", one_cut_left)
    single = bench(netlist, tmp_path / "single")
    hand = stack.TOPVIA2_RESISTANCE - via_array()
    print(f"Re(Z) {intact:.4f} Ohm intact, {single:.4f} Ohm with one cut of "
          f"{CUTS}: rise {single - intact:.4f}, hand {hand:.4f} Ohm")
    assert single - intact == pytest.approx(hand, rel=0.2)


def test_lead_twice_as_long_adds_its_resistance(spiral_build, tmp_path):
    # The longer lead also adds about 0.3 fF to the substrate, which alone
    # moves Re(Z) by far more than the lead's resistance near the spiral's
    # resonance, so both netlists are simulated without their wiring
    # capacitors.
    intact = bench(spiral_build / "build" / "pex" / "spiral_test.spice",
                   tmp_path / "intact", wiring_capacitance=False)
    netlist = edited(spiral_build, tmp_path / "long", longer_lead)
    longer = bench(netlist, tmp_path / "longer", wiring_capacitance=False)
    hand = stack.TM1_SHEET_RESISTANCE * LEAD_STUB / SPIRAL.w
    print(f"Re(Z) {intact:.5f} Ohm, {longer:.5f} Ohm with lead LA twice as "
          f"long: rise {longer - intact:.5f}, hand {hand:.5f} Ohm")
    assert longer - intact == pytest.approx(hand, rel=0.2)


def test_winding_counted_once(spiral_build, tmp_path):
    # The reference is the schematic's model, which holds the whole marked
    # spiral, with the hand figure of each lead in series.
    extracted = spiral_build / "build" / "pex" / "spiral_test.spice"
    model = next(line for line in extracted.read_text().splitlines()
                 if line.startswith("XL1 "))
    sizes = " ".join(word for word in model.split()[5:]
                     if not word.startswith("postsim"))
    reference = tmp_path / "reference.spice"
    reference.write_text("\n".join([
        "* spiral_test: the model with hand-calculated leads",
        ".subckt spiral_test la lb sub",
        f"RLA la a {lead():.6g}",
        f"RLB lb b {lead():.6g}",
        f"XL1 a b sub inductor2 {sizes}",
        ".ends spiral_test", ""]))
    own = bench(extracted, tmp_path / "own", wiring_capacitance=False)
    hand = bench(reference, tmp_path / "hand")
    print(f"Re(Z) {own:.3f} Ohm extracted, {hand:.3f} Ohm from the model and "
          f"{lead():.4f} Ohm per lead")
    assert own == pytest.approx(hand, rel=0.05)


# ----------------------------------------------------------------------------
# Failures of the extraction
# ----------------------------------------------------------------------------

def without_pin_la(layout: db.Layout, top: db.Cell) -> None:
    pins = shapes(layout, top, "IND.pin")
    left = [shape for shape in pins.each() if shape.bbox().right < 0]
    pins.erase(left[0])


def trimmed_lead_la(layout: db.Layout, top: db.Cell, beyond: int) -> None:
    """Lead LA cut off beyond (nm) outside the marker edge."""
    bottom = marker_bottom(layout, top)
    outside = db.Region(db.Box(-10 ** 7, -10 ** 7, 0, bottom - beyond))
    for name in ("TopMetal1.drawing", "TopMetal2.drawing", "TopVia2.drawing",
                 "TopMetal2.pin"):
        layer = shapes(layout, top, name)
        region = db.Region(layer) - outside
        layer.clear()
        layer.insert(region)


def without_stub_la(layout: db.Layout, top: db.Cell) -> None:
    trimmed_lead_la(layout, top, 0)


def stub_at_edge_la(layout: db.Layout, top: db.Cell) -> None:
    """Lead LA stops 50 nm beyond the marker edge, short of its label."""
    trimmed_lead_la(layout, top, 50)


def assert_failed_build(folder: Path, monkeypatch, capsys, words: str
                        ) -> None:
    """abirs build of the spiral ends with the words and writes nothing."""
    monkeypatch.chdir(folder)
    status = cli.main(["build", str(DESIGN)])
    message = capsys.readouterr().err
    assert status != 0
    assert message.startswith("abirs build: error:")
    assert "spiral_test" in message and words in message
    assert not (folder / "build").exists()


@pytest.mark.parametrize("edit, words", [
    (without_pin_la, "LA and LB pins"),
    (without_stub_la, "lead end LA of spiral XL1 cannot be found"),
])
def test_lead_end_not_found_fails(spiral_build, tmp_path, edit, words):
    with pytest.raises(extract.ExtractionError) as error:
        edited(spiral_build, tmp_path, edit)
    assert str(error.value).startswith("spiral_test:")
    assert words in str(error.value)
    assert not (tmp_path / "pex.spice").exists()


@pytest.mark.parametrize("edit, words", [
    (without_pin_la, "LA and LB pins"),
    (stub_at_edge_la, "lead end LA of spiral XL1 cannot be found"),
])
def test_build_with_lost_lead_ends_cleanly(tmp_path, monkeypatch, capsys,
                                           edit, words):
    drawn = build.spiral_test_layout

    def drawn_then_edited(spiral, path):
        drawn(spiral, path)
        layout = db.Layout()
        layout.read(str(path))
        top = layout.cell("spiral_test")
        top.flatten(-1, True)
        edit(layout, top)
        layout.write(str(path))

    monkeypatch.setattr(build, "spiral_test_layout", drawn_then_edited)
    assert_failed_build(tmp_path, monkeypatch, capsys, words)


def lost_lead_lb(tmp_path: Path) -> Path:
    path = tmp_path / "lost.spice"
    kept = [line for line in RC_CASE.read_text().splitlines()
            if line.startswith(".") or not re.search(r"\blead_xl1_lb\b",
                                                     line)]
    path.write_text("\n".join(kept) + "\n")
    return path


def garbled(tmp_path: Path) -> Path:
    path = tmp_path / "garbled.spice"
    path.write_text(RC_CASE.read_text().replace(" 1.1\n", " one\n", 1))
    return path


@pytest.mark.parametrize("netlist, words", [
    (lambda folder: "", "kpex wrote no spiral_test_k25d_pex_netlist.spice"),
    (garbled, "unparsed"),
    (lost_lead_lb, "lead end LB of spiral XL1 (lead_xl1_lb) reaches no "
                   "wiring"),
])
def test_build_with_bad_kpex_output_ends_cleanly(tmp_path, monkeypatch,
                                                 capsys, netlist, words):
    source = netlist(tmp_path)
    monkeypatch.setenv("ABIRS_KPEX", str(FAKE_KPEX))
    monkeypatch.setenv("FAKE_KPEX_NETLIST", str(source))
    assert_failed_build(tmp_path, monkeypatch, capsys, words)


# ----------------------------------------------------------------------------
# Joined netlist
# ----------------------------------------------------------------------------

def network(name, ends, substrate, spiral):
    return [f"CX{name}_{end} {end} {name}_sub 5e-15" for end in ends] + [
        f"RE{name} {name}_sub {substrate} 1000"]


CUT = extract.CutSpiral("XL1", SPIRAL, ("lead_xl1_la", "lead_xl1_lb"))


def test_joined_netlist_from_the_case():
    text = extract.rc_netlist(RC_CASE, "spiral_test", ["la", "lb", "sub"],
                              [], "sub", "* x", [CUT], network)
    lines = text.splitlines()
    assert ".subckt spiral_test la lb sub" in lines
    assert "XL1 lead_xl1_la lead_xl1_lb sub inductor2 w=4u s=5u d=60.5u " \
           "nr_r=3 postsim=1" in lines
    assert "CXL1_lead_xl1_lb lead_xl1_lb L1_sub 5e-15" in lines
    assert "REL1 L1_sub sub 1000" in lines
    assert lines[2] == "* spirals XL1 joined at their lead ends, postsim=1"


@pytest.mark.parametrize("lines, words", [
    (["Rext_1 la lead_xl1_la 0.3",
      "XL1 lead_xl1_la lead_xl1_lb sub inductor2 w=5u"],
     "lead end LB of spiral XL1"),
    (["Rext_1 lb lead_xl1_lb 0.3",
      "XL1 lead_xl1_la lead_xl1_lb sub inductor2 w=5u"],
     "lead end LA of spiral XL1"),
    (["Rext_1 la lead_xl1_la 0.3", "Rext_2 lb lead_xl1_lb 0.3",
      "XL1 lead_xl1_la la sub inductor2 w=5u"],
     "not joined between its lead ends"),
    (["Rext_1 la lead_xl1_la 0.3", "Rext_2 lb lead_xl1_lb 0.3"],
     "not joined between its lead ends"),
    (["Rext_1 la lead_xl1_la 0.3", "Cext_2 lb lead_xl1_lb 1f",
      "XL1 lead_xl1_la lead_xl1_lb sub inductor2 w=5u"],
     "lead end LB of spiral XL1"),
])
def test_spiral_off_its_lead_ends_fails(lines, words):
    with pytest.raises(extract.ExtractionError) as error:
        extract.check_joined("cell", lines, [CUT])
    assert str(error.value).startswith("cell:") and words in str(error.value)


def test_spiral_on_both_lead_ends_passes():
    extract.check_joined("cell", [
        "Rext_1 la lead_xl1_la 0.3", "Rext_2 lb lead_xl1_lb 0.3",
        "XL1 lead_xl1_la lead_xl1_lb sub inductor2 w=5u"], [CUT])


def test_missing_rc_netlist_fails(tmp_path):
    with pytest.raises(extract.ExtractionError) as error:
        extract.rc_netlist(tmp_path / "none.spice", "spiral_test",
                           ["la", "lb", "sub"], [], "sub", "*", [CUT], network)
    assert str(error.value).startswith("spiral_test:")


def test_fake_kpex_is_a_file():
    assert FAKE_KPEX.is_file() and shutil.which(str(FAKE_KPEX))
