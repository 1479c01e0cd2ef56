# ----------------------------------------------------------------------------
# netlist.py   schematic netlists of the cells
# ----------------------------------------------------------------------------

from abirs.layout.switch import SwitchCell, well_junctions
from abirs.spiral_geometry import Spiral

SPIRAL_PORTS = ("la", "lb", "sub")
SWITCH_PORTS = ("d", "s", "ctrl", "vdd", "vss")
SPDT_PORTS = ("rfin", "ant", "ctrl", "ctrl_b", "vdd", "vss")

# ----------------------------------------------------------------------------
# Connections of the whole switch
# ----------------------------------------------------------------------------
# Device: drain, source, control. Spiral: LA, LB. The drain of each device
# and LA of each spiral face the rfin axis in the layout.

SPDT_DEVICES = {"M1": ("rfin", "ant", "ctrl"),
                "M2": ("ant", "vss", "ctrl_b"),
                "M3": ("rfin", "ld", "ctrl_b"),
                "M4": ("ld", "vss", "ctrl")}
SPDT_SPIRALS = {"L1": ("rfin", "ant"),
                "L2": ("ant", "vss"),
                "L3": ("rfin", "ld"),
                "L4": ("ld", "vss")}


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


def switch_body(cell: SwitchCell, index: str = "", drain: str = "d",
                source: str = "s", control: str = "ctrl") -> list[str]:
    """Device, RG, RB and RN; index numbers the devices and inner nets."""
    resistor = f"rppd w={um(cell.resistor_width)}"
    device = f"XM{index or 1}"
    gate, body, well = (f"{net}{index}" for net in ("gate", "body", "well"))
    return [
        f"{device} {drain} {gate} {source} {body} sg13_lv_nmos "
        f"w={um(cell.width)} l={um(cell.length)} ng={cell.fingers}",
        f"XRG{index} {control} {gate} vss {resistor} l={um(cell.rg_length)}",
        f"XRB{index} {body} vss vss {resistor} l={um(cell.rb_length)}",
        f"XRN{index} vdd {well} vss {resistor} l={um(cell.rn_length)}",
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


def spdt_ka(switch) -> str:
    """Schematic of the whole switch for LVS and the benches."""
    lines = ["* spdt_ka schematic, written by abirs build",
             f".subckt spdt_ka {' '.join(SPDT_PORTS)}"]
    for name, (drain, source, control) in SPDT_DEVICES.items():
        lines += switch_body(switch.devices[name], name[1:], drain, source,
                             control)
    for name, (first, second) in SPDT_SPIRALS.items():
        lines.append(spiral_line(name, (first, second, "vss"),
                                 switch.spirals[name]))
    load = switch.load
    lines += [f"XRL ld vss vss rsil w={um(load.width)} l={um(load.length)}",
              ".ends spdt_ka", ""]
    return "\n".join(lines)
