# ----------------------------------------------------------------------------
# switching.py   envelope edges after the control steps
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from abirs.post import command, waveform

FREQ_HZ         = 30e9
LEVEL_PERIODS   = 20      # settled level: mean over these
SETTLE_FRACTION = 0.01    # of the swing, last half against first half
MIN_SWING       = 0.5     # of the high level, or no switching is seen
LOW, HIGH       = 0.1, 0.9
DATA_FILE       = "switching.dat"


class SwitchingError(ValueError):
    pass


@dataclass(frozen=True)
class Envelope:
    """Carrier amplitude of each whole period, at the period's centre."""
    centre: np.ndarray
    value: np.ndarray


# ----------------------------------------------------------------------------
# Envelope and control steps
# ----------------------------------------------------------------------------

def envelope(time: np.ndarray, value: np.ndarray,
             freq: float = FREQ_HZ) -> Envelope:
    count = waveform.periods(time, freq)
    if count < 1:
        raise SwitchingError("less than one carrier period of data")
    amplitudes = [waveform.amplitude(time, value, freq, k / freq,
                                     (k + 1) / freq) for k in range(count)]
    return Envelope((np.arange(count) + 0.5) / freq, np.array(amplitudes))


def steps(time: np.ndarray, control: np.ndarray) -> tuple[float, float]:
    """Times at which the control crosses half its range upwards and then
    downwards; each must happen exactly once, rise first."""
    low, high = float(np.min(control)), float(np.max(control))
    if high - low <= 0:
        raise SwitchingError("the control never moves")
    above = control > (low + high) / 2
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 2 or above[changes[0]] or not above[changes[1]]:
        raise SwitchingError(f"expected one rising and then one falling "
                             f"control step, found {len(changes)} crossings")
    middle = (low + high) / 2

    def crossing(index):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = control[index], control[index + 1]
        return float(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))

    return crossing(changes[0]), crossing(changes[1])


# ----------------------------------------------------------------------------
# Levels and edges
# ----------------------------------------------------------------------------

def level(curve: Envelope, before: float,
          name: str = "level") -> tuple[float, float]:
    """Mean of the last LEVEL_PERIODS whole periods ending before a time,
    and the drift between the two halves of that window."""
    inside = np.flatnonzero(curve.centre + 0.5 / FREQ_HZ <= before + 1e-15)
    if len(inside) < LEVEL_PERIODS:
        raise SwitchingError(f"{name}: {len(inside)} whole periods before "
                             f"{before * 1e9:.3f} ns, {LEVEL_PERIODS} needed")
    values = curve.value[inside[-LEVEL_PERIODS:]]
    half = LEVEL_PERIODS // 2
    return float(values.mean()), float(abs(values[half:].mean()
                                           - values[:half].mean()))


def edge(curve: Envelope, after: float, until: float, start: float,
         end: float) -> float:
    """Time from the 10 % to the 90 % point of a move from start to end,
    between two times; linear between period centres. The last period
    before the step starts the search."""
    inside = (curve.centre > after - 1 / FREQ_HZ) & (curve.centre < until)
    centre, value = curve.centre[inside], curve.value[inside]
    fraction = (value - start) / (end - start)
    times = []
    for threshold in (LOW, HIGH):
        beyond = np.flatnonzero(fraction >= threshold)
        if len(beyond) == 0 or beyond[0] == 0:
            raise SwitchingError(f"the envelope does not cross "
                                 f"{threshold:.0%} after the step at "
                                 f"{after * 1e9:.3f} ns")
        index = beyond[0]
        f0, f1 = fraction[index - 1], fraction[index]
        t0, t1 = centre[index - 1], centre[index]
        times.append(t0 + (threshold - f0) * (t1 - t0) / (f1 - f0))
    return float(times[1] - times[0])


def edges(time: np.ndarray, control: np.ndarray, output: np.ndarray,
          freq: float = FREQ_HZ) -> dict[str, float]:
    """Turn-on after the rising control step, turn-off after the falling
    one, and the larger of the two, in ns."""
    rise, fall = steps(time, control)
    curve = envelope(time, output, freq)
    levels = {name: level(curve, before, name) for name, before in
              (("level before turn-on", rise), ("on level", fall),
               ("level after turn-off", time[-1]))}
    first_low, high, last_low = (mean for mean, _ in levels.values())
    swing = high - max(first_low, last_low)
    if swing < MIN_SWING * high:
        raise SwitchingError(f"on level {high:.4g} V is not clearly above "
                             f"the off levels {first_low:.4g} and "
                             f"{last_low:.4g} V")

    # each level must be flat against the swing it sets
    for name, (_, drift) in levels.items():
        if drift > SETTLE_FRACTION * swing:
            raise SwitchingError(f"{name}: not settled, the envelope moved "
                                 f"{drift:.3g} V over its last "
                                 f"{LEVEL_PERIODS} periods")
    t_on = edge(curve, rise, fall, first_low, high)
    t_off = edge(curve, fall, time[-1], high, last_low)
    return {"t_on_ns": t_on * 1e9, "t_off_ns": t_off * 1e9,
            "t_switch_ns": max(t_on, t_off) * 1e9}


def measure(folder: Path) -> dict[str, float]:
    path = Path(folder) / DATA_FILE
    try:
        data = waveform.read(path, ("v(ctrl)", "v(ant)"))
    except waveform.WaveformError as error:
        raise SwitchingError(str(error)) from error
    try:
        return edges(data["time"], data["v(ctrl)"], data["v(ant)"])
    except (SwitchingError, waveform.WaveformError) as error:
        raise SwitchingError(f"{path}: {error}") from error


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    return command.main("abirs.post.switching",
                        "Switching times of a switching bench run.",
                        measure, (SwitchingError,), argv)


if __name__ == "__main__":
    sys.exit(main())
