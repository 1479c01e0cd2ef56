# ----------------------------------------------------------------------------
# spdt.py   floorplan, placement and routing of the whole switch
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from abirs import spiral_geometry as geometry
from abirs.layout import layers, spiral_layout
from abirs.layout import switch as switch_layout
from abirs.layout.primitives import (box, cut_array, label, layer, pin, via,
                                     via_stack)
from abirs.rules import value
from abirs.strap_analysis import Ground
from abirs.straps import Strap

# ----------------------------------------------------------------------------
# Fixed dimensions, um
# ----------------------------------------------------------------------------
# u runs outwards from the rfin axis (x = 0) along each arm, y upwards from
# the top edge of the spiral markers. The antenna arm lies at x = -u, the
# load arm at x = +u.

FEED_GAP      = 10.0    # channel for the rfin feed between the series spirals
MARKER_GAP    = 2.0     # between neighbouring IND markers
DEVICE_LIFT   = 0.5     # well edge above the marker edge
STRAP_WIDTH   = 14.0    # TopMetal2 RF straps and necks
PAD_SIZE      = 50.0
PIN_HALF      = 2.0     # half side of the pad pins
PAD_PITCH     = 100.0
PASSIV_INSET  = 5.0
PAD_VIA_BAND  = (1.4, 2.3)   # TopVia2 ring, distance in from the pad edge
GROUND_BUS    = 25.0    # height of the load arm's TopMetal2 ground bus
BUS_GAP       = 2.0     # tallest cell to the first line, top line to pads
LINE_WIDTH    = 1.0
LINE_PITCH    = 3.0
LINES         = ("ctrl", "ctrl_b", "vdd", "vss")    # bottom to top
DROP_OFFSET   = 1.2     # first control drop beyond the pin
DROP_PITCH    = 1.5
DROP_WIDTH    = 0.4
LANDING_BOX   = 0.6     # Via2 and Via3 landings of the drops
STUB_HEIGHT   = 0.46    # Metal2 from a pin to its drop
STACK         = 4.0     # via stacks from the vss line to the ground metal
STACK_CLEAR   = 0.2     # top of those stacks below the pad row
PAD_EXIT      = 7.5     # straight metal leaving a pad (Pad.fR)
BAR_CLEAR     = 2.0     # ground bar below the pads' TopMetal1
LOAD_GAP      = 1.5     # ld strap to the load resistor body
GROUND_STEP   = 9.0     # shunt source bar to the load arm's ground neck
BAR_VIA_GAP   = 0.6     # spiral landing to the first TopVia2 on a bar

ARMS = {
    "antenna": {"side": -1, "series": "M1", "shunt": "M2", "end": "ant"},
    "load":    {"side": +1, "series": "M3", "shunt": "M4", "end": "ld"},
}
SPIRAL_OF = {"M1": "L1", "M2": "L2", "M3": "L3", "M4": "L4"}


class FloorplanError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Dimensioned floorplan
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """One switch cell placed on its spiral's leads, in u and y."""
    name: str
    side: int
    centre: float             # u of the spiral centre and of the bar pair
    origin: tuple             # (u, y) of the cell origin after rotation
    middle: float             # unrotated y between the two bars
    inner_bar: tuple          # (u1, u2, y1, y2), drain, towards the axis
    outer_bar: tuple          # (u1, u2, y1, y2), source
    top: float                # highest y of the placed cell


@dataclass(frozen=True)
class Floorplan:
    spirals: dict             # name -> (u of centre, side, Spiral, half)
    devices: dict             # name -> Device
    strap_band: tuple         # (y1, y2) of the RF straps
    lines: dict               # line -> y of its centre
    pad_y: float              # bottom of the pad row
    pads: dict                # "g_outer", "s", "g_inner" -> u of centre
    load_u: float             # u of the load resistor centre
    box: tuple                # (x1, y1, x2, y2) of the whole block

    @property
    def area(self) -> float:
        x1, y1, x2, y2 = self.box
        return (x2 - x1) * (y2 - y1)


def _marker_size(spiral: geometry.Spiral) -> float:
    left, _, right, _ = spiral_layout.bounding_box(spiral)
    return right - left


def _device(name: str, side: int, centre: float,
            cell: switch_layout.SwitchCell) -> Device:
    dims = switch_layout.plan(cell)
    drain, source = dims.drain, dims.source
    middle = ((drain[1] + drain[3]) / 2 + (source[1] + source[3]) / 2) / 2
    lift = DEVICE_LIFT + dims.well[2]

    # after rotation an unrotated y lands at u = centre + middle - y, and an
    # unrotated x at height lift - x
    def bar(stack):
        return (centre + middle - stack[3], centre + middle - stack[1],
                lift - stack[2], lift - stack[0])

    cell_box = _cell_extent(cell)
    return Device(name=name, side=side, centre=centre,
                  origin=(centre + middle, lift), middle=middle,
                  inner_bar=bar(drain), outer_bar=bar(source),
                  top=lift - cell_box[0])


def _cell_extent(cell: switch_layout.SwitchCell) -> tuple:
    """Unrotated extent (x1, y1, x2, y2) of the switch cell, in um."""
    dims = switch_layout.plan(cell)
    columns = switch_layout.resistor_columns(cell, dims)
    heads = switch_layout.terminals(cell)
    left = min(column["x"] for column in columns.values()) - 0.2
    top = max(dims.well[3], heads["vss"][3], heads["ctrl"][3],
              heads["vdd"][3])
    return (left, dims.well[1], dims.well[2], top)


def floorplan(switch, area_limit: float) -> Floorplan:
    """Every position of the block, before any drawing.

    Raises FloorplanError when the spirals and pads do not fit in the
    area limit, which is the specification's bounding-box row.
    """
    spirals, devices = {}, {}
    reach = {}
    for arm, parts in ARMS.items():
        side = parts["side"]
        u = FEED_GAP / 2
        for role in ("series", "shunt"):
            device = parts[role]
            spiral = switch.spirals[SPIRAL_OF[device]]
            size = _marker_size(spiral)
            centre = u + size / 2
            spirals[SPIRAL_OF[device]] = (centre, side, spiral, size / 2)
            devices[device] = _device(device, side, centre,
                                      switch.devices[device])
            u += size + MARKER_GAP
        reach[arm] = u - MARKER_GAP

    # straps share one band over the bar ends
    bottom = max(device.inner_bar[2] for device in devices.values())
    band = (bottom, bottom + STRAP_WIDTH)
    for device in devices.values():
        if device.inner_bar[3] < band[0] + 2 * geometry.spiral_rules()[
                "TV2_a"]:
            raise FloorplanError(f"{device.name}: bars too short for the "
                                 "strap band")

    # control lines above the tallest cell, pads above the lines
    first = max(device.top for device in devices.values()) + BUS_GAP \
        + LINE_WIDTH / 2
    lines = {name: first + index * LINE_PITCH
             for index, name in enumerate(LINES)}
    pad_y = lines[LINES[-1]] + LINE_WIDTH / 2 + BUS_GAP

    # GSG pad centred between the antenna arm's two tanks
    series = devices[ARMS["antenna"]["series"]].centre
    shunt = devices[ARMS["antenna"]["shunt"]].centre
    middle = (series + shunt) / 2
    pads = {"g_outer": middle + PAD_PITCH, "s": middle,
            "g_inner": middle - PAD_PITCH}
    load_u = (devices[ARMS["load"]["series"]].centre
              + devices[ARMS["load"]["shunt"]].centre) / 2

    left = max(reach["antenna"], pads["g_outer"] + PAD_SIZE / 2)
    right = reach["load"]
    if pads["g_inner"] + PAD_SIZE / 2 > right:
        raise FloorplanError("the inner ground pad reaches past the load "
                             "arm's spirals")
    deepest = max(half for _, _, _, half in spirals.values()) * 2
    top = pad_y + PAD_SIZE
    plan = Floorplan(spirals=spirals, devices=devices, strap_band=band,
                     lines=lines, pad_y=pad_y, pads=pads, load_u=load_u,
                     box=(-left, -deepest, right, top))
    if plan.area > area_limit:
        x1, y1, x2, y2 = plan.box
        sizes = ", ".join(f"{label.lower()} {2 * half:.1f} um"
                          for label, (_, _, _, half) in spirals.items())
        raise FloorplanError(
            f"the spirals do not fit: the floorplan is {x2 - x1:.1f} by "
            f"{y2 - y1:.1f} um ({plan.area:.0f} um2), over the area limit "
            f"of {area_limit:.0f} um2; the markers of the spiral tables "
            f"set the width and depth ({sizes})")
    return plan


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def _x(side: int, u1: float, u2: float) -> tuple[float, float]:
    return tuple(sorted((side * u1, side * u2)))


def _ubox(cell: db.Cell, name: str, side: int, u1, y1, u2, y2) -> None:
    x1, x2 = _x(side, u1, u2)
    box(cell, name, x1, y1, x2, y2)


def _strap(cell: db.Cell, strap: Strap, begin: float = 0.0,
           end: float = 0.0) -> None:
    path = db.DPath([db.DPoint(x, y) for x, y in strap.points], strap.width,
                    begin, end)
    cell.shapes(layer(cell.layout(), strap.layer)).insert(path.polygon())


def _pad(cell: db.Cell, x: float, y: float) -> None:
    """Probe pad on TopMetal2 and TopMetal1 only, TopVia2 outside the
    passivation opening."""
    half = PAD_SIZE / 2
    for name in ("TopMetal2", "TopMetal1", "dfpad"):
        box(cell, name, x - half, y - half, x + half, y + half)
    inset = half - PASSIV_INSET
    box(cell, "Passiv", x - inset, y - inset, x + inset, y + inset)
    near, far = PAD_VIA_BAND
    size, space = value("TV2_a"), value("TV2_b")
    for sign in (-1, 1):
        edge = y + sign * half
        y1, y2 = sorted((edge - sign * near, edge - sign * far))
        cut_array(cell, "TopVia2", size, space, x - half + near, y1,
                  x + half - near, y2)
        edge = x + sign * half
        x1, x2 = sorted((edge - sign * near, edge - sign * far))
        cut_array(cell, "TopVia2", size, space, x1, y - half + far + space,
                  x2, y + half - far - space)


# ----------------------------------------------------------------------------
# Whole block
# ----------------------------------------------------------------------------

def placed_spirals(plan: Floorplan
                   ) -> dict[str, tuple[geometry.Spiral, db.DCplxTrans]]:
    """Each spiral with the placement of its drawn cell, leads towards the
    strap band. The antenna arm's spirals are turned by 180 degrees and the
    load arm's mirrored, so the two arms wind in opposite senses."""
    placed = {}
    for name, (centre, side, spiral, half) in plan.spirals.items():
        if side < 0:
            trans = db.DCplxTrans(1, 180, False, -centre, -half)
        else:
            trans = db.DCplxTrans(1, 0, True, centre, -half)
        placed[name] = (spiral, trans)
    return placed


def pcell_requests(switch) -> list[dict]:
    requests = []
    for name, device in switch.devices.items():
        requests += switch_layout.pcell_requests(device, name.lower())
    load = switch.load
    requests.append({"name": "rl", "pcell": "rsil",
                     "params": {"w": f"{load.width}u", "l": f"{load.length}u",
                                "b": "0"}})
    return requests


def draw(layout: db.Layout, switch, pcells: dict, plan: Floorplan
         ) -> tuple[db.Cell, list[Strap]]:
    """Draw the whole switch; return the top cell and its RF straps."""
    top = layout.create_cell("spdt_ka")
    band = plan.strap_band
    middle_y = (band[0] + band[1]) / 2
    straps = []

    # spirals, leads towards the band
    for name, (spiral, trans) in placed_spirals(plan).items():
        cell = spiral_layout.draw_spiral(layout, f"spiral_{name}", spiral,
                                         instance=f"X{name}")
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

    # switch cells on the spiral leads
    drops = []
    for name, device in plan.devices.items():
        index = name[1:]
        names = {"d": None, "s": None, "ctrl": None, "vdd": None,
                 "vss": None, "gate": f"gate{index}",
                 "body": f"body{index}", "well": f"well{index}"}
        cell = switch_layout.draw(layout, f"switch_{name}",
                                  switch.devices[name], pcells,
                                  name.lower(), names)
        u, y = device.origin
        trans = db.DCplxTrans(1, 270, device.side > 0, device.side * u, y)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        _bar_vias(top, device, plan)
        drops += _drops(top, device, switch.devices[name], plan)

    # RF straps of each arm
    for arm, parts in ARMS.items():
        side = parts["side"]
        series = plan.devices[parts["series"]]
        shunt = plan.devices[parts["shunt"]]
        end = plan.pads["s"] if arm == "antenna" else plan.load_u

        def point(u, y=middle_y):
            return (side * u, y)

        def bar_centre(bar):
            return (bar[0] + bar[1]) / 2

        # a strap starts over its bar and covers the spiral landing's edge,
        # which would otherwise stand out as a TopMetal2 sliver
        def cover(device):
            spacing = plan.spirals[SPIRAL_OF[device.name]][2].s
            return device.centre - bar_centre(device.inner_bar) - spacing / 2

        pieces = [
            (f"rfin_{series.name.lower()}",
             [point(bar_centre(series.inner_bar)), point(0.0)],
             cover(series), 0.0),
            (f"{parts['end']}_{series.name.lower()}",
             [point(bar_centre(series.outer_bar)), point(end)],
             cover(series), 0.0),
            (f"{parts['end']}_{shunt.name.lower()}",
             [point(bar_centre(shunt.inner_bar)), point(end)],
             cover(shunt), 0.0),
        ]
        if arm == "antenna":
            pieces.append(("ant_pad", [point(end, band[1]),
                                       point(end, plan.pad_y)], 0.0, 5.0))
            ground = plan.pads["g_outer"] - PAD_SIZE / 2 + STRAP_WIDTH / 2
            pieces.append(("vss_m2", [point(bar_centre(shunt.outer_bar)),
                                      point(ground), point(ground,
                                                           plan.pad_y)],
                           cover(shunt), 5.0))
        else:
            step = bar_centre(shunt.outer_bar) + GROUND_STEP
            pieces.append(("vss_m4", [point(bar_centre(shunt.outer_bar)),
                                      point(step), point(step, plan.pad_y)],
                           cover(shunt), 2.0))
        # each strap is named after its net and the device it reaches
        for strap_name, points, begin, finish in pieces:
            strap = Strap(strap_name, "TopMetal2", STRAP_WIDTH,
                          tuple(points), net=strap_name.partition("_")[0])
            _strap(top, strap, begin, finish)
            straps.append(strap)

    # rfin junction
    half = FEED_GAP / 2
    pin(top, "TopMetal2", "rfin", -half, band[0], half, band[1])

    # GSG pad above the antenna arm
    side = ARMS["antenna"]["side"]
    centre_y = plan.pad_y + PAD_SIZE / 2
    for u in plan.pads.values():
        _pad(top, side * u, centre_y)
    label(top, "TopMetal2", "ant", side * plan.pads["s"], centre_y)
    label(top, "TopMetal2", "vss", side * plan.pads["g_inner"], centre_y)
    for pad in ("s", "g_inner"):
        x = side * plan.pads[pad]
        box(top, "TopMetal2.pin", x - PIN_HALF, centre_y - PIN_HALF,
            x + PIN_HALF, centre_y + PIN_HALF)

    # load arm: ground bus and the 50 Ohm load
    bus_left = side * plan.pads["g_inner"] + PAD_SIZE / 2
    bus_y = plan.pad_y + GROUND_BUS / 2
    bus = Strap("vss_bus", "TopMetal2", GROUND_BUS,
                ((bus_left, bus_y), (plan.box[2], bus_y)), net="vss")
    _strap(top, bus)
    straps += [bus, _load(top, pcells["rl"], plan)]

    # control lines and the vss line's ties to the ground metal
    straps.append(_lines(top, plan, min(drops) - LANDING_BOX))
    return top, straps


def port_grounds(plan: Floorplan) -> list[Ground]:
    """Each port's ground for the strap analysis: ant's is the two ground
    pads of its GSG row; rfin has no ground pins yet and takes the vss
    pin."""
    side = ARMS["antenna"]["side"]
    centre_y = plan.pad_y + PAD_SIZE / 2
    half = PAD_SIZE / 2
    grounds = []
    for pad in ("g_outer", "g_inner"):
        x = side * plan.pads[pad]
        grounds.append(Ground("ant", pad, "TopMetal2", (
            x - half, centre_y - half, x + half, centre_y + half)))
    x = side * plan.pads["g_inner"]
    grounds.append(Ground("rfin", "vss_pin", "TopMetal2", (
        x - PIN_HALF, centre_y - PIN_HALF, x + PIN_HALF, centre_y + PIN_HALF)))
    return grounds


def _bar_vias(top: db.Cell, device: Device, plan: Floorplan) -> None:
    """TopVia2 along each bar above the spiral landing."""
    landing_top = geometry.LEAD_STUB \
        + plan.spirals[SPIRAL_OF[device.name]][2].w
    size, space = value("TV2_a"), value("TV2_b")
    enclosure = max(value("TV2_c"), value("TV2_d"))
    for bar in (device.inner_bar, device.outer_bar):
        x1, x2 = _x(device.side, bar[0], bar[1])
        y1 = landing_top + BAR_VIA_GAP
        y2 = min(bar[3], plan.strap_band[1]) - enclosure
        if y2 - y1 >= size:
            cut_array(top, "TopVia2", size, space, x1 + enclosure, y1,
                      x2 - enclosure, y2)


def _drops(top: db.Cell, device: Device, cell: switch_layout.SwitchCell,
           plan: Floorplan) -> list[float]:
    """Control, vss and vdd from the resistor heads to the Metal4 lines;
    returns the x of each drop."""
    heads = switch_layout.terminals(cell)
    u0, lift = device.origin
    control = "ctrl" if device.name in ("M1", "M4") else "ctrl_b"
    half = LANDING_BOX / 2
    reference = min(u0 - heads[terminal][3]
                    for terminal in ("ctrl", "vss", "vdd"))
    places = []
    for index, (terminal, line) in enumerate((("ctrl", control),
                                              ("vss", "vss"),
                                              ("vdd", "vdd"))):
        x1, y1, x2, y2 = heads[terminal]
        inner = u0 - y2
        y = lift - (x1 + x2) / 2
        drop = reference - DROP_OFFSET - index * DROP_PITCH
        _ubox(top, "Metal2", device.side, drop - half, y - STUB_HEIGHT / 2,
              inner + 0.3, y + STUB_HEIGHT / 2)
        x = device.side * drop
        box(top, "Metal2", x - half, y - half, x + half, y + half)
        box(top, "Metal3", x - half, y - half, x + half, y + half)
        via(top, "Metal2", "Metal3", x - half, y - half, x + half, y + half)
        target = plan.lines[line]
        box(top, "Metal3", x - DROP_WIDTH / 2, y, x + DROP_WIDTH / 2, target)
        box(top, "Metal3", x - half, target - half, x + half, target + half)
        box(top, "Metal4", x - half, target - half, x + half, target + half)
        via(top, "Metal3", "Metal4", x - half, target - half, x + half,
            target + half)
        places.append(x)
    return places


def _lines(top: db.Cell, plan: Floorplan, first: float) -> Strap:
    """Control lines, the vss line and the bar between the ground pads;
    returns the bar."""
    side = ARMS["antenna"]["side"]
    outer = plan.pads["g_outer"]
    right = plan.box[2]
    half = LINE_WIDTH / 2
    for name, y in plan.lines.items():
        start = side * outer - STACK / 2 if name == "vss" else first
        box(top, "Metal4", start, y - half, right, y + half)
        if name != "vss":
            pin(top, "Metal4", name, right - 2.0, y - half, right, y + half)

    # ties from the vss line to each ground pad and the ground bus, kept
    # under the pads' edge so that no Metal5 lies inside a pad
    y = plan.lines["vss"]
    stacks = [(side * outer, "TopMetal1"),
              (side * plan.pads["g_inner"], "TopMetal1"),
              (right - STACK, "TopMetal2")]
    for x, ground in stacks:
        x1, x2 = x - STACK / 2, x + STACK / 2
        y2 = plan.pad_y - STACK_CLEAR
        box(top, "Metal4", x1, y - half, x2, y2)
        via_stack(top, "Metal4", ground, x1, y2 - STACK, x2, y2)
        box(top, ground, x1, min(y2 - STACK, plan.pad_y - PAD_EXIT), x2,
            plan.pad_y + STACK)

    # TopMetal1 bar between the two ground pads, under the signal pad's neck
    width = PAD_EXIT - BAR_CLEAR
    y = plan.pad_y - BAR_CLEAR - width / 2
    bar = Strap("vss_bar", "TopMetal1", width,
                ((side * outer, y), (side * plan.pads["g_inner"], y)),
                net="vss")
    _strap(top, bar)
    return bar


def _load(top: db.Cell, resistor: db.Cell, plan: Floorplan) -> Strap:
    """The 50 Ohm load above the ld strap, from ld to the ground bus."""
    side = ARMS["load"]["side"]
    band = plan.strap_band
    extent = resistor.dbbox()
    length = extent.height()
    body_y = band[1] + LOAD_GAP + extent.width() / 2
    trans = db.DCplxTrans(1, 270, False,
                          side * plan.load_u - length / 2 - extent.bottom,
                          body_y + extent.left + extent.width() / 2)
    top.insert(db.DCellInstArray(resistor.cell_index(), trans))

    # heads of the placed resistor, inner one first
    metal1 = resistor.layout().layer(*layers.gds("Metal1.drawing"))
    heads = sorted(((trans * polygon.to_dtype(resistor.layout().dbu)).bbox()
                    for polygon in db.Region(resistor.shapes(metal1))
                    .merged().each()), key=lambda head: head.left)
    if len(heads) != 2:
        raise FloorplanError("the load resistor has no two Metal1 heads")
    inner, outer = heads

    # inner head down into the ld strap
    x = inner.center().x
    box(top, "Metal1", inner.left, band[1] - STACK, inner.right, inner.top)
    via_stack(top, "Metal1", "TopMetal2", x - STACK / 2, band[1] - STACK,
              x + STACK / 2, band[1])

    # outer head up to a stack, then a neck to the ground bus
    x = outer.center().x
    y1 = band[1] + 5.0
    box(top, "Metal1", outer.left, outer.bottom, outer.right, y1 + STACK)
    via_stack(top, "Metal1", "TopMetal2", x - STACK / 2, y1, x + STACK / 2,
              y1 + STACK)
    strap = Strap("vss_rl", "TopMetal2", STACK, ((x, y1 + STACK / 2),
                                                 (x, plan.pad_y)), net="vss")
    _strap(top, strap, STACK / 2, 2.0)
    return strap

