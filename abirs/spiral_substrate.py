# ----------------------------------------------------------------------------
# spiral_substrate.py   silicon under a spiral as two surface nodes
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from abirs import field2d, spiral_model, stack
from abirs.field2d import Layer, Rectangle
from abirs.spiral_geometry import Spiral

# ----------------------------------------------------------------------------
# Silicon
# ----------------------------------------------------------------------------
# IHP's openEMS set-up for SG13G2 puts 3.75 um of 5 S/m epitaxial silicon on
# 280 um of 2 S/m bulk over a grounded backside. The bulk figure is RSBLK,
# 50 Ohm cm, of the process specification.

BULK_THICKNESS    = 280.0     # um
EPI_THICKNESS     = 3.75      # um
BULK_CONDUCTIVITY = 1 / stack.SUBSTRATE_RESISTIVITY   # S/m at 27 C
EPI_CONDUCTIVITY  = 5.0       # S/m at 27 C
FIT_FREQUENCY     = 33e9      # Hz


def cut_layers() -> tuple[list[Layer], float]:
    """Bands of the cut from the backside up, and the silicon surface."""
    surface = BULK_THICKNESS + EPI_THICKNESS
    bands = [Layer(0.0, BULK_THICKNESS, stack.SILICON_PERMITTIVITY,
                   BULK_CONDUCTIVITY),
             Layer(BULK_THICKNESS, surface, stack.SILICON_PERMITTIVITY,
                   EPI_CONDUCTIVITY)]
    for band in field2d.kit_stack().layers:
        bands.append(Layer(band.bottom + surface, band.top + surface,
                           band.permittivity))
    return bands, surface

# ----------------------------------------------------------------------------
# Cut across the spiral
# ----------------------------------------------------------------------------
# The cut crosses the middle of the side flats. Under each half of a turn a
# patch of the track's width holds the silicon surface at one potential.
# Every half belongs to the section of its lead, LA for the inward halves
# and LB for the outward ones, and shares its silicon between that lead and
# the middle as the model shares its Cox: the lead takes 2 |u| / P.


class Half(NamedTuple):
    turn: int
    side: str
    inward: bool
    lead_share: float
    length: float            # um


class Network(NamedTuple):
    """Admittances at the solve's frequency, S, complex."""
    lateral: complex         # each lead's share to the end node
    end: complex             # end node to SUB
    middle: complex          # middle node to SUB
    total: complex           # all the silicon under the spiral to SUB


def halves(spiral: Spiral) -> list[Half]:
    dcl, pitch = spiral_model._outer_centre_um(spiral)
    length = spiral_model.path_length(spiral)
    found = []
    for (turn, side), (_, inward, middle, size) in zip(
            spiral_model.winding_order(spiral.turns),
            spiral_model.half_terms(spiral.turns)):
        offset = spiral_model._value(middle, dcl, pitch)
        found.append(Half(turn, side, inward, 2 * abs(offset) / length,
                          spiral_model._value(size, dcl, pitch)))
    return found


def patches(spiral: Spiral, surface: float) -> list[Rectangle]:
    outer = spiral.outer_diameter
    found = []
    for half in halves(spiral):
        edge = -outer / 2 + half.turn * spiral.pitch
        if half.side == "L":
            found.append(Rectangle(edge, edge + spiral.w, surface, surface))
        else:
            found.append(Rectangle(-edge - spiral.w, -edge, surface,
                                   surface))
    return found


def cut(spiral: Spiral, frequency: float,
        ties: tuple[float, float] | None = None
        ) -> tuple[np.ndarray, np.ndarray]:
    """G and C of the patches, each pair taken over the mean of their
    halves' lengths, in S and F.

    The backside is grounded; ties (distance from the outer track edge and
    width, um) adds a grounded substrate tie on each side of the cut.
    """
    spiral_model._checked(spiral)
    bands, surface = cut_layers()
    conductors = patches(spiral, surface)
    count = len(conductors)
    if ties is not None:
        distance, width = ties
        if not (distance > 0 and width > 0 and math.isfinite(distance)
                and math.isfinite(width)):
            raise ValueError(f"tie distance and width must be positive, "
                             f"not {distance} and {width}")
        edge = spiral.outer_diameter / 2 + distance
        conductors += [Rectangle(-edge - width, -edge, surface, surface),
                       Rectangle(edge, edge + width, surface, surface)]
    capacitance, conductance = field2d.admittance(
        conductors, frequency, bands, ground=True)
    lengths = np.array([half.length for half in halves(spiral)]) * 1e-6
    weight = (lengths[:, None] + lengths[None, :]) / 2
    return (conductance[:count, :count] * weight,
            capacitance[:count, :count] * weight)


def solve(spiral: Spiral, frequency: float = FIT_FREQUENCY,
          ties: tuple[float, float] | None = None) -> Network:
    """Two-node network of the silicon under the spiral, at 27 C.

    Each lead's silicon is the lead share of its halves' rows of the cut's
    admittance, with its own halves at +1 and the other lead's at -1 (the
    lateral path, the end node held at 0 by symmetry) or with every half
    at +1 (in series with the end node's path to SUB).
    """
    conductance, capacitance = cut(spiral, frequency, ties)
    matrix = conductance + 2j * math.pi * frequency * capacitance
    parts = halves(spiral)
    share = np.array([half.lead_share for half in parts])
    inward = np.array([half.inward for half in parts])
    odd = matrix @ np.where(inward, 1.0, -1.0)
    even = matrix.sum(axis=1)
    lateral = complex((share * odd)[inward].sum())
    series = complex((share * even)[inward].sum())
    total = complex(even.sum())
    return Network(lateral=lateral, end=2 / (1 / series - 1 / lateral),
                   middle=total - 2 * series, total=total)


def node_coupling(spiral: Spiral, frequency: float = FIT_FREQUENCY
                  ) -> tuple[float, float]:
    """G and C between the end and middle nodes, at 27 C.

    Each half is given wholly to the node of its larger share, and the
    coupling is the cut's admittance between the two groups. The model
    leaves it out, because the extraction writes the end node outside the
    model while the middle node stays inside; this gives its size.
    """
    conductance, capacitance = cut(spiral, frequency)
    end = np.array([half.lead_share >= 0.5 for half in halves(spiral)])
    pick = np.ix_(end, ~end)
    return (float(-conductance[pick].sum()),
            float(-capacitance[pick].sum()))

# ----------------------------------------------------------------------------
# Closed-form fit
# ----------------------------------------------------------------------------
# Each of the six elements is a monomial of one turn count in d_out, w,
# d_avg and s, as Ls is, fitted minimax over the inductance fit's grid.
# The middle node's elements can fall to nothing when the inner turns are
# shielded by their neighbours, so their error is taken against the whole
# silicon's element of the same kind.

QUANTITIES = tuple(spiral_model.SUBSTRATE)
SCALE      = spiral_model.SUBSTRATE_UNIT     # mS and fF in the table
TOLERANCE  = 1e-9                            # SLSQP stop on the bound


def _parts(network: Network, frequency: float) -> dict[str, float]:
    omega = 2 * math.pi * frequency
    values = {}
    for name in ("lateral", "end", "middle", "total"):
        value = getattr(network, name)
        values[f"g_{name}"] = value.real
        values[f"c_{name}"] = value.imag / omega
    return values


def _row(spiral: Spiral) -> dict[str, float]:
    return _parts(solve(spiral), FIT_FREQUENCY)


def fit_quantity(geometries: list[Spiral], values: list[float],
                 scales: list[float], label: str
                 ) -> tuple[tuple[float, ...], float]:
    """Minimax monomial (beta, a1..a4) with errors (fit - value) / scale;
    beta in the table's unit, and the largest error."""
    if len(geometries) < 5 or not (len(geometries) == len(values)
                                   == len(scales)):
        raise ValueError(f"{label}: the fit needs a value and a scale for "
                         f"each of at least five geometries")
    if any(not (math.isfinite(value) and scale > 0)
           for value, scale in zip(values, scales)):
        raise ValueError(f"{label}: every value must be finite and every "
                         f"scale positive")
    # s does not enter a single turn, so its power is held at zero there
    width = 4 if geometries[0].turns == 1 else 5
    columns = np.array([
        [1.0, *map(math.log, spiral_model.monomial_sizes(spiral))][:width]
        for spiral in geometries])

    # logarithms about their means, so that SLSQP sees a well-scaled problem
    centre = columns.mean(axis=0)
    centre[0] = 0.0
    columns -= centre
    target = np.array(values)
    weight = np.array(scales)
    usable = target > 0.05 * weight
    start = np.linalg.lstsq(columns[usable], np.log(target[usable]),
                            rcond=None)[0]

    def errors(vector):
        return (np.exp(columns @ vector) - target) / weight

    def slopes(vector):
        return (np.exp(columns @ vector) / weight)[:, None] * columns

    vector = spiral_model.bounded_minimax(errors, slopes, start, label,
                                          TOLERANCE)
    vector[0] -= vector[1:] @ centre[1:]
    unit = SCALE[label[0]]
    coefficients = (float(f"{math.exp(vector[0]) / unit:.6g}"),
                    *(round(float(value), 5) for value in vector[1:]),
                    *[0.0] * (5 - width))
    worst = max(abs(spiral_model.monomial(spiral, coefficients, unit)
                    - value) / scale
                for spiral, value, scale in zip(geometries, values, scales))
    return coefficients, worst


def fit_table(rows: list[tuple[Spiral, dict[str, float]]]
              ) -> dict[tuple[int, str], tuple[tuple[float, ...], float]]:
    fits = {}
    for turns in sorted({spiral.turns for spiral, _ in rows}):
        group = [(spiral, values) for spiral, values in rows
                 if spiral.turns == turns]
        for name in QUANTITIES:
            kind, node = name.split("_")
            scale = f"{kind}_total" if node == "middle" else name
            fits[(turns, name)] = fit_quantity(
                [spiral for spiral, _ in group],
                [values[name] for _, values in group],
                [values[scale] for _, values in group],
                f"{name} of {turns} turns")
    return fits


TABLE_FIELDS = ["w_um", "s_um", "d_um", "turns",
                *(f"{kind}_{node}_{'mS' if kind == 'g' else 'fF'}"
                  for node in ("lateral", "end", "middle", "total")
                  for kind in ("g", "c"))]


def write_solves(path: Path, workers: int) -> list[tuple[Spiral, dict]]:
    geometries = spiral_model.fit_grid()
    began = time.monotonic()
    rows = []

    # Forked workers spin in the parent's BLAS threads on the complex
    # products of the solve, so they are spawned with one BLAS thread each.
    for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS",
                 "MKL_NUM_THREADS"):
        os.environ[name] = "1"
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers,
                             mp_context=context) as pool:
        for spiral, values in zip(geometries, pool.map(_row, geometries)):
            rows.append((spiral, values))
            if len(rows) % 50 == 0 or len(rows) == len(geometries):
                print(f"fit-substrate: {len(rows)} of {len(geometries)} "
                      f"cuts, {time.monotonic() - began:.0f} s", flush=True)
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by python -m abirs.spiral_substrate "
                     f"--solve {path}; do not edit.\n")
        table = csv.writer(handle)
        table.writerow(TABLE_FIELDS)
        for spiral, values in rows:
            table.writerow([spiral.w, spiral.s, spiral.d, spiral.turns] + [
                f"{values[field.rsplit('_', 1)[0]] / SCALE[field[0]]:.6g}"
                for field in TABLE_FIELDS[4:]])
    return rows


def read_solves(path: Path) -> list[tuple[Spiral, dict[str, float]]]:
    from abirs import straps

    rows = []
    for where, fields in straps.table_rows(path, tuple(TABLE_FIELDS),
                                           "substrate table", ValueError):
        try:
            spiral = spiral_model._checked(Spiral(
                float(fields[0]), float(fields[1]), float(fields[2]),
                int(fields[3])))
            values = {field.rsplit("_", 1)[0]:
                      float(text) * SCALE[field[0]]
                      for field, text in zip(TABLE_FIELDS[4:], fields[4:])}
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
        if not all(map(math.isfinite, values.values())):
            raise ValueError(f"{where}: a value is not finite")
        rows.append((spiral, values))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m abirs.spiral_substrate")
    parser.add_argument("--solve", type=Path, metavar="PATH",
                        help="solve the cut of every grid geometry")
    parser.add_argument("--fit", type=Path, metavar="PATH",
                        help="fit the closed forms to a table of solves")
    parser.add_argument("--workers", type=int,
                        default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    if args.solve is None and args.fit is None:
        parser.print_usage(sys.stderr)
        return 2
    if args.solve is not None:
        write_solves(args.solve, args.workers)
    if args.fit is not None:
        rows = read_solves(args.fit)
        for (turns, name), (coefficients, worst) in fit_table(rows).items():
            print(f"fit-substrate: {turns} turns {name} {coefficients}, "
                  f"largest error {worst * 100:.2f} %", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
