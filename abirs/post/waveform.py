# ----------------------------------------------------------------------------
# waveform.py   ngspice data tables and carrier amplitudes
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
# Every bench writes with wr_singlescale and wr_vecnames: a header line that
# starts with the scale, then one row a point. A complex vector takes two
# columns under its name, real part first.
#
# ngspice ends every row with a space and the file with a newline. A row
# without them is refused, because a file cut inside its last field still
# parses (1.2345e+100 cut to 1.2345e+10).

def table(path: Path, scale: str) -> tuple[list[str], np.ndarray]:
    """Header words (lower case) and rows of a wrdata file; the scale
    column must come first and increase."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"ngspice data missing: {path}")
    text = path.read_text(errors="replace")
    lines = [(number, line) for number, line in
             enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}:{lines[-1][0]}: no newline at the end, "
                            "the file is cut short")
    header = [word.lower() for word in lines[0][1].split()]
    if header[0] != scale:
        raise WaveformError(f"{path}: no header line starting with {scale}")
    rows = []
    for number, line in lines[1:]:
        if not line.endswith(" "):
            raise WaveformError(f"{path}:{number}: row does not end with "
                                "the space that wrdata writes, so it may "
                                "be cut short")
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
        raise WaveformError(f"{path}: fewer than two {scale} points")
    values = np.array(rows)
    if np.any(np.diff(values[:, 0]) <= 0):
        raise WaveformError(f"{path}: {scale} not increasing")
    return header, values


def read(path: Path, names: tuple[str, ...]) -> dict[str, np.ndarray]:
    """Time and the named real columns of a transient's wrdata file."""
    header, values = table(path, "time")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    columns = {"time": values[:, 0]}
    for name in names:
        columns[name] = values[:, header.index(name.lower())]
    return columns


def read_complex(path: Path, names: tuple[str, ...]
                 ) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Frequency and the named complex columns of an sp or ac wrdata
    file."""
    header, values = table(path, "frequency")
    columns = {}
    for name in names:
        key = name.lower()
        if header.count(key) != 2:
            raise WaveformError(f"{path}: no real and imaginary columns "
                                f"of {name}")
        index = header.index(key)
        if header[index + 1] != key:
            raise WaveformError(f"{path}: the two columns of {name} are "
                                "apart")
        columns[name] = values[:, index] + 1j * values[:, index + 1]
    return values[:, 0], columns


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
