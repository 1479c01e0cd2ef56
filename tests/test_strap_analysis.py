# ----------------------------------------------------------------------------
# test_strap_analysis.py   strap inductance in stand-in extractions
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

from abirs import bench, cli, extract, strap_analysis, straps
from abirs.strap_analysis import StrapAnalysisError

CASES = Path(__file__).parent / "cases" / "straps"
Z0 = 50.0
OMEGA = 2 * math.pi * 30e9


inputs = strap_analysis.inputs


def loss_30g(tmp_path: Path, case: str, reference: str) -> float:
    text, _ = strap_analysis.netlist(**inputs(CASES / case),
                                     reference=reference)
    netlist = tmp_path / f"{case}_{reference}.spice"
    netlist.write_text(text)
    return bench.run("sp_through", netlist, tmp_path / f"run_{reference}",
                     )["il_30g_db"]


def abcd_loss(a, b, c, d) -> float:
    """-20 log10 |S21| of an ABCD matrix between 50 Ohm ports."""
    return -20 * math.log10(abs(2 / (a + b / Z0 + c * Z0 + d)))


def copy_case(tmp_path: Path, case: str) -> Path:
    build = tmp_path / "build"
    shutil.copytree(CASES / case, build)
    return build


# ----------------------------------------------------------------------------
# Known strap in series
# ----------------------------------------------------------------------------

def test_series_strap_moves_s21_as_its_reactance(tmp_path):
    # 66 mOhm strap, 10 mOhm tail and a 1 Ohm device, L of 100 pH
    series = 0.066 + 0.01 + 1.0
    bare = abcd_loss(1, series, 0, 1)
    hand = abcd_loss(1, series + 1j * OMEGA * 100e-12, 0, 1)
    double = abcd_loss(1, series + 2j * OMEGA * 100e-12, 0, 1)
    found = loss_30g(tmp_path, "series", "vss_pin")
    print(f"series strap: hand {hand:.4f} dB, ngspice {found:.4f} dB, "
          f"without L {bare:.4f} dB, twice L {double:.4f} dB")
    assert min(hand - bare, double - hand) > 0.1
    assert found == pytest.approx(hand, abs=0.05)


def test_series_strap_inductors_sum_to_its_inductance():
    text, placed = strap_analysis.netlist(**inputs(CASES / "series"),
                                          reference="vss_pin")
    henries = [float(line.split()[3]) for line in text.splitlines()
               if line.startswith("Lrfin_m1_")]
    assert len(henries) == 2
    assert sum(henries) == pytest.approx(100e-12, rel=1e-6)
    assert placed[0].resistance == pytest.approx(0.066, rel=1e-9)
    assert placed[0].inserted == pytest.approx(100e-12, rel=1e-9)


@pytest.mark.parametrize("flip", [False, True])
def test_outermost_nodes_of_a_mesh(flip):
    # a to c directly (2 Ohm) and through b (1 + 1 Ohm), and a stub at d
    # off the main network
    row = straps.Row("vss_bus", "vss", "TopMetal2", 60.0, 10.0, 1e-10,
                     ((0.0, 0.0), (60.0, 0.0)))
    nodes = {name: extract.Node(name, "vss", "TopMetal2", x, y)
             for name, x, y in (("a", -5.0, 0.0), ("b", 30.0, 1.0),
                                ("c", 62.0, 0.0), ("d", 70.0, 0.0),
                                ("e", 80.0, 0.0))}
    edges = [("a", "b", 1.0), ("b", "c", 1.0), ("a", "c", 2.0),
             ("d", "e", 0.5)]
    if flip:
        edges = [(b, a, value) for a, b, value in reversed(edges)]
    assert strap_analysis._between_ends(row, edges, nodes) == \
        pytest.approx(1.0, rel=1e-12)


# ----------------------------------------------------------------------------
# Shared ground return
# ----------------------------------------------------------------------------

def shunt_loss(shunt: complex) -> float:
    """1 Ohm in series, then a shunt to ground at ant."""
    return abcd_loss(1 + 1.0 / shunt, 1.0, 1.0 / shunt, 1)


def test_shared_return_counted_once(tmp_path):
    # two 100 Ohm shunts on one 55 mOhm bus of 300 pH
    reactance = 1j * OMEGA * 300e-12
    once = shunt_loss(50 + 0.055 + reactance)
    twice = shunt_loss(50 + 0.055 + 2 * reactance)
    apart = shunt_loss((100 + 0.055 + reactance) / 2)
    found = loss_30g(tmp_path, "shared", "vss_pin")
    print(f"shared return: once {once:.4f} dB, twice {twice:.4f} dB, "
          f"one each {apart:.4f} dB, ngspice {found:.4f} dB")
    assert min(abs(once - twice), abs(once - apart)) > 0.3
    assert found == pytest.approx(once, abs=0.05)


def test_port_ground_ties_bus_end_to_vss(tmp_path):
    # ant's ground holds the bus's far end, so the shunts see no bus
    hand = shunt_loss(50.0 + 0j)
    found = loss_30g(tmp_path, "shared", "own")
    assert found == pytest.approx(hand, abs=0.05)


def test_own_reference_needs_vss_pin_in_ground(tmp_path):
    build = copy_case(tmp_path, "shared")
    grounds = build / "straps" / "spdt_ka_grounds.csv"
    grounds.write_text(grounds.read_text().replace(
        "rfin,vss_pin,TopMetal2,-5.0,-5.0,5.0,5.0",
        "rfin,vss_pin,TopMetal2,95.0,-5.0,105.0,5.0"))
    with pytest.raises(StrapAnalysisError, match="port rfin: its ground "
                       "does not hold the vss pin"):
        strap_analysis.netlist(**inputs(build), reference="own")


def test_ground_without_nodes_refused(tmp_path):
    build = copy_case(tmp_path, "shared")
    grounds = build / "straps" / "spdt_ka_grounds.csv"
    grounds.write_text(grounds.read_text().replace("95.0,-5.0,105.0,5.0",
                                                   "95.0,50.0,105.0,60.0"))
    with pytest.raises(StrapAnalysisError, match="port ant: no TopMetal2 "
                       "node of the extraction inside its ground g_outer"):
        strap_analysis.netlist(**inputs(build), reference="own")


# ----------------------------------------------------------------------------
# Straps table against the layout
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    (",rfin,TopMetal2,", ",ant,TopMetal2,",
     "strap rfin_m1 is listed on net ant, but the extraction has net rfin"),
    ("0.0 0.0;60.0 0.0", "0.0 50.0;60.0 50.0",
     "strap rfin_m1 .* no resistor of the extraction lies along its drawn"),
    (",rfin,TopMetal2,", ",rfin,TopMetal1,",
     "strap rfin_m1 .* no resistor of the extraction lies along its drawn"),
])
def test_table_not_matching_layout(tmp_path, capsys, old, new, message):
    build = copy_case(tmp_path, "series")
    table = build / "straps" / "spdt_ka.csv"
    assert old in table.read_text()
    table.write_text(table.read_text().replace(old, new))
    with pytest.raises(StrapAnalysisError, match=message):
        strap_analysis.netlist(**inputs(build))

    # the command stops before any run, with the same message
    pending = tmp_path / "pending"
    pending.write_text("")
    assert cli.main(["check-straps", "--build", str(build),
                     "--pending", str(pending)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("check-straps: error:")
    assert "straps table does not match the layout" in error
    assert not (build / "check-straps" / "figures.csv").exists()


@pytest.mark.parametrize("name", ["pex/spdt_ka.spice",
                                  "pex/spdt_ka_nodes.csv",
                                  "straps/spdt_ka.csv",
                                  "straps/spdt_ka_grounds.csv",
                                  "netlist/spdt_ka.spice"])
def test_missing_input_fails(tmp_path, name):
    build = copy_case(tmp_path, "series")
    (build / name).unlink()
    with pytest.raises((StrapAnalysisError, extract.ExtractionError,
                        ValueError)):
        strap_analysis.netlist(**inputs(build))


@pytest.mark.parametrize("name, old, new", [
    ("pex/spdt_ka_nodes.csv", "rfin,rfin,TopMetal2,0.0,0.0",
     "rfin,rfin,TopMetal2,zero,0.0"),
    ("pex/spdt_ka_nodes.csv", "node,net,", "node;net;"),
    ("straps/spdt_ka_grounds.csv", "-2.0,198.0,2.0,202.0\nrfin",
     "2.0,198.0,-2.0,202.0\nrfin"),
    ("pex/spdt_ka.spice", "Rext_2 rfin.$1.TopMetal2 rfin.$2.TopMetal2 0.033",
     "Rext_2 rfin.$1.TopMetal2 rfin.$2.TopMetal2 -0.033"),
    ("pex/spdt_ka.spice", ".subckt spdt_ka rfin ant ctrl ctrl_b vdd vss",
     ".subckt spdt_ka rfin ant ctrl ctrl_b vdd gnd"),
])
def test_garbled_input_fails(tmp_path, name, old, new):
    build = copy_case(tmp_path, "series")
    path = build / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises((StrapAnalysisError, extract.ExtractionError)):
        strap_analysis.netlist(**inputs(build))


def test_unknown_strap_refused():
    with pytest.raises(StrapAnalysisError, match="no strap vss_bar"):
        strap_analysis.netlist(**inputs(CASES / "series"),
                               only=("vss_bar",))


def test_no_strap_leaves_resistors():
    text, placed = strap_analysis.netlist(**inputs(CASES / "series"),
                                          only=())
    assert placed == []
    assert not any(line.startswith("L") for line in text.splitlines())
    assert "Rext_1 rfin rfin.$1.TopMetal2 0.033" in text


def test_unknown_reference_refused():
    with pytest.raises(StrapAnalysisError, match="unknown port reference"):
        strap_analysis.netlist(**inputs(CASES / "series"), reference="gsg")


@pytest.mark.parametrize("order", [("first", "second"),
                                   ("second", "first")])
def test_resistor_goes_to_larger_share_in_both_orders(order):
    # the run from x = 20 to 70 lies 80 % on first and 60 % on second
    drawn = {"first": ((0.0, 0.0), (60.0, 0.0)),
             "second": ((40.0, 0.0), (100.0, 0.0))}
    rows = {name: straps.Row(name, "rfin", "TopMetal2", 60.0, 10.0, 1e-11,
                             drawn[name]) for name in order}
    nodes = {name: extract.Node(name, "rfin", "TopMetal2", x, 0.0)
             for name, x in (("a", 20.0), ("b", 70.0), ("c", 0.0),
                             ("d", 100.0))}
    lines = [".subckt spdt_ka rfin vss", "R1 a b 0.1", "R2 c a 0.1",
             "R3 b d 0.1"]
    placed = {item.row.name: item.resistors for item in
              strap_analysis.place(rows, lines, nodes, {"rfin"}, {})}
    assert placed == {"first": (1, 2), "second": (3,)}


# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

def test_lead_labels_name_schematic_nets():
    terminals = {"l3_lb": "ld", "l4_la": "ld", "l1_la": "rfin"}
    ports = {"rfin", "ant", "vss"}
    assert strap_analysis.net_name("lead_xl3_lb|lead_xl4_la", ports,
                                   terminals) == "ld"
    assert strap_analysis.net_name("lead_xl1_la|rfin", ports,
                                   terminals) == "rfin"
    assert strap_analysis.net_name("$41", ports, terminals) is None
    with pytest.raises(StrapAnalysisError, match="joins the schematic nets "
                       "ant, rfin"):
        strap_analysis.net_name("lead_xl1_la|ant", ports, terminals)


# ----------------------------------------------------------------------------
# Node places from the kpex report
# ----------------------------------------------------------------------------

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database><items>
<item><category>'[R] Extraction Result'.Networks.'Net a,lead_xl1_lb'.Nodes.\
'[Wire Junction] $7.TopMetal2, port net a,lead_xl1_lb.$7.TopMetal2, \
layer TopMetal2'</category><values>
<value>polygon: (-1,2;-1,2;3,2;3,2)</value>
<value>[#net] text: 'a,lead_xl1_lb.$7.TopMetal2'</value></values></item>
<item><category>'[R] Extraction Result'.Networks.'Net a,lead_xl1_lb'.Nodes.\
'[Pin] a, port net a,lead_xl1_lb, layer TopMetal2'</category><values>
<value>polygon: (4,4;4,5;5,5;5,4)</value></values></item>
</items></report-database>
"""


def write_report(path: Path, text: str) -> Path:
    import gzip
    with gzip.open(path, "wt") as handle:
        handle.write(text)
    return path


def test_report_nodes(tmp_path):
    nodes = extract.report_nodes(write_report(tmp_path / "r.rdb.gz", REPORT))
    assert nodes == [
        extract.Node("a|lead_xl1_lb.$7.TopMetal2", "a|lead_xl1_lb",
                     "TopMetal2", 1.0, 2.0),
        extract.Node("a", "a|lead_xl1_lb", "TopMetal2", 4.5, 4.5)]
    table = tmp_path / "nodes.csv"
    extract.write_nodes(table, nodes, "a test")
    assert list(extract.read_nodes(table).values()) == nodes


@pytest.mark.parametrize("old, new", [
    ("polygon: (4,4;4,5;5,5;5,4)", "polygon: (4,4;4,x)"),
    ("polygon: (4,4;4,5;5,5;5,4)", "text: none"),
    ("'[Pin] a, port net", "'[Pin] a port net"),
    ("<item>", "<itm>"),
])
def test_garbled_report_fails(tmp_path, old, new):
    path = write_report(tmp_path / "r.rdb.gz", REPORT.replace(old, new))
    with pytest.raises(extract.ExtractionError, match="r.rdb.gz"):
        extract.report_nodes(path)


def test_report_not_gzip_fails(tmp_path):
    path = tmp_path / "r.rdb.gz"
    path.write_text(REPORT)
    with pytest.raises(extract.ExtractionError, match="unreadable"):
        extract.report_nodes(path)
