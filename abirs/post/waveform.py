# ----------------------------------------------------------------------------
# waveform.py   transient data from ngspice and carrier amplitudes
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

HARMONICS = 5        # carried in every fit beside DC


class WaveformError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read(path: Path, names: tuple[str, ...]) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and
    wr_vecnames; the header must hold time and every name asked for."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform missing: {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines()
             if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")
    header = [word.lower() for word in lines[0].split()]
    if not header or header[0] != "time":
        raise WaveformError(f"{path}: no header line starting with time")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: unparsed line: "
                                f"{line.strip()[:60]}") from error
        if len(values) != len(header):
            raise WaveformError(f"{path}:{number}: {len(values)} columns, "
                                f"header has {len(header)}")
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not a number")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveformError(f"{path}: time not increasing")
    columns = {"time": table[:, 0]}
    for name in names:
        columns[name] = table[:, header.index(name.lower())]
    return columns


# ----------------------------------------------------------------------------
# Carrier amplitude
# ----------------------------------------------------------------------------
# A least-squares fit of DC and the first harmonics works on ngspice's own
# time points, which are not evenly spaced, so no resampling error enters.

def amplitude(time: np.ndarray, value: np.ndarray, freq: float,
              start: float, stop: float) -> float:
    """Amplitude of the carrier over [start, stop)."""
    inside = (time >= start) & (time < stop)
    count = int(np.count_nonzero(inside))
    if count < 4 * HARMONICS + 2:
        raise WaveformError(f"{count} time points from {start:.4g} to "
                            f"{stop:.4g} s, too few for a carrier fit")
    phase = 2 * math.pi * freq * time[inside]
    columns = [np.ones(count)]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), value[inside],
                                   rcond=None)
    return float(math.hypot(solution[1], solution[2]))


def periods(time: np.ndarray, freq: float) -> int:
    """Whole carrier periods from t = 0 to the last time point."""
    return int(math.floor(time[-1] * freq * (1 + 1e-9)))
