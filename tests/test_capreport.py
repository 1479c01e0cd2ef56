# ----------------------------------------------------------------------------
# test_capreport.py   capacitance sums of the extraction report
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from abirs import capreport

CASES = Path(__file__).parent / "cases" / "capreport"


def test_groups_sum_by_prefix():
    groups = capreport.own_groups(CASES / "own.spice")
    assert groups["wiring"] == pytest.approx(2.0e-15)
    assert groups["spiral"] == pytest.approx(102e-15)
    assert groups["junction"] == pytest.approx(130e-15)


def test_magic_comment_is_ignored(tmp_path):
    path = tmp_path / "magic.spice"
    path.write_text("* comment C1 a b 1f\nC34 gate vss 0.91208f **FLOATING\n"
                    "C35 a b 2f\n")
    values = [value for _, value in capreport.capacitors(path)]
    assert values == pytest.approx([0.91208e-15, 2e-15])


@pytest.mark.parametrize("text", ["C1 a b\n", "C1 a b two\n",
                                  "C1 a b 1f 2f\n"])
def test_garbled_capacitor_fails(tmp_path, text):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(capreport.ReportError):
        capreport.capacitors(path)


def test_unknown_group_fails(tmp_path):
    path = tmp_path / "odd.spice"
    path.write_text("Cfoo a b 1f\n")
    with pytest.raises(capreport.ReportError):
        capreport.own_groups(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(capreport.ReportError):
        capreport.own_groups(tmp_path / "none.spice")


def test_magic_plate_against_hand_calculation(tmp_path):
    import klayout.db as db
    from abirs.layout import layers
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("plate")
    top.shapes(layout.layer(*layers.gds("Metal1.drawing"))).insert(
        db.Box(0, 0, 100000, 100000))
    top.shapes(layout.layer(*layers.gds("Metal1.text"))).insert(
        db.Text("a", db.Trans(50000, 50000)))
    gds = tmp_path / "plate.gds"
    layout.write(str(gds))
    total = capreport.magic_total(gds, "plate", tmp_path / "magic")

    # Metal1 to substrate, 37 aF/um2 (SG13G2 Process Specification,
    # section 2.17), over a 100 um square plate; fringe adds a little.
    area_term = 37e-18 * 100 * 100
    assert 0.9 * area_term <= total <= 1.3 * area_term


def test_layout_without_capacitance_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("empty")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    with pytest.raises(capreport.ReportError):
        capreport.magic_total(gds, "empty", tmp_path / "magic")


def test_shorted_ports_read_once_each(tmp_path):
    log = tmp_path / "magic.log"
    log.write_text('Warning:  Ports "vss" and "ant" are electrically '
                   'shorted.\nTotal of 2 warnings.\nWarning:  Ports "vss" '
                   'and "ant" are electrically shorted.\nWarning:  Ports '
                   '"rfin" and "vss" are electrically shorted.\n')
    assert capreport.magic_shorts(log) == [("ant", "vss"), ("rfin", "vss")]


def test_missing_magic_log_fails(tmp_path):
    with pytest.raises(capreport.ReportError):
        capreport.magic_shorts(tmp_path / "magic.log")
