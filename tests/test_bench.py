# ----------------------------------------------------------------------------
# test_bench.py   bench composition and the loss check by hand
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from abirs import bench, cli

CASES = Path(__file__).parent / "cases" / "bench"


def series_netlist(folder: Path, ohms: float) -> Path:
    text = (CASES / "series_loss.spice").read_text()
    path = folder / "series_loss.spice"
    path.write_text(text.replace("rfin ant 33.352", f"rfin ant {ohms:g}"))
    return path


def hand_loss(ohms: float) -> float:
    # series R between two 50 Ohm ports: S21 = 100 / (100 + R)
    return 20 * math.log10(1 + ohms / 100)


# ----------------------------------------------------------------------------
# sp_through on a network known by hand
# ----------------------------------------------------------------------------

def test_through_bench_matches_hand_figures(tmp_path):
    ohms = 20.0
    found = bench.run("sp_through", series_netlist(tmp_path, ohms),
                      tmp_path / "run")
    assert found["il_30g_db"] == pytest.approx(hand_loss(ohms), abs=1e-3)
    assert found["il_33g_db"] == pytest.approx(hand_loss(ohms), abs=1e-3)
    assert found["rl_in_db"] == pytest.approx(
        20 * math.log10((ohms + 100) / ohms), abs=1e-3)
    assert (tmp_path / "run" / "spdt_ka_through.s2p").is_file()


@pytest.mark.parametrize("ohms, passes", [(33.1, True), (33.6, False)])
def test_check_loss_just_past_limit(tmp_path, ohms, passes, capsys):
    print(f"{ohms} Ohm: {hand_loss(ohms):.3f} dB by hand")
    netlist = series_netlist(tmp_path, ohms)
    code = cli.main(["check-loss", "--netlist", str(netlist),
                     "--folder", str(tmp_path / "run")])
    line = capsys.readouterr().out
    assert code == (0 if passes else 1)
    assert ("within" if passes else "over the specification's 2.5 dB") \
        in line


@pytest.mark.parametrize("value, passes", [(2.5, True), (2.5001, False),
                                           (float("nan"), False),
                                           (float("inf"), False)])
def test_judge_loss(value, passes):
    assert bench.judge_loss(value, 2.5) is passes


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_check_loss_without_netlist(tmp_path, capsys):
    code = cli.main(["check-loss", "--netlist", str(tmp_path / "none.spice"),
                     "--folder", str(tmp_path / "run")])
    assert code == 2
    assert "netlist not found" in capsys.readouterr().err


def test_check_loss_with_broken_netlist(tmp_path, capsys):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt spdt_ka rfin ant ctrl ctrl_b vdd vss\n"
                       "Rseries rfin ant\n.ends spdt_ka\n")
    code = cli.main(["check-loss", "--netlist", str(netlist),
                     "--folder", str(tmp_path / "run")])
    assert code == 2
    assert "check-loss: error" in capsys.readouterr().err


def test_unknown_bench(tmp_path):
    with pytest.raises(bench.BenchError, match="unknown bench"):
        bench.run("noise", CASES / "series_loss.spice", tmp_path)


@pytest.mark.parametrize("text, count", [
    (".param t_up = 1n  t_stop = 9n\n", 1),
    (".param t_up = 1n\n.param t_up = 2n\n", 2),
    ("* no parameters\n", 0),
])
def test_set_params_needs_one_line(text, count):
    if count == 1:
        changed = bench.set_params(text, {"t_stop": "5n"})
        assert changed == ".param t_up = 1n  t_stop = 5n\n"
    else:
        with pytest.raises(bench.BenchError, match=f"has {count} .param"):
            bench.set_params(text, {"t_up": "5n"})


def test_compose_puts_title_first():
    deck = bench.compose("switching", CASES / "series_loss.spice", "ss",
                         125, 1.08, {"t_step": "0.5p"})
    lines = deck.splitlines()
    assert lines[0].startswith("switching:")
    assert ".temp 125" in lines
    assert ".param vdd=1.08" in lines
    assert any("cornerMOSlv.lib mos_ss" in line for line in lines)
    assert "t_step = 0.5p" in deck


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_bench_command_prints_figures(tmp_path, capsys):
    netlist = series_netlist(tmp_path, 20.0)
    code = cli.main(["bench", "sp_isolate", "--netlist", str(netlist),
                     "--folder", str(tmp_path / "run"), "--corner", "ss",
                     "--temp", "125"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert lines[0] == f"iso_db = {hand_loss(20.0):.4f}"


@pytest.mark.parametrize("param, message", [
    ("periods", "not NAME=VALUE"), ("=3", "not NAME=VALUE"),
    ("nosuch=3", "has 0 .param"),
])
def test_bench_command_bad_param(tmp_path, capsys, param, message):
    code = cli.main(["bench", "p1db", "--netlist",
                     str(CASES / "series_loss.spice"), "--folder",
                     str(tmp_path / "run"), "--param", param])
    assert code == 2
    assert message in capsys.readouterr().err
