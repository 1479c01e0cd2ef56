# ----------------------------------------------------------------------------
# spiral_capacitance.py   closed-form track capacitances of the spiral
# ----------------------------------------------------------------------------

import argparse
import contextlib
import csv
import math
import os
import sys
import time
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from typing import NamedTuple, Sequence

import numpy as np
from scipy.optimize import least_squares

from abirs import field2d, stack

UM = 1e-6

# ----------------------------------------------------------------------------
# Geometry of the forms, um
# ----------------------------------------------------------------------------
# h is the height of a track's bottom over the silicon surface, t the
# TopMetal2 thickness and tox the oxide between TopMetal1 and TopMetal2.
# The forms give capacitance per length over PERMITTIVITY.

HEIGHT = {
    "TopMetal2": round(stack.TM2_HEIGHT / UM, 9),
    "TopMetal1": round((stack.TM2_HEIGHT - stack.TM1_TM2_OXIDE
                        - stack.TM1_THICKNESS) / UM, 9),
}
THICKNESS    = round(stack.TM2_THICKNESS / UM, 9)
LOWER        = round(stack.TM1_THICKNESS / UM, 9)
OXIDE        = round(stack.TM1_TM2_OXIDE / UM, 9)
PERMITTIVITY = stack.EPSILON_0 * stack.OXIDE_PERMITTIVITY   # F/m

WIDTH_RANGE  = (2.1, 10.0)
GAP_RANGE    = (2.1, 5.0)
READBACK     = 0.005        # relative, of a range end
FIT_WIDTHS   = (2.1, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
FIT_GAPS     = (2.1, 2.5, 3.0, 3.5, 4.0, 5.0)
MAX_TRACKS   = 5

# ----------------------------------------------------------------------------
# Fitted coefficients
# ----------------------------------------------------------------------------
# Least-squares fits of the relative error to field2d.bundle over FIT_WIDTHS
# and FIT_GAPS with 1 to 5 tracks, made by python -m abirs.spiral_capacitance
# --fit doc/spiral_capacitance_fit.csv. With u = w / h and v = s / h:
#
#   coupling       t / s + a u^b v^-c
#   lead_pair      the same on TopMetal1 (t, h of TopMetal1)
#   second         coupling times a u^b v^c
#   ground_*       a u + b u^c v^d
#   ground_single  a u + b u^c
#   extension      dx / tox = a (w / tox)^b

COUPLING      = (0.37958, 0.17221, 0.65235)
LEAD_PAIR     = (0.65412, 0.1829, 0.60668)
SECOND        = (0.033908, -0.68367, 0.45476)
GROUND_PAIR   = (1.0204, 1.216, 0.024467, 0.1392)
GROUND_EDGE   = (1.0132, 1.2117, 0.047632, 0.15284)
GROUND_INNER  = (0.98754, 0.85941, -0.02574, 0.71763)
GROUND_SINGLE = {"TopMetal2": (1.013, 1.719, 0.040834),
                 "TopMetal1": (0.97558, 2.2259, 0.070568)}
EXTENSION     = {"TopMetal2": (1.2287, 0.020275),
                 "TopMetal1": (0.92321, 0.0097222)}

# Largest relative error over the fit grid, rounded up to 0.1 %. Ground
# capacitances are row sums of the Maxwell matrix, coupling and second are
# minus its first and second off-diagonals. At one w and s the solved values
# differ between the positions in the bundles by up to 7.4 % (coupling),
# 17 % (ground_inner) and 59 % (second). One form of w and s cannot follow
# that, so these three miss 3 %. The sum of the ground capacitances of a
# whole bundle of 2 to 5 tracks is within 3.0 % over the grid.

LARGEST_ERROR = {
    "coupling":      0.044,
    "lead_pair":     0.028,
    "second":        0.309,
    "ground_pair":   0.006,
    "ground_edge":   0.018,
    "ground_inner":  0.098,
    "ground_single": 0.001,
    "extension":     0.003,
    "crossing":      0.003,
}

# ----------------------------------------------------------------------------
# Forms
# ----------------------------------------------------------------------------
# Sizes in um here; every ratio is the same in metres, which the SPICE text
# uses.


def _coupling_form(p, w, s):
    h = HEIGHT["TopMetal2"]
    return THICKNESS / s + p[0] * (w / h) ** p[1] * (s / h) ** -p[2]


def _lead_form(p, w, s):
    h = HEIGHT["TopMetal1"]
    return LOWER / s + p[0] * (w / h) ** p[1] * (s / h) ** -p[2]


def _second_form(p, w, s, base=COUPLING):
    h = HEIGHT["TopMetal2"]
    base = _coupling_form(base, w, s)
    return base * p[0] * (w / h) ** p[1] * (s / h) ** p[2]


def _ground_form(p, w, s):
    h = HEIGHT["TopMetal2"]
    return p[0] * w / h + p[1] * (w / h) ** p[2] * (s / h) ** p[3]


def _single_form(p, w, layer):
    h = HEIGHT[layer]
    return p[0] * w / h + p[1] * (w / h) ** p[2]


def _extension_form(p, w):
    return OXIDE * p[0] * (w / OXIDE) ** p[1]


def _crossing_form(first, second, w1, w2):
    one = w1 + 2 * _extension_form(first, w1)
    two = w2 + 2 * _extension_form(second, w2)
    return PERMITTIVITY * one * two * UM / OXIDE

# ----------------------------------------------------------------------------
# Capacitances, w and s in um
# ----------------------------------------------------------------------------


def _in_range(name: str, value, limits: tuple[float, float]) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} {value!r} is not a number") from None
    # a size read back from a drawn layout may sit a grid step outside
    low, high = limits
    if not low * (1 - READBACK) <= value <= high * (1 + READBACK):
        raise ValueError(f"{name} {value:g} um outside the fitted range "
                         f"{low:g} to {high:g} um")
    return value


def _sizes(w, s) -> tuple[float, float]:
    return _in_range("w", w, WIDTH_RANGE), _in_range("s", s, GAP_RANGE)


def _layer(layer: str) -> str:
    if layer not in GROUND_SINGLE:
        raise ValueError(f"layer must be TopMetal2 or TopMetal1, "
                         f"got {layer!r}")
    return layer


def coupling(w: float, s: float) -> float:
    """Capacitance in F/m between adjacent TopMetal2 tracks."""
    return PERMITTIVITY * _coupling_form(COUPLING, *_sizes(w, s))


def lead_pair(w: float, s: float) -> float:
    """Capacitance in F/m between two TopMetal1 tracks s apart."""
    return PERMITTIVITY * _lead_form(LEAD_PAIR, *_sizes(w, s))


def second(w: float, s: float) -> float:
    """Capacitance in F/m between second neighbours (track k to k + 2)."""
    return PERMITTIVITY * _second_form(SECOND, *_sizes(w, s))


def ground_pair(w: float, s: float) -> float:
    """Capacitance in F/m to the silicon of either track of a pair."""
    return PERMITTIVITY * _ground_form(GROUND_PAIR, *_sizes(w, s))


def ground_edge(w: float, s: float) -> float:
    """Capacitance in F/m to the silicon of an edge track of 3 or more."""
    return PERMITTIVITY * _ground_form(GROUND_EDGE, *_sizes(w, s))


def ground_inner(w: float, s: float) -> float:
    """Capacitance in F/m to the silicon of an inner track."""
    return PERMITTIVITY * _ground_form(GROUND_INNER, *_sizes(w, s))


def ground_single(w: float, layer: str = "TopMetal2") -> float:
    """Capacitance in F/m to the silicon of a lone track on layer."""
    w = _in_range("w", w, WIDTH_RANGE)
    layer = _layer(layer)
    return PERMITTIVITY * _single_form(GROUND_SINGLE[layer], w, layer)


def extension(w: float, layer: str) -> float:
    """Fringe extension dx in um of a strip of width w, see field2d."""
    w = _in_range("w", w, WIDTH_RANGE)
    return _extension_form(EXTENSION[_layer(layer)], w)


def crossing(w1: float, w2: float) -> float:
    """Capacitance in F of a TopMetal1 strip w1 crossing under TopMetal2 w2.

    eps / tox (w1 + 2 dx1) (w2 + 2 dx2), with the extensions of
    field2d.fringe_extension as fitted here.
    """
    w1 = _in_range("w1", w1, WIDTH_RANGE)
    w2 = _in_range("w2", w2, WIDTH_RANGE)
    return _crossing_form(EXTENSION["TopMetal1"], EXTENSION["TopMetal2"],
                          w1, w2)

# ----------------------------------------------------------------------------
# SPICE expressions
# ----------------------------------------------------------------------------
# Parameters in metres, results in F/m (F for the crossing). Only products,
# quotients and pow() of positive bases are used, so the text is a valid
# ngspice .param expression.


def _number(value: float) -> str:
    text = repr(float(f"{value:.12g}"))
    return f"({text})" if value < 0 else text


def _ratio(name: str, scale_um: float) -> str:
    return f"({name})/{_number(scale_um * UM)}"


def _power(name: str, scale_um: float, exponent: float) -> str:
    return f"pow({_ratio(name, scale_um)},{_number(exponent)})"


def _spice_coupling_form(p, w: str, s: str) -> str:
    h = HEIGHT["TopMetal2"]
    return (f"({_number(THICKNESS * UM)}/({s})+{_number(p[0])}"
            f"*{_power(w, h, p[1])}*{_power(s, h, -p[2])})")


def _spice_ground_form(p, w: str, s: str) -> str:
    h = HEIGHT["TopMetal2"]
    return (f"({_number(p[0])}*{_ratio(w, h)}+{_number(p[1])}"
            f"*{_power(w, h, p[2])}*{_power(s, h, p[3])})")


def _spice_extension_form(p, w: str) -> str:
    return (f"{_number(OXIDE * UM)}*{_number(p[0])}"
            f"*{_power(w, OXIDE, p[1])}")


def spice_coupling(w: str = "w", s: str = "s") -> str:
    return f"{_number(PERMITTIVITY)}*{_spice_coupling_form(COUPLING, w, s)}"


def spice_lead_pair(w: str = "w", s: str = "s") -> str:
    h = HEIGHT["TopMetal1"]
    return (f"{_number(PERMITTIVITY)}*({_number(LOWER * UM)}/({s})"
            f"+{_number(LEAD_PAIR[0])}*{_power(w, h, LEAD_PAIR[1])}"
            f"*{_power(s, h, -LEAD_PAIR[2])})")


def spice_second(w: str = "w", s: str = "s") -> str:
    h = HEIGHT["TopMetal2"]
    return (f"{spice_coupling(w, s)}*{_number(SECOND[0])}"
            f"*{_power(w, h, SECOND[1])}*{_power(s, h, SECOND[2])}")


def spice_ground_pair(w: str = "w", s: str = "s") -> str:
    return f"{_number(PERMITTIVITY)}*{_spice_ground_form(GROUND_PAIR, w, s)}"


def spice_ground_edge(w: str = "w", s: str = "s") -> str:
    return f"{_number(PERMITTIVITY)}*{_spice_ground_form(GROUND_EDGE, w, s)}"


def spice_ground_inner(w: str = "w", s: str = "s") -> str:
    return (f"{_number(PERMITTIVITY)}"
            f"*{_spice_ground_form(GROUND_INNER, w, s)}")


def spice_ground_single(layer: str = "TopMetal2", w: str = "w") -> str:
    p, h = GROUND_SINGLE[_layer(layer)], HEIGHT[layer]
    return (f"{_number(PERMITTIVITY)}*({_number(p[0])}*{_ratio(w, h)}"
            f"+{_number(p[1])}*{_power(w, h, p[2])})")


def spice_crossing(w1: str = "w1", w2: str = "w2") -> str:
    one = _spice_extension_form(EXTENSION["TopMetal1"], w1)
    two = _spice_extension_form(EXTENSION["TopMetal2"], w2)
    return (f"{_number(PERMITTIVITY)}/{_number(OXIDE * UM)}"
            f"*(({w1})+2*{one})*(({w2})+2*{two})")

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------


class Sample(NamedTuple):
    quantity: str
    layer: str
    w: float         # um, TopMetal1 width for the crossing
    w2: float        # um, TopMetal2 width of the crossing, else nan
    s: float         # um, nan where it does not apply
    tracks: int
    track: int       # first track of the pair, or the track
    value: float     # F/m, um for extension, F for crossing


def _bundle_samples(point: tuple[float, float]) -> list[Sample]:
    w, s = point
    found = []
    for tracks in range(2, MAX_TRACKS + 1):
        matrix = field2d.bundle(w, s, tracks)
        ground = matrix.sum(axis=1)

        def add(quantity, track, value):
            found.append(Sample(quantity, "TopMetal2", w, math.nan, s,
                                tracks, track, float(value)))

        for k in range(tracks - 1):
            add("coupling", k, -matrix[k, k + 1])
        if tracks == 2:
            pair = field2d.bundle(w, s, 2, "TopMetal1")
            found.append(Sample("lead_pair", "TopMetal1", w, math.nan, s, 2,
                                0, float(-pair[0, 1])))
        for k in range(tracks - 2):
            add("second", k, -matrix[k, k + 2])
        if tracks == 2:
            add("ground_pair", 0, ground[0])
            continue
        add("ground_edge", 0, ground[0])
        for k in range(1, tracks - 1):
            add("ground_inner", k, ground[k])
    return found


def _single_samples(w: float) -> list[Sample]:
    found = []
    for layer in ("TopMetal2", "TopMetal1"):
        matrix = field2d.bundle(w, 1.0, 1, layer)
        found.append(Sample("ground_single", layer, w, math.nan, math.nan,
                            1, 0, float(matrix[0, 0])))
        found.append(Sample("extension", layer, w, math.nan, math.nan, 0, 0,
                            field2d.fringe_extension(w, layer)))
    return found


def solve_grid(widths: Sequence[float] | None = None,
               gaps: Sequence[float] | None = None,
               workers: int = 1) -> list[Sample]:
    widths = FIT_WIDTHS if widths is None else widths
    gaps = FIT_GAPS if gaps is None else gaps
    points = [(w, s) for w in widths for s in gaps]
    began = time.monotonic()
    with (ProcessPoolExecutor(workers) if workers > 1
          else contextlib.nullcontext()) as pool:
        solve = map if pool is None else pool.map
        bundles = []
        for found in solve(_bundle_samples, points):
            bundles.append(found)
            if len(bundles) % len(gaps) == 0:
                print(f"fit: w {points[len(bundles) - 1][0]:g} um at "
                      f"{len(gaps)} gaps solved, {len(bundles)} of "
                      f"{len(points)} points, "
                      f"{time.monotonic() - began:.0f} s", flush=True)
        singles = list(solve(_single_samples, widths))
        print(f"fit: single tracks at {len(widths)} widths solved, "
              f"{time.monotonic() - began:.0f} s", flush=True)
    samples = [item for group in bundles + singles for item in group]

    # crossings from the solved extensions
    solved = {(item.layer, item.w): item.value for item in samples
              if item.quantity == "extension"}
    for w1 in widths:
        for w2 in widths:
            one = w1 + 2 * solved["TopMetal1", w1]
            two = w2 + 2 * solved["TopMetal2", w2]
            samples.append(Sample("crossing", "TopMetal1", w1, w2, math.nan,
                                  0, 0, PERMITTIVITY * one * two * UM / OXIDE))
    return samples


def largest_error(solved: Sequence[float], fitted: Sequence[float]) -> float:
    """Largest relative deviation of fitted from solved."""
    solved = np.asarray(solved, dtype=float)
    fitted = np.asarray(fitted, dtype=float)
    if solved.size == 0 or solved.shape != fitted.shape:
        raise ValueError("solved and fitted values must be non-empty and "
                         "of equal length")
    if not (np.all(np.isfinite(solved)) and np.all(np.isfinite(fitted))
            and np.all(solved != 0)):
        raise ValueError("solved and fitted values must be finite, solved "
                         "non-zero")
    return float(np.max(np.abs(fitted / solved - 1)))


def _round(values) -> tuple[float, ...]:
    return tuple(float(f"{value:.5g}") for value in values)


def _least_squares(model, start, solved) -> tuple[float, ...]:
    solved = np.asarray(solved)
    result = least_squares(lambda p: model(p) / solved - 1, start)
    if not result.success:
        raise RuntimeError(f"fit did not converge: {result.message}")
    return _round(result.x)


class Fit(NamedTuple):
    coefficients: dict        # name as in this module to values
    fitted: list[float]       # one per sample, same units
    errors: dict[str, float]  # largest relative error per quantity


def fit(samples: Sequence[Sample]) -> Fit:
    groups = defaultdict(list)
    for index, item in enumerate(samples):
        groups[item.quantity, item.layer].append(index)

    def arrays(quantity, layer="TopMetal2"):
        chosen = [samples[i] for i in groups[quantity, layer]]
        if not chosen:
            raise ValueError(f"no samples of {quantity} on {layer}")
        w = np.array([item.w for item in chosen])
        s = np.array([item.s for item in chosen])
        w2 = np.array([item.w2 for item in chosen])
        value = np.array([item.value for item in chosen])
        return w, s, w2, value

    found = {}
    w, s, _, value = arrays("coupling")
    found["COUPLING"] = _least_squares(
        lambda p: _coupling_form(p, w, s), (0.4, 0.2, 0.6),
        value / PERMITTIVITY)
    w, s, _, value = arrays("lead_pair", "TopMetal1")
    found["LEAD_PAIR"] = _least_squares(
        lambda p: _lead_form(p, w, s), (0.4, 0.2, 0.6), value / PERMITTIVITY)
    w, s, _, value = arrays("second")
    found["SECOND"] = _least_squares(
        lambda p: _second_form(p, w, s, found["COUPLING"]),
        (0.03, -0.5, 0.5), value / PERMITTIVITY)
    for quantity, name in (("ground_pair", "GROUND_PAIR"),
                           ("ground_edge", "GROUND_EDGE"),
                           ("ground_inner", "GROUND_INNER")):
        w, s, _, value = arrays(quantity)
        found[name] = _least_squares(
            lambda p: _ground_form(p, w, s), (1.0, 1.0, 0.1, 0.3),
            value / PERMITTIVITY)
    found["GROUND_SINGLE"], found["EXTENSION"] = {}, {}
    for layer in ("TopMetal2", "TopMetal1"):
        w, _, _, value = arrays("ground_single", layer)
        found["GROUND_SINGLE"][layer] = _least_squares(
            lambda p: _single_form(p, w, layer), (1.0, 2.0, 0.05),
            value / PERMITTIVITY)
        w, _, _, value = arrays("extension", layer)
        found["EXTENSION"][layer] = _least_squares(
            lambda p: _extension_form(p, w), (1.0, 0.01), value)

    # fitted values with the rounded coefficients
    fitted = []
    for item in samples:
        if item.quantity == "coupling":
            form = _coupling_form(found["COUPLING"], item.w, item.s)
        elif item.quantity == "lead_pair":
            form = _lead_form(found["LEAD_PAIR"], item.w, item.s)
        elif item.quantity == "second":
            form = _second_form(found["SECOND"], item.w, item.s,
                                found["COUPLING"])
        elif item.quantity.startswith("ground_") and item.tracks > 1:
            form = _ground_form(found[item.quantity.upper()], item.w, item.s)
        elif item.quantity == "ground_single":
            form = _single_form(found["GROUND_SINGLE"][item.layer], item.w,
                                item.layer)
        elif item.quantity == "extension":
            fitted.append(_extension_form(found["EXTENSION"][item.layer],
                                          item.w))
            continue
        elif item.quantity == "crossing":
            fitted.append(_crossing_form(found["EXTENSION"]["TopMetal1"],
                                         found["EXTENSION"]["TopMetal2"],
                                         item.w, item.w2))
            continue
        else:
            raise ValueError(f"unknown quantity {item.quantity}")
        fitted.append(PERMITTIVITY * form)

    errors = {}
    for quantity in dict.fromkeys(item.quantity for item in samples):
        chosen = [i for i, item in enumerate(samples)
                  if item.quantity == quantity]
        errors[quantity] = largest_error([samples[i].value for i in chosen],
                                         [fitted[i] for i in chosen])
    return Fit(found, fitted, errors)


def spreads(samples: Sequence[Sample]) -> dict[str, float]:
    """Largest ratio less one between positions at one w and s."""
    groups = defaultdict(list)
    for item in samples:
        if item.quantity in ("coupling", "second", "ground_edge",
                             "ground_inner"):
            groups[item.quantity, item.w, item.s].append(item.value)
    found = defaultdict(float)
    for (quantity, _, _), values in groups.items():
        found[quantity] = max(found[quantity], max(values) / min(values) - 1)
    return dict(found)


def write_fit_table(path: Path, samples: Sequence[Sample], result: Fit,
                    command: str) -> None:
    units = {"extension": ("um", 1.0), "crossing": ("fF", 1e15)}
    lines = [f"# Generated by {command}; do not edit."]
    for name, values in result.coefficients.items():
        lines.append(f"# {name} = {values}")
    lines.append("# largest error: " + ", ".join(
        f"{quantity} {value * 100:.2f} %"
        for quantity, value in result.errors.items()))
    lines.append("# spread between positions: " + ", ".join(
        f"{quantity} {value * 100:.2f} %"
        for quantity, value in spreads(samples).items()))
    with open(path, "w", newline="") as handle:
        handle.write("\n".join(lines) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["quantity", "layer", "w_um", "w2_um", "s_um",
                         "tracks", "track", "unit", "solved", "fitted",
                         "error_pct"])
        for item, fitted in zip(samples, result.fitted):
            unit, scale = units.get(item.quantity, ("pF/m", 1e12))
            writer.writerow([
                item.quantity, item.layer, f"{item.w:g}",
                "" if math.isnan(item.w2) else f"{item.w2:g}",
                "" if math.isnan(item.s) else f"{item.s:g}",
                item.tracks, item.track, unit,
                f"{item.value * scale:.4f}", f"{fitted * scale:.4f}",
                f"{(fitted / item.value - 1) * 100:.3f}"])


def summary(errors: dict[str, float], seconds: float) -> str:
    """Closing line of the fit, with its largest error."""
    if not errors:
        raise ValueError("the fit reported no errors")
    worst = max(errors, key=errors.get)
    return (f"fit: {len(FIT_WIDTHS) * len(FIT_GAPS)} points in "
            f"{len(FIT_WIDTHS)} groups, largest error "
            f"{errors[worst] * 100:.2f} % ({worst}), {seconds:.0f} s")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m abirs.spiral_capacitance")
    parser.add_argument("--fit", type=Path, metavar="PATH", required=True,
                        help="refit the coefficients and write the fit table")
    parser.add_argument("--workers", type=int,
                        default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    began = time.monotonic()
    samples = solve_grid(workers=args.workers)
    result = fit(samples)
    command = f"python -m abirs.spiral_capacitance --fit {args.fit}"
    write_fit_table(args.fit, samples, result, command)
    for name, values in result.coefficients.items():
        print(f"{name} = {values}")
    stated = {quantity: math.ceil(value * 1000 - 1e-9) / 1000
              for quantity, value in result.errors.items()}
    print(f"LARGEST_ERROR = {stated}")
    for quantity, value in result.errors.items():
        print(f"largest error {quantity} {value * 100:.2f} %")
    for quantity, value in spreads(samples).items():
        print(f"spread between positions {quantity} {value * 100:.2f} %")
    print(summary(result.errors, time.monotonic() - began), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
