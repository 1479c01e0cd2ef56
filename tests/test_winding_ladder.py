# ----------------------------------------------------------------------------
# test_winding_ladder.py   coupled-bar ladder of the spiral in ngspice
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from abirs import ngspice, spiral_model
from abirs import winding_ladder as ladder
from abirs.inductance import Bar, segment_self
from abirs.spiral_geometry import TOP, GeometryError, Spiral

SINGLE = Spiral(4, 2.1, 60, 1)
SPIRAL_TEST = Spiral(5, 2.1, 60, 3)
TINY_OHM = 1e-3
SILICON = {"g_lateral": 1e-4, "c_lateral": 5e-15, "g_end": 2e-4,
           "c_end": 1e-14, "g_middle": 1.2e-4, "c_middle": 6e-15}


@pytest.fixture(scope="module")
def spiral_test_ladder():
    return ladder.build(SPIRAL_TEST)


def straight(pieces: int, length: float = 100.0) -> list[ladder.LadderBar]:
    step = length / pieces
    return [ladder.LadderBar(Bar((i * step, 0.0), ((i + 1) * step, 0.0), 5.0,
                                 3.0), TOP, "winding")
            for i in range(pieces)]


def tank(resonance: float) -> tuple[ladder.Ladder, float]:
    """One bar with a capacitance at LA, which resonates at the frequency
    given with LB grounded."""
    bars = straight(1)
    inductance = ladder.inductance_matrix(bars)
    capacitance = 1 / ((2 * math.pi * resonance) ** 2 * inductance[0, 0])
    return ladder.Ladder("tank", bars, inductance, np.array([TINY_OHM]),
                         np.array([capacitance, 0.0])), capacitance


def reactance(values: list[float]) -> np.ndarray:
    return 1j * np.array(values, dtype=float)

# ----------------------------------------------------------------------------
# Inductance against the partial sums
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("spiral", [SINGLE, SPIRAL_TEST],
                         ids=["w4s2.1d60n1", "w5s2.1d60n3"])
def test_inductance_at_1ghz_matches_drawn_sum(spiral, spiral_test_ladder,
                                              tmp_path):
    built = spiral_test_ladder if spiral == SPIRAL_TEST \
        else ladder.build(spiral)
    found = ladder.spot_impedance(built, "surface", "grounded", tmp_path,
                                  (1e9,))
    value = found[1e9].imag / (2 * math.pi * 1e9)
    assert value == pytest.approx(spiral_model.drawn_inductance(spiral),
                                  rel=0.02)


def test_ten_bars_give_the_whole_bar(tmp_path):
    bars = straight(10, 200.0)
    built = ladder.Ladder("straight bar", bars,
                          ladder.inductance_matrix(bars),
                          np.full(10, TINY_OHM), np.zeros(11))
    found = ladder.spot_impedance(built, "surface", "grounded", tmp_path,
                                  (1e9,))
    value = found[1e9].imag / (2 * math.pi * 1e9)
    assert value == pytest.approx(segment_self(200.0, 5.0, 3.0), rel=0.01)

# ----------------------------------------------------------------------------
# Resonance
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("frequency", [30e9, 62e9],
                         ids=["in_sweep", "past_60ghz"])
def test_tank_resonance(frequency, tmp_path):
    built, capacitance = tank(frequency)
    sweep = ladder.simulate(built, "surface", "grounded", tmp_path,
                            spots=(1e9,))
    expected = 1 / (2 * math.pi * math.sqrt(built.inductance[0, 0]
                                            * capacitance))
    assert sweep.resonance == pytest.approx(expected, rel=0.01)


def test_tank_past_the_extension_has_no_resonance(tmp_path):
    built, _ = tank(1.05 * ladder.EXTENDED_HZ)
    sweep = ladder.simulate(built, "surface", "grounded", tmp_path,
                            spots=(1e9,))
    assert sweep.resonance is None
    assert (tmp_path / "extension" / "sweep.dat").is_file()


def test_substrate_resonance_above_surface(spiral_test_ladder, tmp_path):
    found = {case: ladder.simulate(spiral_test_ladder, case, "grounded",
                                   tmp_path / case, spots=(1e9,)).resonance
             for case in ladder.CASES}
    assert found["surface"] is not None and found["substrate"] is not None
    assert found["substrate"] > found["surface"]


def test_shorted_silicon_gives_the_surface_case(tmp_path):
    built, capacitance = tank(30e9)
    built.ground = np.array([capacitance / 2, capacitance / 2])
    found = {}
    for case in ladder.CASES:
        built.surface = {name: 1e6 if name.startswith("g") else 1e-30
                         for name in ladder.SILICON}
        found[case] = ladder.simulate(built, case, "across", tmp_path / case,
                                      spots=(1e9,)).resonance
    assert found["substrate"] == pytest.approx(found["surface"], rel=1e-3)


def test_first_fall_interpolated():
    frequency = np.array([1.0, 2.0, 3.0])
    assert ladder.first_resonance(frequency, reactance([2, 1, -1])) == \
        pytest.approx(2.5)


@pytest.mark.parametrize("values", [[1, -1, 1, -3], [3, -1, 1, -1]],
                         ids=["deeper_second", "deeper_first"])
def test_first_of_two_falls(values):
    frequency = np.array([1.0, 2.0, 3.0, 4.0])
    assert ladder.first_resonance(frequency, reactance(values)) == \
        pytest.approx(1.5 if values[0] == 1 else 1.75)


def test_rise_is_not_a_resonance():
    frequency = np.array([1.0, 2.0, 3.0])
    assert ladder.first_resonance(frequency, reactance([-1, 1, 2])) is None
    assert ladder.first_resonance(frequency, reactance([-1, 1, -1])) == \
        pytest.approx(2.5)


@pytest.mark.parametrize("frequency, values", [
    ([1.0, 3.0, 2.0], [1, 0.5, -1]),
    ([1.0, 2.0, 3.0], [1, math.nan, -1]),
    ([1.0, 2.0], [1, 0.5, -1]),
    ([1.0], [1]),
], ids=["decreasing", "nan", "lengths", "one_point"])
def test_garbled_sweep_refused(frequency, values):
    with pytest.raises(ladder.LadderError, match="resonance search"):
        ladder.first_resonance(np.array(frequency), reactance(values))

# ----------------------------------------------------------------------------
# Bars and capacitances
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("length, count", [(10.0, 1), (10.01, 2), (20.0, 2),
                                           (20.01, 3)])
def test_bar_count_at_the_limit(length, count):
    assert ladder.bar_count(length) == count


def test_bar_count_refuses_zero():
    with pytest.raises(ladder.LadderError, match="not positive"):
        ladder.bar_count(0.0)


@pytest.mark.parametrize("offset, coupled", [(0.24, True), (0.26, False)],
                         ids=["inside", "outside"])
def test_parallel_tolerance(offset, coupled):
    spiral = Spiral(4, 2.1, 60, 2)
    distance = spiral.pitch * (1 + offset)
    bars = [ladder.LadderBar(Bar((0, 0), (10, 0), 4, 3), TOP, "winding"),
            ladder.LadderBar(Bar((20, 0), (30, 0), 4, 3), TOP, "winding"),
            ladder.LadderBar(Bar((5, distance), (15, distance), 4, 3), TOP,
                             "winding")]
    found = ladder.side_couplings(spiral, bars, [0, 2], (1,),
                                  lambda i, j, m: 1.0)
    assert bool(found) == coupled
    if coupled:
        # 5 um overlap, half at the start nodes and half at the end nodes
        assert found == [(0, 2, pytest.approx(2.5e-6)),
                         (1, 3, pytest.approx(2.5e-6))]


@pytest.mark.parametrize("reverse", [False, True], ids=["same", "opposite"])
def test_nearer_nodes_paired(reverse):
    spiral = Spiral(4, 2.1, 60, 2)
    start, end = (0.0, spiral.pitch), (10.0, spiral.pitch)
    if reverse:
        start, end = end, start
    bars = [ladder.LadderBar(Bar((0, 0), (10, 0), 4, 3), TOP, "winding"),
            ladder.LadderBar(Bar((20, 0), (30, 0), 4, 3), TOP, "winding"),
            ladder.LadderBar(Bar(start, end, 4, 3), TOP, "winding")]
    found = ladder.side_couplings(spiral, bars, [0, 2], (1,),
                                  lambda i, j, m: 1.0)
    pairs = [(a, b) for a, b, _ in found]
    assert pairs == ([(0, 3), (1, 2)] if reverse else [(0, 2), (1, 3)])


def test_spiral_ladder_shape(spiral_test_ladder):
    built = spiral_test_ladder
    parts = spiral_model.resistance_parts(SPIRAL_TEST, 0.0)
    assert built.resistance.sum() == pytest.approx(parts.total, rel=1e-9)

    # the bars' skin branches in series give the model's Rs at any frequency
    metal = spiral_model.ladder(SPIRAL_TEST)
    assert built.skin.sum(axis=0) == pytest.approx(
        [metal.r1, metal.l1, metal.r2, metal.l2], rel=1e-9)
    omega = 2 * math.pi * 33e9
    series = built.resistance.sum() + sum(
        r * 1j * omega * l / (r + 1j * omega * l)
        for row in built.skin for r, l in (row[:2], row[2:]))
    assert series.real == pytest.approx(
        spiral_model.series_resistance(SPIRAL_TEST, 33e9), rel=1e-9)
    assert all(item.bar.length <= ladder.MAX_BAR + 1e-9
               for item in built.bars)
    assert np.allclose(built.inductance, built.inductance.T)
    assert np.all(built.ground > 0)

def test_substrate_split_along_the_path():
    bars = straight(10)
    ground = np.linspace(1e-15, 3e-15, 11)
    built = ladder.Ladder("split", bars, ladder.inductance_matrix(bars),
                          np.full(10, TINY_OHM), ground, surface=SILICON)
    lines = ladder.element_lines(built, "substrate")
    to_lead, to_middle = {}, {}
    for line in lines:
        name, node, silicon, value = (line.split() + ["", "", ""])[:4]
        if name.startswith("CE"):
            to_lead[int(name[2:])] = (silicon, float(value))
        elif name.startswith("CM"):
            assert silicon == "sm"
            to_middle[int(name[2:])] = float(value)

    for index in range(11):
        side, lead = to_lead.get(index, (None, 0.0))
        assert lead + to_middle.get(index, 0.0) == \
            pytest.approx(ground[index], rel=1e-8)
        assert lead == pytest.approx(abs(index - 5) / 5 * ground[index],
                                     rel=1e-8, abs=1e-30)
        assert side == ("sa" if index < 5 else "sb" if index > 5 else None)

    # LA wholly on its lead's silicon, the middle node wholly on sm
    assert 0 not in to_middle and 5 not in to_lead
    assert to_lead[1][1] / ground[1] == pytest.approx(0.8)
    assert to_lead[9][1] / ground[9] == pytest.approx(0.8)
    assert [line for line in lines if line[:2] in ("RL", "RS")] == [
        "RLA sa se 10000", "RLB sb se 10000", "RSE se 0 5000",
        "RSM sm 0 8333.33333"]

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------


def test_refused_geometry():
    with pytest.raises(GeometryError, match="d is too small"):
        ladder.build(Spiral(5, 2.1, 10, 3))


def test_refused_geometry_in_cli(capsys):
    assert ladder.main(["--w", "5", "--s", "1", "--d", "60",
                        "--turns", "3"]) == 2
    assert "s is under" in capsys.readouterr().err


def test_missing_ngspice(tmp_path, monkeypatch):
    built, _ = tank(30e9)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ngspice.SimulationError, match="not installed"):
        ladder.simulate(built, "surface", "grounded", tmp_path / "run")


def test_ngspice_refuses_the_deck(tmp_path, monkeypatch):
    built, _ = tank(30e9)
    monkeypatch.setattr(ladder, "POINTS_PER_DECADE", "x")
    with pytest.raises(ngspice.SimulationError, match="ngspice (exit|error)"):
        ladder.simulate(built, "surface", "grounded", tmp_path)


def test_missing_data(tmp_path, monkeypatch):
    built, _ = tank(30e9)
    monkeypatch.setattr(ladder.ngspice, "run", lambda deck, folder: "")
    with pytest.raises(ladder.LadderError, match="ngspice data missing"):
        ladder.simulate(built, "surface", "grounded", tmp_path)


def test_substrate_case_needs_the_surface_network():
    built, _ = tank(30e9)
    with pytest.raises(ladder.LadderError, match="no silicon values"):
        ladder.element_lines(built, "substrate")


def test_substrate_case_needs_every_silicon_value():
    built, _ = tank(30e9)
    built.surface = dict(SILICON)
    del built.surface["c_end"]
    with pytest.raises(ladder.LadderError, match="lack c_end"):
        ladder.element_lines(built, "substrate")


@pytest.mark.parametrize("name", ladder.SILICON)
@pytest.mark.parametrize("value", [0.0, -1e-15, math.nan, math.inf, "x"],
                         ids=["zero", "negative", "nan", "inf", "text"])
def test_garbled_silicon_refused(name, value):
    built, _ = tank(30e9)
    built.surface = {**SILICON, name: value}
    with pytest.raises(ladder.LadderError, match=f"silicon {name} is"):
        ladder.element_lines(built, "substrate")


@pytest.mark.parametrize("value, taken", [(1e-300, True), (5e-324, False)],
                         ids=["inside", "resistance_overflows"])
def test_least_silicon_value(value, taken):
    built, _ = tank(30e9)
    built.surface = {**SILICON, "g_end": value}
    if taken:
        assert "RSE se 0 1e+300" in ladder.element_lines(built, "substrate")
        return
    with pytest.raises(ladder.LadderError, match="silicon g_end is"):
        ladder.element_lines(built, "substrate")


def test_unknown_case_and_drive():
    built, _ = tank(30e9)
    with pytest.raises(ladder.LadderError, match="unknown case"):
        ladder.element_lines(built, "bulk")
    with pytest.raises(ladder.LadderError, match="unknown drive"):
        ladder.deck(built, "surface", "floating", [])


@pytest.mark.parametrize("field, value, message", [
    ("resistance", np.array([0.0]), "resistance"),
    ("ground", np.array([math.nan, 0.0]), "capacitance to ground"),
    ("ground", np.array([1e-15]), "do not fit"),
], ids=["zero_resistance", "nan_ground", "short_ground"])
def test_garbled_ladder_refused(field, value, message):
    built, _ = tank(30e9)
    setattr(built, field, value)
    with pytest.raises(ladder.LadderError, match=message):
        ladder.element_lines(built, "surface")


def test_coupling_factor_of_one_refused():
    bars = straight(2)
    value = 1e-10
    built = ladder.Ladder("coupled", bars,
                          np.array([[value, value], [value, value]]),
                          np.full(2, TINY_OHM), np.zeros(3))
    with pytest.raises(ladder.LadderError, match="coupling factor"):
        ladder.element_lines(built, "surface")
