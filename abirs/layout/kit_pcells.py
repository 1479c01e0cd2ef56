# ----------------------------------------------------------------------------
# kit_pcells.py   kit device PCells drawn through the klayout binary
# ----------------------------------------------------------------------------

import json
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from abirs import kit


class PcellError(RuntimeError):
    pass


# The kit's PCell library loads only inside the klayout application, so the
# devices are drawn by this script in a separate klayout process.
SCRIPT = r'''
import json
import pya

requests = json.load(open(REQUESTS))
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
for request in requests:
    variant = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
    if variant is None:
        raise SystemExit("no PCell " + request["pcell"])
    holder = layout.create_cell(request["name"])
    holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    holder.flatten(-1, True)
for cell in list(layout.each_cell()):
    if cell.name not in [request["name"] for request in requests]:
        layout.delete_cell(cell.cell_index())
layout.write(OUTPUT)
'''


def draw(requests: list[dict], output: Path) -> Path:
    """Draw kit PCells, one flat cell each, into a GDS file.

    Each request is {"name": cell name, "pcell": kit PCell, "params": {...}},
    with parameters given as strings such as "2u".
    """
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=output.parent) as scratch:
        request_file = Path(scratch) / "requests.json"
        request_file.write_text(json.dumps(requests))
        script_file = Path(scratch) / "draw.py"
        script_file.write_text(
            f"REQUESTS = {str(request_file)!r}\n"
            f"OUTPUT = {str(output)!r}\n" + SCRIPT)
        environment = dict(kit.tool_environment(Path(scratch)),
                           KLAYOUT_PATH=str(kit.klayout_dir()))
        try:
            result = subprocess.run(
                ["klayout", "-zz", "-t", "-r", str(script_file)],
                env=environment, capture_output=True, text=True,
                timeout=300)
        except FileNotFoundError as error:
            raise PcellError("klayout is not installed") from error
        if result.returncode != 0 or not output.is_file():
            raise PcellError("klayout could not draw kit PCells: "
                             + (result.stderr or result.stdout)[-2000:])
    return output


def load(layout: db.Layout, gds: Path) -> dict[str, db.Cell]:
    """Copy every cell of a PCell file into a layout, by name."""
    source = db.Layout()
    source.read(str(gds))
    cells = {}
    for cell in source.each_cell():
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        cells[cell.name] = target
    return cells
