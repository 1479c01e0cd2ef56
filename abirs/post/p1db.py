# ----------------------------------------------------------------------------
# p1db.py   input 1 dB compression point from a transient sweep
# ----------------------------------------------------------------------------

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from abirs.post import command, waveform

FREQ_HZ        = 30e9
R0_OHM         = 50.0
WINDOW_PERIODS = 8       # the fundamental is taken over these
SETTLE_DB      = 0.1     # gain change between the last two windows
MAX_GAP_DB     = 0.5     # spacing of the two points around 1 dB
GAP_TOL_DB     = 0.01    # fitted powers carry small errors
COMPRESSION_DB = 1.0
POINT_FILE     = re.compile(r"^p1db_(\d+)\.dat$")


class P1dBError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    pav_dbm: float
    gain_db: float


# ----------------------------------------------------------------------------
# One power point
# ----------------------------------------------------------------------------

def dbm(watts: float) -> float:
    return 10 * math.log10(watts / 1e-3)


def point(path: Path, freq: float = FREQ_HZ) -> Point:
    """Available power and gain of one transient; the source is the open
    voltage behind R0 and ant is loaded by R0."""
    try:
        data = waveform.read(path, ("v(src)", "v(ant)"))
    except waveform.WaveformError as error:
        raise P1dBError(str(error)) from error
    time = data["time"]
    count = waveform.periods(time, freq)
    if count < 2 * WINDOW_PERIODS:
        raise P1dBError(f"{path}: {count} carrier periods, at least "
                        f"{2 * WINDOW_PERIODS} needed")
    gains = []
    for last in (count, count - WINDOW_PERIODS):
        window = (last - WINDOW_PERIODS) / freq, last / freq
        try:
            source = waveform.amplitude(time, data["v(src)"], freq, *window)
            output = waveform.amplitude(time, data["v(ant)"], freq, *window)
        except waveform.WaveformError as error:
            raise P1dBError(f"{path}: {error}") from error
        if source <= 0 or output <= 0:
            raise P1dBError(f"{path}: no carrier at src or ant")
        available = source ** 2 / (8 * R0_OHM)
        delivered = output ** 2 / (2 * R0_OHM)
        gains.append((dbm(available), 10 * math.log10(delivered / available)))
    (pav, gain), (_, earlier) = gains
    if abs(gain - earlier) > SETTLE_DB:
        raise P1dBError(f"{path}: gain moved {abs(gain - earlier):.3f} dB "
                        f"between the last two windows of "
                        f"{WINDOW_PERIODS} periods, not settled")
    return Point(pav, gain)


# ----------------------------------------------------------------------------
# Compression point
# ----------------------------------------------------------------------------

def compression_point(points: list[Point]) -> tuple[float, float]:
    """P1dB (dBm, input) and small-signal gain (dB). The lowest power
    gives the small-signal gain; P1dB is interpolated in dB between the
    first two neighbouring points that straddle 1 dB of compression."""
    if len(points) < 3:
        raise P1dBError(f"{len(points)} power points, at least 3 needed")
    ordered = sorted(points, key=lambda item: item.pav_dbm)
    for first, second in zip(ordered, ordered[1:]):
        if second.pav_dbm - first.pav_dbm < 1e-3:
            raise P1dBError(f"two points at {first.pav_dbm:.2f} dBm")
    small = ordered[0].gain_db
    compression = [small - item.gain_db for item in ordered]
    for index in range(1, len(ordered)):
        if compression[index] < COMPRESSION_DB:
            continue
        if index == 1:
            raise P1dBError(f"compressed by {compression[1]:.2f} dB at the "
                            f"first point after the small-signal one "
                            f"({ordered[1].pav_dbm:.2f} dBm)")
        low, high = ordered[index - 1], ordered[index]
        gap = high.pav_dbm - low.pav_dbm
        if gap > MAX_GAP_DB + GAP_TOL_DB:
            raise P1dBError(f"the points around {COMPRESSION_DB:g} dB of "
                            f"compression are {gap:.2f} dB apart, more "
                            f"than {MAX_GAP_DB:g} dB")
        fraction = (COMPRESSION_DB - compression[index - 1]) / \
            (compression[index] - compression[index - 1])
        return low.pav_dbm + fraction * gap, small
    raise P1dBError(f"no compression of {COMPRESSION_DB:g} dB up to "
                    f"{ordered[-1].pav_dbm:.2f} dBm "
                    f"(at most {max(compression):.2f} dB)")


def measure(folder: Path) -> dict[str, float]:
    folder = Path(folder)
    paths = sorted(path for path in folder.iterdir()
                   if POINT_FILE.match(path.name)) if folder.is_dir() else []
    if not paths:
        raise P1dBError(f"no p1db_N.dat files in {folder}")
    found, small = compression_point([point(path) for path in paths])
    return {"p1db_in_dbm": found, "gain_ss_db": small}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    return command.main("abirs.post.p1db", "Input P1dB of a p1db bench run.",
                        measure, (P1dBError,), argv)


if __name__ == "__main__":
    sys.exit(main())
