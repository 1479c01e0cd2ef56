# ----------------------------------------------------------------------------
# test_switching.py   envelope edges against an analytic RC envelope
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from abirs.post import switching

import wrdata_cuts

FREQ   = switching.FREQ_HZ
STEP   = 0.5e-12
T_UP   = 0.8e-9
T_DOWN = 3.8e-9
T_STOP = 6.8e-9
HIGH, LOW = 0.08, 0.002
RC_EDGE = math.log(9)          # 10 to 90 % of an RC step, 2.197 tau


def rc_envelope(time, tau_on, tau_off, t_up=T_UP, t_down=T_DOWN):
    value = np.full_like(time, LOW)
    rising = (time >= t_up) & (time < t_down)
    value[rising] = LOW + (HIGH - LOW) * (
        1 - np.exp(-(time[rising] - t_up) / tau_on))
    at_fall = LOW + (HIGH - LOW) * (1 - math.exp(-(t_down - t_up) / tau_on))
    falling = time >= t_down
    value[falling] = LOW + (at_fall - LOW) * np.exp(
        -(time[falling] - t_down) / tau_off)
    return value


def waveforms(tau_on, tau_off, t_up=T_UP, t_down=T_DOWN, t_stop=T_STOP):
    time = np.arange(0, t_stop + STEP / 2, STEP)
    control = np.where((time >= t_up) & (time < t_down), 1.2, 0.0)
    carrier = np.sin(2 * math.pi * FREQ * time + 0.3)
    output = rc_envelope(time, tau_on, tau_off, t_up, t_down) * carrier
    return time, control, output


def write(folder, time, control, output):
    # as ngspice writes it: "% .8e " a field, a space before the newline
    lines = [" time v(ctrl) v(ant)"] + [
        f"{t: .8e} {c: .8e} {o: .8e} "
        for t, c, o in zip(time, control, output)]
    (folder / switching.DATA_FILE).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Against the RC envelope
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau_on, tau_off", [(0.15e-9, 0.25e-9),
                                             (0.25e-9, 0.15e-9)])
def test_rc_edges_within_2_percent(tau_on, tau_off):
    found = switching.edges(*waveforms(tau_on, tau_off))
    print(found)
    assert found["t_on_ns"] == pytest.approx(RC_EDGE * tau_on * 1e9,
                                             rel=0.02)
    assert found["t_off_ns"] == pytest.approx(RC_EDGE * tau_off * 1e9,
                                              rel=0.02)
    assert found["t_switch_ns"] == pytest.approx(
        RC_EDGE * max(tau_on, tau_off) * 1e9, rel=0.02)


# Listed miss: the envelope is one value a carrier period, so an edge of
# under about seven periods (tau 0.1 ns) reads up to 3 % long. The edges
# of spdt_ka are ten periods or more.
@pytest.mark.xfail(strict=True, reason="edge of 6.6 carrier periods reads "
                   "2.8 % long, outside 2 %")
def test_measure_reads_run_folder(tmp_path):
    write(tmp_path, *waveforms(0.2e-9, 0.1e-9))
    found = switching.measure(tmp_path)
    assert found["t_on_ns"] == pytest.approx(RC_EDGE * 0.2, rel=0.02)
    assert found["t_off_ns"] == pytest.approx(RC_EDGE * 0.1, rel=0.02)


def test_envelope_of_steady_carrier():
    time = np.arange(0, 1e-9, STEP)
    curve = switching.envelope(time, 0.05 * np.sin(2 * math.pi * FREQ * time
                                                   + 1.0) + 0.01)
    assert len(curve.value) == 30
    assert curve.value == pytest.approx(np.full(30, 0.05), rel=1e-4)
    assert curve.centre[0] == pytest.approx(0.5 / FREQ)


# ----------------------------------------------------------------------------
# Just past each limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau_on, fails", [(0.66e-9, False),
                                           (0.67e-9, True)])
def test_on_level_must_settle(tau_on, fails):
    # with 3 ns held, the halves of the last 20 periods differ by 0.98 %
    # of the swing at tau 0.66 ns and 1.02 % at 0.67 ns
    data = waveforms(tau_on, 0.1e-9)
    if fails:
        with pytest.raises(switching.SwitchingError, match="not settled"):
            switching.edges(*data)
    else:
        switching.edges(*data)


@pytest.mark.parametrize("t_up, fails", [(20 / FREQ + 5e-12, False),
                                         (19 / FREQ + 5e-12, True)])
def test_level_needs_20_periods(t_up, fails):
    data = waveforms(0.1e-9, 0.1e-9, t_up=t_up)
    if fails:
        with pytest.raises(switching.SwitchingError, match="20 needed"):
            switching.edges(*data)
    else:
        switching.edges(*data)


@pytest.mark.parametrize("low, fails", [(0.039, False), (0.041, True)])
def test_swing_against_on_level(low, fails):
    # the on level is 0.08 V; the swing must be at least half of it
    time, control, _ = waveforms(0.1e-9, 0.1e-9)
    envelope = np.where((time >= T_UP) & (time < T_DOWN), HIGH, low)
    output = envelope * np.sin(2 * math.pi * FREQ * time)
    if fails:
        with pytest.raises(switching.SwitchingError,
                           match="not clearly above"):
            switching.edges(time, control, output)
    else:
        switching.edges(time, control, output)


def test_no_swing():
    time, control, output = waveforms(0.1e-9, 0.1e-9)
    flat = 0.08 * np.sin(2 * math.pi * FREQ * time)
    with pytest.raises(switching.SwitchingError, match="not clearly above"):
        switching.edges(time, control, flat)


@pytest.mark.parametrize("control, message", [
    (lambda time, control: control * 0, "never moves"),
    (lambda time, control: 1.2 - control, "rising and then one falling"),
    (lambda time, control: np.where(time > 2e-9, 1.2, control),
     "rising and then one falling"),
    (lambda time, control: np.where(time < 2e-9, 1.2, control),
     "rising and then one falling"),
])
def test_control_steps(control, message):
    time, steps, output = waveforms(0.1e-9, 0.1e-9)
    with pytest.raises(switching.SwitchingError, match=message):
        switching.edges(time, control(time, steps), output)


# ----------------------------------------------------------------------------
# Missing and garbled output
# ----------------------------------------------------------------------------

def test_missing_data(tmp_path):
    with pytest.raises(switching.SwitchingError, match="missing"):
        switching.measure(tmp_path)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("v(ctrl)", "v(gate)", 1), "no column"),
    (lambda text: text.replace("e-", "?-", 1), "unparsed line"),
    (lambda text: text.replace(" 0.00000000e+00", " nan", 1),
     "not a number"),
    (lambda text: "\n".join(text.splitlines()[:1]) + "\n",
     "fewer than two"),
])
def test_garbled_data(tmp_path, damage, message):
    write(tmp_path, *waveforms(0.1e-9, 0.1e-9))
    path = tmp_path / switching.DATA_FILE
    path.write_text(damage(path.read_text()))
    with pytest.raises(switching.SwitchingError, match=message):
        switching.measure(tmp_path)


@pytest.mark.parametrize("damage", wrdata_cuts.CUTS)
def test_cut_data_refused(tmp_path, damage):
    write(tmp_path, *waveforms(0.1e-9, 0.1e-9))
    path = tmp_path / switching.DATA_FILE
    text = path.read_text()
    last = wrdata_cuts.last_line(text)
    path.write_text(damage(text))
    with pytest.raises(switching.SwitchingError,
                       match=re.escape(f"{path}:{last}:")):
        switching.measure(tmp_path)


def test_row_without_trailing_space_refused(tmp_path):
    write(tmp_path, *waveforms(0.1e-9, 0.1e-9))
    path = tmp_path / switching.DATA_FILE
    lines = path.read_text().splitlines()
    lines[9] = lines[9].rstrip()
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(switching.SwitchingError,
                       match=re.escape(f"{path}:10: row")):
        switching.measure(tmp_path)


@pytest.mark.parametrize("control, message", [
    (lambda time, control: control * 0, "the control never moves"),
    (lambda time, control: 1.2 - control, "expected one rising"),
])
def test_control_error_names_file(tmp_path, control, message):
    time, steps, output = waveforms(0.1e-9, 0.1e-9)
    write(tmp_path, time, control(time, steps), output)
    path = tmp_path / switching.DATA_FILE
    with pytest.raises(switching.SwitchingError,
                       match=re.escape(f"{path}: {message}")):
        switching.measure(tmp_path)


def test_written_data_measures(tmp_path):
    write(tmp_path, *waveforms(0.15e-9, 0.25e-9))
    found = switching.measure(tmp_path)
    assert found["t_on_ns"] == pytest.approx(RC_EDGE * 0.15, rel=0.02)
    assert found["t_off_ns"] == pytest.approx(RC_EDGE * 0.25, rel=0.02)


def test_command_fails_without_printing(tmp_path, capsys):
    assert switching.main(["--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
