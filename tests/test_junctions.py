# ----------------------------------------------------------------------------
# test_junctions.py   well junction capacitance against a hand calculation
# ----------------------------------------------------------------------------

import math

import pytest

from abirs import junctions

# Capacitance coefficients of the kit's isolbox diode models (dincaparea_mod
# for the p-well to well junction, doutcaparea_mod and doutcapcorner_mod for
# the well to substrate at xd = 0), areas in um2 and perimeters in um.
INNER = {"cj": 967.2e-18, "mj": 0.3436, "vj": 0.7312,
         "cjsw": 436e-18, "mjsw": 0.3234, "php": 0.7036}
OUTER = {"cj": 70.13e-18, "mj": 0.3874, "vj": 0.3357,
         "cjsw": 471.3008e-18, "mjsw": 0.2842892, "php": 0.6372219}
CORNER = {"cjsw": 389.8354e-18, "mjsw": 0.3029153, "php": 0.51}
CORNER_LENGTH = 14.4
SIZES = {"l": 11.25e-6, "w": 20.94e-6, "aw": 164.079e-12, "pw": 54.78e-6,
         "ab": 235.575e-12, "pb": 64.38e-6}
VOLTS = 1.2


def depletion(zero_bias, grading, potential):
    return zero_bias / (1 + VOLTS / potential) ** grading


def hand_inner():
    area, perimeter = SIZES["aw"] * 1e12, SIZES["pw"] * 1e6
    return (depletion(INNER["cj"] * area, INNER["mj"], INNER["vj"])
            + depletion(INNER["cjsw"] * (perimeter - 3), INNER["mjsw"],
                        INNER["php"]))


def hand_outer():
    area, perimeter = SIZES["ab"] * 1e12, SIZES["pb"] * 1e6
    return (depletion(OUTER["cj"] * area, OUTER["mj"], OUTER["vj"])
            + depletion(OUTER["cjsw"] * perimeter, OUTER["mjsw"],
                        OUTER["php"])
            + depletion(CORNER["cjsw"] * CORNER_LENGTH, CORNER["mjsw"],
                        CORNER["php"]))


def test_against_hand_calculation(tmp_path):
    values = junctions.capacitances(SIZES, tmp_path / "run", vdd=VOLTS)
    assert values["body_well"] == pytest.approx(hand_inner(), rel=0.02)
    assert values["well_sub"] == pytest.approx(hand_outer(), rel=0.02)
    assert values["body_well"] > 3 * values["well_sub"]


@pytest.mark.parametrize("key", ["aw", "pw", "ab", "pb"])
@pytest.mark.parametrize("bad", [None, 0.0, -1e-12, math.nan])
def test_missing_or_bad_size_fails(tmp_path, key, bad):
    sizes = dict(SIZES)
    if bad is None:
        del sizes[key]
    else:
        sizes[key] = bad
    with pytest.raises(ValueError):
        junctions.capacitances(sizes, tmp_path / "run")
