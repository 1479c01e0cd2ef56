# ----------------------------------------------------------------------------
# test_datasheet.py   generated tables of the spdt_ka datasheet
# ----------------------------------------------------------------------------

import pytest

from abirs import datasheet
from abirs.datasheet import DatasheetError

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
