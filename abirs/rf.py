# ----------------------------------------------------------------------------
# rf.py   S-parameters from ngspice, Touchstone and band figures
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from abirs.post import command, waveform

BAND_GHZ     = (26.5, 40.0)
LOSS_AT_GHZ  = (30.0, 33.0)
Z0_OHM       = 50.0
GRID_TOL_HZ  = 1.0           # a frequency on the grid within this
VECTORS      = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")


class RFError(ValueError):
    pass


@dataclass(frozen=True)
class TwoPort:
    """S-parameters on a frequency grid; s has shape (points, 2, 2)."""
    freq: np.ndarray
    s: np.ndarray


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def read_wrdata(path: Path) -> TwoPort:
    """S-parameters written by wrdata with wr_singlescale and
    wr_vecnames."""
    try:
        freq, columns = waveform.read_complex(path, VECTORS)
    except waveform.WaveformError as error:
        raise RFError(str(error)) from error
    s = np.empty((len(freq), 2, 2), dtype=complex)
    for name in VECTORS:
        s[:, int(name[2]) - 1, int(name[4]) - 1] = columns[name]
    return TwoPort(freq, s)


# ----------------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------------

def write_touchstone(path: Path, network: TwoPort, comment: str) -> None:
    """Version 1 .s2p, GHz, real and imaginary, 50 Ohm."""
    lines = [f"! {comment}", f"# GHz S RI R {Z0_OHM:g}"]
    for freq, s in zip(network.freq, network.s):
        values = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
        lines.append(f"{freq / 1e9:.6f} " + " ".join(
            f"{value.real:.9e} {value.imag:.9e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def db_loss(values: np.ndarray) -> np.ndarray:
    """-20 log10 |S|; a zero S is refused."""
    magnitude = np.abs(values)
    if np.any(magnitude <= 0):
        raise RFError("S-parameter of zero magnitude")
    return -20 * np.log10(magnitude)


def loss_at(network: TwoPort, row: int, column: int, ghz: float) -> float:
    """-20 log10 |S(row, column)| at a frequency of the grid."""
    index = np.flatnonzero(np.abs(network.freq - ghz * 1e9) <= GRID_TOL_HZ)
    if len(index) != 1:
        raise RFError(f"{ghz:g} GHz is not a point of the sweep")
    return float(db_loss(network.s[index, row, column])[0])


def least_over_band(network: TwoPort, row: int, column: int,
                    band_ghz: tuple[float, float] = BAND_GHZ
                    ) -> tuple[float, float]:
    """Least -20 log10 |S(row, column)| over the band and its frequency
    (GHz). The sweep must reach both band edges."""
    low, high = (edge * 1e9 for edge in band_ghz)
    freq = network.freq
    if freq[0] > low + GRID_TOL_HZ or freq[-1] < high - GRID_TOL_HZ:
        raise RFError(f"sweep {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz "
                      f"does not cover {band_ghz[0]:g} to {band_ghz[1]:g} GHz")
    inside = (freq >= low - GRID_TOL_HZ) & (freq <= high + GRID_TOL_HZ)
    losses = db_loss(network.s[inside, row, column])
    index = int(np.argmin(losses))
    return float(losses[index]), float(freq[inside][index] / 1e9)


def figures(network: TwoPort, state: str) -> dict[str, float]:
    """The printed figures of one state of the switch."""
    if state == "through":
        found = {f"il_{ghz:g}g_db": loss_at(network, 1, 0, ghz)
                 for ghz in LOSS_AT_GHZ}
    elif state == "isolate":
        found = {"iso_db": least_over_band(network, 1, 0)[0]}
    else:
        raise RFError(f"unknown state {state!r}")
    found["rl_in_db"] = least_over_band(network, 0, 0)[0]
    return found


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def measure(folder: Path, state: str) -> dict[str, float]:
    """Figures of one sp bench run; writes its Touchstone file beside it."""
    bench = f"sp_{state}"
    path = Path(folder) / f"{bench}.dat"
    network = read_wrdata(path)
    try:
        found = figures(network, state)
    except RFError as error:
        raise RFError(f"{path}: {error}") from error
    write_touchstone(Path(folder) / f"spdt_ka_{state}.s2p", network,
                     f"spdt_ka {bench}, written by abirs.rf")
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    return command.main("abirs.rf",
                        "Band figures and Touchstone file of an sp bench run.",
                        measure, (RFError,), argv, ("through", "isolate"))


if __name__ == "__main__":
    sys.exit(main())
