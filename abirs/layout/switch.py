# ----------------------------------------------------------------------------
# switch.py   switch cell: isolated NMOS with gate, body, well resistors
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from abirs.layout.primitives import (box, cut_array, grid, label, layer,
                                     pin, substrate_tap, to_box, via,
                                     via_stack)
from abirs.rules import value

# ----------------------------------------------------------------------------
# Fixed dimensions, um
# ----------------------------------------------------------------------------
# The kit's nmos PCell places fingers at 0.51 um pitch for L = 0.13 um, with
# diffusion strips centred at 0.15 + 0.51 i and poly starting at 0.34 + 0.51 i.

FINGER_PITCH   = 0.51
STRIP_CENTRE   = 0.15
POLY_START     = 0.34
STRIP_WIDTH    = 0.21
GATE_OVERHANG  = 0.90
GATE_BAR       = (0.25, 0.65)
GATE_METAL     = (0.30, 0.60)
DRAIN_VIAS     = 0.70    # Via1 only at the top of each drain strip
SOURCE_BOTTOM  = -2.80
SOURCE_TOP     = -0.30
STACK_HEIGHT   = 2.00
DRAIN_GAP      = 1.00
BODY_GAP       = 0.60
BODY_RING      = 0.50
WELL_GAP       = 0.60
WELL_RING      = 1.20
WELL_TAP_INSET = 0.30
WELL_TAP       = 0.60
NBL_INSET      = 0.40
RESISTOR_GAP   = 3.00
RESISTOR_PITCH = 3.00
RESISTOR_HEAD  = (0.13, 0.43)
EXIT_WIDTH     = 0.40
CORNER_CLEAR   = 0.25
SUBSTRATE_TAP  = 1.00


@dataclass(frozen=True)
class SwitchCell:
    fingers: int
    finger_width: float
    length: float
    resistor_width: float
    rg_length: float
    rb_length: float
    rn_length: float

    @property
    def width(self) -> float:
        return self.fingers * self.finger_width


@dataclass(frozen=True)
class Plan:
    active_right: float
    gate_left: float
    gate_right: float
    gate_y: float
    drain: tuple
    source: tuple
    body: tuple
    well: tuple


def plan(cell: SwitchCell) -> Plan:
    """Dimensioned plan of the cell, before any drawing."""
    height = cell.finger_width
    active_right = 0.3 + FINGER_PITCH * cell.fingers
    gate_left = POLY_START - GATE_OVERHANG
    gate_right = POLY_START + FINGER_PITCH * (cell.fingers - 1) + cell.length
    inner = (gate_left, SOURCE_BOTTOM, active_right, height + GATE_BAR[1])
    grow = BODY_GAP + BODY_RING
    body = (inner[0] - grow, inner[1] - grow, inner[2] + grow,
            inner[3] + grow)
    grow = WELL_GAP + WELL_RING
    well = (body[0] - grow, body[1] - grow, body[2] + grow, body[3] + grow)
    return Plan(
        active_right=active_right, gate_left=gate_left,
        gate_right=gate_right,
        gate_y=height + (GATE_METAL[0] + GATE_METAL[1]) / 2,
        drain=(0.0, height + DRAIN_GAP, active_right,
               height + DRAIN_GAP + STACK_HEIGHT),
        source=(0.0, SOURCE_BOTTOM, active_right,
                SOURCE_BOTTOM + STACK_HEIGHT),
        body=body, well=well)


def well_junctions(cell: SwitchCell) -> dict[str, float]:
    """Areas (m2) and perimeters (m) of the two junctions of the well.

    The names follow the kit's isolbox model: aw and pw for the p-well to
    well junction inside the ring, ab and pb for the well to substrate.
    """
    x1, y1, x2, y2 = plan(cell).well
    width, height = x2 - x1, y2 - y1
    return {
        "aw": (width - 2 * WELL_RING) * (height - 2 * WELL_RING) * 1e-12,
        "pw": (2 * (width + height) - 8 * WELL_RING) * 1e-6,
        "ab": width * height * 1e-12,
        "pb": 2 * (width + height) * 1e-6,
        "w": width * 1e-6,
        "l": height * 1e-6,
    }


def pcell_requests(cell: SwitchCell, prefix: str) -> list[dict]:
    """Kit PCells that the cell places, drawn by the klayout binary."""
    def rppd(name, length):
        return {"name": f"{prefix}_{name}", "pcell": "rppd",
                "params": {"w": f"{cell.resistor_width}u",
                           "l": f"{length}u", "b": "0"}}
    return [
        {"name": f"{prefix}_nmos", "pcell": "nmos",
         "params": {"w": f"{grid(cell.width):.3f}u",
                    "l": f"{cell.length}u", "ng": str(cell.fingers)}},
        rppd("rg", cell.rg_length),
        rppd("rb", cell.rb_length),
        rppd("rn", cell.rn_length),
    ]


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

def tap_ring(cell: db.Cell, x1, y1, x2, y2, width: float, p_type: bool):
    """Activ ring with contacts and Metal1, outer edge on the box."""
    enclosure = value("Cnt_c")
    strips = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
              (x1, y1 + width, x1 + width, y2 - width),
              (x2 - width, y1 + width, x2, y2 - width)]
    for index, (left, bottom, right, top) in enumerate(strips):
        box(cell, "Activ", left, bottom, right, top)
        box(cell, "Metal1", left, bottom, right, top)
        clear = CORNER_CLEAR if index >= 2 else 0.0
        cut_array(cell, "Cont", value("Cnt_a"), value("Cnt_b"),
                  left + enclosure, bottom + enclosure + clear,
                  right - enclosure, top - enclosure - clear)
    if p_type:
        grow = value("pSD_c")
        inner = width + grow
        region = db.Region(to_box(x1 - grow, y1 - grow, x2 + grow, y2 + grow))
        region -= db.Region(to_box(x1 + inner, y1 + inner,
                                   x2 - inner, y2 - inner))
        cell.shapes(layer(cell.layout(), "pSD")).insert(region)


# ----------------------------------------------------------------------------
# Device and straps
# ----------------------------------------------------------------------------

def _device(top: db.Cell, nmos: db.Cell, cell: SwitchCell, dims: Plan):
    top.insert(db.CellInstArray(nmos.cell_index(), db.Trans()))
    height = cell.finger_width

    # gate bar over the finger ends
    for finger in range(cell.fingers):
        left = POLY_START + FINGER_PITCH * finger
        box(top, "GatPoly", left, height, left + cell.length,
            height + GATE_BAR[0] + 0.1)
    box(top, "GatPoly", dims.gate_left, height + GATE_BAR[0],
        dims.gate_right, height + GATE_BAR[1])
    contact_bottom = dims.gate_y - value("Cnt_a") / 2
    cut_array(top, "Cont", value("Cnt_a"), value("Cnt_b"),
              dims.gate_left + value("Cnt_d"), contact_bottom,
              dims.gate_right - value("Cnt_d"),
              contact_bottom + value("Cnt_a"))
    box(top, "Metal1", dims.gate_left, height + GATE_METAL[0],
        dims.gate_right, height + GATE_METAL[1])

    # diffusion strips; drains rise on Metal2 from the top of the strip only
    # to keep Metal2 off the sources, which would add to Coff
    via_size, via_space = value("V1_a"), value("V1_b")
    for strip in range(cell.fingers + 1):
        centre = STRIP_CENTRE + FINGER_PITCH * strip
        left, right = centre - STRIP_WIDTH / 2, centre + STRIP_WIDTH / 2
        if strip % 2 == 0:
            box(top, "Metal1", left, SOURCE_TOP - 0.01, right, height)
            continue
        box(top, "Metal1", left, 0, right, height)
        cut_array(top, "Via1", via_size, via_space,
                  centre - via_size / 2, height - DRAIN_VIAS,
                  centre + via_size / 2, height - 0.05)
        box(top, "Metal2", centre - 0.145, height - DRAIN_VIAS - 0.05,
            centre + 0.145, dims.drain[3])

    # source bus and stack below, drain stack above
    box(top, "Metal1", 0, SOURCE_BOTTOM, dims.active_right, SOURCE_TOP)
    via_stack(top, "Metal1", "TopMetal1", *dims.source)
    via_stack(top, "Metal2", "TopMetal1", *dims.drain)


# ----------------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------------

# Net labels of the cell on its own. A block that places the cell passes
# None for a terminal that it wires itself, and numbered inner names.
NAMES = {"d": "d", "s": "s", "ctrl": "ctrl", "vdd": "vdd", "vss": "vss",
         "gate": "gate", "body": "body", "well": "well"}


def resistor_columns(cell: SwitchCell, dims: Plan) -> dict[str, dict]:
    """Position and end pads of RG, RB and RN, left of the well."""
    base = dims.well[1] + 1.0
    columns = {}
    for index, key in enumerate(("rg", "rb", "rn")):
        x = dims.well[0] - RESISTOR_GAP - index * RESISTOR_PITCH \
            - cell.resistor_width
        length = getattr(cell, f"{key}_length")
        columns[key] = {
            "x": x, "base": base,
            "centre": x + cell.resistor_width / 2,
            "low": (x + 0.02, base - RESISTOR_HEAD[1],
                    x + cell.resistor_width - 0.02, base - RESISTOR_HEAD[0]),
            "high": (x + 0.02, base + length + RESISTOR_HEAD[0],
                     x + cell.resistor_width - 0.02,
                     base + length + RESISTOR_HEAD[1]),
        }
    return columns


def terminals(cell: SwitchCell) -> dict[str, tuple]:
    """Metal boxes of the outer terminals, in the cell's own um.

    d and s are the TopMetal1 stacks; ctrl, vdd and vss are the Metal2
    heads of RG, RN and the substrate tap above RB.
    """
    dims = plan(cell)
    columns = resistor_columns(cell, dims)
    boxes = {"d": dims.drain, "s": dims.source}
    for key, net in (("rg", "ctrl"), ("rn", "vdd")):
        pad = columns[key]["high"]
        boxes[net] = (pad[0], pad[1], pad[2], pad[3] + 1.0)
    pad = columns["rb"]["high"]
    boxes["vss"] = (pad[0] - 0.5, pad[3] + 1.0, pad[2] + 0.5,
                    pad[3] + 1.0 + SUBSTRATE_TAP)
    return boxes


def draw(layout: db.Layout, name: str, cell: SwitchCell,
         pcells: dict[str, db.Cell], prefix: str,
         names: dict | None = None) -> db.Cell:
    """Draw the switch cell from kit PCells already loaded into the layout."""
    names = dict(NAMES, **(names or {}))
    top = layout.create_cell(name)
    dims = plan(cell)
    _device(top, pcells[f"{prefix}_nmos"], cell, dims)
    body, well = dims.body, dims.well

    # body ring, p+ in the isolated p-well
    tap_ring(top, *body, BODY_RING, p_type=True)

    # isolation without the isolbox recognition layer
    well_region = db.Region(to_box(*well))
    well_region -= db.Region(to_box(well[0] + WELL_RING, well[1] + WELL_RING,
                                    well[2] - WELL_RING, well[3] - WELL_RING))
    top.shapes(layer(layout, "NWell")).insert(well_region)
    box(top, "nBuLay", well[0] + NBL_INSET, well[1] + NBL_INSET,
        well[2] - NBL_INSET, well[3] - NBL_INSET)
    tap_ring(top, well[0] + WELL_TAP_INSET, well[1] + WELL_TAP_INSET,
             well[2] - WELL_TAP_INSET, well[3] - WELL_TAP_INSET,
             WELL_TAP, p_type=False)

    # resistor column left of the well: RG nearest, then RB, then RN
    columns = resistor_columns(cell, dims)
    for key, column in columns.items():
        top.insert(db.CellInstArray(
            pcells[f"{prefix}_{key}"].cell_index(),
            db.Trans(db.Point(round(column["x"] * 1000),
                              round(column["base"] * 1000)))))

    # exits: gate on Metal2, body and well on Metal3
    half = EXIT_WIDTH / 2
    gate_pad = (dims.gate_left, dims.gate_y - 0.15,
                dims.gate_left + 0.40, dims.gate_y + 0.15)
    box(top, "Metal2", *gate_pad)
    via(top, "Metal1", "Metal2", *gate_pad)
    _route(top, columns["rg"], gate_pad[0], dims.gate_y, "Metal2")

    body_y = body[1] + BODY_RING + 1.0
    body_pad = (body[0], body_y - half, body[0] + BODY_RING, body_y + half)
    via_stack(top, "Metal1", "Metal3", *body_pad)
    _route(top, columns["rb"], body_pad[0], body_y, "Metal3")

    well_y = well[1] + WELL_RING + 0.5
    well_pad = (well[0] + WELL_TAP_INSET, well_y - half,
                well[0] + WELL_TAP_INSET + WELL_TAP, well_y + half)
    via_stack(top, "Metal1", "Metal3", *well_pad)
    _route(top, columns["rn"], well_pad[0], well_y, "Metal3")

    # outer terminals
    for key, net in (("rg", "ctrl"), ("rn", "vdd")):
        pad = columns[key]["high"]
        box(top, "Metal2", pad[0], pad[1], pad[2], pad[3] + 1.0)
        via(top, "Metal1", "Metal2", *pad)
        if names[net]:
            pin(top, "Metal2", names[net], pad[0], pad[3], pad[2],
                pad[3] + 1.0)

    # substrate tap above RB, which returns the body to vss
    pad = columns["rb"]["high"]
    tap = (pad[0] - 0.5, pad[3] + 1.0, pad[2] + 0.5,
           pad[3] + 1.0 + SUBSTRATE_TAP)
    substrate_tap(top, *tap)
    box(top, "Metal1", pad[0], pad[1], pad[2], tap[1] + 0.1)
    box(top, "Metal2", *tap)
    via(top, "Metal1", "Metal2", *tap)
    if names["vss"]:
        pin(top, "Metal2", names["vss"], *tap)

    # RF terminals
    for net, stack in (("d", dims.drain), ("s", dims.source)):
        if names[net]:
            pin(top, "TopMetal1", names[net], *stack)

    # inner net names, kept for the benches' nodesets
    label(top, "Metal1", names["gate"], gate_pad[0] + 0.2, dims.gate_y)
    label(top, "Metal1", names["body"], body[0] + BODY_RING / 2, body_y)
    label(top, "Metal1", names["well"], well_pad[0] + WELL_TAP / 2, well_y)
    return top


def _route(top: db.Cell, column: dict, x_from: float, y: float,
           metal: str) -> None:
    """Horizontal run at y to a resistor column, then down to its low pad."""
    half = EXIT_WIDTH / 2
    pad = column["low"]
    centre = column["centre"]
    box(top, metal, centre - half, y - half, x_from, y + half)
    box(top, "Metal2", centre - half, pad[1], centre + half, y + half)
    via(top, "Metal1", "Metal2", *pad)
    if metal == "Metal3":
        via(top, "Metal2", "Metal3", centre - half, y - half,
            centre + half, y + half)
