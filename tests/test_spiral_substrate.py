# ----------------------------------------------------------------------------
# test_spiral_substrate.py   silicon under a spiral, solve and fit
# ----------------------------------------------------------------------------

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

from abirs import spiral_model, spiral_substrate
from abirs.spiral_geometry import Spiral
from abirs.spiral_substrate import QUANTITIES

TABLE = (Path(__file__).resolve().parents[1] / "doc"
         / "spiral_substrate_fit.csv")
NAN = float("nan")
INF = float("inf")


@pytest.fixture(scope="module")
def table():
    return spiral_substrate.read_solves(TABLE)


@pytest.fixture(scope="module")
def fits(table):
    return spiral_substrate.fit_table(table)

# ----------------------------------------------------------------------------
# Committed fit and table
# ----------------------------------------------------------------------------


def test_coefficients_reproduce_table(table, fits):
    for spiral, values in table:
        network = spiral_model.surface_network(spiral)
        for name in QUANTITIES:
            kind, node = name.split("_")
            scale = values[f"{kind}_total" if node == "middle" else name]
            worst = fits[(spiral.turns, name)][1]
            error = abs(network[name] - values[name]) / scale
            assert error <= worst + 1e-9, (spiral, name, error, worst)


def test_fit_of_table_gives_coefficients(fits):
    assert set(fits) == {(turns, name) for name in QUANTITIES
                         for turns in spiral_model.SUBSTRATE[name]}

    # beta to six significant digits, powers to five decimals
    for (turns, name), (coefficients, _) in fits.items():
        beta, *powers = spiral_model.SUBSTRATE[name][turns]
        assert coefficients[0] == pytest.approx(beta, rel=1.01e-5), \
            (turns, name)
        assert list(coefficients[1:]) == pytest.approx(powers, abs=1.01e-5), \
            (turns, name)


def test_solve_matches_table_row(table):
    spiral = Spiral(4.0, 5.0, 60.0, 3)
    row = next(values for geometry, values in table if geometry == spiral)
    solved = spiral_substrate._parts(spiral_substrate.solve(spiral),
                                     spiral_substrate.FIT_FREQUENCY)
    assert solved == pytest.approx(row, rel=1e-4)

# ----------------------------------------------------------------------------
# Reduction to the two-node network
# ----------------------------------------------------------------------------
# One turn has two halves of 4 t D0 each, D0 = d + w, and the path is the
# two halves, so each half's middle lies a quarter of the path from the
# join and its lead share is one half.


def test_reduction_by_hand(monkeypatch):
    spiral = Spiral(4.0, 2.1, 30.0, 1)
    frequency = 33e9
    omega = 2 * math.pi * frequency
    capacitance = np.array([[41e-12, -13e-12], [-13e-12, 29e-12]])   # F/m
    conductance = np.array([[0.53, -0.17], [-0.17, 0.38]])          # S/m
    calls = []

    def admittance(conductors, at, layers, ground=False):
        calls.append((len(conductors), at, ground))
        return capacitance, conductance

    monkeypatch.setattr(spiral_substrate.field2d, "admittance", admittance)
    network = spiral_substrate.solve(spiral, frequency)
    assert calls == [(2, frequency, True)]

    # halves of the cut
    length = 4 * math.tan(math.pi / 8) * (30.0 + 4.0)
    inward, outward = spiral_substrate.halves(spiral)
    assert (inward.inward, outward.inward) == (True, False)
    assert inward.length == pytest.approx(length, rel=1e-12)
    assert outward.length == pytest.approx(length, rel=1e-12)
    assert inward.lead_share == pytest.approx(0.5, rel=1e-12)

    # hand reduction, the inward half first
    share, metres = 0.5, length * 1e-6
    y11 = complex(0.53, omega * 41e-12)
    y12 = complex(-0.17, omega * -13e-12)
    y22 = complex(0.38, omega * 29e-12)
    lateral = share * (y11 - y12) * metres
    series = share * (y11 + y12) * metres
    total = (y11 + 2 * y12 + y22) * metres
    assert network.lateral == pytest.approx(lateral, rel=1e-12)
    assert network.total == pytest.approx(total, rel=1e-12)
    assert network.end == pytest.approx(2 / (1 / series - 1 / lateral),
                                        rel=1e-12)
    assert network.middle == pytest.approx(total - 2 * series, rel=1e-12)

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------


def test_ties_raise_total_conductance():
    spiral = Spiral(2.1, 2.1, 16.0, 1)
    plain = spiral_substrate.solve(spiral)
    tied = spiral_substrate.solve(spiral, ties=(19.0, 2.0))
    assert tied.total.real > plain.total.real


@pytest.mark.parametrize("ties", [
    (0.0, 2.0), (-1.0, 2.0), (NAN, 2.0), (INF, 2.0),
    (19.0, 0.0), (19.0, -2.0), (19.0, NAN), (19.0, INF)])
def test_bad_ties_refused(ties):
    with pytest.raises(ValueError, match="tie distance and width"):
        spiral_substrate.solve(Spiral(2.1, 2.1, 16.0, 1), ties=ties)

# ----------------------------------------------------------------------------
# Monomial fit
# ----------------------------------------------------------------------------


def grid_group(turns: int) -> list[Spiral]:
    return [spiral for spiral in spiral_model.fit_grid()
            if spiral.turns == turns]


FIVE = [Spiral(2.1, 2.1, 30.0, 3), Spiral(4.0, 3.0, 60.0, 3),
        Spiral(6.0, 5.0, 45.0, 3), Spiral(10.0, 2.1, 90.0, 3),
        Spiral(3.0, 4.0, 120.0, 3)]
KNOWN = (0.456789, -0.25, 0.3, 1.2, -0.35)


def known_values(geometries: list[Spiral]) -> list[float]:
    return [spiral_model.monomial(spiral, KNOWN, 1e-15)
            for spiral in geometries]


@pytest.mark.parametrize("count", [4, 5])
def test_fit_needs_five_geometries(count):
    geometries = FIVE[:count]
    values = known_values(geometries)
    if count < 5:
        with pytest.raises(ValueError, match="at least five"):
            spiral_substrate.fit_quantity(geometries, values, values,
                                          "c_end of 3 turns")
    else:
        coefficients, worst = spiral_substrate.fit_quantity(
            geometries, values, values, "c_end of 3 turns")
        assert worst < 1e-6


@pytest.mark.parametrize("short", ["values", "scales"])
def test_fit_refuses_unequal_lists(short):
    values = known_values(FIVE)
    scales = list(values)
    if short == "values":
        values = values[:-1]
    else:
        scales = scales[:-1]
    with pytest.raises(ValueError, match="at least five"):
        spiral_substrate.fit_quantity(FIVE, values, scales,
                                      "c_end of 3 turns")


@pytest.mark.parametrize("value, scale", [
    (NAN, 1e-15), (INF, 1e-15), (-INF, 1e-15), (1e-15, 0.0),
    (1e-15, -1e-15), (1e-15, NAN)])
def test_fit_refuses_bad_value_or_scale(value, scale):
    values = known_values(FIVE)
    scales = list(values)
    values[2], scales[2] = value, scale
    with pytest.raises(ValueError, match="finite"):
        spiral_substrate.fit_quantity(FIVE, values, scales,
                                      "c_end of 3 turns")


@pytest.mark.parametrize("turns, label, known, unit, spread", [
    (1, "g_lateral of 1 turns", (0.0123456, 1.1, 0.2, -0.3, 0.0), 1e-3, 1),
    (3, "c_middle of 3 turns", KNOWN, 1e-15, 2)])
def test_fit_recovers_known_monomial(turns, label, known, unit, spread):
    geometries = grid_group(turns)
    values = [spiral_model.monomial(spiral, known, unit)
              for spiral in geometries]
    coefficients, worst = spiral_substrate.fit_quantity(
        geometries, values, [spread * value for value in values], label)
    assert worst < 1e-6
    assert coefficients[0] == pytest.approx(known[0], rel=1e-5)
    assert list(coefficients[1:]) == pytest.approx(known[1:], abs=1e-5)

# ----------------------------------------------------------------------------
# Table reader
# ----------------------------------------------------------------------------
# Line 10 of the committed table is its eighth row.

ROW_LINE = 10


def table_copy(tmp_path: Path, column: int | None = None,
               text: str | None = None) -> Path:
    lines = TABLE.read_text().split("\n")
    if column is not None:
        fields = lines[ROW_LINE - 1].split(",")
        if text is None:
            del fields[column]
        else:
            fields[column] = text
        lines[ROW_LINE - 1] = ",".join(fields)
    path = tmp_path / "substrate.csv"
    path.write_text("\n".join(lines))
    return path


def test_copy_of_table_reads(tmp_path, table):
    assert spiral_substrate.read_solves(table_copy(tmp_path)) == table


def test_missing_table_refused(tmp_path):
    path = tmp_path / "none.csv"
    with pytest.raises(ValueError) as failure:
        spiral_substrate.read_solves(path)
    assert str(path) in str(failure.value)


def test_wrong_header_refused(tmp_path):
    path = tmp_path / "substrate.csv"
    path.write_text(TABLE.read_text().replace("g_total_mS", "g_sum_mS"))
    with pytest.raises(ValueError, match="header") as failure:
        spiral_substrate.read_solves(path)
    assert str(path) in str(failure.value)


def test_table_without_rows_refused(tmp_path):
    path = tmp_path / "substrate.csv"
    path.write_text("\n".join(TABLE.read_text().split("\n")[:2]) + "\n")
    with pytest.raises(ValueError, match="no rows"):
        spiral_substrate.read_solves(path)


@pytest.mark.parametrize("column, text", [
    (4, "nan"), (4, "abc"), (11, "inf"), (7, ""), (11, None),
    (0, "nan"), (0, "1.0"), (2, "-16"), (3, "3.5"), (3, "6")])
def test_garbled_row_refused(tmp_path, column, text):
    path = table_copy(tmp_path, column, text)
    with pytest.raises(ValueError) as failure:
        spiral_substrate.read_solves(path)
    assert f"{path} line {ROW_LINE}:" in str(failure.value)

# ----------------------------------------------------------------------------
# Temperature law
# ----------------------------------------------------------------------------


def test_silicon_conductance_at_corners():
    assert spiral_model.silicon_conductance(27.0) == 1.0
    assert spiral_model.silicon_conductance(125.0) < 1.0
    assert spiral_model.silicon_conductance(-40.0) > 1.0


@pytest.mark.parametrize("temperature", [-40.0, 27.0, 125.0])
def test_silicon_conductance_follows_mobility(temperature):
    law = ((temperature + 273.15) / 300.15) ** -2.2
    assert spiral_model.silicon_conductance(temperature) == pytest.approx(
        law, rel=0.004)

# ----------------------------------------------------------------------------
# End network lines
# ----------------------------------------------------------------------------


class Element(NamedTuple):
    name: str
    nodes: frozenset
    value: float
    parameters: dict


def parse(line: str) -> Element:
    name, first, second, value, *rest = line.split()
    return Element(name, frozenset((first, second)), float(value),
                   dict(item.split("=") for item in rest))


def test_end_network_lines():
    spiral = Spiral(4, 2.1, 50.5, 3)
    ends, substrate = ("la1", "lb1"), "sub1"
    parsed = [parse(line) for line in spiral_model.end_network(
        "L1", ends, substrate, spiral)]
    e = spiral_model.elements(spiral)
    assert len(parsed) == 8
    for element in parsed:
        assert element.name[0] in "RC" and len(element.nodes) == 2

    # one oxide capacitor from each lead end to its own inner node
    inner = []
    for end in ends:
        (oxide,) = [element for element in parsed if end in element.nodes]
        assert oxide.name[0] == "C"
        assert oxide.value == pytest.approx(e.cox_end, rel=1e-5)
        (node,) = oxide.nodes - {end}
        inner.append(node)
    assert len(set(inner)) == 2
    assert not set(inner) & {*ends, substrate}

    # lateral R and C from each inner node to one end node
    lateral = [element for element in parsed
               if element.nodes & set(inner) and not element.nodes & set(ends)]
    assert len(lateral) == 4
    (end_node,) = {node for element in lateral
                   for node in element.nodes} - set(inner)
    assert end_node not in {*ends, substrate}
    for node in inner:
        pair = sorted((element.name[0], element.value) for element in lateral
                      if element.nodes == {node, end_node})
        assert [kind for kind, _ in pair] == ["C", "R"]
        assert pair[0][1] == pytest.approx(e.c_lateral, rel=1e-5)
        assert pair[1][1] == pytest.approx(1 / e.g_lateral, rel=1e-5)

    # end node to the substrate net
    path = sorted((element.name[0], element.value) for element in parsed
                  if substrate in element.nodes)
    assert [kind for kind, _ in path] == ["C", "R"]
    assert all(element.nodes == {end_node, substrate} for element in parsed
               if substrate in element.nodes)
    assert path[0][1] == pytest.approx(e.c_end, rel=1e-5)
    assert path[1][1] == pytest.approx(1 / e.g_end, rel=1e-5)

    # temperature law on every resistor, no lead straight to the substrate
    for element in parsed:
        assert not {ends[0], substrate} <= element.nodes
        assert not {ends[1], substrate} <= element.nodes
        if element.name[0] == "R":
            assert set(element.parameters) == {"tc1", "tc2"}
            assert float(element.parameters["tc1"]) == pytest.approx(
                spiral_model.SILICON_TC1, rel=1e-5)
            assert float(element.parameters["tc2"]) == pytest.approx(
                spiral_model.SILICON_TC2, rel=1e-5)
        else:
            assert not element.parameters

# ----------------------------------------------------------------------------
# Coupling between the two nodes
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("geometry", [Spiral(4, 5, 60.5, 3),
                                      Spiral(4, 2.1, 43, 4)],
                         ids=["spiral_test", "L4"])
def test_node_coupling_left_out_within_one_percent(geometry):
    # the model leaves out the element between the end and middle nodes;
    # with it the self-resonance moves by under 1 %
    conductance, capacitance = spiral_substrate.node_coupling(geometry)
    assert conductance > 0 and capacitance > 0
    plain = spiral_model.self_resonance(geometry)
    coupled = spiral_model.self_resonance(
        geometry, node_coupling=(conductance, capacitance))
    assert coupled < plain
    assert coupled == pytest.approx(plain, rel=0.01)
