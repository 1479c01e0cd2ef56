# ----------------------------------------------------------------------------
# test_bias.py   body and well offset check
# ----------------------------------------------------------------------------

import math

import pytest

from abirs import bias

VDD = 1.2


@pytest.mark.parametrize("offset, fails", [(0.0099, False), (0.0101, True),
                                           (-0.0099, False),
                                           (-0.0101, True)])
def test_body_limit(offset, fails):
    failures = bias.check({"body": offset}, ["body"], [], VDD)
    assert bool(failures) == fails


@pytest.mark.parametrize("offset, fails", [(0.0099, False), (0.0101, True),
                                           (-0.0101, True)])
def test_well_limit(offset, fails):
    failures = bias.check({"well": VDD + offset}, [], ["well"], VDD)
    assert bool(failures) == fails


@pytest.mark.parametrize("first, second", [(0.004, 0.007), (0.007, 0.004)])
def test_largest_is_picked_in_either_order(first, second):
    voltages = {"body1": first, "body2": second}
    net, distance = bias.largest_offset(voltages, ["body1", "body2"], [],
                                        VDD)
    assert distance == pytest.approx(0.007)
    assert net == ("body2" if second > first else "body1")


def test_body_and_well_compared_in_mv():
    failures = bias.check({"body": 0.0, "well": VDD - 0.02}, ["body"],
                          ["well"], VDD)
    assert failures == ["well is 20.0 mV from its bias (limit 10 mV)"]


@pytest.mark.parametrize("voltages", [{}, {"body": math.nan},
                                      {"body": math.inf}])
def test_missing_or_garbled_value_fails(voltages):
    with pytest.raises(bias.BiasError):
        bias.check(voltages, ["body"], [], VDD)


def test_nothing_to_judge_fails():
    with pytest.raises(bias.BiasError):
        bias.check({"body": 0.0}, [], [], VDD)
