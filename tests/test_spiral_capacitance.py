# ----------------------------------------------------------------------------
# test_spiral_capacitance.py   fitted track capacitances against solves
# ----------------------------------------------------------------------------

import csv
import math
import re
from pathlib import Path

import pytest

from abirs import field2d, ngspice
from abirs import spiral_capacitance as fits

TABLE = Path(__file__).parents[1] / "doc" / "spiral_capacitance_fit.csv"
COMMAND = ("python -m abirs.spiral_capacitance --fit "
           "doc/spiral_capacitance_fit.csv")
POINTS = [(4.0, 2.1), (5.0, 2.1), (7.0, 2.8), (2.5, 4.5), (9.2, 3.3)]

# ----------------------------------------------------------------------------
# Against the solver
# ----------------------------------------------------------------------------


def test_geometry_matches_kit_stack():
    section = field2d.kit_stack()
    for layer, (bottom, top) in section.metals.items():
        if layer in fits.HEIGHT:
            assert fits.HEIGHT[layer] == pytest.approx(bottom, rel=1e-9)
    bottom, top = section.metals["TopMetal2"]
    assert fits.THICKNESS == pytest.approx(top - bottom, rel=1e-9)
    gap, permittivity = field2d.plate_gap()
    assert fits.OXIDE == pytest.approx(gap, rel=1e-9)
    assert fits.PERMITTIVITY == pytest.approx(
        field2d.EPSILON_0 * permittivity, rel=1e-12)


@pytest.mark.parametrize("w, s", POINTS)
def test_fits_against_fresh_solves(w, s):
    for sample in fits._bundle_samples((w, s)):
        fitted = getattr(fits, sample.quantity)(w, s)
        assert sample.quantity != "lead_pair" or sample.layer == "TopMetal1"
        assert fitted == pytest.approx(
            sample.value, rel=fits.LARGEST_ERROR[sample.quantity]), sample
    for layer in ("TopMetal2", "TopMetal1"):
        solved = field2d.bundle(w, s, 1, layer)[0, 0]
        assert fits.ground_single(w, layer) == pytest.approx(
            solved, rel=fits.LARGEST_ERROR["ground_single"])


def test_crossing_against_fresh_solves():
    w1, w2 = 3.3, 7.5
    solved = field2d.crossing(w1, w2)
    assert fits.crossing(w1, w2) == pytest.approx(
        solved, rel=fits.LARGEST_ERROR["crossing"])
    gap, _ = field2d.plate_gap()
    assert solved > fits.PERMITTIVITY * w1 * w2 * 1e-6 / gap


def test_typical_values():
    # w 4 um, s 2.1 um, in pF/m
    assert fits.coupling(4, 2.1) * 1e12 == pytest.approx(86.3, abs=0.1)
    assert fits.ground_edge(4, 2.1) * 1e12 == pytest.approx(45.5, abs=0.1)
    assert fits.ground_inner(4, 2.1) * 1e12 == pytest.approx(22.4, abs=0.1)
    assert fits.ground_single(4) * 1e12 == pytest.approx(72.9, abs=0.1)
    assert fits.second(4, 2.1) / fits.coupling(4, 2.1) < 0.05
    assert fits.lead_pair(4, 2.1) * 1e12 == pytest.approx(
        -field2d.bundle(4, 2.1, 2, "TopMetal1")[0, 1] * 1e12, rel=0.03)

# ----------------------------------------------------------------------------
# SPICE expressions
# ----------------------------------------------------------------------------

SPICE_POINTS = [(2.1, 2.1), (4.0, 2.1), (10.0, 5.0), (6.3, 3.7)]


def spice_cases():
    cases = []
    for index, (w, s) in enumerate(SPICE_POINTS):
        width, gap = f"wa{index}", f"sa{index}"
        cases += [
            (f"coupling{index}", fits.spice_coupling(width, gap),
             fits.coupling(w, s)),
            (f"second{index}", fits.spice_second(width, gap),
             fits.second(w, s)),
            (f"leads{index}", fits.spice_lead_pair(width, gap),
             fits.lead_pair(w, s)),
            (f"pair{index}", fits.spice_ground_pair(width, gap),
             fits.ground_pair(w, s)),
            (f"edge{index}", fits.spice_ground_edge(width, gap),
             fits.ground_edge(w, s)),
            (f"inner{index}", fits.spice_ground_inner(width, gap),
             fits.ground_inner(w, s)),
            (f"singletwo{index}", fits.spice_ground_single("TopMetal2", width),
             fits.ground_single(w, "TopMetal2")),
            (f"singleone{index}", fits.spice_ground_single("TopMetal1", width),
             fits.ground_single(w, "TopMetal1")),
            (f"crossing{index}", fits.spice_crossing(width, gap),
             fits.crossing(w, s)),
        ]
    return cases


def test_default_parameter_names():
    assert "(w)" in fits.spice_coupling() and "(s)" in fits.spice_coupling()
    assert "(w1)" in fits.spice_crossing() and "(w2)" in fits.spice_crossing()


def test_spice_expressions_in_ngspice(tmp_path):
    cases = spice_cases()
    lines = ["* spiral capacitance forms"]
    for index, (w, s) in enumerate(SPICE_POINTS):
        lines.append(f".param wa{index}={w}e-6 sa{index}={s}e-6")
    for name, text, _ in cases:
        assert len(text) < 400
        lines.append(f".csparam {name}={{{text}}}")
    lines += ["r1 1 0 1", "v1 1 0 1", ".control", "set numdgt=12", "op"]
    lines += [f"print {name}" for name, _, _ in cases]
    lines += [".endc", ".end", ""]
    output = ngspice.run("\n".join(lines), tmp_path / "forms")
    found = ngspice.figures(output)
    values = ngspice.require(found, *(name for name, _, _ in cases))
    for (name, _, expected), value in zip(cases, values):
        assert value == pytest.approx(expected, rel=1e-6), name


def test_spice_text_tokens():
    # numbers, parameter names, pow() and + - * / only
    for _, text, _ in spice_cases():
        bare = re.sub(ngspice.NUMBER, "", re.sub(r"\b[ws]a\d\b", "", text))
        assert set(re.findall(r"[A-Za-z_]\w*", bare)) <= {"pow"}, text
        assert set(re.sub(r"[A-Za-z_]\w*", "", bare)) <= set("+-*/(),"), text

# ----------------------------------------------------------------------------
# Range and bad input
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("w, s", [(2.1, 2.1), (10.0, 5.0), (2.1, 5.0),
                                  (2.09, 2.097), (10.04, 5.02)])
def test_range_edges_accepted(w, s):
    # a size read back from a drawn layout may sit a grid step outside
    assert fits.coupling(w, s) > 0
    assert fits.ground_inner(w, s) > 0
    assert fits.crossing(w, w) > 0


@pytest.mark.parametrize("function, arguments, message", [
    (fits.coupling, (2.088, 3.0), "w 2.088 um outside"),
    (fits.coupling, (10.06, 3.0), "w 10.06 um outside"),
    (fits.ground_edge, (4.0, 2.088), "s 2.088 um outside"),
    (fits.ground_inner, (4.0, 5.03), "s 5.03 um outside"),
    (fits.lead_pair, (4.0, 2.088), "s 2.088 um outside"),
    (fits.ground_pair, (math.nan, 3.0), "w nan um outside"),
    (fits.second, ("wide", 3.0), "w 'wide' is not a number"),
    (fits.second, (None, 3.0), "w None is not a number"),
    (fits.ground_single, (1.0,), "w 1 um outside"),
    (fits.ground_single, (4.0, "Metal5"), "layer must be"),
    (fits.ground_single, (4.0, "nokit"), "layer must be"),
    (fits.crossing, (4.0, 12.0), "w2 12 um outside"),
    (fits.crossing, (-4.0, 4.0), "w1 -4 um outside"),
    (fits.extension, (4.0, "Metal1"), "layer must be"),
])
def test_refused(function, arguments, message):
    with pytest.raises(ValueError, match=message):
        function(*arguments)


@pytest.mark.parametrize("solved, fitted, expected", [
    ([1.0, 2.0], [1.1, 2.0], 0.1),
    ([2.0, 1.0], [2.0, 1.1], 0.1),
    ([1.0, 2.0], [1.05, 1.8], 0.1),
    ([2.0, 1.0], [1.8, 1.05], 0.1),
])
def test_largest_error(solved, fitted, expected):
    assert fits.largest_error(solved, fitted) == pytest.approx(expected)


@pytest.mark.parametrize("solved, fitted", [
    ([], []), ([1.0], [1.0, 2.0]), ([0.0], [1.0]), ([1.0], [math.nan])])
def test_largest_error_bad_input(solved, fitted):
    with pytest.raises(ValueError, match="must be"):
        fits.largest_error(solved, fitted)


def test_fit_without_samples():
    with pytest.raises(ValueError, match="no samples of coupling"):
        fits.fit([])

# ----------------------------------------------------------------------------
# Fit table and generator
# ----------------------------------------------------------------------------


def read_table(path):
    lines = Path(path).read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines
                               if not line.startswith("#")))
    return comments, rows


def table_value(row):
    w, quantity = float(row["w_um"]), row["quantity"]
    if quantity == "ground_single":
        return fits.ground_single(w, row["layer"]) * 1e12
    if quantity == "extension":
        return fits.extension(w, row["layer"])
    if quantity == "crossing":
        return fits.crossing(w, float(row["w2_um"])) * 1e15
    return getattr(fits, quantity)(w, float(row["s_um"])) * 1e12


def test_table_matches_module():
    comments, rows = read_table(TABLE)
    assert comments[0] == f"# Generated by {COMMAND}; do not edit."
    for name in ("COUPLING", "SECOND", "GROUND_PAIR", "GROUND_EDGE",
                 "GROUND_INNER", "GROUND_SINGLE", "EXTENSION"):
        assert f"# {name} = {getattr(fits, name)}" in comments
    worst = {}
    for row in rows:
        assert float(row["fitted"]) == pytest.approx(table_value(row),
                                                     abs=1e-4), row
        error = abs(float(row["error_pct"])) / 100
        worst[row["quantity"]] = max(worst.get(row["quantity"], 0), error)
    assert set(worst) == set(fits.LARGEST_ERROR)
    for quantity, error in worst.items():
        assert error <= fits.LARGEST_ERROR[quantity], quantity
        assert error > fits.LARGEST_ERROR[quantity] - 0.0011, quantity


def test_generator_on_small_grid(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(fits, "FIT_WIDTHS", (4.0, 8.0))
    monkeypatch.setattr(fits, "FIT_GAPS", (2.1, 4.0))
    path = tmp_path / "small.csv"
    assert fits.main(["--fit", str(path), "--workers", "1"]) == 0
    printed = capsys.readouterr().out
    assert "COUPLING = (" in printed and "LARGEST_ERROR = {" in printed
    comments, rows = read_table(path)
    assert comments[0] == (f"# Generated by python -m abirs.spiral_capacitance"
                           f" --fit {path}; do not edit.")
    counts = {}
    for row in rows:
        counts[row["quantity"]] = counts.get(row["quantity"], 0) + 1
    # per (w, s): 10 pairs, 6 second pairs, one pair track, 3 edge, 6 inner
    assert counts == {"coupling": 40, "lead_pair": 4, "second": 24,
                      "ground_pair": 4,
                      "ground_edge": 12, "ground_inner": 24,
                      "ground_single": 4, "extension": 4, "crossing": 4}


# ----------------------------------------------------------------------------
# Closing line of the fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("errors", [
    {"coupling": 0.043, "crossing": 0.002},
    {"crossing": 0.002, "coupling": 0.043},
])
def test_summary_takes_the_largest_error(errors):
    line = fits.summary(errors, 61.4)
    assert "largest error 4.30 % (coupling)" in line and line.endswith("61 s")


def test_summary_without_errors_fails():
    with pytest.raises(ValueError, match="no errors"):
        fits.summary({}, 1.0)
