# ----------------------------------------------------------------------------
# test_spiral_model.py   spiral model in Python and ngspice
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from abirs import ngspice, spiral_model, stack
from abirs.spiral_geometry import (GeometryError, Spiral, centerline,
                                   conductor_length)

LIBRARY = Path(__file__).resolve().parents[1] / "models" / "inductor2.lib"
GEOMETRIES = [Spiral(5, 2.1, 60, 3), Spiral(4, 2.1, 50, 2),
              Spiral(8, 3, 90, 2)]
IDS = ["w5s2.1d60n3", "w4s2.1d50n2", "w8s3d90n2"]
OMEGA = 2 * math.pi * spiral_model.DESIGN_FREQUENCY


def instance(name: str, nodes: str, geometry: Spiral, postsim: int = 0) -> str:
    return (f"X{name} {nodes} inductor2 w={geometry.w * 1e-6!r} "
            f"s={geometry.s * 1e-6!r} d={geometry.d * 1e-6!r} "
            f"nr_r={geometry.turns} postsim={postsim}")


def deck(body: list[str], control: list[str]) -> str:
    return "\n".join(["* spiral model test", f".include {LIBRARY}", *body,
                      ".control", *control, ".endc", ".end", ""])


def element_prints(name: str) -> list[str]:
    lines = []
    for label, device in (("ls", "l.x{}.ls[inductance]"),
                          ("rw", "r.x{}.rs[resistance]"),
                          ("ru", "r.x{}.ru[resistance]"),
                          ("rv", "r.x{}.rv[resistance]"),
                          ("cs", "c.x{}.cs[capacitance]"),
                          ("cp", "c.x{}.cpa[capacitance]"),
                          ("cpb", "c.x{}.cpb[capacitance]"),
                          ("rp", "r.x{}.rpa[resistance]"),
                          ("rpm", "r.x{}.rpa[m]")):
        lines += [f"let {label}_{name} = @{device.format(name)}",
                  f"print {label}_{name}"]
    lines += [f"let rs_{name} = rw_{name} + ru_{name} + rv_{name}",
              f"print rs_{name}"]
    return lines

# ----------------------------------------------------------------------------
# Equation 2 and element values against ngspice
# ----------------------------------------------------------------------------


@pytest.fixture(scope="module", params=GEOMETRIES, ids=IDS)
def grounded(request, tmp_path_factory):
    """Zin with LB and SUB grounded at 33 GHz and around resonance."""
    geometry = request.param
    resonance = spiral_model.self_resonance(geometry)
    control = []
    for label, frequency in (("f0", spiral_model.DESIGN_FREQUENCY),
                             ("below", 0.98 * resonance),
                             ("above", 1.02 * resonance)):
        control += [f"ac lin 1 {frequency!r} {frequency!r}",
                    f"let zr_{label} = real(v(la))",
                    f"let zi_{label} = imag(v(la))",
                    f"print zr_{label} zi_{label}"]
    text = deck([instance("1", "la 0 0", geometry), "I1 0 la dc 0 ac 1"],
                control + element_prints("1"))
    output = ngspice.run(text, tmp_path_factory.mktemp("grounded"))
    return geometry, ngspice.figures(output)


def test_q_equation2_matches_ngspice(grounded):
    geometry, found = grounded
    real, imag = ngspice.require(found, "zr_f0", "zi_f0")
    assert spiral_model.q_equation2(geometry) == pytest.approx(imag / real, rel=0.01)


def test_self_resonance_is_where_reactance_turns(grounded):
    geometry, found = grounded
    below, above = ngspice.require(found, "zi_below", "zi_above")
    assert below > 0 > above


def test_python_and_spice_elements_agree(grounded):
    geometry, found = grounded
    elements = spiral_model.elements(geometry)
    ls, rs, cs, cp, cpb, rp, multiplier = ngspice.require(
        found, "ls_1", "rs_1", "cs_1", "cp_1", "cpb_1", "rp_1", "rpm_1")
    assert ls == pytest.approx(elements.ls, rel=1e-3)
    assert rs == pytest.approx(elements.rs, rel=1e-3)
    assert cs == pytest.approx(elements.cs, rel=1e-3)
    assert cp == pytest.approx(elements.cp, rel=1e-3)
    assert cpb == pytest.approx(elements.cp, rel=1e-3)
    assert rp == pytest.approx(elements.rp, rel=1e-3)
    assert multiplier == 1


@pytest.mark.parametrize("temperature", [-40.0, 125.0])
def test_rs_follows_temperature_in_ngspice(temperature, tmp_path):
    # DC through the series branch with the substrate branch opened, so
    # that v(la) per ampere is the temperature-adjusted Rs
    geometry = GEOMETRIES[0]
    body = [instance("1", "la 0 0", geometry, postsim=1), "I1 0 la dc 1",
            f".temp {temperature}"]
    found = ngspice.figures(ngspice.run(
        deck(body, ["op", "let series = v(la)", "print series"]), tmp_path))
    series = ngspice.require(found, "series")[0]
    assert series == pytest.approx(spiral_model.series_resistance(
        geometry, temperature=temperature), rel=1e-3)
    nominal = spiral_model.series_resistance(geometry)
    assert (series > nominal) == (temperature > 27)


def test_every_turn_count_evaluates(tmp_path):
    geometries = [Spiral(3, 2.1, 40, n) for n in range(1, 7)]
    body = [instance(str(n), f"a{n} 0 0", geometry)
            for n, geometry in enumerate(geometries, 1)]
    body += [f"I{n} 0 a{n} dc 0 ac 1" for n in range(1, 7)]
    control = ["ac lin 1 33e9 33e9"]
    for n in range(1, 7):
        control += element_prints(str(n))
    found = ngspice.figures(ngspice.run(deck(body, control), tmp_path))
    for n, geometry in enumerate(geometries, 1):
        elements = spiral_model.elements(geometry)
        assert found[f"ls_{n}"] == pytest.approx(elements.ls, rel=1e-3)
        assert found[f"rs_{n}"] == pytest.approx(elements.rs, rel=1e-3)
        assert found[f"cs_{n}"] == pytest.approx(elements.cs, rel=1e-3,
                                                 abs=1e-21)
        assert found[f"cp_{n}"] == pytest.approx(elements.cp, rel=1e-3)


def test_seven_turns_stop_ngspice(tmp_path):
    body = [instance("1", "a 0 0", Spiral(3, 2.1, 40, 7)),
            "I1 0 a dc 0 ac 1"]
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck(body, ["ac lin 1 33e9 33e9", "print v(a)"]),
                    tmp_path)
    with pytest.raises(ValueError):
        spiral_model.elements(Spiral(3, 2.1, 40, 7))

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
    assert ("LA LB SUB w=5e-6 s=2.1e-6 d=60e-6 nr_r=3 postsim=0"
            in first.splitlines()[0])


def test_write_library(tmp_path):
    path = tmp_path / "inductor2.lib"
    assert spiral_model.main(["--write-lib", str(path)]) == 0
    assert path.read_text() == spiral_model.spice_library()

# ----------------------------------------------------------------------------
# postsim against explicit substrate branches
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("geometry", GEOMETRIES, ids=IDS)
def test_postsim_with_branches_matches_model(geometry, tmp_path):
    # Model (m), postsim=1 with explicit branches (x) and postsim=1 alone
    # (n), with LB grounded (g) or open (o). SUB returns through 50 ohm, so
    # that a branch wired to ground instead of SUB shows.
    cases = ["gm", "gx", "gn", "om", "ox"]
    body = []
    for name in cases:
        lb = "0" if name[0] == "g" else f"b{name}"
        postsim = 0 if name[1] == "m" else 1
        body += [instance(name, f"a{name} {lb} s{name}", geometry, postsim),
                 f"I{name} 0 a{name} dc 0 ac 1",
                 f"RS{name} s{name} 0 50"]
        if name[1] == "x":
            for end, node in (("a", f"a{name}"), ("b", lb)):
                body += spiral_model.substrate_network(f"{end}{name}", node,
                                                 f"s{name}", geometry)
    control = ["ac lin 1 33e9 33e9"]
    for name in cases:
        control += [f"let zr_{name} = real(v(a{name}))",
                    f"let zi_{name} = imag(v(a{name}))",
                    f"print zr_{name} zi_{name}"]
    found = ngspice.figures(ngspice.run(deck(body, control), tmp_path))
    impedance = {name: complex(*ngspice.require(found, f"zr_{name}",
                                                f"zi_{name}"))
                 for name in cases}

    for label in "go":
        model, explicit = impedance[f"{label}m"], impedance[f"{label}x"]
        assert abs(explicit - model) < 0.01 * abs(model)
    # without the branches the model must differ well past the tolerance
    assert abs(impedance["gn"] - impedance["gm"]) > 0.02 * abs(impedance["gm"])

# ----------------------------------------------------------------------------
# Element formulas against independent forms
# ----------------------------------------------------------------------------


# spiral_test, the corners of the fit range that can be drawn, and its middle
FIT_CASES = [Spiral(5, 2.1, 60, 3),
             Spiral(5, 2.1, 51, 2), Spiral(5, 2.1, 120, 4),
             Spiral(5, 4, 60, 4), Spiral(10, 2.1, 92, 2),
             Spiral(10, 4, 101, 4), Spiral(10, 4, 120, 2),
             Spiral(7, 3, 82, 3)]


@pytest.mark.parametrize("geometry", FIT_CASES,
                         ids=[f"w{g.w}s{g.s}d{g.d}n{g.turns}"
                              for g in FIT_CASES])
def test_refit_wheeler_against_drawn_sum(geometry):
    assert spiral_model.in_fit_range(geometry)
    assert spiral_model.wheeler_inductance(geometry) == pytest.approx(
        spiral_model.drawn_inductance(geometry), rel=0.03)


def test_tank_of_the_56_um_cell():
    # The 56 um switch cell has Coff = 23.58 fF (cell_ac at tt and 27 C),
    # so Ls = 0.986 nH resonates it at 33 GHz. A 5 um, 2.1 um, three-turn
    # spiral is sized for that Ls with the published coefficients and with
    # the refit ones, and each is resonated with the drawn partial sum.
    from scipy.optimize import brentq
    coff = 23.58e-15
    target = 1 / ((2 * math.pi * spiral_model.DESIGN_FREQUENCY) ** 2 * coff)

    def sized(k1, k2):
        inner = brentq(lambda d: spiral_model._wheeler(
            Spiral(5, 2.1, d, 3), k1, k2) - target, 51, 200)
        return Spiral(5, 2.1, round(inner, 1), 3)

    resonance = {}
    for label, (k1, k2) in (("published", (2.25, 3.55)),
                            ("refit", (spiral_model.K1, spiral_model.K2))):
        geometry = sized(k1, k2)
        drawn = spiral_model.drawn_inductance(geometry)
        resonance[label] = 1 / (2 * math.pi * math.sqrt(drawn * coff))
        print(f"{label}: d = {geometry.d} um, drawn Ls {drawn * 1e12:.0f} "
              f"pH, tank at {resonance[label] / 1e9:.2f} GHz, Q(33 GHz) "
              f"{spiral_model.q_equation2(geometry):.1f}")
    assert resonance["published"] > 1.03 * spiral_model.DESIGN_FREQUENCY
    assert resonance["refit"] == pytest.approx(
        spiral_model.DESIGN_FREQUENCY, rel=0.015)


def test_wheeler_value():
    assert spiral_model.wheeler_inductance(GEOMETRIES[0]) == pytest.approx(
        1.0041e-9, rel=1e-3)


def test_fit_range_edges():
    inside = Spiral(5, 2.1, 60, 3)
    assert spiral_model.in_fit_range(inside)
    assert spiral_model.in_fit_range(Spiral(10, 4, 120, 4))
    assert spiral_model.in_fit_range(Spiral(5, 2.1, 51, 2))
    for outside in (Spiral(4.9, 2.1, 60, 3), Spiral(10.1, 2.1, 100, 3),
                    Spiral(5, 2.0, 60, 3), Spiral(5, 4.1, 60, 3),
                    Spiral(5, 2.1, 50.9, 3), Spiral(5, 2.1, 121, 3),
                    Spiral(5, 2.1, 60, 1), Spiral(5, 2.1, 60, 5)):
        assert not spiral_model.in_fit_range(outside)


def test_fit_finds_known_coefficients_and_worst_error():
    geometries = FIT_CASES[:4]
    exact = [spiral_model._wheeler(g, 2.0, 3.0) for g in geometries]
    k1, k2, worst = spiral_model.fit_wheeler(geometries, exact)
    assert (k1, k2) == pytest.approx((2.0, 3.0), abs=2e-4)
    assert worst < 1e-4

    # one sum 5 % low, then the same sum moved to the other end of the list
    for index in (0, 3):
        skewed = list(exact)
        skewed[index] *= 0.95
        k1, k2, worst = spiral_model.fit_wheeler(geometries, skewed)
        errors = [spiral_model._wheeler(g, k1, k2) / value - 1
                  for g, value in zip(geometries, skewed)]
        assert worst == pytest.approx(max(abs(e) for e in errors), rel=1e-9)
        assert 0.01 < worst < 0.05


@pytest.mark.parametrize("count, sums, words", [
    (0, [], "one sum for each"), (2, [1e-9], "one sum for each"),
    (2, [1e-9, 0.0], "positive finite"), (2, [1e-9, math.nan],
                                          "positive finite"),
    (2, [1e-9, "1e-9"], "positive finite"),
])
def test_fit_rejects_bad_sums(count, sums, words):
    with pytest.raises(ValueError, match=words):
        spiral_model.fit_wheeler(FIT_CASES[:count], sums)


def test_fit_table_is_current():
    table = Path(__file__).resolve().parents[1] / spiral_model.FIT_TABLE
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# Generated by python -m abirs.spiral_model")
    assert lines[1].startswith(f"# K1 = {spiral_model.K1}, "
                               f"K2 = {spiral_model.K2},")
    rows = lines[3:]
    assert len(rows) == len(spiral_model.fit_grid())
    worst = max(abs(float(row.split(",")[-1])) for row in rows)
    assert worst <= 3.0


@pytest.mark.parametrize("geometry", GEOMETRIES, ids=IDS)
def test_substrate_branch_is_series_oxide_and_silicon(geometry):
    cox, csi, rsi = spiral_model.substrate_parts(geometry)
    series = (1 / (1j * OMEGA * cox)
              + 1 / (1 / rsi + 1j * OMEGA * csi))
    rp, cp = spiral_model.substrate_branch(geometry)
    assert 1 / series == pytest.approx(1 / rp + 1j * OMEGA * cp, rel=1e-9)

    area = conductor_length(geometry) * geometry.w
    assert cox / (area / 2) == pytest.approx(3.232e-18, rel=1e-3)
    assert rsi * csi == pytest.approx(
        stack.SUBSTRATE_RESISTIVITY * stack.SILICON_PERMITTIVITY
        * stack.EPSILON_0, rel=1e-9)
    radius = (math.sqrt(2 * (math.sqrt(2) - 1) / math.pi)
              * geometry.outer_diameter)
    assert csi == pytest.approx(
        2 * stack.SILICON_PERMITTIVITY * stack.EPSILON_0 * radius * 1e-6,
        rel=1e-9)


def test_q_equation2_against_impedance():
    # equation 2 is the exact Q of the one-port with LB grounded
    geometry = GEOMETRIES[0]
    e = spiral_model.elements(geometry)
    admittance = (1 / (e.rs + 1j * OMEGA * e.ls) + 1j * OMEGA * (e.cs + e.cp)
                  + 1 / e.rp)
    impedance = 1 / admittance
    assert spiral_model.q_equation2(geometry) == pytest.approx(
        impedance.imag / impedance.real, rel=1e-9)

# ----------------------------------------------------------------------------
# Cs against a segment-by-segment sum over the centre line
# ----------------------------------------------------------------------------


def segment_sum(geometry: Spiral) -> tuple[float, float]:
    """Sidewall and underpass capacitance summed over centre-line segments."""
    winding = centerline(geometry)[1:-1]
    positions, total = [], 0.0
    for segment in winding:
        positions.append(total)
        total += segment.length
    top = [(segment, position) for segment, position in zip(winding, positions)
           if segment.layer == "TopMetal2"]

    def unit(segment):
        return ((segment.end[0] - segment.start[0]) / segment.length,
                (segment.end[1] - segment.start[1]) / segment.length)

    per_length = (stack.EPSILON_0 * stack.OXIDE_PERMITTIVITY
                  * stack.TM2_THICKNESS / (geometry.s * 1e-6))
    sidewall = 0.0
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
            ends = [(x_second + (u - begin) * sense - x_first - u) / total
                    for u in (low, high)]
            mean_square = (ends[0] ** 2 + ends[0] * ends[1] + ends[1] ** 2) / 3
            sidewall += per_length * (high - low) * 1e-6 * mean_square

    plate = (stack.EPSILON_0 * stack.OXIDE_PERMITTIVITY / stack.TM1_TM2_OXIDE
             * geometry.w ** 2 * 1e-12)
    underpass = 0.0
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
                difference = (x_upper + along_upper * upper.length - x_lower
                              - along_lower * lower.length) / total
                underpass += plate * difference ** 2
    return sidewall, underpass


@pytest.mark.parametrize("geometry", GEOMETRIES, ids=IDS)
def test_cs_closed_form_against_segment_sum(geometry):
    sidewall, underpass = segment_sum(geometry)
    assert underpass > 0 and sidewall > 10 * underpass
    assert spiral_model.sidewall_capacitance(geometry) == pytest.approx(
        sidewall, rel=0.05)
    assert spiral_model.underpass_capacitance(geometry) == pytest.approx(
        underpass, rel=0.05)
    assert spiral_model.elements(geometry).cs == pytest.approx(
        sidewall + underpass, rel=0.05)


def test_terms_follow_closed_form():
    # path distances and facing losses as written in the method document
    for n in range(1, spiral_model.MAX_TURNS + 1):
        sidewall = spiral_model.sidewall_terms(n)
        crossing = spiral_model.crossover_terms(n)
        assert len(sidewall) == len(crossing) == n - 1
        for k in range(n - 1):
            a = 8 * (n - 1 - k)
            b = -16 * sum(range(k + 1, n))
            term = sidewall[k]
            assert abs(term.a) == a
            assert term.b * (1 if term.a > 0 else -1) == b + 2 * n + 1 - 2 * k
            assert crossing[k] == (a, b + 2 * n - 3 - 2 * k)
            if k == 0 and n == 2:
                loss = (1, 0, 1)
            elif k == 0:
                loss = (1.5, 0, 0.5)
            elif k == n - 2:
                loss = (1.5, 0.25, 0)
            else:
                loss = (2, 0, 0)
            assert (term.via, term.pitch, term.lead) == loss


def test_single_turn_has_no_cs():
    geometry = Spiral(3, 2.1, 40, 1)
    assert segment_sum(geometry) == (0.0, 0.0)
    assert spiral_model.elements(geometry).cs == 0.0

# ----------------------------------------------------------------------------
# Invalid geometries
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("geometry", [
    Spiral(5, 2.1, 60, 0), Spiral(-5, 2.1, 60, 3),
    Spiral(math.nan, 2.1, 60, 3),
    Spiral(5, math.nan, 60, 3), Spiral(5, 2.1, math.inf, 3),
], ids=["turns0", "negative_w", "nan_w", "nan_s", "inf_d"])
@pytest.mark.parametrize("function", [
    spiral_model.elements, spiral_model.q_equation2, spiral_model.substrate_branch,
    spiral_model.wheeler_inductance, spiral_model.self_resonance,
])
def test_invalid_geometry_raises(geometry, function):
    with pytest.raises(GeometryError):
        function(geometry)
