# ----------------------------------------------------------------------------
# test_spiral_coupling.py   mutual inductance between placed spirals
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from abirs import (build, design, limits, ngspice, spiral_coupling,
                   spiral_model, strap_analysis)
from abirs.inductance import MU_0, Bar
from abirs.layout import spdt
from abirs.spiral_coupling import CouplingError, Pair
from abirs.spiral_geometry import Spiral

PROJECT = Path(__file__).resolve().parents[1]
DESIGN = PROJECT / "designs" / "spdt_ka.toml"
LIBRARY = PROJECT / "models" / "inductor2.lib"
SPIRAL = Spiral(4.0, 2.1, 50.0, 3)


def loop(corners, height=0.0):
    return [Bar(a, b, 0.0, 0.0, height)
            for a, b in zip(corners, corners[1:] + corners[:1])]


# ----------------------------------------------------------------------------
# Loops against closed forms
# ----------------------------------------------------------------------------

def parallel(length, distance):
    # Grover, equal parallel filaments side by side, sizes in um
    return MU_0 / (2 * math.pi) * 1e-6 * (
        length * math.log(length / distance
                          + math.sqrt(1 + (length / distance) ** 2))
        - math.sqrt(length ** 2 + distance ** 2) + distance)


@pytest.mark.parametrize("side, height", [(100.0, 10.0), (60.0, 30.0)])
def test_coaxial_square_loops(side, height):
    corners = [(0, 0), (side, 0), (side, side), (0, side)]
    found = spiral_coupling.mutual(loop(corners), loop(corners, height))
    closed = 4 * (parallel(side, height)
                  - parallel(side, math.hypot(side, height)))
    assert found == pytest.approx(closed, rel=0.02)


@pytest.mark.parametrize("radius, height", [(50.0, 10.0), (30.0, 40.0)])
def test_coaxial_circular_loops(radius, height):
    # Maxwell's form with complete elliptic integrals of k^2
    from scipy.special import ellipe, ellipk
    corners = [(radius * math.cos(2 * math.pi * i / 256),
                radius * math.sin(2 * math.pi * i / 256)) for i in range(256)]
    found = spiral_coupling.mutual(loop(corners), loop(corners, height))
    m = 4 * radius ** 2 / (4 * radius ** 2 + height ** 2)
    k = math.sqrt(m)
    closed = MU_0 * radius * 1e-6 * ((2 / k - k) * ellipk(m)
                                     - 2 / k * ellipe(m))
    assert found == pytest.approx(closed, rel=0.02)


def test_reversed_loop_changes_sign():
    corners = [(0, 0), (80, 0), (80, 80), (0, 80)]
    same = spiral_coupling.mutual(loop(corners), loop(corners, 20.0))
    back = spiral_coupling.mutual(loop(corners), loop(corners[::-1], 20.0))
    assert same > 0
    assert back == pytest.approx(-same, rel=1e-9)


# ----------------------------------------------------------------------------
# Spirals side by side
# ----------------------------------------------------------------------------

def side_by_side(mirrored: bool) -> float:
    gap = SPIRAL.outer_diameter + 20.0
    first = spiral_coupling.placed_bars(SPIRAL, lambda p: p)
    if mirrored:
        second = spiral_coupling.placed_bars(
            SPIRAL, lambda p: (2 * gap - p[0], p[1]))
    else:
        second = spiral_coupling.placed_bars(
            SPIRAL, lambda p: (p[0] + 2 * gap, p[1]))
    return spiral_coupling.mutual(first, second)


def test_winding_sense_sets_the_sign():
    # beside each other, a spiral's return field opposes its neighbour's
    # own when both wind the same way
    same, opposite = side_by_side(False), side_by_side(True)
    print(f"side by side: same sense {same * 1e12:.3f} pH, opposite "
          f"{opposite * 1e12:.3f} pH")
    assert same < 0 < opposite
    assert abs(same) == pytest.approx(abs(opposite), rel=0.2)


@pytest.fixture(scope="module")
def switch_pairs():
    switch = design.load(DESIGN)["spdt_ka"]
    plan = spdt.floorplan(switch, limits.area_limit())
    return switch, build.spiral_pairs(plan)


def test_every_pair_of_the_switch(switch_pairs):
    switch, pairs = switch_pairs
    names = sorted(switch.spirals)
    assert sorted((pair.first, pair.second) for pair in pairs) == [
        (a, b) for index, a in enumerate(names) for b in names[index + 1:]]

    # neighbours in one arm wind the same way, across the axis opposite
    values = {(pair.first, pair.second): pair for pair in pairs}
    assert values[("L1", "L2")].mutual < 0
    assert values[("L3", "L4")].mutual < 0
    assert values[("L1", "L3")].mutual > 0
    for pair in pairs:
        print(f"{pair.first} {pair.second}: M {pair.mutual * 1e12:.2f} pH, "
              f"k {pair.k:.4f}")
        assert 0 < abs(pair.k) < 0.05


# ----------------------------------------------------------------------------
# Report and table
# ----------------------------------------------------------------------------

PAIRS = [Pair("L1", "L2", -4e-12, -0.006), Pair("L1", "L3", 2e-12, 0.009),
         Pair("L2", "L3", 1e-13, 0.0002)]


@pytest.mark.parametrize("order", [PAIRS, PAIRS[::-1]])
def test_report_names_the_largest_magnitude(order):
    lines = spiral_coupling.report(order)
    assert lines[-1] == "largest coupling: L1 L3 at k 0.0090"
    assert len(lines) == len(order) + 2


def test_report_and_table_refuse_no_pairs(tmp_path):
    with pytest.raises(CouplingError, match="no spiral pairs"):
        spiral_coupling.report([])
    with pytest.raises(CouplingError, match="no spiral pairs"):
        spiral_coupling.write_csv(tmp_path / "pairs.csv", [], "test")
    with pytest.raises(CouplingError, match="two spirals or more"):
        spiral_coupling.pairs({"L1": (SPIRAL, [])})


def test_table_round_trip(tmp_path):
    path = tmp_path / "pairs.csv"
    spiral_coupling.write_csv(path, PAIRS, "test")
    assert path.read_text().startswith("# generated by abirs build from test")
    assert spiral_coupling.read_csv(path) == PAIRS

    # sums come out of numpy as its own floats
    import numpy as np
    spiral_coupling.write_csv(path, [Pair("L1", "L2", np.float64(-4e-12),
                                          np.float64(-0.006))], "test")
    assert spiral_coupling.read_csv(path) == [PAIRS[0]]


def test_switch_table_reads_back(switch_pairs, tmp_path):
    _, pairs = switch_pairs
    path = tmp_path / "spdt_ka_spirals.csv"
    spiral_coupling.write_csv(path, pairs, "designs/spdt_ka.toml")
    assert spiral_coupling.read_csv(path) == pairs


HEADER = "spiral_a,spiral_b,mutual_ph,k\n"


@pytest.mark.parametrize("text, words", [
    ("", "missing or wrong header"),
    ("spiral_a,spiral_b,mutual_ph\n", "missing or wrong header"),
    (HEADER + "L1,L2,-4.0\n", "line 2: 3 fields"),
    (HEADER + "L1,L2,x,0.01\n", "line 2: ['x', '0.01'] are not numbers"),
    (HEADER + "L1,L2,-4.0,1.0\n", "line 2: mutual -4.0 pH and k 1.0"),
    (HEADER + "L1,L2,nan,0.01\n", "are not a coupling"),
    (HEADER + "L1,L1,-4.0,0.01\n", "are not two names"),
    (HEADER + "L1,,-4.0,0.01\n", "are not two names"),
    (HEADER + "L1,L2,-4.0,0.01\nL2,L1,-4.0,0.01\n",
     "line 3: pair L2 L1 given twice"),
])
def test_garbled_table_fails(tmp_path, text, words):
    path = tmp_path / "pairs.csv"
    path.write_text(text)
    with pytest.raises(CouplingError, match=words.replace("[", r"\[")):
        spiral_coupling.read_csv(path)


def test_table_not_utf8_or_missing(tmp_path):
    path = tmp_path / "pairs.csv"
    path.write_bytes(HEADER.encode() + b"L1,L\xff2,-4.0,0.01\n")
    with pytest.raises(CouplingError, match=r"line 2: byte 0xff"):
        spiral_coupling.read_csv(path)
    with pytest.raises(CouplingError, match="cannot read"):
        spiral_coupling.read_csv(tmp_path / "none.csv")


# ----------------------------------------------------------------------------
# K elements of the strap analysis
# ----------------------------------------------------------------------------

def extraction(first: Spiral, second: Spiral) -> list[str]:
    line = "XL{} {} vss vss inductor2 w={}u s={}u d={}u nr_r={} postsim=0"
    return [".subckt spdt_ka rfin ant ctrl ctrl_b vdd vss",
            line.format(1, "rfin", first.w, first.s, first.d, first.turns),
            line.format(2, "ant", second.w, second.s, second.d,
                        second.turns),
            ".ends spdt_ka"]


def test_k_elements_carry_the_mutual(tmp_path):
    # Z21 of two grounded spirals at 1 GHz is j omega M
    first, second = SPIRAL, Spiral(4.0, 2.1, 64.0, 2)
    lines = extraction(first, second)
    mutual = -6.0e-12
    coupled = strap_analysis.coupling_lines(
        [Pair("L1", "L2", mutual, -0.01)],
        strap_analysis.extracted_spirals(lines))
    assert len(coupled) == 4 and all(line.startswith("KL1_L2_")
                                     for line in coupled)
    deck = "\n".join([
        "* spiral coupling through K elements",
        f'.include "{LIBRARY}"', *lines, *coupled,
        "Xdut rfin ant 0 0 0 0 spdt_ka",
        "Iin 0 rfin dc 0 ac 1",
        ".control", "ac lin 1 1e9 1e9",
        "let z21 = v(ant)", "print real(z21) imag(z21)", ".endc", ".end"])
    output = ngspice.run(deck, tmp_path / "run", 600)
    values = {}
    for line in output.splitlines():
        words = line.replace("(", " ").replace(")", " ").split()
        if len(words) == 4 and words[2] == "=" and words[1] == "z21":
            values[words[0]] = float(words[3])
    omega = 2 * math.pi * 1e9
    assert values["imag"] / omega == pytest.approx(mutual, rel=0.02)


def test_k_elements_need_every_pair():
    spirals = strap_analysis.extracted_spirals(
        extraction(SPIRAL, Spiral(4.0, 2.1, 64.0, 2)))
    with pytest.raises(strap_analysis.StrapAnalysisError,
                       match="missing L1 L2"):
        strap_analysis.coupling_lines([], spirals)
    with pytest.raises(strap_analysis.StrapAnalysisError,
                       match="not extracted L1 L5"):
        strap_analysis.coupling_lines(
            [Pair("L1", "L2", 1e-12, 0.001), Pair("L1", "L5", 1e-12, 0.001)],
            spirals)
    assert strap_analysis.coupling_lines([], {}) == []


def test_spiral_sizes_read_in_any_spice_form():
    found = strap_analysis.extracted_spirals(
        ["XL1 a b vss inductor2 w=4u s=2.1u d=50.5u nr_r=3 postsim=1",
         "XL2 c d vss inductor2 w=4e-6 s=2.1e-6 d=5.05e-5 nr_r=3"])
    assert found == {"L1": Spiral(4.0, 2.1, 50.5, 3),
                     "L2": Spiral(4.0, 2.1, 50.5, 3)}


def test_spiral_instance_without_sizes_fails():
    with pytest.raises(strap_analysis.StrapAnalysisError,
                       match="without readable w, s, d and nr_r"):
        strap_analysis.extracted_spirals(
            ["XL1 a b vss inductor2 w=4u s=2.1u nr_r=3"])
