# ----------------------------------------------------------------------------
# test_straps.py   strap inductance against closed forms and bad input
# ----------------------------------------------------------------------------

import math

import pytest

from abirs.inductance import MU_0, segment_self
from abirs.straps import (PICO, Strap, StrapError, bars, inductance,
                          largest, length, read_csv, report, write_csv)


def straight_bar(length, width, thickness):
    # Rosa and Grover, rectangular bar, sizes in um
    section = width + thickness
    return (MU_0 * length * 1e-6 / (2 * math.pi)
            * (math.log(2 * length / section) + 0.5
               + 0.2235 * section / length))


def collinear(name, total, width, pieces):
    points = tuple((total * index / pieces, 0.0)
                   for index in range(pieces + 1))
    return Strap(name, "TopMetal2", width, points)


# ----------------------------------------------------------------------------
# Closed forms
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("total, width", [(60.0, 10.0), (100.0, 5.0)])
def test_straight_strap_matches_bar(total, width):
    strap = collinear("rfin_m1", total, width, 3)
    expected = straight_bar(total, width, 3.0)
    print(f"{total:g} um x {width:g} um: strap {inductance(strap) * 1e12:.3f}"
          f" pH, closed form {expected * 1e12:.3f} pH")
    assert length(strap) == pytest.approx(total)
    assert inductance(strap) == pytest.approx(expected, rel=0.02)


def test_hand_figure():
    strap = Strap("rfin_m1", "TopMetal2", 10.0, ((0, 0), (60, 0)))
    value = inductance(strap)
    assert value == pytest.approx(straight_bar(60, 10, 3), rel=0.02)
    assert 25e-12 < value < 45e-12


def test_bent_strap_has_no_mutual():
    strap = Strap("ant_m1", "TopMetal1", 8.0, ((0, 0), (50, 0), (50, 80)))
    pieces = bars(strap)
    selves = sum(segment_self(bar.length, bar.width, bar.thickness)
                 for bar in pieces)
    assert [bar.thickness for bar in pieces] == [2.0, 2.0]
    assert inductance(strap) == pytest.approx(selves, rel=1e-6)


# ----------------------------------------------------------------------------
# Lists and reports
# ----------------------------------------------------------------------------

def test_largest_ignores_order():
    short = Strap("short", "TopMetal2", 10.0, ((0, 0), (40, 0)))
    long = Strap("long", "TopMetal2", 10.0, ((0, 0), (30, 0), (60, 30)))
    assert largest([short, long]) == long
    assert largest([long, short]) == long


def test_report_names_largest():
    short = Strap("short", "TopMetal2", 10.0, ((0, 0), (40, 0)))
    long = Strap("long_strap", "TopMetal1", 5.0, ((0, 0), (0, 90)))
    lines = report([short, long])
    assert len(lines) == 4
    assert len({len(line) for line in lines[:3]}) == 1
    assert lines[-1].startswith("largest: long_strap")


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

GOOD = ((0, 0), (20, 0))


@pytest.mark.parametrize("call, straps", [
    (inductance, Strap("", "TopMetal2", 5.0, GOOD)),
    (inductance, Strap("a", "Metal5", 5.0, GOOD)),
    (inductance, Strap("a", "TopMetal2", 0.0, GOOD)),
    (inductance, Strap("a", "TopMetal2", -2.0, GOOD)),
    (inductance, Strap("a", "TopMetal2", math.nan, GOOD)),
    (inductance, Strap("a", "TopMetal2", math.inf, GOOD)),
    (inductance, Strap("a", "TopMetal2", 5.0, ((0, 0),))),
    (length, Strap("a", "TopMetal2", 5.0, ((0, 0), (20, 0), (20, 0)))),
    (bars, Strap("a", "TopMetal2", 5.0, ((0, 0), (20, 10)))),
    (largest, [Strap("a", "TopMetal2", 5.0, GOOD)] * 2),
    (report, [Strap("a", "TopMetal2", 5.0, GOOD)] * 2),
    (largest, []),
    (report, []),
])
def test_bad_strap(call, straps):
    with pytest.raises(StrapError):
        call(straps)


# bars() and length() build no bar model, so only the geometry check can
# refuse a zero width there.
@pytest.mark.parametrize("call", [bars, length])
def test_zero_width_strap(call):
    with pytest.raises(StrapError, match="strap a: width 0.0 is not"):
        call(Strap("a", "TopMetal2", 0.0, GOOD))


def test_tiny_width_strap():
    strap = Strap("a", "TopMetal2", 1e-9, GOOD)
    assert length(strap) == pytest.approx(20.0)
    assert bars(strap)[0].width == 1e-9


def test_duplicate_names_not_written(tmp_path):
    with pytest.raises(StrapError, match="strap a"):
        write_csv(tmp_path / "straps.csv",
                  [Strap("a", "TopMetal2", 5.0, GOOD, "rfin")] * 2, "test")


def test_strap_without_net_not_written(tmp_path):
    with pytest.raises(StrapError, match="strap a: no net"):
        write_csv(tmp_path / "straps.csv",
                  [Strap("a", "TopMetal2", 5.0, GOOD)], "test")
    assert not (tmp_path / "straps.csv").exists()


HEADER = "name,net,layer,length_um,width_um,inductance_ph,path_um\n"
GOOD_ROW = "rfin_m1,rfin,TopMetal2,20,5,10,0 0;20 0\n"
BANNER   = b"# generated by abirs.straps from designs/switch.toml\n"


@pytest.mark.parametrize("text", [
    None,
    HEADER.replace(",", ";") + GOOD_ROW,
    "name,layer,length_um,width_um,inductance_ph\nrfin,TopMetal2,20,5,10\n",
    HEADER + "rfin_m1,rfin,TopMetal2,20,5,10\n",
    HEADER + GOOD_ROW.replace(",10,", ",ten,"),
    HEADER + GOOD_ROW.replace(",10,", ",nan,"),
    HEADER + GOOD_ROW.replace(",10,", ",-1,"),
    HEADER + GOOD_ROW.replace(",rfin,", ",,"),
    HEADER + GOOD_ROW.replace("0 0;20 0", "0 0"),
    HEADER + GOOD_ROW.replace("0 0;20 0", "0 0;20"),
    HEADER + GOOD_ROW.replace("0 0;20 0", "0 0;inf 0"),
    HEADER + GOOD_ROW + GOOD_ROW,
    HEADER,
    "",
])
def test_bad_table(tmp_path, text):
    path = tmp_path / "straps.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StrapError, match="straps.csv"):
        read_csv(path)


def write_table(tmp_path, data):
    path = tmp_path / "straps.csv"
    if isinstance(data, str):
        path.write_text(data)
    else:
        path.write_bytes(data)
    return path


COLUMNS     = HEADER.rstrip("\n").split(",")
GOOD_FIELDS = dict(zip(COLUMNS, GOOD_ROW.rstrip("\n").split(",")))
SIZES       = ["length_um", "width_um", "inductance_ph"]


def with_field(column, value):
    return ",".join(value if name == column else GOOD_FIELDS[name]
                    for name in COLUMNS) + "\n"


@pytest.mark.parametrize("column", SIZES)
def test_zero_size_in_table(tmp_path, column):
    path = write_table(tmp_path, HEADER + with_field(column, "0"))
    with pytest.raises(StrapError, match="straps.csv line 2, strap rfin_m1: "
                                         "'0' is not a finite positive"):
        read_csv(path)


@pytest.mark.parametrize("column, field, scale", [
    ("length_um", "length", 1.0),
    ("width_um", "width", 1.0),
    ("inductance_ph", "inductance", PICO),
])
def test_tiny_size_in_table(tmp_path, column, field, scale):
    path = write_table(tmp_path, HEADER + with_field(column, "1e-9"))
    row = read_csv(path)["rfin_m1"]
    assert getattr(row, field) == 1e-9 * scale


@pytest.mark.parametrize("data, line, byte", [
    (b"\xff\xfe" + HEADER.encode(), 1, "ff"),
    (BANNER + HEADER.encode() + b"ant\xe9_m1" + GOOD_ROW.encode()[7:], 3,
     "e9"),
    ((HEADER + GOOD_ROW).encode() + b"ant_m1,ant,TopMetal2,20,5,\x80", 3,
     "80"),
])
def test_table_not_utf8(tmp_path, data, line, byte):
    with pytest.raises(StrapError, match=f"straps.csv line {line}: byte "
                                         f"0x{byte} is not UTF-8"):
        read_csv(write_table(tmp_path, data))


@pytest.mark.parametrize("column", COLUMNS)
def test_nul_in_table(tmp_path, column):
    value = GOOD_FIELDS[column][:1] + "\x00" + GOOD_FIELDS[column][1:]
    path = write_table(tmp_path, HEADER + with_field(column, value))
    with pytest.raises(StrapError, match=f"straps.csv line 2: {column} holds "
                                         "control character U[+]0000"):
        read_csv(path)


@pytest.mark.parametrize("name, code", [
    ("rfin\x1b_m1", "001B"), ("rfin\t_m1", "0009"), ("rfin\x0c_m1", "000C"),
    ("rfin\x7f_m1", "007F"), ("rfin\x85_m1", "0085"),
    ("rfin\u2028_m1", "2028"), ('"rfin\n_m1"', "000A"),
])
def test_control_character_in_table(tmp_path, name, code):
    path = write_table(tmp_path, BANNER.decode() + HEADER + GOOD_ROW
                       + with_field("name", name))
    with pytest.raises(StrapError, match=f"straps.csv line 4: name holds "
                                         f"control character U[+]{code}"):
        read_csv(path)


@pytest.mark.parametrize("text, message", [
    (HEADER + GOOD_ROW + "ant_m1,ant,TopMet", "line 3: 3 fields"),
    (HEADER + GOOD_ROW + 'ant_m1,"ant,TopMetal2,20,5,10,0 0;20 0\n',
     "line 3: 2 fields"),
    (HEADER + GOOD_ROW.replace(",rfin,", ",rf\rin,"), "line 2: unreadable"),
])
def test_garbled_table(tmp_path, text, message):
    with pytest.raises(StrapError, match=f"straps.csv {message}"):
        read_csv(write_table(tmp_path, text))


def test_table_round_trip(tmp_path):
    straps = [Strap("rfin_m1", "TopMetal2", 10.0,
                    collinear("rfin_m1", 60.0, 10.0, 3).points, "rfin"),
              Strap("ant_m1", "TopMetal1", 7.5,
                    ((0, 0), (25, 25), (25, 70)), "ant")]
    path = tmp_path / "straps.csv"
    write_csv(path, straps, "designs/switch.toml")
    assert path.read_text().startswith("# generated by abirs.straps")
    table = read_csv(path)
    assert list(table) == ["rfin_m1", "ant_m1"]
    for strap in straps:
        row = table[strap.name]
        assert row.inductance == pytest.approx(inductance(strap), rel=1e-9)
        assert row.length == pytest.approx(length(strap), rel=1e-12)
        assert (row.net, row.layer, row.width, row.points) == (
            strap.net, strap.layer, strap.width, strap.points)
