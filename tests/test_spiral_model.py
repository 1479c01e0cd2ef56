# ----------------------------------------------------------------------------
# test_spiral_model.py   spiral model in Python and ngspice
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from abirs import ngspice, spiral_model, stack
from abirs.spiral_geometry import (GeometryError, Spiral, centerline,
                                   least_inner_diameter)

import crosssection

LIBRARY = Path(__file__).resolve().parents[1] / "models" / "inductor2.lib"
GEOMETRIES = [Spiral(5, 2.1, 60, 3), Spiral(4, 2.1, 50, 2),
              Spiral(8, 3, 90, 2)]
IDS = ["w5s2.1d60n3", "w4s2.1d50n2", "w8s3d90n2"]
FOUR_TURNS = Spiral(4, 2.1, 42.5, 4)
OMEGA = 2 * math.pi * spiral_model.DESIGN_FREQUENCY


def instance(name: str, nodes: str, geometry: Spiral, postsim: int = 0,
             sections: int = 2) -> str:
    return (f"X{name} {nodes} inductor2 w={geometry.w * 1e-6!r} "
            f"s={geometry.s * 1e-6!r} d={geometry.d * 1e-6!r} "
            f"nr_r={geometry.turns} postsim={postsim} sections={sections}")


def deck(body: list[str], control: list[str]) -> str:
    return "\n".join(["* spiral model test", f".include {LIBRARY}", *body,
                      ".control", *control, ".endc", ".end", ""])


def impedance_prints(label: str, node: str, other: str = "") -> list[str]:
    voltage = f"v({node})" + (f" - v({other})" if other else "")
    return [f"let zr_{label} = real({voltage})",
            f"let zi_{label} = imag({voltage})",
            f"print zr_{label} zi_{label}"]


def found_impedance(found: dict, label: str) -> complex:
    return complex(*ngspice.require(found, f"zr_{label}", f"zi_{label}"))

# ----------------------------------------------------------------------------
# Python two-port against ngspice
# ----------------------------------------------------------------------------
# The same element formulas are written twice, in Python for the sizing and
# in the library's parameter expressions, so the two must give the same
# impedance with LB grounded and across the leads, in both section forms.

FREQUENCIES = (1e9, 26.5e9, 40e9, 52e9)


@pytest.mark.parametrize("temperature", [-40.0, 27.0, 125.0])
def test_python_and_spice_impedance_agree(temperature, tmp_path):
    geometries = GEOMETRIES + [FOUR_TURNS, Spiral(3, 2.1, 40, 1),
                               Spiral(3, 2.1, 40, 5), Spiral(2.1, 2.1, 16, 1),
                               Spiral(10, 5, 120, 5)]
    body, control = [f".temp {temperature}"], []
    for index, geometry in enumerate(geometries):
        for sections in (1, 2):
            name = f"{index}s{sections}"
            body += [instance(f"G{name}", f"g{name} 0 0", geometry,
                              sections=sections),
                     f"IG{name} 0 g{name} dc 0 ac 1",
                     instance(f"A{name}", f"a{name} b{name} 0", geometry,
                              sections=sections),
                     f"IA{name} b{name} a{name} dc 0 ac 1"]
    for step, frequency in enumerate(FREQUENCIES):
        control.append(f"ac lin 1 {frequency!r} {frequency!r}")
        for index in range(len(geometries)):
            for sections in (1, 2):
                name = f"{index}s{sections}"
                control += impedance_prints(f"g{name}f{step}", f"g{name}")
                control += impedance_prints(f"a{name}f{step}", f"a{name}",
                                            f"b{name}")
    found = ngspice.figures(ngspice.run(deck(body, control), tmp_path))
    for index, geometry in enumerate(geometries):
        for sections in (1, 2):
            name = f"{index}s{sections}"
            for step, frequency in enumerate(FREQUENCIES):
                for label, grounded in (("g", True), ("a", False)):
                    spice = found_impedance(found, f"{label}{name}f{step}")
                    python = spiral_model.impedance(
                        geometry, frequency, temperature, sections, grounded)
                    assert abs(spice - python) < 1e-5 * abs(python), (
                        f"{geometry} sections {sections} {label} "
                        f"{frequency:g} Hz: {spice} against {python}")


def test_q_equation2_matches_one_section(tmp_path):
    # equation 2 is the exact Q of one section, so it is held to an
    # instance with sections=1, spiral_test among the geometries
    body, control = [], [f"ac lin 1 {spiral_model.DESIGN_FREQUENCY!r} "
                         f"{spiral_model.DESIGN_FREQUENCY!r}"]
    geometries = GEOMETRIES + [FOUR_TURNS, Spiral(4, 5, 60.5, 3)]
    for index, geometry in enumerate(geometries):
        body += [instance(str(index), f"a{index} 0 0", geometry, sections=1),
                 f"I{index} 0 a{index} dc 0 ac 1"]
        control += impedance_prints(str(index), f"a{index}")
    found = ngspice.figures(ngspice.run(deck(body, control), tmp_path))
    for index, geometry in enumerate(geometries):
        z = found_impedance(found, str(index))
        assert spiral_model.q_equation2(geometry) == pytest.approx(
            z.imag / z.real, rel=0.01)


def test_q_equation2_differs_from_the_sectioned_model():
    # the reason the choosers rank by the sectioned two-port
    geometry = GEOMETRIES[0]
    assert abs(spiral_model.q_equation2(geometry)
               / spiral_model.quality(geometry) - 1) > 0.02


@pytest.mark.parametrize("geometry", GEOMETRIES + [FOUR_TURNS],
                         ids=IDS + ["w4s2.1d42.5n4"])
def test_self_resonance_is_where_reactance_turns(geometry, tmp_path):
    resonance = spiral_model.self_resonance(geometry)
    body = [instance("1", "la 0 0", geometry), "I1 0 la dc 0 ac 1"]
    control = []
    for label, frequency in (("below", 0.99 * resonance),
                             ("above", 1.01 * resonance)):
        control += [f"ac lin 1 {frequency!r} {frequency!r}"]
        control += impedance_prints(label, "la")
    found = ngspice.figures(ngspice.run(deck(body, control), tmp_path))
    assert found_impedance(found, "below").imag > 0
    assert found_impedance(found, "above").imag < 0


def test_across_resonance_lies_above_grounded():
    for geometry in GEOMETRIES + [FOUR_TURNS]:
        assert (spiral_model.self_resonance(geometry, grounded=False)
                > spiral_model.self_resonance(geometry))


@pytest.mark.parametrize("temperature", [-40.0, 125.0])
def test_rs_follows_temperature_in_ngspice(temperature, tmp_path):
    # DC through the series branch with the substrate branches open, so
    # that v(la) per ampere is the temperature-adjusted DC resistance
    geometry = GEOMETRIES[0]
    body = [instance("1", "la 0 0", geometry, postsim=1), "I1 0 la dc 1",
            f".temp {temperature}"]
    found = ngspice.figures(ngspice.run(
        deck(body, ["op", "let series = v(la)", "print series"]), tmp_path))
    series = ngspice.require(found, "series")[0]
    assert series == pytest.approx(spiral_model.series_resistance(
        geometry, 0.0, temperature), rel=1e-6)
    nominal = spiral_model.series_resistance(geometry, 0.0)
    assert (series > nominal) == (temperature > 27)


def test_re_z_from_transient_matches_ac(tmp_path):
    # A small 30 GHz current into LA with LB grounded. Re(Z) is read from
    # the last two periods of the transient by a discrete Fourier sum, so
    # a series resistance that followed an earlier analysis would show.
    geometry = GEOMETRIES[0]
    frequency = 30e9
    body = [instance("1", "la 0 0", geometry),
            f"I1 0 la dc 0 ac 1 sin(0 1m {frequency!r})"]
    period = 1 / frequency
    control = [f"ac lin 1 {frequency!r} {frequency!r}"]
    control += impedance_prints("ac", "la")
    control += [f"tran {period / 200!r} {40 * period!r} {38 * period!r} "
                f"{period / 200!r}",
                "linearize v(la)",
                "wrdata tran.txt v(la)"]
    found = ngspice.figures(ngspice.run(deck(body, control), tmp_path))
    ac = found_impedance(found, "ac")
    data = np.loadtxt(tmp_path / "tran.txt")
    time, voltage = data[:, 0], data[:, 1]
    phase = 2 * math.pi * frequency * time
    step = time[1] - time[0]
    span = time[-1] - time[0] + step
    inphase = 2 * np.sum(voltage * np.sin(phase)) * step / span / 1e-3
    assert inphase == pytest.approx(ac.real, rel=0.03)


def test_every_turn_count_evaluates(tmp_path):
    counts = range(1, spiral_model.MAX_TURNS + 1)
    geometries = [Spiral(3, 2.1, 40, n) for n in counts]
    body = [instance(str(n), f"a{n} 0 0", geometry)
            for n, geometry in zip(counts, geometries)]
    body += [f"I{n} 0 a{n} dc 0 ac 1" for n in counts]
    control = ["ac lin 1 33e9 33e9"]
    for n in counts:
        control += impedance_prints(str(n), f"a{n}")
    found = ngspice.figures(ngspice.run(deck(body, control), tmp_path))
    for n, geometry in zip(counts, geometries):
        assert found_impedance(found, str(n)) == pytest.approx(
            spiral_model.impedance(geometry, 33e9), rel=1e-5)


def test_turns_past_the_model_stop_ngspice(tmp_path):
    past = Spiral(3, 2.1, 40, spiral_model.MAX_TURNS + 1)
    body = [instance("1", "a 0 0", past), "I1 0 a dc 0 ac 1"]
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck(body, ["ac lin 1 33e9 33e9", "print v(a)"]),
                    tmp_path)
    with pytest.raises(ValueError):
        spiral_model.elements(past)


def test_sections_other_than_one_or_two_refused():
    for sections in (0, 3):
        with pytest.raises(ValueError, match="1 or 2 sections"):
            spiral_model.elements(GEOMETRIES[0], sections)

# ----------------------------------------------------------------------------
# Generated library
# ----------------------------------------------------------------------------


def test_committed_library_is_current():
    assert LIBRARY.read_text() == spiral_model.spice_library()


def test_library_layout():
    text = spiral_model.spice_library()
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by abirs.spiral_model")
    assert lines[2].startswith("* inductor2.lib")
    first = text[text.index(".subckt inductor2 "):
                 text.index(".ends inductor2")]
    second = text[text.index(".subckt inductor "):
                  text.index(".ends inductor\n")]
    assert first.replace("inductor2", "inductor") == second
    assert ("LA LB SUB w=5e-6 s=2.1e-6 d=60e-6 nr_r=3 postsim=0 sections=2"
            in first.splitlines()[0])


def test_write_library(tmp_path):
    path = tmp_path / "inductor2.lib"
    assert spiral_model.main(["--write-lib", str(path)]) == 0
    assert path.read_text() == spiral_model.spice_library()

# ----------------------------------------------------------------------------
# The extraction's spiral against the schematic's
# ----------------------------------------------------------------------------


# the five geometries of the element table of the method
ELEMENT_TABLE = [Spiral(4, 5, 60.5, 3), Spiral(5, 2.1, 60, 3),
                 Spiral(4, 2.1, 50, 2), Spiral(8, 3, 90, 2),
                 Spiral(4, 2.1, 43, 4)]


@pytest.mark.parametrize("geometry", ELEMENT_TABLE,
                         ids=[f"w{g.w}s{g.s}d{g.d}n{g.turns}"
                              for g in ELEMENT_TABLE])
def test_postsim_with_end_network_matches_model(geometry, tmp_path):
    # Model (m), postsim=1 with the extraction's end node network (x) and
    # postsim=1 alone (n), with LB grounded (g) or open (o). SUB returns
    # through 50 ohm, so that an element wired to ground instead of SUB
    # shows.
    cases = ["gm", "gx", "gn", "om", "ox"]
    body = []
    for name in cases:
        lb = "0" if name[0] == "g" else f"b{name}"
        postsim = 0 if name[1] == "m" else 1
        body += [instance(name, f"a{name} {lb} s{name}", geometry, postsim),
                 f"I{name} 0 a{name} dc 0 ac 1",
                 f"RS{name} s{name} 0 50"]
        if name[1] == "x":
            body += spiral_model.end_network(name, (f"a{name}", lb),
                                             f"s{name}", geometry)
    frequencies = np.linspace(26.5e9, 52e9, 18)
    control = [f"ac lin {len(frequencies)} {float(frequencies[0])!r} "
               f"{float(frequencies[-1])!r}"]
    for name in cases:
        control += [f"let zr_{name} = real(v(a{name}))",
                    f"let zi_{name} = imag(v(a{name}))",
                    f"wrdata {name}.txt zr_{name} zi_{name}"]
    ngspice.run(deck(body, control), tmp_path)
    impedance = {}
    for name in cases:
        # wrdata writes frequency and value for each vector
        rows = np.loadtxt(tmp_path / f"{name}.txt", ndmin=2)
        assert rows.shape == (len(frequencies), 4), f"{name}: {rows.shape}"
        impedance[name] = rows[:, 1] + 1j * rows[:, 3]
    for label in "go":
        model, explicit = impedance[f"{label}m"], impedance[f"{label}x"]
        assert np.max(np.abs(explicit - model) / np.abs(model)) < 1e-3
    # without the branches the model must differ well past the tolerance
    assert np.max(np.abs(impedance["gn"] - impedance["gm"])
                  / np.abs(impedance["gm"])) > 0.01

# ----------------------------------------------------------------------------
# Element formulas against independent forms
# ----------------------------------------------------------------------------


# the first spiral_test, the corners of the fit range that can be drawn,
# the four spirals of spdt_ka and points between the grid's
FIT_CASES = [Spiral(5, 2.1, 60, 3),
             Spiral(2.1, 2.1, 16, 1), Spiral(10, 5, 120, 1),
             Spiral(2.1, 5, 120, 2), Spiral(10, 2.1, 92, 2),
             Spiral(2.1, 2.1, 27, 5), Spiral(10, 5, 120, 5),
             Spiral(4, 2.1, 50.5, 3), Spiral(4, 2.1, 66, 2),
             Spiral(4, 2.1, 43, 4), Spiral(7, 3.5, 82, 3),
             Spiral(2.5, 4.5, 56, 4), Spiral(9, 2.5, 110, 2)]


@pytest.mark.parametrize("geometry", FIT_CASES,
                         ids=[f"w{g.w}s{g.s}d{g.d}n{g.turns}"
                              for g in FIT_CASES])
def test_inductance_against_drawn_sum(geometry):
    assert spiral_model.in_fit_range(geometry)
    assert spiral_model.series_inductance(geometry) == pytest.approx(
        spiral_model.drawn_inductance(geometry), rel=0.03)


def random_geometries(count: int, seed: int) -> list[Spiral]:
    """Drawable geometries drawn evenly over the fitted range, d on the
    0.5 um step of the chooser."""
    import random
    draw, found = random.Random(seed), []
    while len(found) < count:
        turns = draw.randint(1, spiral_model.MAX_TURNS)
        w = round(draw.uniform(*spiral_model.FIT_RANGE["w"]), 1)
        s = round(draw.uniform(*spiral_model.FIT_RANGE["s"]), 1)
        low = max(15.0, math.ceil(least_inner_diameter(w, s, turns) * 2) / 2)
        if low < spiral_model.FIT_RANGE["d"][1]:
            top = spiral_model.FIT_RANGE["d"][1]
            found.append(Spiral(w, s, round(draw.uniform(low, top) * 2) / 2,
                                turns))
    return found


def test_inductance_between_grid_points():
    errors = [spiral_model.series_inductance(geometry)
              / spiral_model.drawn_inductance(geometry) - 1
              for geometry in random_geometries(24, 20261223)]
    print(f"24 geometries off the grid: largest error "
          f"{max(abs(e) for e in errors) * 100:.2f} %")
    assert max(abs(e) for e in errors) < 0.025


def test_tank_of_the_56_um_cell():
    # The 56 um switch cell has Coff = 23.58 fF (cell_ac at tt and 27 C),
    # so Ls = 0.986 nH resonates it at 33 GHz. A 5 um, 2.1 um, three-turn
    # spiral is sized for that Ls with the published Wheeler coefficients
    # and with the model, and each is resonated with the drawn partial sum.
    from scipy.optimize import brentq
    coff = 23.58e-15
    target = 1 / ((2 * math.pi * spiral_model.DESIGN_FREQUENCY) ** 2 * coff)

    def published(spiral):
        inner, outer = spiral.d * 1e-6, spiral.outer_diameter * 1e-6
        return (2.25 * stack.MU_0 * 9 * (outer + inner) / 2
                / (1 + 3.55 * (outer - inner) / (outer + inner)))

    resonance = {}
    for label, value in (("published", published),
                         ("model", spiral_model.series_inductance)):
        inner = brentq(lambda d: value(Spiral(5, 2.1, d, 3)) - target,
                       51, 120)
        geometry = Spiral(5, 2.1, round(inner, 1), 3)
        drawn = spiral_model.drawn_inductance(geometry)
        resonance[label] = 1 / (2 * math.pi * math.sqrt(drawn * coff))
        print(f"{label}: d = {geometry.d} um, drawn Ls {drawn * 1e12:.0f} "
              f"pH, tank at {resonance[label] / 1e9:.2f} GHz, Q(33 GHz) "
              f"{spiral_model.q_equation2(geometry):.1f}")
    assert resonance["published"] > 1.03 * spiral_model.DESIGN_FREQUENCY
    assert resonance["model"] == pytest.approx(
        spiral_model.DESIGN_FREQUENCY, rel=0.015)


def test_inductance_value():
    # the first turn count's monomial, by hand
    beta, *powers = spiral_model.INDUCTANCE[3]
    geometry = GEOMETRIES[0]
    outer = geometry.outer_diameter
    hand = beta * 1e-12 * (outer ** powers[0] * geometry.w ** powers[1]
                           * ((outer + geometry.d) / 2) ** powers[2]
                           * geometry.s ** powers[3])
    assert spiral_model.series_inductance(geometry) == pytest.approx(
        hand, rel=1e-12)
    assert spiral_model.series_inductance(geometry) == pytest.approx(
        0.99e-9, rel=0.02)


EDGES = [Spiral(2.1, 2.1, 60, 3), Spiral(10, 5, 120, 5),
         Spiral(2.1, 2.1, 16, 1)]
OUTSIDE = [(Spiral(2.09, 2.1, 60, 3), "w 2.09 um is under"),
           (Spiral(10.01, 2.1, 100, 3), "w 10.01 um is over"),
           (Spiral(5, 2.09, 60, 3), "s 2.09 um is under"),
           (Spiral(5, 5.01, 60, 3), "s 5.01 um is over"),
           (Spiral(5, 2.1, 120.01, 3), "d 120.01 um is over"),
           (Spiral(2.1, 2.1, 60, 6), "turns 6 is over")]


def test_fit_range_edges():
    for inside in EDGES:
        assert spiral_model.in_fit_range(inside)
        spiral_model.check_fit_range(inside, "edge")
    for outside, words in OUTSIDE:
        assert not spiral_model.in_fit_range(outside)
        with pytest.raises(spiral_model.FitRangeError,
                           match=f"spiral test: {words}"):
            spiral_model.check_fit_range(outside, "test")
    assert not spiral_model.in_fit_range(Spiral(2.1, 2.1, 14.99, 1))


def monomial_sums(geometries, coefficients):
    return [spiral_model.monomial(g, coefficients) for g in geometries]


def test_fit_finds_known_coefficients_and_worst_error():
    geometries = [g for g in spiral_model.fit_grid() if g.turns == 3][::7]
    known = (9.5, -1.6, -0.07, 2.76, -0.03)
    coefficients, worst = spiral_model.fit_monomial(
        geometries, monomial_sums(geometries, known))
    assert coefficients == pytest.approx(known, abs=2e-4)
    assert worst < 1e-4

    # one sum 5 % low, then the same sum moved to the other end of the list
    for index in (0, len(geometries) - 1):
        skewed = monomial_sums(geometries, known)
        skewed[index] *= 0.95
        coefficients, worst = spiral_model.fit_monomial(geometries, skewed)
        errors = [spiral_model.monomial(g, coefficients) / value - 1
                  for g, value in zip(geometries, skewed)]
        assert worst == pytest.approx(max(abs(e) for e in errors), rel=1e-9)
        assert 0.005 < worst < 0.05


THREE = [g for g in FIT_CASES if g.turns == 3]


@pytest.mark.parametrize("geometries, sums, words", [
    ([], [], "at least five"), (THREE[:4], [1e-9] * 4, "at least five"),
    (FIT_CASES[:6], [1e-9] * 6, "one turn count"),
    (THREE[:1] * 5, [1e-9] * 4 + [0.0], "positive finite"),
    (THREE[:1] * 5, [1e-9] * 4 + [math.nan], "positive finite"),
    (THREE[:1] * 5, [1e-9] * 4 + ["1e-9"], "positive finite"),
])
def test_fit_rejects_bad_sums(geometries, sums, words):
    with pytest.raises(ValueError, match=words):
        spiral_model.fit_monomial(geometries, sums)


def test_fit_table_is_current():
    table = Path(__file__).resolve().parents[1] / spiral_model.FIT_TABLE
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# Generated by python -m abirs.spiral_model")
    for turns, (beta, a1, a2, a3, a4) in spiral_model.INDUCTANCE.items():
        assert (f"{turns} turns beta {beta} a1 {a1} a2 {a2} a3 {a3} a4 {a4} "
                "largest error") in lines[1]
    rows = lines[3:]
    assert len(rows) == len(spiral_model.fit_grid())
    worst = max(abs(float(row.split(",")[-1])) for row in rows)
    assert worst <= 2.5


# ----------------------------------------------------------------------------
# Capacitance weights against a sum over the centre line
# ----------------------------------------------------------------------------
# The closed forms share each coupling and each capacitance to the silicon
# among LA, M and LB by the sections' linear shape functions. Here the same
# sums are taken segment by segment along the drawn centre line, with the
# voltage along the path, as an independent reckoning of the path offsets
# and facing lengths.


def path_positions(geometry: Spiral):
    """Winding segments with their start on the path, the path measured
    from the middle of the outer flat at LA, and the path length."""
    winding = centerline(geometry)[1:-1]
    start = geometry.pitch / 2
    positions = []
    for segment in winding:
        positions.append(start)
        start += segment.length
    return winding, positions, start + geometry.pitch / 2


def shape(position: float, length: float) -> np.ndarray:
    """Shape functions of LA, M and LB at a path position."""
    u = position / length
    if u <= 0.5:
        return np.array([1 - 2 * u, 2 * u, 0.0])
    return np.array([0.0, 2 - 2 * u, 2 * u - 1])


def coupling_sums(geometry: Spiral, per_length: float, crossing: float):
    """Two-section capacitances LA-M and LA-LB and the one-section
    capacitance, from the facing TopMetal2 segments and the crossovers."""
    winding, positions, total = path_positions(geometry)
    top = [(segment, position) for segment, position
           in zip(winding, positions) if segment.layer == "TopMetal2"]

    def unit(segment):
        return ((segment.end[0] - segment.start[0]) / segment.length,
                (segment.end[1] - segment.start[1]) / segment.length)

    matrix = np.zeros((3, 3))
    single = 0.0

    def add(first: float, second: float, c: float):
        nonlocal single
        a = shape(first, total) - shape(second, total)
        matrix[:] += c * np.outer(a, a)
        single += c * ((first - second) / total) ** 2

    for index, (first, x_first) in enumerate(top):
        ux, uy = unit(first)
        for second, x_second in top[index + 1:]:
            vx, vy = unit(second)
            if abs(ux * vy - uy * vx) > 1e-9:
                continue
            offset = (second.start[0] - first.start[0],
                      second.start[1] - first.start[1])
            distance = abs(offset[1] * ux - offset[0] * uy)
            if abs(distance - geometry.pitch) > 1e-6:
                continue
            sense = ux * vx + uy * vy
            begin = offset[0] * ux + offset[1] * uy
            finish = begin + sense * second.length
            low = max(0.0, min(begin, finish))
            high = min(first.length, max(begin, finish))
            if high <= low:
                continue
            # Gauss points along the facing stretch
            for node, weight in zip(*np.polynomial.legendre.leggauss(4)):
                along = low + (node + 1) / 2 * (high - low)
                add(x_first + along, x_second + (along - begin) * sense,
                    per_length * (high - low) * 1e-6 * weight / 2)

    for lower, x_lower in zip(winding, positions):
        if lower.layer != "TopMetal1":
            continue
        r = (lower.end[0] - lower.start[0], lower.end[1] - lower.start[1])
        for upper, x_upper in top:
            q = (upper.end[0] - upper.start[0], upper.end[1] - upper.start[1])
            across = r[0] * q[1] - r[1] * q[0]
            if abs(across) < 1e-12:
                continue
            offset = (upper.start[0] - lower.start[0],
                      upper.start[1] - lower.start[1])
            along_lower = (offset[0] * q[1] - offset[1] * q[0]) / across
            along_upper = (offset[0] * r[1] - offset[1] * r[0]) / across
            if 0 < along_lower < 1 and 0 < along_upper < 1:
                add(x_upper + along_upper * upper.length,
                    x_lower + along_lower * lower.length, crossing)
    return -matrix[0, 1], -matrix[0, 2], single


def ground_sums(geometry: Spiral, values: dict) -> tuple[float, float]:
    """Capacitance to the silicon on LA with two sections, and in all."""
    winding, positions, total = path_positions(geometry)
    end = whole = 0.0
    for segment, position in zip(winding, positions):
        if segment.layer != "TopMetal2":
            continue
        turn = crosssection.segment_turn(geometry, segment)
        c = values[spiral_model.turn_kind(turn, geometry.turns)] * 1e-6
        for node, weight in zip(*np.polynomial.legendre.leggauss(4)):
            along = (node + 1) / 2 * segment.length
            piece = c * segment.length * weight / 2
            whole += piece
            end += piece * shape(position + along, total)[0]
    return end, whole


CASES = GEOMETRIES + [FOUR_TURNS, Spiral(6, 4, 70, 5)]
CASE_IDS = IDS + ["w4s2.1d42.5n4", "w6s4d70n5"]


@pytest.mark.parametrize("geometry", CASES, ids=CASE_IDS)
def test_coupling_weights_against_segment_sum(geometry):
    values = dict(spiral_model.per_length(geometry), leads=0.0)
    section, across, single = spiral_model._turn_couplings(geometry, values)
    sums = coupling_sums(geometry, values["coupling"], values["crossing"])
    assert section == pytest.approx(sums[0], rel=0.05)
    assert across == pytest.approx(sums[1], rel=0.05)
    assert single == pytest.approx(sums[2], rel=0.05)


@pytest.mark.parametrize("geometry", CASES, ids=CASE_IDS)
def test_ground_weights_against_segment_sum(geometry):
    values = spiral_model.per_length(geometry)
    end, whole = spiral_model._ground_weights(geometry, values)
    sums = ground_sums(geometry, values)
    assert whole == pytest.approx(sums[1], rel=0.05)
    assert end == pytest.approx(sums[0], rel=0.05)


def test_single_turn_has_no_turn_coupling():
    geometry = Spiral(3, 2.1, 40, 1)
    values = dict(spiral_model.per_length(geometry), leads=0.0)
    assert spiral_model._turn_couplings(geometry, values) == (0.0, 0.0, 0.0)
    assert coupling_sums(geometry, 1.0, 1.0) == (0.0, 0.0, 0.0)


def test_two_sections_keep_the_linear_energy():
    # with the voltage linear along the path both forms store the same
    # energy: LA-M and M-LB see half the lead voltage
    for geometry in CASES:
        e2 = spiral_model.elements(geometry, 2)
        e1 = spiral_model.elements(geometry, 1)
        assert e2.c_section / 2 + e2.c_across == pytest.approx(
            e1.c_across, rel=1e-9)
        assert e2.cox_end * 2 + e2.cox_middle == pytest.approx(
            e1.cox_end * 2 + e1.cox_middle, rel=1e-9)

# ----------------------------------------------------------------------------
# Section coupling
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("geometry", [Spiral(4, 2.1, 49, 3), FOUR_TURNS,
                                      Spiral(10, 5, 100, 2),
                                      Spiral(2.1, 2.1, 30, 5)],
                         ids=["w4n3", "w4n4", "w10n2", "w2.1n5"])
def test_section_coupling_fit_against_drawn(geometry):
    assert spiral_model.section_coupling(geometry) == pytest.approx(
        spiral_model.drawn_section_coupling(geometry), abs=0.035)


def test_section_halves_sum_to_the_drawn_inductance():
    from abirs import inductance
    first, second = spiral_model.drawn_sections(FOUR_TURNS)
    total = inductance.partial_sum(first + second, 0.0)
    assert total == pytest.approx(spiral_model.drawn_inductance(FOUR_TURNS),
                                  rel=1e-9)


def test_coupling_table_is_current():
    table = Path(__file__).resolve().parents[1] / spiral_model.COUPLING_TABLE
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# Generated by python -m abirs.spiral_model "
                               "--fit-coupling")
    for turns, coefficients in enumerate(spiral_model.SECTION_COUPLING, 1):
        a, b, c = coefficients
        assert f"{turns} turns a {a:g} b {b:g} c {c:g}" in lines[1]
    assert len(lines[3:]) == len(spiral_model.coupling_grid())


SMALL_COUPLING_GRID = {"w": (4.0, 10.0), "s": (2.1, 5.0), "d": (30.0, 80.0),
                       "turns": (1, 2)}


def test_coupling_fit_holds_the_drawn_k(tmp_path, monkeypatch, capsys):
    path = tmp_path / "coupling.csv"
    fits = spiral_model.write_coupling_table(path, 1, SMALL_COUPLING_GRID)
    assert sorted(fits) == [1, 2]
    grid = spiral_model.coupling_grid(SMALL_COUPLING_GRID)

    # k as the model computes it, from the fitted coefficients
    coupling = list(spiral_model.SECTION_COUPLING)
    for turns, (a, b, c, _) in fits.items():
        coupling[turns - 1] = (a, b, c)
    monkeypatch.setattr(spiral_model, "SECTION_COUPLING", tuple(coupling))

    table = path.read_text().splitlines()
    written = {(float(row[0]), float(row[1]), float(row[2]), int(row[3])):
               (float(row[4]), float(row[5])) for row in
               (line.split(",") for line in table[3:])}
    assert len(written) == len(grid)
    for turns, (a, b, c, worst) in fits.items():
        assert f"{turns} turns a {a} b {b} c {c}" in table[1]
        spirals = [spiral for spiral in grid if spiral.turns == turns]
        drawn = np.array([spiral_model.drawn_section_coupling(spiral)
                          for spiral in spirals])
        fitted = np.array([spiral_model.section_coupling(spiral)
                           for spiral in spirals])
        assert len(spirals) >= 6
        assert np.all(np.abs(fitted - drawn) <= worst + 1e-12)
        assert np.max(np.abs(fitted - drawn)) == pytest.approx(worst,
                                                               abs=1e-12)

        # The coefficients are rounded to 4 decimals and every column is
        # at most 1, so the normal equations hold to n times 3 times 0.5e-4.
        columns = np.array([spiral_model._coupling_columns(spiral)
                            for spiral in spirals])
        assert np.all(np.abs(columns) <= 1)
        normal = columns.T @ (fitted - drawn)
        assert np.all(np.abs(normal) <= len(spirals) * 1.5e-4)

        for spiral, k_drawn, k_fit in zip(spirals, drawn, fitted):
            key = (spiral.w, spiral.s, spiral.d, spiral.turns)
            assert written[key] == pytest.approx((k_drawn, k_fit), abs=5e-5)

    lines = capsys.readouterr().out.splitlines()
    assert [line.split(",")[0] for line in lines] == [
        "fit-coupling: 1 turns", "fit-coupling: 2 turns"]
    assert lines[1].endswith(" s")


def test_coupling_fit_command_prints_a_summary(tmp_path, monkeypatch,
                                               capsys):
    for key, values in SMALL_COUPLING_GRID.items():
        monkeypatch.setitem(spiral_model.COUPLING_GRID, key, values)
    path = tmp_path / "coupling.csv"
    assert spiral_model.main(["--fit-coupling", str(path),
                              "--workers", "1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[-1].startswith("fit-coupling: 14 spirals in 2 groups, "
                                "largest error 0.050 in k, ")
    assert len(path.read_text().splitlines()) == 3 + 14


@pytest.mark.parametrize("errors", [(0.02, 0.05), (0.05, 0.02)],
                         ids=["later", "earlier"])
def test_coupling_fit_summary_takes_the_largest_error(monkeypatch, capsys,
                                                      errors):
    fits = {turns: (0.5, 1.0, -5.0, error)
            for turns, error in enumerate(errors, 1)}
    monkeypatch.setattr(spiral_model, "write_coupling_table",
                        lambda path, workers: fits)
    assert spiral_model.main(["--fit-coupling", "unused.csv"]) == 0
    assert "in 2 groups, largest error 0.050 in k" in capsys.readouterr().out

# ----------------------------------------------------------------------------
# Self-resonance rule and chooser
# ----------------------------------------------------------------------------


def test_chooser_keeps_the_rule():
    spiral = spiral_model.choose(800e-12)
    assert spiral_model.self_resonance(spiral) >= 44e9
    assert spiral_model.series_inductance(spiral) == pytest.approx(
        800e-12, rel=0.02)


def test_chooser_refuses_an_inductance_under_the_rule():
    with pytest.raises(spiral_model.SpiralChoiceError,
                       match=r"no spiral of 1600 pH meets the self-resonance "
                             r"rule \(1.1 times 40 GHz, 44.0 GHz"):
        spiral_model.choose(1.6e-9)


def test_chooser_rule_follows_the_band():
    # a lower band top admits the spiral that 40 GHz refuses
    spiral = spiral_model.choose(1.6e-9, band_top=28e9)
    assert spiral_model.self_resonance(spiral) >= 1.1 * 28e9


def test_chooser_refuses_a_grid_outside_the_fit(monkeypatch):
    monkeypatch.setitem(spiral_model.CHOOSER_GRID, "w", (10.5,))
    with pytest.raises(spiral_model.FitRangeError,
                       match=r"spiral w 10.5 s 2.1 d 102 n 2 of the "
                             r"chooser: w 10.5 um is over the model's "
                             r"fitted range, which ends at 10 um"):
        spiral_model.choose(800e-12)


@pytest.mark.parametrize("asked", [0.0, -1e-9, math.nan, "1e-9", None])
def test_chooser_refuses_a_garbled_inductance(asked):
    with pytest.raises(spiral_model.SpiralChoiceError, match="positive"):
        spiral_model.choose(asked)


def test_rule_line_lists_a_spiral_under_the_rule():
    line = spiral_model.rule_line("L4", FOUR_TURNS)
    assert "under the rule's 44.0 GHz" in line
    chosen = spiral_model.choose(800e-12)
    assert "under" not in spiral_model.rule_line("L1", chosen)


def test_rule_line_gives_both_resonances():
    # spiral_test keeps the rule with its surface nodes and would break it
    # with them tied to SUB, which the line reports without listing
    geometry = Spiral(4, 5, 60.5, 3)
    line = spiral_model.rule_line("spiral_test", geometry)
    coupled = spiral_model.self_resonance(geometry)
    grounded = spiral_model.self_resonance(geometry, surface_grounded=True)
    assert grounded < spiral_model.least_resonance() < coupled
    assert (f"self-resonance {coupled / 1e9:.1f} GHz with LB grounded "
            f"({grounded / 1e9:.1f} GHz with the surface nodes grounded)"
            in line)
    assert "under" not in line


def test_grounded_surface_against_a_second_form():
    # With the surface nodes tied to SUB every oxide capacitance ends on
    # ground, so the two-port is the series branch with Cox_end at LA and
    # LB and Cox_mid at M, built here again from the elements alone.
    geometry = Spiral(4, 2.1, 50.5, 3)
    e = spiral_model.elements(geometry)

    def reactance(frequency):
        omega = 2 * math.pi * frequency
        # ladder_impedance holds both TopVia2 arrays
        series = (spiral_model.ladder_impedance(geometry, frequency) / 2
                  + 1j * omega * e.l_section)
        mutual = 1j * omega * e.k_section * e.l_section
        # LA-M and M-LB coupled inductors, LB grounded: nodes LA and M
        loop = np.linalg.inv(np.array([[series, mutual], [mutual, series]]))
        incidence = np.array([[1, -1], [0, 1]])
        matrix = incidence.T @ loop @ incidence
        cap = 1j * omega
        matrix = matrix + cap * np.array(
            [[e.c_section + e.c_across + e.cox_end, -e.c_section],
             [-e.c_section, 2 * e.c_section + e.cox_middle]])
        return np.linalg.solve(matrix, np.array([1, 0]))[0].imag

    low, high = 30e9, 50e9
    assert reactance(low) > 0 > reactance(high)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if reactance(middle) > 0 else (low, middle)
    found = spiral_model.self_resonance(geometry, surface_grounded=True)
    assert found == pytest.approx(low, rel=1e-4)

# ----------------------------------------------------------------------------
# Invalid geometries
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("geometry", [
    Spiral(5, 2.1, 60, 0), Spiral(-5, 2.1, 60, 3),
    Spiral(math.nan, 2.1, 60, 3),
    Spiral(5, math.nan, 60, 3), Spiral(5, 2.1, math.inf, 3),
], ids=["turns0", "negative_w", "nan_w", "nan_s", "inf_d"])
@pytest.mark.parametrize("function", [
    spiral_model.elements, spiral_model.q_equation2,
    spiral_model.surface_network,
    spiral_model.series_inductance, spiral_model.self_resonance,
    spiral_model.quality,
])
def test_invalid_geometry_raises(geometry, function):
    with pytest.raises(GeometryError):
        function(geometry)


def test_choose_from_the_command_line(capsys):
    assert spiral_model.main(["--choose", "1.0e-9"]) == 0
    assert "chosen: w 4 s 5 d 61.5 n 3" in capsys.readouterr().out
    assert spiral_model.main(["--choose", "1.6e-9"]) == 1
    assert "no spiral of 1600 pH" in capsys.readouterr().err
