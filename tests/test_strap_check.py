# ----------------------------------------------------------------------------
# test_strap_check.py   judgement of the strap analysis against limits
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from abirs import strap_check
from abirs.strap_check import Result, Row, StrapCheckError

CASES = Path(__file__).parent / "cases" / "straps"
LOSS = Row("insertion_loss_30g", "sp_through", "il_30g_db", "max", 2.5,
           (27.0,), False, "dB")
ISOLATION = Row("isolation", "sp_isolate", "iso_db", "min", 17.0, (27.0,),
                False, "dB")
STRETCH = Row("insertion_loss_33g", "sp_through", "il_33g_db", "max", 2.0,
              (27.0,), True, "dB")

LIMITS = """
[[corner]]
name = "tt"
vdd  = 1.2
temp = 27

[[spec]]
name   = "insertion_loss_30g"
figure = "sp_through.il_30g_db"
max    = 2.5
unit   = "dB"
at     = {temp = [27]}

[[spec]]
name   = "isolation"
figure = "sp_isolate.iso_db"
min    = 0.1
unit   = "dB"
at     = {temp = [27]}

[[spec]]
name   = "p1db"
figure = "p1db.p1db_in_dbm"
min    = 8
at     = {temp = [27]}
"""


def results(values: dict, references=("own", "vss_pin")) -> list[Result]:
    """One result a reference and row at tt, 27 C."""
    return [Result(reference, "tt", 27.0, row, value)
            for reference in references
            for row, value in values.items()]


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_margin_just_past_each_limit():
    assert Result("own", "tt", 27, LOSS, 2.5).met
    assert not Result("own", "tt", 27, LOSS, 2.5 + 1e-9).met
    assert Result("own", "tt", 27, ISOLATION, 17.0).met
    assert not Result("own", "tt", 27, ISOLATION, 17.0 - 1e-9).met
    assert Result("own", "tt", 27, ISOLATION, 18.5).margin == \
        pytest.approx(1.5)
    assert Result("own", "tt", 27, LOSS, 2.0).margin == pytest.approx(0.5)


def test_not_a_number_never_met():
    assert not Result("own", "tt", 27, ISOLATION, float("nan")).met


def test_worst_in_both_orders():
    low = Result("own", "ss", 125, ISOLATION, 17.5)
    high = Result("own", "tt", 27, ISOLATION, 19.0)
    assert strap_check.worst([low, high]) is low
    assert strap_check.worst([high, low]) is low
    with pytest.raises(StrapCheckError):
        strap_check.worst([])


def test_worst_takes_not_a_number():
    broken = Result("own", "ff", -40, ISOLATION, float("nan"))
    low = Result("own", "ss", 125, ISOLATION, 10.0)
    assert strap_check.worst([low, broken]) is broken
    assert strap_check.worst([broken, low]) is broken


# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

def test_all_met_passes():
    passed, lines = strap_check.judge(results({LOSS: 2.0, ISOLATION: 20}),
                                      {})
    assert passed
    assert len(lines) == 4
    assert all("met at every point" in line for line in lines)


def test_unlisted_miss_fails():
    passed, lines = strap_check.judge(results({LOSS: 2.0, ISOLATION: 15}),
                                      {})
    assert not passed
    assert "check-straps:own:isolation: missed at 1 of 1 points, worst " \
        "15.00 dB at tt 27 C, not listed" in lines


def test_listed_miss_passes():
    pending = {"check-straps:own:isolation": "ground bar",
               "check-straps:vss_pin:isolation": "ground bar"}
    passed, lines = strap_check.judge(results({LOSS: 2.0, ISOLATION: 15}),
                                      pending)
    assert passed
    assert sum(line.endswith("(listed)") for line in lines) == 2


def test_listed_row_that_is_met_fails():
    pending = {"check-straps:own:insertion_loss_30g": "old row"}
    passed, lines = strap_check.judge(results({LOSS: 2.0, ISOLATION: 20}),
                                      pending)
    assert not passed
    assert any("remove the row" in line for line in lines)


def test_listed_unknown_row_fails():
    pending = {"check-straps:own:return_loss": "no such row"}
    passed, lines = strap_check.judge(results({LOSS: 2.0, ISOLATION: 20}),
                                      pending)
    assert not passed
    assert lines[-1] == ("check-straps:own:return_loss: listed as pending, "
                         "but no such row")


def test_stretch_rows_not_judged():
    passed, lines = strap_check.judge(
        results({LOSS: 2.0, ISOLATION: 20, STRETCH: 3.0}), {})
    assert passed
    assert not any("insertion_loss_33g" in line for line in lines)


def test_missing_reference_fails():
    with pytest.raises(StrapCheckError, match="no results for"):
        strap_check.judge(results({LOSS: 2.0}, ("own",)), {})


def test_pending_list_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("spdt_ka:spec:isolation  a row of signoff's own\n"
                    "check-straps:own:isolation  15.6 dB, the ground bar\n"
                    "atten_ka:*     not built yet\n\n")
    assert strap_check.listed(path) == {
        "check-straps:own:isolation": "15.6 dB, the ground bar"}


@pytest.mark.parametrize("text", [
    None,
    b"check-straps:own:isolation  15.6 dB\n\xff\xfe\n",
    b"check-straps:own:isolation\n",
    b"check-straps:own  no row named\n",
    b"check-straps:own:isolation  one\ncheck-straps:own:isolation  two\n",
])
def test_bad_pending_list_fails(tmp_path, text):
    path = tmp_path / "pending"
    if text is not None:
        path.write_bytes(text)
    with pytest.raises(StrapCheckError, match=re.escape(str(path))):
        strap_check.listed(path)


# ----------------------------------------------------------------------------
# Specification file
# ----------------------------------------------------------------------------

def test_spec_reads_sp_rows(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    corners, rows = strap_check.spec(path)
    assert corners == [("tt", 1.2)]
    assert [(row.name, row.bound, row.limit) for row in rows] == [
        ("insertion_loss_30g", "max", 2.5), ("isolation", "min", 0.1)]


@pytest.mark.parametrize("text", [
    None,
    "[[corner]\nname = 1",
    LIMITS.replace("max    = 2.5", "max    = 2.5\nmin = 1"),
    LIMITS.replace("max    = 2.5", "max    = \"high\""),
    LIMITS.replace('at     = {temp = [27]}\n\n[[spec]]\nname   = "isolation"',
                   '\n[[spec]]\nname   = "isolation"'),
    LIMITS.replace('name = "tt"\nvdd  = 1.2', 'name = "tt"'),
    LIMITS.replace("sp_through.", "p1db.").replace("sp_isolate.", "p1db."),
])
def test_bad_spec_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StrapCheckError, match="limits.toml"):
        strap_check.spec(path)


# ----------------------------------------------------------------------------
# Whole check on a stand-in
# ----------------------------------------------------------------------------

def test_check_on_series_stand_in(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(CASES / "series", build)
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    pending = tmp_path / "pending"
    pending.write_text("")
    passed, lines = strap_check.check(build, limits=limits, pending=pending,
                                      jobs=2)
    print("\n".join(lines))
    assert passed
    table = (build / "check-straps" / "figures.csv").read_text()
    assert table.startswith("# generated by abirs.strap_check")
    # three netlists, two rows, one point each
    assert len(table.splitlines()) == 2 + 3 * 2
    assert ",isolation," in table

    # the strap alone and none, under both references
    alone = (build / "check-straps" / "alone.csv").read_text().splitlines()
    assert len(alone) == 2 + 2 * 2 * 2
    loss = {tuple(line.split(",")[:2]): float(line.split(",")[3])
            for line in alone[2:] if ",insertion_loss_30g," in line}
    assert loss[("vss_pin", "rfin_m1")] - loss[("vss_pin", "none")] > 0.1
