# ----------------------------------------------------------------------------
# primitives.py   boxes, cut arrays, via stacks and taps
# ----------------------------------------------------------------------------

import math

import klayout.db as db

from abirs.layout import layers
from abirs.rules import value

DBU = 0.001
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
          "TopMetal1", "TopMetal2")

# ----------------------------------------------------------------------------
# Cut rules between adjacent metals
# ----------------------------------------------------------------------------
# Each entry: cut layer, cut size, cut space, lower and upper enclosure.

CUTS = {
    ("Metal1", "Metal2"):       ("Via1", "V1_a", "V1_b", "V1_c1", "Vn_c1"),
    ("Metal2", "Metal3"):       ("Via2", "Vn_a", "Vn_b", "Vn_c1", "Vn_c1"),
    ("Metal3", "Metal4"):       ("Via3", "Vn_a", "Vn_b", "Vn_c1", "Vn_c1"),
    ("Metal4", "Metal5"):       ("Via4", "Vn_a", "Vn_b", "Vn_c1", "Vn_c1"),
    ("Metal5", "TopMetal1"):    ("TopVia1", "TV1_a", "TV1_b", "TV1_c",
                                 "TV1_d"),
    ("TopMetal1", "TopMetal2"): ("TopVia2", "TV2_a", "TV2_b", "TV2_c",
                                 "TV2_d"),
}

# Wider spacing inside arrays of more than N rows and N columns.
ARRAY_SPACE = {
    "Cont": ("Cnt_b1", "Cnt_b1_nr"),
    "Via1": ("V1_b1", "V1_b1_nr"),
    "Via2": ("Vn_b1", "Vn_b1_nr"),
    "Via3": ("Vn_b1", "Vn_b1_nr"),
    "Via4": ("Vn_b1", "Vn_b1_nr"),
}


def grid(x: float) -> float:
    return round(x / 0.005) * 0.005


def to_box(x1: float, y1: float, x2: float, y2: float) -> db.Box:
    return db.Box(round(min(x1, x2) / DBU), round(min(y1, y2) / DBU),
                  round(max(x1, x2) / DBU), round(max(y1, y2) / DBU))


def layer(layout: db.Layout, name: str) -> int:
    if "." not in name:
        name += ".drawing"
    number, datatype = layers.gds(name)
    return layout.layer(number, datatype)


def box(cell: db.Cell, name: str, x1, y1, x2, y2) -> db.Box:
    shape = to_box(x1, y1, x2, y2)
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def label(cell: db.Cell, metal: str, text: str, x: float, y: float) -> None:
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(
        db.Text(text, db.Trans(db.Point(round(x / DBU), round(y / DBU)))))


def pin(cell: db.Cell, metal: str, text: str, x1, y1, x2, y2) -> None:
    """Pin shape and label on a metal, over drawn metal."""
    box(cell, metal + ".pin", x1, y1, x2, y2)
    label(cell, metal, text, (x1 + x2) / 2, (y1 + y2) / 2)


# ----------------------------------------------------------------------------
# Cut arrays
# ----------------------------------------------------------------------------

def cut_array(cell: db.Cell, cut: str, size: float, space: float,
              x1, y1, x2, y2) -> int:
    """Centred array of square cuts inside a rectangle; returns the count."""
    width, height = x2 - x1, y2 - y1

    def fit(pitch_space):
        return (int(math.floor((width + pitch_space) / (size + pitch_space)
                               + 1e-9)),
                int(math.floor((height + pitch_space) / (size + pitch_space)
                               + 1e-9)))

    columns, rows = fit(space)
    if cut in ARRAY_SPACE:
        wide, limit = (value(name) for name in ARRAY_SPACE[cut])
        if columns > limit and rows > limit:
            space = wide
            columns, rows = fit(space)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a {cut} cut in "
                         f"{width:.3f} x {height:.3f} um")
    used_x = columns * size + (columns - 1) * space
    used_y = rows * size + (rows - 1) * space
    start_x = grid(x1 + (width - used_x) / 2)
    start_y = grid(y1 + (height - used_y) / 2)
    for column in range(columns):
        for row in range(rows):
            left = start_x + column * (size + space)
            bottom = start_y + row * (size + space)
            box(cell, cut, left, bottom, left + size, bottom + size)
    return columns * rows


def via(cell: db.Cell, lower: str, upper: str, x1, y1, x2, y2) -> int:
    """Cuts between two adjacent metals over a rectangle both cover."""
    cut, size, space, lower_enclosure, upper_enclosure = CUTS[(lower, upper)]
    enclosure = max(value(lower_enclosure), value(upper_enclosure))
    return cut_array(cell, cut, value(size), value(space),
                     x1 + enclosure, y1 + enclosure,
                     x2 - enclosure, y2 - enclosure)


def via_stack(cell: db.Cell, bottom: str, top: str, x1, y1, x2, y2) -> None:
    """Metal on every level from bottom to top over a rectangle, with cuts."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last + 1):
        box(cell, METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        via(cell, METALS[index], METALS[index + 1], x1, y1, x2, y2)


# ----------------------------------------------------------------------------
# Diffusion taps
# ----------------------------------------------------------------------------

def contacts(cell: db.Cell, x1, y1, x2, y2) -> int:
    """Contacts to Activ with Metal1 over them."""
    enclosure = value("Cnt_c")
    box(cell, "Metal1", x1, y1, x2, y2)
    return cut_array(cell, "Cont", value("Cnt_a"), value("Cnt_b"),
                     x1 + enclosure, y1 + enclosure,
                     x2 - enclosure, y2 - enclosure)


def substrate_tap(cell: db.Cell, x1, y1, x2, y2) -> None:
    """Substrate tap: p+ Activ, pSD, contacts and Metal1."""
    box(cell, "Activ", x1, y1, x2, y2)
    grow = value("pSD_c")
    box(cell, "pSD", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    contacts(cell, x1, y1, x2, y2)
