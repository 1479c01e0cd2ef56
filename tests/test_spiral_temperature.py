# ----------------------------------------------------------------------------
# test_spiral_temperature.py   spiral Rs over temperature against ngspice
# ----------------------------------------------------------------------------

import math

import pytest

from abirs import ngspice, spiral_model, stack
from abirs.spiral_geometry import Spiral

from test_spiral_model import deck, found_impedance, impedance_prints, instance

NOMINAL      = stack.NOMINAL_TEMPERATURE
COLD, HOT    = -40.0, 125.0
FREQUENCIES  = (spiral_model.DESIGN_FREQUENCY, spiral_model.BAND_TOP)
TOLERANCE    = 1e-5

# Every one of these resonates above the rule's 44 GHz with LB grounded, so
# that Re Z at the band frequencies rises with the metal's resistance.
GEOMETRIES = [Spiral(2.1, 5, 25, 1), Spiral(10, 5, 110, 2),
              Spiral(2.1, 2.1, 30, 3), Spiral(2.1, 3, 35, 4)]

# Resonates near 35 GHz, between the two frequencies, where Re Z no longer
# follows the metal alone. It is held to ngspice but left out of the order.
RESONANT = Spiral(2.1, 2.1, 28, 5)
SPIRALS = GEOMETRIES + [RESONANT]


def series_prints(label: str, name: str) -> list[str]:
    # The series branch is read inside the instance, so that no capacitance
    # shunts it. Each section's ladder and TopVia2 arrays carry exactly the
    # current of its inductor, and LB is grounded.
    prefix = f"x{name}".lower()
    return [f"let zs_{label} = (v({prefix}.a1) - v({prefix}.mid))"
            f"/i(l.{prefix}.ls1) + v({prefix}.b1)/i(l.{prefix}.ls2)",
            f"let zr_{label} = real(zs_{label})",
            f"let zi_{label} = imag(zs_{label})",
            f"print zr_{label} zi_{label}"]


def temperature_deck(temperature: float) -> str:
    body, control = [f".temp {temperature!r}"], []
    for index, geometry in enumerate(SPIRALS):
        body += [instance(f"G{index}", f"g{index} 0 0", geometry),
                 f"IG{index} 0 g{index} dc 0 ac 1"]
    for step, frequency in enumerate(FREQUENCIES):
        control.append(f"ac lin 1 {frequency!r} {frequency!r}")
        for index in range(len(SPIRALS)):
            control += impedance_prints(f"g{index}f{step}", f"g{index}")
            control += series_prints(f"s{index}f{step}", f"G{index}")
    return deck(body, control)


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    """ngspice figures by temperature, each run in its own folder."""
    return {temperature: ngspice.figures(ngspice.run(
                temperature_deck(temperature),
                tmp_path_factory.mktemp(f"spiral_{temperature:g}C")))
            for temperature in (COLD, NOMINAL, HOT)}


def cases():
    for index, geometry in enumerate(SPIRALS):
        for step, frequency in enumerate(FREQUENCIES):
            yield geometry, frequency, f"{index}f{step}"


def mismatch(label: str, python: float, spice_value: float) -> list[str]:
    if abs(python - spice_value) <= TOLERANCE * abs(spice_value):
        return []
    return [f"{label}: Python {python!r}, ngspice {spice_value!r}"]

# ----------------------------------------------------------------------------
# Python against ngspice at the same temperature
# ----------------------------------------------------------------------------


def grounded(geometry, frequency, temperature, z):
    # Re Z, Q and Leff with LB grounded: Python, then ngspice
    python = spiral_model.impedance(geometry, frequency, temperature)
    return [("Re Z", python.real, z.real),
            ("Q", spiral_model.quality(geometry, frequency, temperature),
             z.imag / z.real),
            ("Leff", spiral_model.effective_inductance(
                geometry, frequency, temperature),
             z.imag / (2 * math.pi * frequency))]


def series(geometry, frequency, temperature, z):
    # Rs and the ladder's impedance: Python, then ngspice
    ladder = spiral_model.ladder_impedance(geometry, frequency, temperature)
    return [("Rs", spiral_model.series_resistance(
                geometry, frequency, temperature), z.real),
            ("ladder Re", ladder.real, z.real),
            ("ladder Im", ladder.imag, z.imag)]


@pytest.mark.parametrize("temperature", [COLD, HOT])
@pytest.mark.parametrize("prefix, figures", [("g", grounded),
                                             ("s", series)],
                         ids=["grounded", "series"])
def test_python_matches_spice(spice, temperature, prefix, figures):
    misses = []
    for geometry, frequency, label in cases():
        z = found_impedance(spice[temperature], f"{prefix}{label}")
        where = f"{geometry} at {frequency / 1e9:g} GHz, {temperature:g} C"
        for name, python, spice_value in figures(geometry, frequency,
                                                 temperature, z):
            misses += mismatch(f"{where}, {name}", python, spice_value)
    assert not misses, "\n".join(misses)

# ----------------------------------------------------------------------------
# Order over temperature
# ----------------------------------------------------------------------------


def lowest_resonance(geometry: Spiral) -> float:
    try:
        return spiral_model.self_resonance(geometry, surface_grounded=True)
    except ValueError:
        return spiral_model.RESONANCE_SCAN[1]


def test_rs_rises_from_cold_to_hot(spice):
    # Re Z with the silicon follows two laws, the metal's rising and the
    # silicon's conductance falling as T^-2.2, so its order is held with
    # the surface nodes grounded, where the metal alone is left, and below
    # half the self-resonance, because the peak of Re Z falls as loss rises.
    misses = []
    for geometry, frequency, label in cases():
        series = {t: spiral_model.series_resistance(geometry, frequency, t)
                  for t in spice}
        read = {"Python Rs": series,
                "ngspice Rs": {t: found_impedance(found, f"s{label}").real
                               for t, found in spice.items()}}
        if frequency < lowest_resonance(geometry) / 2:
            read["Python Re Z, surface grounded"] = {t: spiral_model._input(
                spiral_model.node_admittance(geometry, frequency, t,
                                             surface_grounded=True),
                True).real for t in spice}
        for name, values in read.items():
            if not values[COLD] < values[NOMINAL] < values[HOT]:
                misses.append(f"{geometry} at {frequency / 1e9:g} GHz, "
                              f"{name}: {values}")
    assert not misses, "\n".join(misses)


def test_silicon_loss_falls_from_cold_to_hot():
    # the largest spiral of the cases, where the silicon's loss leads
    geometry = Spiral(10, 5, 110, 2)
    real = [spiral_model.impedance(geometry, 33e9, t).real
            for t in (COLD, NOMINAL, HOT)]
    assert real[0] > real[1] > real[2]
