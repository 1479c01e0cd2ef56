# ----------------------------------------------------------------------------
# test_field2d.py   electrostatic solver against closed forms
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.special import ellipk

from abirs import field2d, kit, stack
from abirs.field2d import Block, Layer, Rectangle, Shape, maxwell

EPSILON_0 = stack.EPSILON_0
LIGHT = 299792458.0
IMPEDANCE_0 = 376.730313668

# ----------------------------------------------------------------------------
# Closed forms
# ----------------------------------------------------------------------------


def wheeler_impedance(ratio: float, permittivity: float) -> float:
    """Microstrip impedance, zero thickness, ratio = w / h.

    H. A. Wheeler, "Transmission-line properties of a strip on a dielectric
    sheet on a plane", IEEE Trans. MTT-25, no. 8, pp. 631-647, 1977:
    Z0 = eta0 / (2 pi sqrt(2) sqrt(er + 1)) ln(1 + (4h/w) (k 4h/w
    + sqrt((k 4h/w)^2 + pi^2 (1 + 1/er) / 2))), k = (14 + 8/er) / 11.
    In air the prefactor is eta0 / (4 pi), about 30 ohm.
    """
    inverse = 4 / ratio
    k = (14 + 8 / permittivity) / 11
    return (IMPEDANCE_0 / (2 * math.pi * math.sqrt(2)
                           * math.sqrt(permittivity + 1))
            * math.log(1 + inverse * (k * inverse + math.sqrt(
                (k * inverse) ** 2 + math.pi ** 2
                * (1 + 1 / permittivity) / 2))))


def test_wheeler_form_itself():
    # 50 ohm line on FR4 (w/h 1.9, er 4.4), and Hammerstad's air values
    assert wheeler_impedance(1.9, 4.4) == pytest.approx(50, rel=0.01)
    assert wheeler_impedance(1.0, 1.0) == pytest.approx(
        60 * math.log(8 + 0.25), rel=0.01)
    assert wheeler_impedance(4.0, 1.0) == pytest.approx(
        IMPEDANCE_0 / (4 + 1.393 + 0.667 * math.log(4 + 1.444)), rel=0.015)

# ----------------------------------------------------------------------------
# Solver against closed forms
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("inner, outer", [(1.0, 2.0), (0.5, 2.0)])
def test_coaxial_line(inner, outer):
    cell = 0.02
    core = Shape(lambda x, y: np.hypot(x, y) <= inner,
                 Rectangle(-inner, inner, -inner, inner), cell)
    shield = Shape(lambda x, y: np.hypot(x, y) >= outer,
                   Rectangle(-outer, outer, -outer, outer), cell)
    matrix = maxwell([core, shield], background=2.0)
    expected = 2 * math.pi * 2.0 * EPSILON_0 / math.log(outer / inner)
    assert matrix[0, 0] == pytest.approx(expected, rel=0.03)
    assert -matrix[0, 1] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("ratio", [0.5, 1.0, 4.0])
def test_microstrip_against_wheeler(ratio):
    permittivity = 3.0
    strip = Rectangle(-ratio / 2, ratio / 2, 1.0, 1.0)
    matrix = maxwell([strip], background=permittivity, ground=True)
    expected = permittivity / (LIGHT * wheeler_impedance(ratio, 1.0))
    assert matrix[0, 0] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("width, gap", [(1.0, 1.0), (1.0, 0.2)])
def test_coplanar_strips_odd_mode(width, gap):
    permittivity = 2.5
    strips = [Rectangle(0, width, 0, 0),
              Rectangle(width + gap, 2 * width + gap, 0, 0)]
    matrix = maxwell(strips, background=permittivity)
    odd = (matrix[0, 0] - matrix[0, 1]) / 2
    k = gap / (gap + 2 * width)
    expected = (permittivity * EPSILON_0 * ellipk(1 - k ** 2)
                / ellipk(k ** 2))
    assert odd == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("ratio, thickness", [(1.0, 1.0), (4.0, 0.5)])
def test_thick_strip_against_sakurai_tamaru(ratio, thickness):
    # T. Sakurai and K. Tamaru, IEEE Trans. ED-30, 1983, single line
    strip = Rectangle(-ratio / 2, ratio / 2, 1.0, 1.0 + thickness)
    matrix = maxwell([strip], background=4.0, ground=True)
    expected = 4.0 * EPSILON_0 * (1.15 * ratio + 2.80 * thickness ** 0.222)
    assert matrix[0, 0] == pytest.approx(expected, rel=0.10)


def test_dielectric_slab_between_plates():
    # wide strip over ground, half the gap filled with er 4: series plates
    strip = Rectangle(-50, 50, 1.0, 1.2)
    filled = maxwell([strip], layers=[Layer(0, 0.5, 4.0)], ground=True)
    block = maxwell([strip], blocks=[Block(Rectangle(-1e3, 1e3, 0, 0.5),
                                           4.0)], ground=True)
    plate = EPSILON_0 * 100 / (0.5 / 4.0 + 0.5)
    assert filled[0, 0] == pytest.approx(plate, rel=0.05)
    assert filled[0, 0] > plate
    assert block[0, 0] == pytest.approx(filled[0, 0], rel=1e-3)

# ----------------------------------------------------------------------------
# Matrix properties
# ----------------------------------------------------------------------------


def test_matrix_symmetric_and_signed():
    conductors = [Rectangle(0, 3, 1, 2), Rectangle(4, 5, 1.5, 1.5),
                  Rectangle(-2, 7, 3, 4)]
    matrix = maxwell(conductors, layers=[Layer(0, 2.5, 4.1)],
                     blocks=[Block(Rectangle(3, 4, 0, 1.5), 7.0)],
                     ground=True)
    assert np.allclose(matrix, matrix.T, rtol=1e-10, atol=0)
    off = matrix[~np.eye(3, dtype=bool)]
    assert np.all(off < 0)
    assert np.all(matrix.sum(axis=1) > 0)


def test_order_of_conductors():
    # narrow first and wide first give the same matrix, permuted
    narrow, wide = Rectangle(0, 1, 1, 1.5), Rectangle(3, 9, 1, 1.5)
    one = maxwell([narrow, wide], ground=True)
    two = maxwell([wide, narrow], ground=True)
    assert np.allclose(one, two[::-1, ::-1], rtol=1e-9, atol=0)


def test_bundle_coupling_above_plate():
    matrix = field2d.bundle(4.0, 2.1, 2)
    plate = EPSILON_0 * 4.1 * 3e-6 / 2.1e-6
    assert plate == pytest.approx(52e-12, rel=0.01)
    assert -matrix[0, 1] > 1.4 * plate
    assert matrix[0, 1] == matrix[1, 0]

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("conductors, ground, message", [
    ([], False, "no conductor"),
    ([Rectangle(2, 1, 1, 2)], False, "width -1 um, not positive"),
    ([Rectangle(1, 1, 1, 2)], False, "width 0 um, not positive"),
    ([Rectangle(0, 1, 2, 1)], False, "negative thickness"),
    ([Rectangle(0, 2, 1, 2), Rectangle(1, 3, 1.5, 3)], False,
     "conductors 0 and 1 overlap"),
    ([Rectangle(0, 1, 1, 2), Rectangle(1, 2, 1, 2)], False,
     "conductors 0 and 1 overlap or touch"),
    ([Rectangle(0, 1, 0, 1)], True, "reaches the ground plane"),
    ([Rectangle(0, 1, -1, 1)], True, "reaches the ground plane"),
    ([Rectangle(0, 1, 1, math.nan)], False, "non-finite"),
    ([(0, 1, 1, 2)], False, "neither a Rectangle nor a Shape"),
])
def test_bad_conductors(conductors, ground, message):
    with pytest.raises(ValueError, match=message):
        maxwell(conductors, ground=ground)


def test_bad_shapes():
    square = Rectangle(-1, 1, -1, 1)
    empty = Shape(lambda x, y: np.zeros_like(x, dtype=bool), square, 0.1)
    with pytest.raises(ValueError, match="conductor 0 holds no grid node"):
        maxwell([empty])
    flat = Shape(lambda x, y: np.ones(3, dtype=bool), square, 0.1)
    with pytest.raises(ValueError, match="mask has shape"):
        maxwell([flat])
    disk = Shape(lambda x, y: np.hypot(x, y) <= 1, square, 0.1)
    with pytest.raises(ValueError, match="overlap"):
        maxwell([disk, Rectangle(0.5, 3, 0, 0.2)])


@pytest.mark.parametrize("keywords, message", [
    ({"background": 0.0}, "permittivity 0.0 is not positive"),
    ({"layers": [Layer(0, 1, -4.1)]}, "permittivity -4.1 is not positive"),
    ({"layers": [Layer(2, 1, 4.1)]}, "has no thickness"),
    ({"blocks": [Block(Rectangle(0, 1, 2, 2), 4.1)]}, "has no area"),
    ({"blocks": [Block(Rectangle(0, 1, 0, 1), 0.0)]}, "0.0 is not positive"),
])
def test_bad_dielectrics(keywords, message):
    with pytest.raises(ValueError, match=message):
        maxwell([Rectangle(0, 1, 1, 2)], ground=True, **keywords)


@pytest.mark.parametrize("arguments, message", [
    ((-4.0, 2.1, 2), "width must be positive"),
    ((4.0, 0.0, 2), "gap must be positive"),
    ((4.0, 2.1, 0), "turns must be a positive integer"),
    ((4.0, 2.1, 1.5), "turns must be a positive integer"),
    ((4.0, 2.1, 2, "Metal9"), "layer Metal9 not in the stack"),
])
def test_bad_bundle(arguments, message):
    with pytest.raises(ValueError, match=message):
        field2d.bundle(*arguments)

# ----------------------------------------------------------------------------
# Lossy layers
# ----------------------------------------------------------------------------
# A plate over two lossy layers is two admittances in series per area
# (Maxwell-Wagner). The difference of two plate widths cancels the fringe
# at the plate edges.

TWO_LAYERS = {
    "silicon": (Layer(0.0, 1.0, 11.9, 2.0), Layer(1.0, 2.0, 11.9, 5.0)),
    "oxide on silicon": (Layer(0.0, 4.0, 11.9, 15.0),
                         Layer(4.0, 5.0, 4.1, 0.0)),
}


def maxwell_wagner(layers, frequency: float) -> complex:
    omega = 2 * math.pi * frequency
    impedance = sum((layer.top - layer.bottom) * 1e-6
                    / (layer.conductivity
                       + 1j * omega * EPSILON_0 * layer.permittivity)
                    for layer in layers)
    return 1 / impedance


@pytest.mark.parametrize("frequency", [1e9, 10e9, 40e9])
@pytest.mark.parametrize("case", sorted(TWO_LAYERS))
def test_plate_over_two_lossy_layers(case, frequency):
    layers = TWO_LAYERS[case]
    top = layers[-1].top
    narrow, wide = (field2d.admittance(
        [Rectangle(-width / 2, width / 2, top, top)], frequency, layers,
        ground=True) for width in (40.0, 80.0))
    capacitance = (wide[0][0, 0] - narrow[0][0, 0]) / 40e-6
    conductance = (wide[1][0, 0] - narrow[1][0, 0]) / 40e-6
    expected = maxwell_wagner(layers, frequency)
    assert capacitance == pytest.approx(
        expected.imag / (2 * math.pi * frequency), rel=0.01)
    assert conductance == pytest.approx(expected.real, rel=0.01)


def test_lossless_solve_unchanged():
    # the bundle as the solver gave it before the lossy solve was added
    before = [[1.3619969312801044e-10, -8.651075316744442e-11,
               -3.6236472392993e-12],
              [-8.651075316744442e-11, 1.9667651379685292e-10,
               -8.65107531674438e-11],
              [-3.6236472392993e-12, -8.65107531674438e-11,
               1.3619969312800703e-10]]
    assert field2d.bundle(4.0, 2.1, 3).tolist() == before
    strip = [Rectangle(-1.0, 1.0, 1.0, 1.0)]
    layers = [Layer(0.0, 1.0, 11.9)]
    capacitance, conductance = field2d.admittance(strip, 33e9, layers,
                                                  ground=True)
    assert (capacitance == maxwell(strip, layers, ground=True)).all()
    assert not conductance.any()


def test_lossy_matrix_symmetric_and_signed():
    pair = [Rectangle(0, 2, 2, 2), Rectangle(3, 5, 2, 2)]
    capacitance, conductance = field2d.admittance(
        pair, 33e9, TWO_LAYERS["silicon"], ground=True)
    for matrix in (capacitance, conductance):
        assert matrix == pytest.approx(matrix.T, rel=1e-9)
        assert matrix[0, 0] > 0 and matrix[0, 1] < 0


@pytest.mark.parametrize("frequency, conductivity, message", [
    (0.0, 2.0, "frequency must be positive"),
    (math.nan, 2.0, "frequency must be positive"),
    (33e9, -1.0, "conductivity -1.0"),
    (33e9, math.inf, "conductivity inf"),
])
def test_bad_lossy_inputs(frequency, conductivity, message):
    with pytest.raises(ValueError, match=message):
        field2d.admittance([Rectangle(0, 1, 2, 2)], frequency,
                           [Layer(0.0, 1.0, 11.9, conductivity)],
                           ground=True)

# ----------------------------------------------------------------------------
# Kit stack
# ----------------------------------------------------------------------------


def test_kit_stack():
    section = field2d.read_stack(kit.itf_file())
    assert section.metals["TopMetal2"] == pytest.approx((11.23, 14.23))
    assert section.metals["TopMetal1"] == pytest.approx((6.43, 8.43))
    assert section.metals["TopMetal2"][0] * 1e-6 == pytest.approx(
        stack.TM2_HEIGHT, rel=1e-9)
    assert section.layers[0] == (0.0, 0.4, 3.95, 0.0)
    assert section.layers[-2] == pytest.approx((14.23, 14.63, 6.6, 0.0))
    assert section.layers[-1] == (14.63, math.inf, 1.0, 0.0)
    tops = [layer.top for layer in section.layers[:-1]]
    bottoms = [layer.bottom for layer in section.layers[1:]]
    assert tops == bottoms
    assert field2d.plate_gap() == pytest.approx((2.8, 4.1))


@pytest.mark.parametrize("thickness, passes", [
    ("4.85", True), ("4.86", False), ("4.75", True), ("4.74", False)])
def test_stack_height_tolerance(itf_copy, thickness, passes):
    # 0.5 % of 11.23 um is 0.056 um
    path = itf_copy("oxTopMetal1\t    {THICKNESS=4.8 ",
                    f"oxTopMetal1\t    {{THICKNESS={thickness} ")
    if passes:
        field2d.read_stack(path)
    else:
        with pytest.raises(stack.StackError, match="TopMetal2 bottom at"):
            field2d.read_stack(path)


@pytest.mark.parametrize("old, new, message", [
    ("DIELECTRIC fox ", "DIELECTRIC fox2 ", "layer fox missing"),
    ("CONDUCTOR TopMetal2 ", "CONDUCTOR TopMetalX ", "TopMetal2 missing"),
    ("ox5	            {THICKNESS=1.34   ER=4.1 }",
     "ox5	            {THICKNESS=1.34 }", "ox5 has no permittivity"),
    ("ox5	            {THICKNESS=1.34   ER=4.1 }",
     "ox5	            {THICKNESS=1.34   ER=4.1", "unreadable layer line"),
    ("ox5	            {THICKNESS=1.34 ",
     "ox5	            {THICKNESS=0.0 ", "ox5 has thickness 0.0"),
])
def test_garbled_itf(itf_copy, old, new, message):
    path = itf_copy(old, new)
    with pytest.raises(stack.StackError, match=message) as raised:
        field2d.read_stack(path)
    assert str(path) in str(raised.value)


def test_missing_itf(tmp_path):
    path = tmp_path / "none.itf"
    with pytest.raises(stack.StackError, match="missing") as raised:
        field2d.read_stack(path)
    assert str(path) in str(raised.value)


def test_node_limit(monkeypatch):
    strip = [Rectangle(-1, 1, 1, 1.5)]
    columns, rows = field2d.grid_size(strip, ground=True)
    monkeypatch.setattr(field2d, "MAX_NODES", columns * rows)
    maxwell(strip, ground=True)
    monkeypatch.setattr(field2d, "MAX_NODES", columns * rows - 1)
    with pytest.raises(ValueError, match="exceeds"):
        maxwell(strip, ground=True)
