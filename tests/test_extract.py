# ----------------------------------------------------------------------------
# test_extract.py   joining the deck's devices with kpex capacitance
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from abirs import extract
from abirs.layout import layers

CASES = Path(__file__).parent / "cases" / "extract"
PORTS = ["la", "lb", "d", "s", "sub"]


def names():
    return extract.Names(set(PORTS) | {"gate", "body"}, "sub")


def branch(name, terminal, substrate, params):
    return [f"CX{name}_{terminal} {terminal} {name}_{terminal}_sub 5e-15",
            f"RX{name}_{terminal} {name}_{terminal}_sub {substrate} 1000"]


def joined(devices=None, capacitances=None):
    _, parsed = extract.read_devices(CASES / "cell_extracted.cir")
    table = extract.read_capacitances(CASES / "cell_capacitance.csv")
    return extract.join("demo", PORTS, devices or parsed,
                        capacitances if capacitances is not None else table,
                        names(), branch, [("body", "well", 1e-13, 3e-14)],
                        "* demo")


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def test_devices_read_with_continuations():
    ports, devices = extract.read_devices(CASES / "cell_extracted.cir")
    assert ports[:2] == ["LA|la", "LB|lb"]
    mos = devices[0]
    assert mos.kind == "sg13_lv_nmos"
    assert mos.nets == ["s", "gate", "d", "body"]
    assert mos.params["pd"] == "2.38u"
    assert [device.kind for device in devices] == \
        ["sg13_lv_nmos", "rppd", "inductor", "ptap1"]


@pytest.mark.parametrize("text", [
    "",
    "M$1 a b c d sg13_lv_nmos w=1u\n",
    "+ w=1u\n.SUBCKT x a b\n.ENDS\n",
    ".SUBCKT x a b\nM$1 a b sg13_lv_nmos w=1u\n.ENDS\n",
    ".SUBCKT x a b\nQ$1 a b c npn13G2\n.ENDS\n",
])
def test_garbled_device_netlist_fails(tmp_path, text):
    path = tmp_path / "bad.cir"
    path.write_text(text)
    with pytest.raises(extract.ExtractionError):
        extract.read_devices(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(extract.ExtractionError):
        extract.read_devices(tmp_path / "none.cir")
    with pytest.raises(extract.ExtractionError):
        extract.read_capacitances(tmp_path / "none.csv")


def test_capacitances_in_farads():
    table = extract.read_capacitances(CASES / "cell_capacitance.csv")
    assert table[0] == ("LA,la", "VSUBS", pytest.approx(2.434e-15))
    assert len(table) == 4


@pytest.mark.parametrize("text", [
    "Net1;Net2;C\n",
    "Device;Net1;Net2;Capacitance [fF];Resistance\nC1;a;b;two;\n",
    "Device;Net1;Net2;Capacitance [fF];Resistance\nC1;a;b;-1.0;\n",
    "Device;Net1;Net2;Capacitance [fF];Resistance\nC1;a;b\n",
    "Device;Net1;Net2;Capacitance [fF];Resistance\nC1;a;b;nan;\n",
])
def test_garbled_capacitance_table_fails(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(extract.ExtractionError):
        extract.read_capacitances(path)


@pytest.mark.parametrize("raw, value", [("5u", 5e-6), ("2.097u", 2.097e-6),
                                        ("4p", 4e-12), ("3", 3.0),
                                        ("1.5meg", 1.5e6)])
def test_spice_numbers(raw, value):
    assert extract.spice_number(raw) == pytest.approx(value)


@pytest.mark.parametrize("raw", ["", "u5", "five", "1.2.3u"])
def test_garbled_spice_number_fails(raw):
    with pytest.raises(extract.ExtractionError):
        extract.spice_number(raw)


# ----------------------------------------------------------------------------
# Join
# ----------------------------------------------------------------------------

def test_join_names_devices_and_branches():
    text = joined()
    lines = text.splitlines()
    assert ".subckt demo la lb d s sub" in lines
    assert any(line.startswith("XM1 s gate d body sg13_lv_nmos w=2u")
               and line.endswith("pre_layout=0") for line in lines)
    assert "XR2 gate n_ctrl sub rppd w=0.5u l=9.57u ps=0u b=0" in lines
    assert "XL3 la lb sub inductor2 w=5u s=2.1u d=60u nr_r=3 postsim=1" \
        in lines
    assert "CXL3_la la L3_la_sub 5e-15" in lines
    assert "RXL3_lb L3_lb_sub sub 1000" in lines
    assert "CW1 la sub 2.434e-15" in lines
    assert not any(line.startswith("CW3 ") for line in lines)
    assert "CJW1 body well 1e-13" in lines and "CJS1 well sub 3e-14" in lines
    assert not any("ptap1" in line or "sub!" in line for line in lines)


def test_unknown_device_fails():
    device = extract.Device("Q$1", "npn13G2", ["c", "b", "e", "sub"], {})
    with pytest.raises(extract.ExtractionError):
        joined(devices=[device])


def test_spiral_without_sizes_fails():
    device = extract.Device("L$1", "inductor", ["la", "lb", "sub"],
                            {"w": "5u", "s": "2u"})
    with pytest.raises(extract.ExtractionError):
        joined(devices=[device])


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
    with pytest.raises(extract.ExtractionError):
        extract.rc_netlist(path, "demo", ["d", "s", "vss"], [], "vss", "*")


def test_rc_netlist_missing_port_fails():
    with pytest.raises(extract.ExtractionError):
        extract.rc_netlist(CASES / "rc_netlist.spice", "demo",
                           ["d", "s", "vdd"], [], "vss", "*")
