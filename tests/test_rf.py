# ----------------------------------------------------------------------------
# test_rf.py   S-parameter figures against scikit-rf and bad input
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

import skrf

from abirs import ngspice, rf

import wrdata_cuts

# A resonant two-port with a return-loss dip inside the band, so that the
# least return loss falls at a band edge and the figures are not trivial.
NETWORK_DECK = """sp of a lumped two-port
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
C1  p1 0  60f
R1  p1 m  6
L1  m  p2 300p
C2  p2 0  40f
Cs  p1 p2 5f
.control
set wr_singlescale
set wr_vecnames
sp lin 28 26.5e9 40e9
wrdata sp_through.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sp")
    ngspice.run(NETWORK_DECK, folder)
    return folder


def two_port(freq_ghz, s21_db, s11_db):
    freq = np.asarray(freq_ghz, dtype=float) * 1e9
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (-np.asarray(s21_db) / 20)
    s[:, 0, 0] = s[:, 1, 1] = 10 ** (-np.asarray(s11_db) / 20)
    return rf.TwoPort(freq, s)


BAND = np.arange(26.5, 40.01, 0.5)


def write_wrdata(path, network):
    # as ngspice writes it: "% .8e " a field, a space before the newline
    lines = [" frequency " + " ".join(f"{name} {name}" for name in rf.VECTORS)]
    for freq, s in zip(network.freq, network.s):
        values = [freq]
        for name in rf.VECTORS:
            value = s[int(name[2]) - 1, int(name[4]) - 1]
            values += [value.real, value.imag]
        lines.append("".join(f"{value: .8e} " for value in values))
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Against scikit-rf on the same ngspice output
# ----------------------------------------------------------------------------

def test_figures_match_scikit_rf(ngspice_run):
    network = rf.read_wrdata(ngspice_run / "sp_through.dat")
    reference = skrf.Network(frequency=skrf.Frequency.from_f(
        network.freq, unit="hz"), s=network.s, z0=50)
    s_db = reference.s_db
    index_30 = int(np.argmin(abs(reference.f - 30e9)))
    index_33 = int(np.argmin(abs(reference.f - 33e9)))

    found = rf.figures(network, "through")
    isolate = rf.figures(network, "isolate")
    print(found, isolate)
    assert found["il_30g_db"] == pytest.approx(-s_db[index_30, 1, 0],
                                               abs=0.01)
    assert found["il_33g_db"] == pytest.approx(-s_db[index_33, 1, 0],
                                               abs=0.01)
    assert found["rl_in_db"] == pytest.approx(-s_db[:, 0, 0].max(), abs=0.01)
    assert isolate["iso_db"] == pytest.approx(-s_db[:, 1, 0].max(), abs=0.01)

    # the deck's own figures are not trivial
    assert 0.2 < found["il_30g_db"] < 6
    assert found["rl_in_db"] < -s_db[:, 0, 0].mean()


def test_touchstone_reads_back_in_scikit_rf(ngspice_run):
    found = rf.measure(ngspice_run, "through")
    written = skrf.Network(str(ngspice_run / "spdt_ka_through.s2p"))
    network = rf.read_wrdata(ngspice_run / "sp_through.dat")
    assert written.f == pytest.approx(network.freq)
    assert np.allclose(written.s, network.s, atol=1e-8)
    assert found["il_30g_db"] == pytest.approx(-written.s_db[7, 1, 0],
                                               abs=0.01)


# ----------------------------------------------------------------------------
# Least over the band
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(27.0, 39.0), (39.0, 27.0)])
def test_least_picks_smaller_of_two_dips(first, second):
    s11 = np.full(len(BAND), 20.0)
    s11[BAND == first] = 11.0
    s11[BAND == second] = 11.5
    value, at = rf.least_over_band(two_port(BAND, np.full(len(BAND), 1.0),
                                            s11), 0, 0)
    assert value == pytest.approx(11.0)
    assert at == pytest.approx(first)


def test_least_ignores_points_outside_band():
    freq = np.arange(25.0, 42.01, 0.5)
    s11 = np.full(len(freq), 15.0)
    s11[freq == 25.0] = 3.0
    s11[freq == 42.0] = 4.0
    s11[freq == 40.0] = 9.0
    value, at = rf.least_over_band(two_port(freq, s11 * 0 + 1, s11), 0, 0)
    assert (value, at) == (pytest.approx(9.0), pytest.approx(40.0))


# ----------------------------------------------------------------------------
# Just past each limit
# ----------------------------------------------------------------------------

def test_band_must_be_covered():
    short = BAND[BAND <= 39.5]
    with pytest.raises(rf.RFError, match="does not cover"):
        rf.least_over_band(two_port(short, short * 0 + 1, short * 0 + 20),
                           0, 0)
    late = BAND[BAND >= 27.0]
    with pytest.raises(rf.RFError, match="does not cover"):
        rf.least_over_band(two_port(late, late * 0 + 1, late * 0 + 20), 0, 0)


@pytest.mark.parametrize("offset_hz, fails", [(0.5, False), (1.5, True)])
def test_loss_frequency_on_grid(offset_hz, fails):
    freq_ghz = BAND + offset_hz / 1e9
    network = two_port(freq_ghz, BAND * 0 + 2.0, BAND * 0 + 20)
    if fails:
        with pytest.raises(rf.RFError, match="not a point of the sweep"):
            rf.loss_at(network, 1, 0, 30.0)
    else:
        assert rf.loss_at(network, 1, 0, 30.0) == pytest.approx(2.0)


def test_zero_transmission_is_refused():
    network = two_port(BAND, BAND * 0 + 1, BAND * 0 + 20)
    network.s[7, 1, 0] = 0
    with pytest.raises(rf.RFError, match="zero magnitude"):
        rf.loss_at(network, 1, 0, 30.0)


# ----------------------------------------------------------------------------
# Missing and garbled output
# ----------------------------------------------------------------------------

def test_missing_data(tmp_path):
    with pytest.raises(rf.RFError, match="missing"):
        rf.measure(tmp_path, "through")


# Each damage takes the header line and the data lines apart; a data line
# keeps its trailing space.
@pytest.mark.parametrize("damage, message", [
    (lambda head, rows: [head] + rows[:3] + ["2.8e10 0.1 0.2 oops "]
     + rows[3:], "unparsed line"),
    (lambda head, rows: [head] + [row.rsplit(None, 1)[0] + " "
                                  for row in rows], "columns"),
    (lambda head, rows: [head.rsplit(None, 1)[0]]
     + [row.rsplit(None, 1)[0] + " " for row in rows], "real and imaginary"),
    (lambda head, rows: [head.replace("S_2_1", "S_2_9")] + rows,
     "real and imaginary columns of S_2_1"),
    (lambda head, rows: [head] + [rows[0].replace(rows[0].split()[1], "nan",
                                                  1)] + rows[1:],
     "not a number"),
    (lambda head, rows: [head] + rows[::-1], "not increasing"),
    (lambda head, rows: rows, "no header line"),
    (lambda head, rows: [head] + rows[:1], "fewer than two"),
    (lambda head, rows: [], "empty"),
])
def test_garbled_data(ngspice_run, tmp_path, damage, message):
    head, *rows = (ngspice_run / "sp_through.dat").read_text().splitlines()
    (tmp_path / "sp_through.dat").write_text("\n".join(damage(head, rows))
                                             + "\n")
    with pytest.raises(rf.RFError, match=message):
        rf.measure(tmp_path, "through")


def test_ngspice_rows_end_with_a_space(ngspice_run):
    text = (ngspice_run / "sp_through.dat").read_text()
    rows = text.splitlines()[1:]
    assert text.endswith(" \n") and len(rows) == 28
    assert all(row.endswith(" ") for row in rows)


# Line 29 is the last of the 28 rows, line 5 the fourth.
def unended_row(text):
    lines = text.splitlines()
    lines[4] = lines[4].rstrip()
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("damage, line", [
    *((cut, 29) for cut in wrdata_cuts.CUTS), (unended_row, 5),
])
def test_cut_file_refused(ngspice_run, tmp_path, damage, line):
    text = (ngspice_run / "sp_through.dat").read_text()
    path = tmp_path / "sp_through.dat"
    path.write_text(damage(text))
    with pytest.raises(rf.RFError, match=re.escape(f"{path}:{line}:")):
        rf.measure(tmp_path, "through")
    assert not (tmp_path / "spdt_ka_through.s2p").exists()


# ----------------------------------------------------------------------------
# Figures of a run folder name its data file
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("state", ["through", "isolate"])
def test_short_sweep_names_file(tmp_path, state):
    short = BAND[BAND <= 39.5]
    path = tmp_path / f"sp_{state}.dat"
    write_wrdata(path, two_port(short, short * 0 + 1, short * 0 + 20))
    with pytest.raises(rf.RFError, match=re.escape(f"{path}: sweep")):
        rf.measure(tmp_path, state)
    assert not (tmp_path / f"spdt_ka_{state}.s2p").exists()


def test_missing_point_names_file(tmp_path):
    # 1 MHz off the grid, which the eight digits of wrdata still hold
    freq_ghz = BAND + 1e-3
    path = tmp_path / "sp_through.dat"
    write_wrdata(path, two_port(freq_ghz, BAND * 0 + 2.0, BAND * 0 + 20))
    with pytest.raises(rf.RFError, match=re.escape(
            f"{path}: 30 GHz is not a point of the sweep")):
        rf.measure(tmp_path, "through")


def test_written_sweep_measures(tmp_path):
    write_wrdata(tmp_path / "sp_through.dat",
                 two_port(BAND, BAND * 0 + 2.0, BAND * 0 + 20))
    found = rf.measure(tmp_path, "through")
    assert found["il_30g_db"] == pytest.approx(2.0)
    assert found["rl_in_db"] == pytest.approx(20.0)


def test_command_fails_without_printing(tmp_path, capsys):
    assert rf.main(["through", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
