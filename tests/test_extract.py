# ----------------------------------------------------------------------------
# test_extract.py   kpex RC netlists, wells and numbers
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from abirs import extract, units
from abirs.layout import layers

CASES = Path(__file__).parent / "cases" / "extract"


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("raw, value", [("5u", 5e-6), ("2.097u", 2.097e-6),
                                        ("4p", 4e-12), ("3", 3.0),
                                        ("1.5meg", 1.5e6)])
def test_spice_numbers(raw, value):
    assert units.spice_number(raw) == pytest.approx(value)


@pytest.mark.parametrize("raw", ["", "u5", "five", "1.2.3u"])
def test_garbled_spice_number_fails(raw):
    with pytest.raises(ValueError):
        units.spice_number(raw)


# ----------------------------------------------------------------------------
# Wells drawn in a layout
# ----------------------------------------------------------------------------

def well_layout(path: Path, labels: dict[str, tuple]) -> None:
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("well")
    ring = db.Region(db.Box(0, 0, 20000, 10000))
    ring -= db.Region(db.Box(1200, 1200, 18800, 8800))
    top.shapes(layout.layer(*layers.gds("NWell.drawing"))).insert(ring)
    top.shapes(layout.layer(*layers.gds("nBuLay.drawing"))).insert(
        db.Box(400, 400, 19600, 9600))
    text_layer = layout.layer(*layers.gds("Metal1.text"))
    for name, (x, y) in labels.items():
        top.shapes(text_layer).insert(db.Text(name, db.Trans(x, y)))
    layout.write(str(path))


def test_well_sizes_and_nets(tmp_path):
    path = tmp_path / "well.gds"
    well_layout(path, {"body": (5000, 5000), "well": (600, 5000)})
    (well,) = extract.drawn_wells(path, "well")
    assert well["ab"] == pytest.approx(200e-12)
    assert well["aw"] == pytest.approx(17.6 * 7.6 * 1e-12)
    assert well["pb"] == pytest.approx(60e-6)
    assert well["pw"] == pytest.approx(2 * (17.6 + 7.6) * 1e-6)
    assert extract.well_nets(well) == ("body", "well")


@pytest.mark.parametrize("labels", [{"body": (5000, 5000)},
                                    {"well": (600, 5000)},
                                    {"body": (5000, 5000),
                                     "body2": (6000, 5000),
                                     "well": (600, 5000)}])
def test_well_without_one_body_and_one_well_label_fails(tmp_path, labels):
    path = tmp_path / "well.gds"
    well_layout(path, labels)
    (well,) = extract.drawn_wells(path, "well")
    with pytest.raises(extract.ExtractionError):
        extract.well_nets(well)


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_bytes(b"\x00\x06junk")
    with pytest.raises(extract.ExtractionError):
        extract.drawn_wells(path, "well")


# ----------------------------------------------------------------------------
# RC netlist
# ----------------------------------------------------------------------------

def test_rc_netlist_reordered_with_junctions():
    text = extract.rc_netlist(CASES / "rc_netlist.spice", "demo",
                              ["d", "s", "vss"],
                              [("body", "well", 1e-13, 3e-14)], "vss", "* x")
    lines = text.splitlines()
    assert ".subckt demo d s vss" in lines
    assert lines[1] == "* 2 wiring resistors from kpex 2.5D RC"
    assert any(line.startswith("X$1 d.P0.nSD") and
               line.endswith("pre_layout=0") for line in lines)
    assert "Rext_2 s s.P0.nSD 0.25" in lines
    assert "CJS1 well vss 3e-14" in lines


@pytest.mark.parametrize("change", [
    ("Rext_2 s s.P0.nSD 0.25", "Rext_2 s s.P0.nSD quarter"),
    ("X$2 gate ctrl vss rppd", "X$2 gate ctrl vss cmim"),
    (".ENDS demo", ""),
    (".SUBCKT demo", ".SUBCKT other"),
    ("Cext_2 d s 1.2f", "Cext_2 d s"),
])
def test_garbled_rc_netlist_fails(tmp_path, change):
    path = tmp_path / "bad.spice"
    path.write_text((CASES / "rc_netlist.spice").read_text()
                    .replace(*change))
    with pytest.raises(extract.ExtractionError) as error:
        extract.rc_netlist(path, "demo", ["d", "s", "vss"], [], "vss", "*")
    assert str(error.value).startswith("demo:")


def test_rc_netlist_missing_port_fails():
    with pytest.raises(extract.ExtractionError):
        extract.rc_netlist(CASES / "rc_netlist.spice", "demo",
                           ["d", "s", "vdd"], [], "vss", "*")
