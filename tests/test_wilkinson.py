# ----------------------------------------------------------------------------
# test_wilkinson.py   lumped Wilkinson element formulas
# ----------------------------------------------------------------------------

import math

import pytest

from abirs import wilkinson


def test_values_at_33_ghz():
    assert f"{wilkinson.inductance(100, 33e9) * 1e12:.3g}" == "482"
    assert f"{wilkinson.capacitance(100, 33e9) * 1e15:.3g}" == "48.2"


def test_scaling_with_impedance():
    # L grows and C falls with Z, so swapped formulas cannot pass
    assert wilkinson.inductance(50, 33e9) == pytest.approx(241.1e-12, rel=1e-3)
    assert wilkinson.capacitance(50, 33e9) == pytest.approx(96.45e-15,
                                                            rel=1e-3)


def test_section_resonates_at_design_frequency():
    inductance = wilkinson.inductance(70.7, 30e9)
    capacitance = wilkinson.capacitance(70.7, 30e9)
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    assert resonance == pytest.approx(30e9, rel=1e-9)
    assert math.sqrt(inductance / capacitance) == pytest.approx(70.7, rel=1e-9)


@pytest.mark.parametrize("function", [wilkinson.inductance,
                                      wilkinson.capacitance])
@pytest.mark.parametrize("z_ohm, frequency", [
    (0, 33e9), (-100, 33e9), (math.nan, 33e9), (math.inf, 33e9),
    (100, 0), (100, -33e9), (100, math.nan), (100, math.inf),
    ("100", 33e9), (True, 33e9),
])
def test_wrong_input_raises(function, z_ohm, frequency):
    with pytest.raises(ValueError):
        function(z_ohm, frequency)
