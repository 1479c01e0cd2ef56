# ----------------------------------------------------------------------------
# bench.py   project runs of the spdt_ka testbenches
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from abirs import limits, ngspice, rf
from abirs.post import p1db, switching

PROJECT = Path(__file__).resolve().parents[1]
BENCHES = PROJECT / "benches" / "spdt_ka"
MODELS  = PROJECT / "models" / "inductor2.lib"
LIMITS  = PROJECT / "signoff" / "spdt_ka.limits.toml"

POSTS = {
    "sp_through": lambda folder: rf.measure(folder, "through"),
    "sp_isolate": lambda folder: rf.measure(folder, "isolate"),
    "p1db":       p1db.measure,
    "switching":  switching.measure,
}


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def set_params(text: str, values: dict[str, str]) -> str:
    """Replace the value of each named .param of a deck; every name must
    stand in exactly one .param line."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\s.*?\b{re.escape(name)}\s*=\s*)"
                             rf"(\S+)", re.MULTILINE | re.IGNORECASE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise BenchError(f"deck has {len(found)} .param lines setting "
                             f"{name}, expected one")
        text = pattern.sub(lambda match: match.group(1) + value, text)
    return text


def compose(bench: str, netlist: Path, corner: str = "tt", temp: float = 27,
            vdd: float = 1.2, params: dict[str, str] | None = None) -> str:
    """The bench with the kit's corner, temperature, supply, the spiral
    model and the netlist under its title line, as signoff composes it."""
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise BenchError(f"bench {bench} not found: {path}")
    if not Path(netlist).is_file():
        raise BenchError(f"netlist not found: {netlist}")
    title, _, body = path.read_text().partition("\n")
    if params:
        body = set_params(body, params)
    header = [f"* {bench} at {corner}, {vdd:g} V, {temp:g} C",
              ngspice.kit_header(corner).rstrip(),
              f".temp {temp:g}",
              f".param vdd={vdd:g}",
              f'.include "{MODELS}"',
              f'.include "{Path(netlist).resolve()}"']
    return "\n".join([title, *header, body])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(bench: str, netlist: Path, folder: Path, corner: str = "tt",
        temp: float = 27, vdd: float = 1.2,
        params: dict[str, str] | None = None,
        timeout_s: float = 3600.0) -> dict[str, float]:
    """Run one bench in its own folder and return its measured figures."""
    if bench not in POSTS:
        raise BenchError(f"unknown bench {bench!r}")
    deck = compose(bench, netlist, corner, temp, vdd, params)
    try:
        ngspice.run(deck, folder, timeout_s)
        return POSTS[bench](Path(folder))
    except (ngspice.SimulationError, rf.RFError, p1db.P1dBError,
            switching.SwitchingError) as error:
        raise BenchError(f"{bench} at {corner}, {temp:g} C: {error}") \
            from error


# ----------------------------------------------------------------------------
# Loss check on the project's extraction
# ----------------------------------------------------------------------------
# signoff refuses an extraction that differs from the schematic, so a short
# across M2 in the layout can only be shown by this run.

def judge_loss(value: float, limit: float) -> bool:
    """True when the loss is within the limit; a value that is not a
    number never passes."""
    return math.isfinite(value) and value <= limit


def check_loss(netlist: Path, folder: Path, corner: str = "tt",
               temp: float = 27, limits_file: Path = LIMITS
               ) -> tuple[bool, str]:
    """sp_through on a netlist against the specification's loss row."""
    limit = limits.spec_bound(limits_file, "insertion_loss_30g", "max")
    loss = run("sp_through", netlist, folder, corner, temp)["il_30g_db"]
    place = f"at {corner}, {temp:g} C, on {netlist}"
    if judge_loss(loss, limit):
        return True, (f"check-loss: loss at 30 GHz {loss:.3f} dB {place}, "
                      f"within the specification's {limit:g} dB")
    return False, (f"check-loss: loss at 30 GHz {loss:.3f} dB {place}, "
                   f"over the specification's {limit:g} dB")
