# ----------------------------------------------------------------------------
# netlist.py   schematic netlists of the cells
# ----------------------------------------------------------------------------

from abirs.layout.switch import SwitchCell, well_junctions
from abirs.spiral_geometry import Spiral

SPIRAL_PORTS = ("la", "lb", "sub")
SWITCH_PORTS = ("d", "s", "ctrl", "vdd", "vss")


def um(value: float) -> str:
    return f"{value:.6g}u"


def spiral_line(name: str, nets: tuple, spiral: Spiral,
                postsim: int | None = None) -> str:
    line = (f"X{name} {' '.join(nets)} inductor2 w={um(spiral.w)} "
            f"s={um(spiral.s)} d={um(spiral.d)} nr_r={spiral.turns}")
    if postsim is not None:
        line += f" postsim={postsim}"
    return line


def spiral_test(spiral: Spiral) -> str:
    return "\n".join([
        "* spiral_test schematic, written by abirs build",
        f".subckt spiral_test {' '.join(SPIRAL_PORTS)}",
        spiral_line("L1", SPIRAL_PORTS, spiral),
        ".ends spiral_test", ""])


def switch_body(cell: SwitchCell) -> list[str]:
    resistor = f"rppd w={um(cell.resistor_width)}"
    return [
        f"XM1 d gate s body sg13_lv_nmos w={um(cell.width)} "
        f"l={um(cell.length)} ng={cell.fingers}",
        f"XRG ctrl gate vss {resistor} l={um(cell.rg_length)}",
        f"XRB body vss vss {resistor} l={um(cell.rb_length)}",
        f"XRN vdd well vss {resistor} l={um(cell.rn_length)}",
    ]


def switch_cell(cell: SwitchCell) -> str:
    """Schematic for LVS: the well is wiring only, as drawn."""
    return "\n".join([
        "* switch_cell schematic, written by abirs build",
        f".subckt switch_cell {' '.join(SWITCH_PORTS)}",
        *switch_body(cell),
        ".ends switch_cell", ""])


def switch_cell_isolbox(cell: SwitchCell) -> str:
    """Simulation netlist with the kit's isolbox model on the well.

    Used by the sizing runs and the cross-checks, never by signoff, whose
    netlist reader has no isolbox device.
    """
    junction = well_junctions(cell)
    sizes = " ".join(f"{key}={junction[key]:.6g}"
                     for key in ("l", "w", "aw", "pw", "ab", "pb"))
    return "\n".join([
        "* switch_cell with the kit isolbox model, written by abirs build",
        f".subckt switch_cell_isolbox {' '.join(SWITCH_PORTS)}",
        *switch_body(cell),
        f"XISO body well vss isolbox {sizes}",
        ".ends switch_cell_isolbox", ""])


def switch_cell_junctions(cell: SwitchCell, body_well: float,
                          well_sub: float) -> str:
    """Simulation netlist with the well junctions as capacitors (F)."""
    return "\n".join([
        "* switch_cell with the well junctions as capacitors, written by "
        "abirs build",
        f".subckt switch_cell_junctions {' '.join(SWITCH_PORTS)}",
        *switch_body(cell),
        f"CJW body well {body_well:.6g}",
        f"CJS well vss {well_sub:.6g}",
        ".ends switch_cell_junctions", ""])
