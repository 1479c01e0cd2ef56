# ----------------------------------------------------------------------------
# test_switch_cell.py   well junctions as capacitors against isolbox
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from abirs import bias, design, junctions, netlist, ngspice
from abirs.layout.switch import well_junctions

ROOT = Path(__file__).resolve().parents[1]
FREQUENCIES = (26.5e9, 33e9, 40e9)
VDD = 1.2


@pytest.fixture(scope="module")
def cell():
    return design.load(ROOT / "designs" / "ka_cells.toml")["switch_cell"]


@pytest.fixture(scope="module")
def capacitors(cell, tmp_path_factory):
    folder = tmp_path_factory.mktemp("junctions")
    return junctions.capacitances(well_junctions(cell), folder / "run")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

VECTORS = {"s21": "s_2_1", "s11": "s_1_1", "s22": "s_2_2"}
MEASURES = "\n".join(
    f"let {kind}_{point} = db({vector}[{index}])\n"
    f"echo \"{kind}_{point} = $&{kind}_{point}\""
    for kind, vector in VECTORS.items()
    for point, index in enumerate((0, 13, 27)))


def sp_deck(subcircuit: str, name: str, gate: float, nodesets: bool) -> str:
    nodeset = (f".nodeset v(xdut.body)=0 v(xdut.well)={VDD}\n"
               if nodesets else "")
    return f"""switch cell two-port, gate at {gate} V
{ngspice.kit_header('tt')}
{subcircuit}
Vdd vdd 0 {VDD}
Vctrl ctrl 0 {gate}
Xdut d s ctrl vdd 0 {name}
V1 d 0 dc 0 ac 1 portnum 1 z0 50
V2 s 0 dc 0 ac 1 portnum 2 z0 50
{nodeset}
.control
sp lin 28 26.5e9 40e9
{MEASURES}
op
echo "v_body = $&v(xdut.body)"
echo "v_well = $&v(xdut.well)"
.endc
.end
"""


def run_sp(tmp_path, subcircuit, name, gate, nodesets=True):
    output = ngspice.run(sp_deck(subcircuit, name, gate, nodesets),
                         tmp_path / f"{name}_{gate}_{nodesets}")
    return ngspice.figures(output)


# ----------------------------------------------------------------------------
# Junctions as capacitors against the kit's isolbox model
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gate", [VDD, 0.0])
def test_junction_capacitors_match_isolbox(cell, capacitors, tmp_path, gate):
    with_caps = netlist.switch_cell_junctions(
        cell, capacitors["body_well"], capacitors["well_sub"])
    with_box = netlist.switch_cell_isolbox(cell)
    caps = run_sp(tmp_path, with_caps, "switch_cell_junctions", gate)
    box = run_sp(tmp_path, with_box, "switch_cell_isolbox", gate)
    for key in [f"{kind}_{index}" for kind in ("s21", "s11", "s22")
                for index in range(3)]:
        assert abs(caps[key] - box[key]) <= 0.1, \
            f"{key}: {caps[key]:.3f} dB with capacitors, " \
            f"{box[key]:.3f} dB with isolbox"
    assert caps["s21_1"] != pytest.approx(caps["s11_1"], abs=1.0)


def test_frequency_points_are_the_band_edges_and_centre():
    points = np.linspace(26.5e9, 40e9, 28)
    assert [points[0], points[13], points[27]] == pytest.approx(FREQUENCIES)


# ----------------------------------------------------------------------------
# Operating point of the isolbox form
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gate", [VDD, 0.0])
def test_isolbox_body_at_zero_with_nodesets(cell, tmp_path, gate):
    figures = run_sp(tmp_path, netlist.switch_cell_isolbox(cell),
                     "switch_cell_isolbox", gate)
    voltages = {"body": figures["v_body"], "well": figures["v_well"]}
    assert bias.check(voltages, ["body"], ["well"], VDD) == []


FALSE_POINT_DECK = """isolbox body behind 5 kOhm, well tied to vdd
{header}
XRB body 0 0 rppd w=0.5u l=9.57u
XISO body vdd 0 isolbox l=20u w=10u
Vdd vdd 0 {vdd}
{nodeset}
.control
op
echo "v_body = $&v(body)"
.endc
.end
"""


@pytest.mark.parametrize("nodeset", [False, True])
def test_false_operating_point_is_caught(tmp_path, nodeset):
    # With the well tied straight to vdd the kit's isolbox settles the body
    # near -7 V unless a nodeset starts it at 0 V; the check must tell.
    deck = FALSE_POINT_DECK.format(
        header=ngspice.kit_header("tt"), vdd=VDD,
        nodeset=".nodeset v(body)=0" if nodeset else "")
    figures = ngspice.figures(ngspice.run(deck, tmp_path / "op"))
    failures = bias.check({"body": figures["v_body"]}, ["body"], [], VDD)
    if nodeset:
        assert failures == []
    else:
        assert failures and "body" in failures[0]
