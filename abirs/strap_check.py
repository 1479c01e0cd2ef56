# ----------------------------------------------------------------------------
# strap_check.py   S-parameter rows with the strap inductance
# ----------------------------------------------------------------------------
# make check-straps: sp_through and sp_isolate on the extraction with the
# straps of abirs.strap_analysis, under each port reference, at every corner
# and temperature of the specification, judged against its binding rows.
# A miss fails unless signoff/pending lists it under
# check-straps:REFERENCE:ROW, and a listed row that no point misses fails
# too, so that the list is kept. The other rows of that list are signoff's.

import csv
import math
import os
from collections.abc import Callable
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from abirs import bench, progress, strap_analysis, straps
from abirs import limits as limits_file

BENCHES    = ("sp_through", "sp_isolate")
PLAIN      = "none"        # the extraction alone, for comparison only
NO_STRAP   = "none"        # the reference alone, in the table of each strap
ALONE_TEMP = 27.0          # C, each strap alone at the first corner
KEY        = "check-straps"
HEADER     = ("reference", "corner", "temp", "row", "value", "bound",
              "limit", "margin", "status")


class StrapCheckError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    bound: str             # "min" or "max"
    limit: float
    temps: tuple[float, ...]
    stretch: bool
    unit: str = "dB"


@dataclass(frozen=True)
class Result:
    reference: str
    corner: str
    temp: float
    row: Row
    value: float

    @property
    def margin(self) -> float:
        """Positive when met, in the row's unit."""
        if self.row.bound == "min":
            return self.value - self.row.limit
        return self.row.limit - self.value

    @property
    def met(self) -> bool:
        return math.isfinite(self.value) and self.margin >= 0


# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

def spec(path: Path) -> tuple[list[tuple[str, float]], list[Row]]:
    """Corners (name, vdd) and the S-parameter rows of a limits file."""
    path = Path(path)
    try:
        data = limits_file.load(path)
    except limits_file.LimitError as error:
        raise StrapCheckError(str(error)) from error
    corners = []
    for corner in data.get("corner", []):
        try:
            corners.append((str(corner["name"]), float(corner["vdd"])))
        except (KeyError, TypeError, ValueError) as error:
            raise StrapCheckError(f"{path}: corner without name and vdd: "
                                  f"{corner}") from error
    rows = []
    for entry in data.get("spec", []):
        bench_name, _, figure = str(entry.get("figure", "")).partition(".")
        if bench_name not in BENCHES:
            continue
        bounds = [bound for bound in ("min", "max") if bound in entry]
        temps = entry.get("at", {}).get("temp", [])
        if len(bounds) != 1 or not temps:
            raise StrapCheckError(f"{path}: row {entry.get('name')} needs "
                                  "one of min and max and its temperatures")
        try:
            limit = float(entry[bounds[0]])
            temps = tuple(float(temp) for temp in temps)
        except (TypeError, ValueError) as error:
            raise StrapCheckError(f"{path}: row {entry.get('name')} has a "
                                  "limit or temperature that is not a "
                                  "number") from error
        rows.append(Row(str(entry["name"]), bench_name, figure, bounds[0],
                        limit, temps, bool(entry.get("stretch", False)),
                        str(entry.get("unit", ""))))
    if not corners or not any(not row.stretch for row in rows):
        raise StrapCheckError(f"{path}: no corners or no binding "
                              "S-parameter row")
    return corners, rows


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _run(job: tuple) -> tuple[tuple, dict[str, float]]:
    key, name, netlist, folder, corner, temp, vdd = job
    return key, bench.run(name, Path(netlist), Path(folder), corner, temp,
                          vdd)


def _pool(work: list[tuple], jobs: int,
          say: Callable[[str], None] | None = None
          ) -> dict[tuple, dict[str, float]]:
    found = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for count, future in enumerate(as_completed(
                [pool.submit(_run, job) for job in work]), 1):
            key, figures = future.result()
            found[key] = figures
            if say:
                words = [f"{part:g} C" if isinstance(part, float)
                         else str(part) for part in key]
                say(f"  run {count} of {len(work)}: {' '.join(words)}")
    return found


def run(netlists: dict[str, Path], folder: Path, corners, rows,
        jobs: int, say: Callable[[str], None] | None = None
        ) -> list[Result]:
    """Both benches for every reference, corner and temperature, one
    ngspice run a worker."""
    temps = sorted({temp for row in rows for temp in row.temps})
    work = []
    for reference, netlist in netlists.items():
        for corner, vdd in corners:
            for temp in temps:
                for name in BENCHES:
                    work.append(((reference, name, corner, temp), name,
                                 str(netlist), str(folder / reference / name
                                                   / f"{corner}_{temp:g}"),
                                 corner, temp, vdd))
    found = _pool(work, jobs, say)

    results = []
    for reference in netlists:
        for corner, _ in corners:
            for row in rows:
                for temp in row.temps:
                    figures = found[(reference, row.bench, corner, temp)]
                    if row.figure not in figures:
                        raise StrapCheckError(
                            f"{row.bench} printed no {row.figure} at "
                            f"{corner}, {temp:g} C")
                    results.append(Result(reference, corner, temp, row,
                                          figures[row.figure]))
    return results


def alone(inputs: dict, folder: Path, corner: tuple[str, float],
          rows: list[Row], jobs: int,
          say: Callable[[str], None] | None = None
          ) -> list[tuple[str, str, Row, float]]:
    """Each strap alone, and none, under each reference at the first
    corner and 27 C: (reference, strap, row, value)."""
    names = list(straps.read_csv(inputs["table"]))
    work = []
    for reference in strap_analysis.REFERENCES:
        for strap in [NO_STRAP, *names]:
            only = () if strap == NO_STRAP else (strap,)
            text, _ = strap_analysis.netlist(**inputs, reference=reference,
                                             only=only)
            place = folder / "alone" / reference / strap
            place.mkdir(parents=True, exist_ok=True)
            (place / "straps.spice").write_text(text)
            for name in BENCHES:
                work.append(((reference, strap, name), name,
                             str(place / "straps.spice"), str(place / name),
                             corner[0], ALONE_TEMP, corner[1]))
    found = _pool(work, jobs, say)
    return [(reference, strap, row, found[(reference, strap, row.bench)]
             [row.figure])
            for reference in strap_analysis.REFERENCES
            for strap in [NO_STRAP, *names] for row in rows
            if not row.stretch]


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def listed(pending: Path) -> dict[str, str]:
    """The strap analysis's rows of the pending list, key to reason; the
    rows under other keys are signoff's and are left to it."""
    try:
        text = Path(pending).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StrapCheckError(f"{pending}: cannot read pending list: "
                              f"{error}") from error
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        key, _, reason = line.strip().partition(" ")
        if not key.startswith(f"{KEY}:"):
            continue
        if key.count(":") != 2 or not reason.strip():
            raise StrapCheckError(f"{pending} line {number}: expected "
                                  f"'{KEY}:REFERENCE:ROW reason'")
        if key in rows:
            raise StrapCheckError(f"{pending} line {number}: {key} given "
                                  "twice")
        rows[key] = reason.strip()
    return rows


def worst(results: list[Result]) -> Result:
    """Least margin, a value that is not a number first; the first of
    equal ones."""
    if not results:
        raise StrapCheckError("no results to judge")
    return min(results, key=lambda result: result.margin
               if math.isfinite(result.margin) else -math.inf)


def judge(results: list[Result], pending: dict[str, str]
          ) -> tuple[bool, list[str]]:
    """Every binding row under every gated reference; returns the verdict
    and one line a row."""
    lines, passed = [], True
    keys = set()
    for reference in strap_analysis.REFERENCES:
        for name in dict.fromkeys(result.row.name for result in results
                                  if not result.row.stretch):
            mine = [result for result in results
                    if result.reference == reference
                    and result.row.name == name]
            if not mine:
                raise StrapCheckError(f"no results for {name} under "
                                      f"{reference}")
            key = f"{KEY}:{reference}:{name}"
            keys.add(key)
            low = worst(mine)
            missed = sum(not result.met for result in mine)
            where = (f"worst {low.value:.2f} {low.row.unit} at "
                     f"{low.corner} {low.temp:g} C")
            if missed and key in pending:
                lines.append(f"{key}: missed at {missed} of {len(mine)} "
                             f"points, {where} (listed)")
            elif missed:
                passed = False
                lines.append(f"{key}: missed at {missed} of {len(mine)} "
                             f"points, {where}, not listed")
            elif key in pending:
                passed = False
                lines.append(f"{key}: met at every point, {where}, but "
                             "listed as pending; remove the row")
            else:
                lines.append(f"{key}: met at every point, {where}")
    for key in sorted(set(pending) - keys):
        passed = False
        lines.append(f"{key}: listed as pending, but no such row")
    return passed, lines


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def write_table(path: Path, results: list[Result], source: str) -> None:
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by abirs.strap_check from {source}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        for result in results:
            status = "met" if result.met else "missed"
            if result.row.stretch:
                status += " (stretch)"
            writer.writerow((result.reference, result.corner,
                             f"{result.temp:g}", result.row.name,
                             f"{result.value:.4f}", result.row.bound,
                             f"{result.row.limit:g}",
                             f"{result.margin:.4f}", status))


def write_alone(path: Path, found: list[tuple[str, str, Row, float]],
                source: str) -> None:
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by abirs.strap_check from {source}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("reference", "strap", "row", "value"))
        for reference, strap, row, value in found:
            writer.writerow((reference, strap, row.name, f"{value:.4f}"))


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(build: Path = Path("build"), design: str = "spdt_ka",
          limits: Path = Path("signoff/spdt_ka.limits.toml"),
          pending: Path = Path("signoff/pending"),
          jobs: int | None = None,
          say: Callable[[str], None] | None = None
          ) -> tuple[bool, list[str]]:
    """make check-straps; returns the verdict and the report lines, each
    handed to say as it is made, with a line a finished run."""
    folder = build / "check-straps"
    folder.mkdir(parents=True, exist_ok=True)
    inputs = strap_analysis.inputs(build, design)
    extraction = inputs["extraction"]
    corners, rows = spec(limits)
    listed_rows = listed(pending)

    netlists = {PLAIN: extraction}
    report = progress.Report(say)
    for reference in strap_analysis.REFERENCES:
        text, placed = strap_analysis.netlist(**inputs, reference=reference)
        path = folder / f"{design}_{reference}.spice"
        path.write_text(text)
        netlists[reference] = path
        report.append(f"{reference}: {strap_analysis.REFERENCES[reference]}"
                      f", {len(placed)} straps, written to {path}")

    jobs = jobs or len(os.sched_getaffinity(0))
    report.append(f"both benches on {len(netlists)} netlists at "
                  f"{len(corners)} corners, {jobs} workers")
    results = run(netlists, folder, corners, rows, jobs, say)
    write_table(folder / "figures.csv", results,
                f"{extraction} and {inputs['table']}")
    passed, lines = judge([result for result in results
                           if result.reference != PLAIN], listed_rows)
    report += lines
    report.append(f"each strap alone at {corners[0][0]} and "
                  f"{ALONE_TEMP:g} C")
    write_alone(folder / "alone.csv", alone(inputs, folder, corners[0],
                                           rows, jobs, say),
                f"{extraction} and {inputs['table']}")
    report.append(f"wrote {folder / 'figures.csv'} and "
                  f"{folder / 'alone.csv'}")
    return passed, list(report)
