# ----------------------------------------------------------------------------
# test_limits.py   rows read from the locked specification
# ----------------------------------------------------------------------------

import pytest

from abirs import limits

ROW = '''[[spec]]
name   = "area"
figure = "spdt_ka.area_um2"
max    = 120000
'''


def test_area_row_of_the_switch():
    assert limits.area_limit() == 120000.0


@pytest.mark.parametrize("text, words", [
    (None, "not found"),
    ("[[spec]\nname = ", "not a readable TOML file"),
    (ROW.replace('"area"', '"areas"'), "expected one spec row area"),
    (ROW + ROW, "found 2"),
    (ROW.replace("120000", '"large"'), "no numeric max"),
    (ROW.replace("max ", "min "), "no numeric max"),
])
def test_bad_limits_file(tmp_path, text, words):
    path = tmp_path / "nokit.limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(limits.LimitError, match=words):
        limits.spec_bound(path, "area", "max")
