# ----------------------------------------------------------------------------
# test_build.py   abirs build: bad inputs and the switch cell extraction
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from abirs import bias, build, cli, design, extract, ngspice
from abirs.layout import kit_pcells, layers

CASES = Path(__file__).parent / "cases" / "build"
VDD = 1.2


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("design, words", [
    ("missing.toml", "not found"),
    ("garbled.toml", "not a readable TOML file"),
    ("undrawable_spiral.toml", "cannot be drawn"),
    ("narrow_spiral.toml", "cannot be drawn"),
    ("text_value.toml", "expected a number"),
    ("unknown_key.toml", "unknown key gate_length"),
    ("spdt_no_load.toml", "missing table rl"),
    ("spdt_large_spirals.toml", "spdt_large_spirals.toml: [spdt_ka]: the "
     "spirals do not fit"),
    ("spdt_odd_shunt.toml", "spdt_odd_shunt.toml:spdt_ka.m2.fingers: a "
     "shunt device needs an even count"),
    ("range_w_under.toml", "range_w_under.toml: spiral [spiral_test]: w "
     "2.05 um is under the model's fitted range, which starts at 2.1 um"),
    ("range_w_over.toml", "spiral [spiral_test]: w 10.05 um is over the "
     "model's fitted range, which ends at 10 um"),
    ("range_s_under.toml", "spiral [spiral_test]: s 2.05 um is under the "
     "model's fitted range, which starts at 2.1 um"),
    ("range_s_over.toml", "spiral [spiral_test]: s 5.05 um is over the "
     "model's fitted range, which ends at 5 um"),
    ("range_d_over.toml", "spiral [spiral_test]: d 120.05 um is over the "
     "model's fitted range, which ends at 120 um"),
    ("range_turns_over.toml", "spiral [spiral_test]: turns 6 is over the "
     "model's fitted range, which ends at 5"),
    ("spdt_range_l3.toml", "spiral [spdt_ka.l3]: w 10.5 um is over the "
     "model's fitted range"),
])
def test_bad_design_ends_cleanly(tmp_path, monkeypatch, capsys, design,
                                 words):
    monkeypatch.chdir(tmp_path)
    status = cli.main(["build", str(CASES / design)])
    message = capsys.readouterr().err
    assert status != 0
    assert message.startswith("abirs build: error:") and words in message
    assert not (tmp_path / "build").exists()


def test_inner_diameter_under_the_range_cannot_be_drawn(tmp_path,
                                                        monkeypatch, capsys):
    # every drawable spiral has d over 15.2 um, above the range's 15 um
    monkeypatch.chdir(tmp_path)
    assert cli.main(["build", str(CASES / "range_d_under.toml")]) != 0
    message = capsys.readouterr().err
    assert "cannot be drawn" in message and "d >= 15.210 um" in message
    assert not (tmp_path / "build").exists()


def test_spiral_on_the_range_edges_is_taken():
    path = CASES / "range_edges.toml"
    build.check_fit_range(path, design.load(path))


def test_area_error_names_the_spiral_tables(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["build", str(CASES / "spdt_large_spirals.toml")]) == 2
    message = capsys.readouterr().err
    assert "over the area limit of 120000 um2" in message
    assert all(f"{table} " in message for table in ("l1", "l2", "l3", "l4"))


# ----------------------------------------------------------------------------
# Switch cell through layout and extraction
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def switch_build(tmp_path_factory):
    root = tmp_path_factory.mktemp("switch")
    build.build(CASES / "switch_only.toml", root=root)
    return root


CELL_DECK = """switch cell operating point and on resistance
{header}
.include {netlist}
Vdd vdd 0 {vdd}
Xdut d s vdd vdd 0 switch_cell
Vd d 0 dc 0 ac 1
Vs s 0 dc 0
.nodeset v(xdut.body)=0 v(xdut.well)={vdd}
.control
op
echo "v_body = $&v(xdut.body)"
echo "v_well = $&v(xdut.well)"
ac lin 1 33e9 33e9
let ron = real(1/i(vs))
echo "ron_ohm = $&ron"
.endc
.end
"""


def simulate(netlist: Path, folder: Path) -> dict[str, float]:
    deck = CELL_DECK.format(header=ngspice.kit_header("tt"),
                            netlist=netlist, vdd=VDD)
    return ngspice.figures(ngspice.run(deck, folder))


def test_extracted_switch_keeps_body_and_well(switch_build, tmp_path):
    figures = simulate(switch_build / "build" / "pex" / "switch_cell.spice",
                       tmp_path / "op")
    voltages = {"body": figures["v_body"], "well": figures["v_well"]}
    assert bias.check(voltages, ["body"], ["well"], VDD) == []


def test_fewer_via_cuts_raise_on_resistance(switch_build, tmp_path):
    # All but one TopVia1 cut of the drain stack are removed from a copy;
    # the RC extraction must then show a higher on resistance.
    gds = switch_build / "build" / "gds" / "switch_cell.gds"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("switch_cell")
    cuts = top.shapes(layout.layer(*layers.gds("TopVia1.drawing")))
    drain = sorted((shape for shape in cuts.each()),
                   key=lambda shape: -shape.bbox().center().y)
    top_row = [shape for shape in drain
               if shape.bbox().center().y == drain[0].bbox().center().y]
    for shape in top_row[1:]:
        cuts.erase(shape)
    cut_gds = tmp_path / "switch_cell.gds"
    layout.write(str(cut_gds))

    schematic = switch_build / "build" / "netlist" / "switch_cell.spice"
    build.extract_cell("switch_cell", cut_gds, schematic, tmp_path,
                       tmp_path / "cut.spice")

    intact = simulate(switch_build / "build" / "pex" / "switch_cell.spice",
                      tmp_path / "intact")["ron_ohm"]
    cut = simulate(tmp_path / "cut.spice", tmp_path / "cut")["ron_ohm"]
    assert len(top_row) > 4
    print(f"on resistance {intact:.2f} Ohm intact, {cut:.2f} Ohm with one "
          f"of {len(top_row)} drain TopVia1 cuts")
    assert cut > intact + 1.0


# ----------------------------------------------------------------------------
# Builds side by side
# ----------------------------------------------------------------------------

def test_two_builds_at_once(tmp_path):
    # Both builds draw the kit's PCells through klayout at the same time,
    # which broke while every run shared one temporary folder.
    roots = [tmp_path / "first", tmp_path / "second"]
    runs = []
    for root in roots:
        root.mkdir()
        runs.append(subprocess.Popen(
            [sys.executable, "-m", "abirs", "build",
             str(CASES / "switch_only.toml")], cwd=root,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True))
    outputs = [run.communicate(timeout=900)[0] for run in runs]
    for root, run, output in zip(roots, runs, outputs):
        assert run.returncode == 0, output
        for folder, suffix in (("netlist", "spice"), ("gds", "gds"),
                               ("pex", "spice")):
            assert (root / "build" / folder / f"switch_cell.{suffix}"
                    ).is_file(), output


def test_each_klayout_run_has_its_own_temporary_folder(tmp_path,
                                                      monkeypatch):
    # The race itself is rare (1 of 16 simultaneous PCell draws failed with
    # a shared /tmp), so the environment of each run is checked instead.
    seen = []

    def record(command, env, **keywords):
        seen.append(env["TMPDIR"])
        raise FileNotFoundError(command[0])

    monkeypatch.setattr(kit_pcells.subprocess, "run", record)
    monkeypatch.setattr(extract.subprocess, "run", record)
    monkeypatch.setattr(extract, "kpex_command", lambda: "kpex")
    for index in range(2):
        with pytest.raises(kit_pcells.PcellError):
            kit_pcells.draw([], tmp_path / f"draw{index}" / "out.gds")
        with pytest.raises(FileNotFoundError):
            extract.run_kpex(tmp_path / "cell.gds", "cell", tmp_path / "x",
                             tmp_path / f"kpex{index}")
    assert len(set(seen)) == 4
    assert all(Path(folder).is_relative_to(tmp_path) for folder in seen)
