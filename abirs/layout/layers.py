# ----------------------------------------------------------------------------
# layers.py   SG13G2 GDS layer numbers, read from the kit
# ----------------------------------------------------------------------------

import re
from functools import lru_cache

from abirs import kit

# ----------------------------------------------------------------------------
# Layers used by the generators
# ----------------------------------------------------------------------------
# Keys are the kit's layer-properties names, "Layer.purpose".

USED = (
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "nSD.drawing",
    "pSD.drawing", "NWell.drawing", "nBuLay.drawing", "PWell.block",
    "SalBlock.drawing", "PolyRes.drawing", "EXTBlock.drawing",
    "RES.drawing", "Recog.diode",
    "Metal1.drawing", "Metal1.pin", "Metal1.text",
    "Via1.drawing", "Metal2.drawing", "Metal2.pin", "Metal2.text",
    "Via2.drawing", "Metal3.drawing", "Metal3.pin", "Metal3.text",
    "Via3.drawing", "Metal4.drawing", "Metal4.pin", "Metal4.text",
    "Via4.drawing", "Metal5.drawing", "Metal5.pin", "Metal5.text",
    "TopVia1.drawing", "TopMetal1.drawing", "TopMetal1.pin",
    "TopMetal1.text", "TopVia2.drawing", "TopMetal2.drawing",
    "TopMetal2.pin", "TopMetal2.text",
    "IND.drawing", "IND.pin", "IND.text", "TEXT.drawing",
    "Passiv.drawing", "dfpad.drawing",
)


class LayerError(RuntimeError):
    pass


@lru_cache(maxsize=1)
def kit_layers() -> dict[str, tuple[int, int]]:
    """Every named layer of the kit's KLayout layer properties."""
    path = kit.klayout_dir() / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise LayerError(f"kit layer properties missing: {path}")
    text = path.read_text()
    found = {}
    pattern = r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)</source>"
    for name, layer, datatype in re.findall(pattern, text):
        found.setdefault(name.strip(), (int(layer), int(datatype)))
    return found


def gds(name: str) -> tuple[int, int]:
    """GDS layer and datatype of a kit layer, such as 'TopMetal2.drawing'."""
    table = kit_layers()
    if name not in table:
        raise LayerError(f"layer {name!r} is not in the kit's layer table")
    return table[name]


def check_used() -> None:
    missing = [name for name in USED if name not in kit_layers()]
    if missing:
        raise LayerError(f"kit layer table lacks {', '.join(missing)}")
