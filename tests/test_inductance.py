# ----------------------------------------------------------------------------
# test_inductance.py   partial-inductance sum against closed forms
# ----------------------------------------------------------------------------

import math

import pytest

from abirs.inductance import (MU_0, Bar, grover_self, mutual, partial_sum,
                              segment_self)
from abirs.spiral_geometry import Spiral, centerline
from abirs.spiral_model import series_inductance

THICKNESS = {"TopMetal2": 3.0, "TopMetal1": 2.0}


def parallel_filaments(length, distance):
    # Grover, equal parallel filaments side by side, sizes in um
    ratio = length / distance
    return (MU_0 * length * 1e-6 / (2 * math.pi)
            * (math.log(ratio + math.sqrt(1 + ratio ** 2))
               - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio))


def test_split_bar_sums_to_whole_bar():
    length, width, thickness = 200.0, 5.0, 3.0
    pieces = [Bar((length * i / 10, 0), (length * (i + 1) / 10, 0), width,
                  thickness) for i in range(10)]
    assert partial_sum(pieces, thickness) == pytest.approx(
        segment_self(length, width, thickness), rel=0.02)


@pytest.mark.parametrize("length, distance", [(100.0, 7.1), (50.0, 2.0),
                                              (200.0, 40.0)])
def test_parallel_filaments(length, distance):
    first = Bar((0, 0), (length, 0), 0.0, 0.0)
    second = Bar((0, distance), (length, distance), 0.0, 0.0)
    assert mutual(first, second) == pytest.approx(
        parallel_filaments(length, distance), rel=0.01)


def test_current_directions():
    base = Bar((0, 0), (100, 0), 5, 3)
    forward = Bar((0, 10), (100, 10), 5, 3)
    backward = Bar((100, 10), (0, 10), 5, 3)
    across = Bar((110, 0), (110, 100), 5, 3)
    slanted = Bar((110, 0), (180, 70), 5, 3)
    assert mutual(base, forward) > 0
    assert mutual(base, backward) == pytest.approx(-mutual(base, forward))
    assert mutual(base, across) == 0
    assert mutual(base, slanted) > 0
    assert mutual(slanted, base) == pytest.approx(mutual(base, slanted),
                                                  rel=1e-3)


def test_square_loop():
    # four sides, Grover's square of side a
    side, width, thickness = 100.0, 5.0, 3.0
    corners = [(0, 0), (side, 0), (side, side), (0, side)]
    bars = [Bar(one, two, width, thickness)
            for one, two in zip(corners, corners[1:] + corners[:1])]
    section = width + thickness
    grover = (2 * MU_0 * side * 1e-6 / math.pi
              * (math.log(side / section) + 0.2235 * section / side + 0.726))
    assert partial_sum(bars, thickness) == pytest.approx(grover, rel=0.01)


def test_missing_thickness_fails():
    spiral = Spiral(5, 2.1, 60, 3)
    with pytest.raises(ValueError, match="TopMetal1"):
        partial_sum(centerline(spiral), {"TopMetal2": 3.0}, spiral.w)
    for sizes in ((0.0, 5.0, 3.0), (100.0, -3.0, 3.0), (100.0, 0.0, 3.0),
                  (100.0, 5.0, 0.0)):
        with pytest.raises(ValueError, match="bar length and cross-section "
                                             "must be positive"):
            segment_self(*sizes)
    assert segment_self(1e-3, 5.0, 3.0) > 0


# ----------------------------------------------------------------------------
# Self term of a bar
# ----------------------------------------------------------------------------

def volume_integral(length, width, thickness):
    # the self term by adaptive cubature of its defining integral
    from scipy import integrate

    def kernel(w, v, u):
        return ((length - u) * (width - v) * (thickness - w)
                / math.sqrt(u * u + v * v + w * w))
    value, _ = integrate.nquad(kernel, [[0, thickness], [0, width],
                                        [0, length]],
                               opts={"epsrel": 1e-9, "epsabs": 0})
    return MU_0 / (4 * math.pi) * 8 * value / (width * thickness) ** 2 * 1e-6


@pytest.mark.parametrize("length, width, thickness", [
    (1000.0, 4.0, 3.0), (500.0, 10.0, 3.0), (300.0, 2.1, 2.0)])
def test_self_term_on_a_long_bar_is_grover(length, width, thickness):
    assert segment_self(length, width, thickness) == pytest.approx(
        grover_self(length, width, thickness), rel=0.005)


@pytest.mark.parametrize("length, width, thickness", [
    (9.0, 14.0, 3.0), (1.0, 4.0, 3.0), (50.0, 10.0, 3.0)])
def test_self_term_on_a_short_bar_is_the_volume_integral(length, width,
                                                         thickness):
    assert segment_self(length, width, thickness) == pytest.approx(
        volume_integral(length, width, thickness), rel=1e-6)


def test_grover_misses_a_piece_shorter_than_its_section():
    # the 9 um piece of a 14 um TopMetal2 strap, w + t = 17 um
    exact = segment_self(9.0, 14.0, 3.0)
    assert grover_self(9.0, 14.0, 3.0) / exact - 1 < -0.02
    assert grover_self(1.0, 4.0, 3.0) / segment_self(1.0, 4.0, 3.0) > 2


# The whole drawn centre line with its leads uncut, which the model's Ls
# leaves out past the marker edge.
LOOP_CASES = [Spiral(5, 2.1, 60, 3), Spiral(4, 2.1, 50, 2),
              Spiral(8, 3, 90, 2)]


@pytest.mark.parametrize("spiral", LOOP_CASES)
def test_spiral_against_model(spiral):
    loop = partial_sum(centerline(spiral), THICKNESS, spiral.w)
    assert loop == pytest.approx(series_inductance(spiral), rel=0.10)
