# ----------------------------------------------------------------------------
# test_design.py   design file reader: bad bytes and finger counts
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from abirs import cli, design

CASES = Path(__file__).parent / "cases" / "build"


def bad_byte_copy(folder: Path, line: int) -> Path:
    """spiral_only.toml with a Latin-1 mu in the comment of one line."""
    lines = (CASES / "spiral_only.toml").read_bytes().splitlines(True)
    lines[line - 1] = lines[line - 1].rstrip(b"\n") + b" # \xb5m\n"
    path = folder / "latin1.toml"
    path.write_bytes(b"".join(lines))
    return path


def test_spiral_only_reads(tmp_path):
    assert set(design.load(CASES / "spiral_only.toml")) == {"spiral_test"}


@pytest.mark.parametrize("line", [1, 6])
def test_bad_byte_gives_file_and_line(tmp_path, line):
    path = bad_byte_copy(tmp_path, line)
    with pytest.raises(design.DesignError,
                       match=re.escape(f"{path}:{line}: byte 0xb5 is not "
                                       "UTF-8")):
        design.load(path)


def test_bad_byte_ends_build(tmp_path, monkeypatch, capsys):
    path = bad_byte_copy(tmp_path, 6)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["build", str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.err.startswith("abirs build: error:")
    assert f"{path}:6:" in captured.err
    assert captured.out == ""
    assert not (tmp_path / "build").exists()


# ----------------------------------------------------------------------------
# Finger counts
# ----------------------------------------------------------------------------

def odd_copy(folder: Path, device: str, fingers: int) -> Path:
    text = (Path(__file__).parents[1] / "designs" / "spdt_ka.toml").read_text()
    start = text.index(f"[spdt_ka.{device}]")
    head, _, tail = text[start:].partition("fingers      = ")
    _, _, rest = tail.partition("\n")
    path = folder / f"{device}_{fingers}.toml"
    path.write_text(text[:start] + head + f"fingers      = {fingers}\n" + rest)
    return path


@pytest.mark.parametrize("device, fingers", [("m2", 13), ("m4", 11)])
def test_odd_shunt_fingers_refused(tmp_path, device, fingers):
    path = odd_copy(tmp_path, device, fingers)
    with pytest.raises(design.DesignError,
                       match=re.escape(f"spdt_ka.{device}.fingers: a shunt "
                                       "device needs an even count")):
        design.load(path)


@pytest.mark.parametrize("device, fingers", [("m2", 14), ("m1", 27)])
def test_even_shunt_and_odd_series_read(tmp_path, device, fingers):
    path = odd_copy(tmp_path, device, fingers)
    switch = design.load(path)["spdt_ka"]
    assert switch.devices[device.upper()].fingers == fingers
