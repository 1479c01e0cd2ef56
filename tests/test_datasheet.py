# ----------------------------------------------------------------------------
# test_datasheet.py   generated tables of the spdt_ka datasheet
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from abirs import datasheet, strap_analysis, strap_check
from abirs.datasheet import DatasheetError
from abirs.post import p1db, switching

ROOT   = Path(__file__).resolve().parents[1]
STRAPS = Path(__file__).parent / "cases" / "straps" / "series"
DESIGN = ROOT / "designs" / "spdt_ka.toml"
LIMITS = ROOT / "signoff" / "spdt_ka.limits.toml"
SHORT  = ("insertion_loss_30g", "isolation", "return_loss_through",
          "return_loss_isolate")

LOSS = {"name": "insertion_loss_30g", "max": 2.5, "unit": "dB"}
ISOLATION = {"name": "isolation", "min": 17.0, "unit": "dB"}


def test_simple_table_aligns_columns():
    lines = datasheet.simple_table(["Row", "Value"], [["a", "1.00"],
                                                     ["longer", "12.50"]])
    assert lines[0] == lines[2] == lines[-1] == "======  ====="
    assert lines[3] == "a        1.00"
    assert lines[4] == "longer  12.50"


def test_point_table_status_at_each_bound():
    def value(row, corner, temp):
        if row["name"] == "isolation":
            return 17.0 if (corner, temp) == ("ss", 125) else 20.0
        return 2.5 + (1e-3 if (corner, temp) == ("ff", -40) else 0.0)
    lines = datasheet.point_table([LOSS, ISOLATION], value)
    loss = next(line for line in lines if line.startswith("insertion"))
    isolation = next(line for line in lines if line.startswith("isolation"))
    assert loss.endswith("missed")
    assert isolation.endswith("met")
    assert "17.00" in isolation and "<= 2.5 dB" in loss


@pytest.mark.parametrize("row, figures, low, margin", [
    (LOSS, [2.4, 2.6], 2.6, -0.1),
    (LOSS, [2.6, 2.4], 2.6, -0.1),
    (ISOLATION, [17.5, 18.0], 17.5, 0.5),
    (ISOLATION, [18.0, 17.5], 17.5, 0.5),
])
def test_worst_figure_in_both_orders(row, figures, low, margin):
    found = datasheet.worst(row, figures)
    assert found == low
    assert datasheet.margin(row, found) == pytest.approx(margin)


def test_worst_takes_not_a_number():
    assert math.isnan(datasheet.worst(ISOLATION, [30.0, math.nan, 18.0]))


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError, match="no figure"):
        datasheet.worst(LOSS, [])


def test_point_table_gives_worst_and_margin_just_past_the_limit():
    def value(row, corner, temp):
        return 2.501 if (corner, temp) == ("ss", 125) else 2.0
    lines = datasheet.point_table([LOSS], value)
    assert lines[1].split()[-3:] == ["Worst", "Margin", "Status"]
    assert lines[3].split()[-3:] == ["2.50", "-0.00", "missed"]
    lines = datasheet.point_table([ISOLATION],
                                  lambda row, corner, temp: 17.26)
    assert lines[3].split()[-3:] == ["17.26", "+0.26", "met"]


def test_point_table_leaves_out_unmeasured_rows():
    lines = datasheet.point_table([LOSS], lambda row, corner, temp: None)
    assert len(lines) == 4


@pytest.mark.parametrize("text", [
    None,
    "",
    "row,where,value,unit,netlist\nisolation,tt temp=27,high,dB,layout\n",
])
def test_bad_signoff_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DatasheetError, match="values.csv"):
        datasheet.signoff_values(path)


def test_missing_build_fails(tmp_path):
    with pytest.raises(DatasheetError, match="values.csv"):
        datasheet.write(tmp_path, "no run", tmp_path / "doc")
    assert not (tmp_path / "doc").exists()


def test_empty_run_name_refused(capsys):
    assert datasheet.main(["--run", " "]) == 2
    assert "--run is empty" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Whole datasheet from a small build
# ----------------------------------------------------------------------------

def _table(path: Path, header: str, lines: list[str]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([header, *lines]) + "\n")


def _columns(path: Path, names: list[str], columns: np.ndarray) -> None:
    # rows as wrdata writes them, each ending in a space
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([" ".join(names) + " "] + [
        "".join(f" {value:.10e}" for value in row) + " "
        for row in columns]) + "\n")


def _limiter_point(path: Path, pav_dbm: float) -> None:
    # 16 carrier periods at 32 points each into a tanh limiter of 1 V
    time = np.arange(16 * 32 + 1) / (32 * p1db.FREQ_HZ)
    amplitude = math.sqrt(8 * p1db.R0_OHM * 1e-3 * 10 ** (pav_dbm / 10))
    source = amplitude * np.sin(2 * math.pi * p1db.FREQ_HZ * time)
    _columns(path, ["time", "v(src)", "v(ant)"],
             np.column_stack([time, source, np.tanh(source / 2)]))


def small_build(build: Path) -> Path:
    """A build of the series strap case with made-up signoff figures."""
    for folder in ("pex", "straps", "netlist"):
        shutil.copytree(STRAPS / folder, build / folder)
    rows = [row["name"] for row in datasheet.spec_rows(LIMITS)
            if row["name"] != "area"]
    spec = build / "signoff" / "spdt_ka" / "spec"

    # signoff figures and the strap analysis's tables
    _table(spec / "values.csv", "row,where,value,unit,netlist", [
        *(f"{row},{corner} temp={temp},{12.5 + index},dB,layout"
          for index, row in enumerate(rows)
          for corner, temp in datasheet.POINTS),
        "area,the bounding box of spdt_ka,98000,um2,layout"])
    references = [strap_check.PLAIN, *strap_analysis.REFERENCES]
    _table(build / "check-straps" / "figures.csv",
           "reference,corner,temp,row,value", [
               f"{reference},{corner},{temp},{row},{12.5 + index:.4f}"
               for reference in references
               for index, row in enumerate(rows)
               for corner, temp in datasheet.POINTS])
    _, placed = strap_analysis.netlist(**strap_analysis.inputs(build))
    names = [strap_check.NO_STRAP, *(item.row.name for item in placed)]
    _table(build / "check-straps" / "alone.csv",
           "reference,strap,row,value", [
               f"{reference},{name},{row},1.0000"
               for reference in strap_analysis.REFERENCES
               for name in names for row in SHORT])

    # plotted run folders
    frequency = np.arange(1, 46) * 1e9
    sparameters = np.column_stack([frequency] + [
        np.full_like(frequency, value)
        for value in (0.2, 0.1, 0.8, -0.3, 0.8, -0.3, 0.2, 0.1)])
    time = np.arange(3001) * 1e-12
    control = np.where((time > 0.5e-9) & (time < 2e-9), 1.2, 0.0)
    carrier = np.sin(2 * math.pi * switching.FREQ_HZ * time)
    for corner, temp in datasheet.PLOTTED:
        point = f"{corner}_temp_{temp}"
        for state in ("through", "isolate"):
            _columns(spec / f"sp_{state}" / point / f"sp_{state}.dat",
                     ["frequency"] + [name for name in
                                      ("S_1_1", "S_2_1", "S_1_2", "S_2_2")
                                      for _ in range(2)], sparameters)
        for index, power in enumerate([-10.0, *np.arange(0.0, 12.5, 0.5)]):
            _limiter_point(spec / "p1db" / point / f"p1db_{index}.dat", power)
        _columns(spec / "switching" / point / switching.DATA_FILE,
                 ["time", "v(ctrl)", "v(ant)"],
                 np.column_stack([time, control,
                                  (0.01 + control / 20) * carrier]))
    return build


def test_write_returns_every_file_written(tmp_path):
    build = small_build(tmp_path / "build")
    output = tmp_path / "doc"
    written = datasheet.write(build, "run 1", output, DESIGN, LIMITS)
    made = {str(path) for path in output.rglob("*") if path.is_file()}
    assert len(written) == len(set(written))
    assert set(written) == made
    for name in ("spdt_ka/spec.rst", "spdt_ka/straps_alone.rst",
                 "spdt_ka_sparams.png", "spdt_ka_compression.png",
                 "spdt_ka_switching.png"):
        assert str(output / name) in made
