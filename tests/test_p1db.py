# ----------------------------------------------------------------------------
# test_p1db.py   compression point against a tanh limiter
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from abirs.post import p1db

import wrdata_cuts

FREQ   = p1db.FREQ_HZ
R0     = p1db.R0_OHM
V_SAT  = 3.0          # V, so that -10 dBm is small signal
TIME_POINTS = np.sort(np.concatenate([
    np.arange(0, 24 * 64 + 1) / (64 * FREQ),
    (np.arange(0, 24 * 64) + 0.37) / (64 * FREQ)]))   # uneven, as ngspice's


def limiter(source):
    # unity available gain at small signal: ant = src / 2 into R0
    return V_SAT * np.tanh(source / (2 * V_SAT))


def fundamental(amplitude):
    # fine quadrature of one period, independent of the post's fit
    phase = np.linspace(0, 2 * math.pi, 20001)[:-1]
    output = limiter(amplitude * np.sin(phase))
    return 2 * np.mean(output * np.sin(phase))


def amplitude_at(pav_dbm):
    return math.sqrt(8 * R0 * 1e-3 * 10 ** (pav_dbm / 10))


def exact_p1db():
    def drop(pav_dbm):
        amplitude = amplitude_at(pav_dbm)
        gain = (fundamental(amplitude) / (amplitude / 2)) ** 2
        return -10 * math.log10(gain) - 1.0
    return brentq(drop, -10, 30, xtol=1e-6)


def write_point(path, pav_dbm, drift=0.0, periods=24):
    time = TIME_POINTS[TIME_POINTS <= periods / FREQ + 1e-18]
    source = amplitude_at(pav_dbm) * np.sin(2 * math.pi * FREQ * time)
    output = limiter(source) * (1 + drift * time * FREQ / periods)
    # as ngspice writes it: "% .8e " a field, a space before the newline
    lines = [" time v(src) v(ant)"] + [f"{t: .8e} {s: .8e} {o: .8e} "
                                       for t, s, o in zip(time, source,
                                                          output)]
    path.write_text("\n".join(lines) + "\n")


def write_sweep(folder, powers, **options):
    for index, power in enumerate(powers):
        write_point(folder / f"p1db_{index}.dat", power, **options)


def around(center, below=2, step=0.5):
    return [-10] + [round(center - below + step * k, 2) for k in range(8)]


# ----------------------------------------------------------------------------
# Against the limiter
# ----------------------------------------------------------------------------

def test_limiter_p1db_within_0p1_db(tmp_path):
    exact = exact_p1db()
    start = math.floor(exact) - 4
    powers = [-10, start, start + 2, start + 4]
    powers += [start + 4 + 0.5 * k for k in range(1, 5)]
    write_sweep(tmp_path, powers)
    found = p1db.measure(tmp_path)
    print(f"exact {exact:.3f} dBm, measured {found['p1db_in_dbm']:.3f} dBm")
    assert found["p1db_in_dbm"] == pytest.approx(exact, abs=0.1)
    assert found["gain_ss_db"] == pytest.approx(0.0, abs=0.01)


def test_point_gain_is_available_gain(tmp_path):
    write_point(tmp_path / "p1db_0.dat", -10)
    point = p1db.point(tmp_path / "p1db_0.dat")
    amplitude = amplitude_at(-10)
    expected = 20 * math.log10(fundamental(amplitude) / (amplitude / 2))
    assert point.pav_dbm == pytest.approx(-10, abs=1e-6)
    assert point.gain_db == pytest.approx(expected, abs=1e-4)


def test_file_order_does_not_matter(tmp_path):
    exact = exact_p1db()
    powers = around(round(exact * 2) / 2)
    write_sweep(tmp_path, powers[::-1])
    first = p1db.measure(tmp_path)["p1db_in_dbm"]
    for path in tmp_path.iterdir():
        path.unlink()
    write_sweep(tmp_path, powers)
    assert p1db.measure(tmp_path)["p1db_in_dbm"] == pytest.approx(first)


def test_lowest_crossing_is_taken():
    points = [p1db.Point(-10, 0.0), p1db.Point(10, -0.6),
              p1db.Point(10.5, -1.2), p1db.Point(11, -0.8),
              p1db.Point(11.5, -1.4)]
    for ordered in (points, points[::-1]):
        found, small = p1db.compression_point(ordered)
        assert found == pytest.approx(10 + 0.5 * 0.4 / 0.6)
        assert small == 0.0


# ----------------------------------------------------------------------------
# Just past each limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gap, fails", [(0.5, False), (0.52, True)])
def test_spacing_around_compression(gap, fails):
    points = [p1db.Point(-10, 0.0), p1db.Point(10, -0.8),
              p1db.Point(10 + gap, -1.2)]
    if fails:
        with pytest.raises(p1db.P1dBError, match="apart"):
            p1db.compression_point(points)
    else:
        assert p1db.compression_point(points)[0] == pytest.approx(
            10 + gap / 2)


@pytest.mark.parametrize("last_drop, fails", [(1.0, False), (0.99, True)])
def test_compression_must_reach_1_db(last_drop, fails):
    points = [p1db.Point(-10, 0.0), p1db.Point(10, -0.7),
              p1db.Point(10.5, -last_drop)]
    if fails:
        with pytest.raises(p1db.P1dBError, match="no compression"):
            p1db.compression_point(points)
    else:
        assert p1db.compression_point(points)[0] == pytest.approx(10.5)


def test_first_point_already_compressed():
    points = [p1db.Point(-10, 0.0), p1db.Point(4, -1.5),
              p1db.Point(4.5, -1.8)]
    with pytest.raises(p1db.P1dBError, match="first point"):
        p1db.compression_point(points)


# A ramp of 3.5 % over 24 periods moves the gain 0.099 dB between the last
# two windows and one of 3.6 % 0.102 dB; a point needs 16 whole periods.
@pytest.mark.parametrize("options, message", [
    ({"drift": 0.035}, None), ({"drift": 0.036}, "not settled"),
    ({"periods": 16}, None), ({"periods": 15}, "carrier periods"),
])
def test_point_just_past_limits(tmp_path, options, message):
    write_point(tmp_path / "p1db_0.dat", 0, **options)
    if message:
        with pytest.raises(p1db.P1dBError, match=message):
            p1db.point(tmp_path / "p1db_0.dat")
    else:
        p1db.point(tmp_path / "p1db_0.dat")


# ----------------------------------------------------------------------------
# Missing and garbled output
# ----------------------------------------------------------------------------

def test_no_points(tmp_path):
    with pytest.raises(p1db.P1dBError, match="no p1db_N.dat"):
        p1db.measure(tmp_path)
    with pytest.raises(p1db.P1dBError, match="no p1db_N.dat"):
        p1db.measure(tmp_path / "absent")


def test_too_few_points(tmp_path):
    write_sweep(tmp_path, [-10, 10])
    with pytest.raises(p1db.P1dBError, match="at least 3"):
        p1db.measure(tmp_path)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(" v(ant)", " v(out)", 1), "no column"),
    (lambda text: text.replace("e-", "x-", 1), "unparsed line"),
    (lambda text: "\n".join(text.splitlines()[1:]) + "\n", "header"),
    (lambda text: text.replace("\n", " 1.0 \n", 3), "columns"),
    (lambda text: "", "empty"),
])
def test_garbled_point(tmp_path, damage, message):
    write_point(tmp_path / "p1db_0.dat", 0)
    path = tmp_path / "p1db_0.dat"
    path.write_text(damage(path.read_text()))
    with pytest.raises(p1db.P1dBError, match=message):
        p1db.point(path)


@pytest.mark.parametrize("damage", wrdata_cuts.CUTS)
def test_cut_point_refused(tmp_path, damage):
    write_sweep(tmp_path, [-10, 0, 10])
    path = tmp_path / "p1db_1.dat"
    text = path.read_text()
    last = wrdata_cuts.last_line(text)
    path.write_text(damage(text))
    with pytest.raises(p1db.P1dBError, match=re.escape(f"{path}:{last}:")):
        p1db.measure(tmp_path)


def test_row_without_trailing_space_refused(tmp_path):
    write_point(tmp_path / "p1db_0.dat", 0)
    path = tmp_path / "p1db_0.dat"
    lines = path.read_text().splitlines()
    lines[9] = lines[9].rstrip()
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(p1db.P1dBError, match=re.escape(f"{path}:10: row")):
        p1db.point(path)


def test_command_fails_without_printing(tmp_path, capsys):
    assert p1db.main(["--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
