# ----------------------------------------------------------------------------
# rules.py   SG13G2 layout rule values, read from the kit
# ----------------------------------------------------------------------------

import json
from functools import lru_cache

from abirs import kit


class RuleError(RuntimeError):
    pass


@lru_cache(maxsize=1)
def table() -> dict[str, float]:
    path = (kit.klayout_dir() / "tech" / "drc" / "rule_decks"
            / "sg13g2_tech_default.json")
    if not path.is_file():
        raise RuleError(f"kit rule values missing: {path}")
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise RuleError(f"kit rule values unreadable: {path}") from error


def value(name: str) -> float:
    rules = table()
    if name not in rules or not isinstance(rules[name], (int, float)):
        raise RuleError(f"rule {name!r} has no value in the kit's table")
    return float(rules[name])
