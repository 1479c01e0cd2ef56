# ----------------------------------------------------------------------------
# capreport.py   own extraction against Magic, capacitance by cell
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import textwrap
from datetime import date
from pathlib import Path

from abirs import kit, units

# Element name prefixes written by abirs.extract and by kpex.
GROUPS = {
    "wiring":    ("CW", "Cext"),
    "spiral":    ("CX", "CL", "CE"),
    "junction":  ("CJW", "CJS"),
}

MAGIC_SCRIPT = """crashbackups stop
gds read {gds}
load {cell}
select top cell
extract all
ext2spice cthresh 0
ext2spice -o {output}
quit -noprompt
"""


RULE = "=========== ======= ======= ======== ======= ======= ======= ======="
SHORTED = re.compile(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted')


class ReportError(RuntimeError):
    pass


def capacitors(path: Path) -> list[tuple[str, float]]:
    """Name and value (F) of every capacitor line of a netlist."""
    if not path.is_file():
        raise ReportError(f"netlist missing: {path}")
    found = []
    for line in path.read_text().splitlines():
        words = line.split("*")[0].split() if not line.startswith("*") \
            else []
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise ReportError(f"{path}: unparsed capacitor line: {line}")
        try:
            found.append((words[0], units.spice_number(words[3])))
        except ValueError as error:
            raise ReportError(f"{path}: {error}") from error
    return found


def own_groups(path: Path) -> dict[str, float]:
    """The project's extraction, split into wiring, spiral substrate
    network and well junctions."""
    totals = {group: 0.0 for group in GROUPS}
    for name, value in capacitors(path):
        group = next((group for group, prefixes in GROUPS.items()
                      if name.startswith(prefixes)), None)
        if group is None:
            raise ReportError(f"{path}: capacitor {name} of no known group")
        totals[group] += value
    return totals


def magic_total(gds: Path, cell: str, folder: Path) -> float:
    """Total capacitance that Magic extracts from the layout (F)."""
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{cell}_magic.spice"
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), cell=cell,
                                          output=output.name))
    rcfile = kit.tech_dir() / "magic" / "ihp-sg13g2.magicrc"
    environment = dict(os.environ, PDK="ihp-sg13g2",
                       PDK_ROOT=str(kit.pdk_root().parent))
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
             script.name], cwd=folder, env=environment,
            capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise ReportError("magic is not installed") from error
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise ReportError(f"Magic extraction of {cell} failed; see "
                          f"{folder / 'magic.log'}")
    total = sum(value for _, value in capacitors(output))
    if total <= 0:
        raise ReportError(f"Magic found no capacitance in {cell}; see "
                          f"{output}")
    return total


def magic_shorts(log: Path) -> list[tuple[str, str]]:
    """Port pairs that Magic reports as joined, each pair once."""
    if not log.is_file():
        raise ReportError(f"Magic log missing: {log}")
    pairs = {tuple(sorted(match)) for match in SHORTED.findall(
        log.read_text())}
    return sorted(pairs)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table_rows(cells: list[str], build: Path, scratch: Path,
               cut: list[str] = ()) -> list[tuple]:
    """One row for each cell; a cell named in cut gets a second row that
    holds its wiring against Magic on the copy without spirals."""
    rows = []
    for cell in cells:
        own = own_groups(build / "pex" / f"{cell}.spice")
        magic = magic_total(build / "gds" / f"{cell}.gds", cell,
                            scratch / cell)
        total = sum(own.values())
        rows.append((cell, own["wiring"], own["spiral"], own["junction"],
                     total, magic, total / magic,
                     magic_shorts(scratch / cell / "magic.log")))
        if cell in cut:
            copy = build / "kpex" / f"cut_{cell}" / f"{cell}.gds"
            if not copy.is_file():
                raise ReportError(f"copy without spirals missing: {copy}")
            magic = magic_total(copy, cell, scratch / f"{cell}_cut")
            rows.append((f"{cell} cut", own["wiring"], 0.0, 0.0,
                         own["wiring"], magic, own["wiring"] / magic, []))
    return rows


def render(design: str, rows: list[tuple]) -> str:
    def femto(value):
        return f"{value * 1e15:.2f}"

    lines = [
        f".. Generated by abirs.capreport (make cap-report) from "
        f"{design}; do not edit.",
        "",
        "=========================================",
        "Extracted capacitance against Magic",
        "=========================================",
        "",
        f"The figures were made by ``make cap-report`` on {date.today()}, "
        f"from the build of ``{design}``.",
        "",
        "1 Capacitance by cell",
        "=====================",
        "",
        "The project's extraction is split into the kpex wiring "
        "capacitance, the end node network of each spiral (both Cox, "
        "the lateral capacitances and the end node's capacitance to SUB) "
        "and the well junctions. Magic's figure is the sum of every "
        "capacitor that Magic extracts from the same layout.",
        "",
        RULE,
        "Cell        Wiring  Spiral  Junction Total   Magic   Total/  Wiring/",
        "            (fF)    (fF)    (fF)     (fF)    (fF)    Magic   Magic",
        RULE,
    ]
    for cell, wiring, spiral_part, junction, total, magic, ratio, _ in rows:
        lines.append(f"{cell:<11} {femto(wiring):<7} {femto(spiral_part):<7} "
                     f"{femto(junction):<8} {femto(total):<7} "
                     f"{femto(magic):<7} {ratio:<7.2f} {wiring / magic:.2f}")
    lines += [
        RULE,
        "",
        "2 Notes",
        "=======",
        "",
        "The kit's LVS deck removes the metal inside the IND marker from the "
        "wiring, so kpex counts none of a spiral's own capacitance and the "
        "spiral column carries it instead. Magic extracts the spiral metal "
        "as a wire, which joins LA and LB into one net.",
        "",
        "kpex 0.6.12 reports that Magic 8.3.629, the version on this "
        "machine, counts each sidewall edge twice, so Magic's figure is "
        "high where sidewalls dominate.",
        "",
    ]
    if any(row[0].endswith(" cut") for row in rows):
        lines += [
            "A row marked cut compares kpex's wiring with Magic on the copy "
            "that kpex reads, in which each spiral's marker and the metal "
            "inside it are removed, so that no spiral joins two nets.",
            ""]
    for row in rows:
        if row[-1]:
            pairs = ", ".join(f"{first} and {second}"
                              for first, second in row[-1])
            lines += [
                f"Magic reports the ports {pairs} of {row[0]} as shorted, "
                "because it reads each spiral as a wire. The capacitance "
                "between the nets that it joins is missing from its "
                f"figure, so the ratio of {row[0]} is not a measure of "
                "what the project's extraction leaves out.",
                ""]
    wrapped = []
    for line in lines:
        wrapped += textwrap.wrap(line, 79) if len(line) > 79 and \
            not line.startswith("..") else [line]
    return "\n".join(wrapped)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m abirs.capreport")
    parser.add_argument("design")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--cut", nargs="*", default=[])
    arguments = parser.parse_args(argv)
    try:
        rows = table_rows(arguments.cells, arguments.build,
                          arguments.build / "capreport", arguments.cut)
    except ReportError as error:
        print(f"capreport: error: {error}", file=sys.stderr)
        return 2
    arguments.output.write_text(render(arguments.design, rows))
    for row in rows:
        print(f"{row[0]}: own {row[4] * 1e15:.2f} fF, Magic "
              f"{row[5] * 1e15:.2f} fF, ratio {row[6]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
