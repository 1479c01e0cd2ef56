# Abirs

Abirs sizes an inductor-resonated series-shunt SPDT switch on IHP SG13G2
for the 26.5 to 40 GHz band and writes its netlists, testbenches and layout.
The switch uses sg13_lv_nmos devices in isolated wells, rppd gate, body and
well resistors, and octagonal spirals on TopMetal2 that resonate out each
device's off capacitance. The method is the one of the paper on the low-loss
Ka-band SPDT switch for time-modulated arrays ("Design and Simulation of a
Low Loss Ka-band SPDT Switch for Time Modulated Array Beam Steering").

## Commands

The commands below run from the root of a clone. The times in parentheses
are those of a fresh clone of a6d4e43 with an empty HOME, pinned to two
cores, on 2026-12-23, while other runs held the other six cores of the
machine. A quiet machine is about twice as fast (the whole CI run of
f5c9233 took 1213 s on two cores).

Build the two Python environments (`.venv` for the package and its tests,
`.venv-kpex` for KLayout-PEX); every other make target does this first, and
the package's commands are then in `.venv/bin` (16 s):

    make env

Build every netlist, layout and extraction of the committed designs and run
the signoff of every configuration under `signoff/`, the main job
(39 min):

    make

Run the tests (7 min on two cores):

    make test

Build one design file into `build/netlist`, `build/gds` and `build/pex`
(`designs/spdt_ka.toml` for the whole switch, `designs/ka_cells.toml` for
the central cells on their own). The build prints each step as it goes,
with the self-resonance of every spiral, and for the whole switch the
partial inductance of each RF strap and the mutual inductance of each pair
of spirals, which it also writes to `build/straps/spdt_ka.csv` and
`build/straps/spdt_ka_spirals.csv` (3 min for spdt_ka). A spiral outside
the range that the spiral model was fitted on is refused before anything
is written:

    .venv/bin/abirs build designs/spdt_ka.toml

Run one bench of spdt_ka (`sp_through`, `sp_isolate`, `p1db`,
`switching`) on the extraction of the last build at one corner and
temperature, in `build/bench/NAME`, and print its figures (5 s for
sp_through):

    .venv/bin/abirs bench sp_through --corner ss --temp 125

Rerun one bench of a sign-off configuration through signoff. The post
scripts of the benches run as `python3 -m abirs...`, so the project's
environment goes first on PATH. The command exits with 1 when a row is
missed at that point, as the return-loss rows are today (9 s):

    PATH=$PWD/.venv/bin:$PATH signoff sim signoff/spdt_ka.toml sp_through --corner ss --at temp=125

The S-parameter benches also leave a Touchstone file of each run
(`spdt_ka_through.s2p`, `spdt_ka_isolate.s2p`) in the run's folder under
`build/signoff/` or `build/bench/`.

Check the loss at 30 GHz on the project's own extraction at tt and 27 C
against the specification's row, the check behind the shunt_short_loss
fault (5 s):

    make check-loss

Rerun the S-parameter benches with the inductance of every strap and
ground return and the coupling between the spirals added to the
extraction, at the nine points and under two
port references, against the specification's rows. A line is printed for
each finished run, and the misses stand in `signoff/pending` under
`check-straps:` (4 min):

    make check-straps

Remake the tables and plots of the datasheet (`doc/spdt_ka.rst`) from a
build on which `make signoff` and `make check-straps` have run, naming the
run that made it (6 s):

    make datasheet RUN="CI run of 1234abc, 2026-12-23, two cores"

Redraw the layout picture of the datasheet and the capacitance reports
(kpex against Magic). Both rebuild the committed designs first and rewrite
`doc/spdt_ka_layout.png`, `doc/extraction_ka_cells.rst` and
`doc/extraction_spdt_ka.rst` (4 min each):

    make layout-png
    make cap-report

Open a built layout with the kit's technology and layer properties:

    klayout -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt \
            -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
            build/gds/spdt_ka.gds

Refit the spiral model's inductance (a monomial for each turn count) and
the coupling of its two sections, and the closed-form capacitances per
length from the two-dimensional electrostatic solve. Each fit prints its
progress and ends with its largest error and elapsed time; copy the printed
coefficients into `abirs/spiral_model.py` and `abirs/spiral_capacitance.py`,
and rewrite the SPICE model (95 s on six cores and 40 s on four for the
first two, 40 and 1 s on two cores for the last two):

    .venv/bin/python -m abirs.spiral_model --fit-inductance doc/spiral_inductance_fit.csv
    .venv/bin/python -m abirs.spiral_model --fit-coupling doc/spiral_coupling_fit.csv
    .venv/bin/python -m abirs.spiral_capacitance --fit doc/spiral_capacitance_fit.csv
    .venv/bin/python -m abirs.spiral_model --write-lib models/inductor2.lib

The silicon's two surface nodes come from a lossy solve of a cut across each
spiral of the grid (451 s on six cores), and the fit of the table prints the
coefficients of `SUBSTRATE` in `abirs/spiral_model.py` (1 s):

    .venv/bin/python -m abirs.spiral_substrate --solve doc/spiral_substrate_fit.csv
    .venv/bin/python -m abirs.spiral_substrate --fit doc/spiral_substrate_fit.csv

The skin factor of Rs comes from the two-dimensional current solve in the
tests, whose fit this prints (8 min):

    .venv/bin/python tests/crosssection.py skin

Pick the spiral of highest Q for an Ls under the self-resonance rule
(at least 44 GHz with LB grounded), and compare the model with the ladder of
the drawn winding for one spiral or for the table of `doc/method.rst`
(2, 16 and 46 s):

    .venv/bin/python -m abirs.spiral_model --choose 1.0e-9
    .venv/bin/python -m abirs.winding_ladder --w 4 --s 2.1 --d 42.5 --turns 4 --case substrate
    .venv/bin/python -m abirs.winding_ladder --table doc/method/spiral_ladder.rst --workers 2

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | DRC, LVS, extraction check, benches over corners and faults |
| ngspice 45 | every simulation, with the kit's .spiceinit |
| KLayout 0.30 | kit PCells and the kit's DRC and LVS decks |
| Magic | used by `signoff` |
| Python 3.11 and 3.12 | the package, and KLayout-PEX (`kpex`) in its own environment |
| IHP SG13G2 kit | under `$PDK_ROOT` (default `/opt/pdk`) |

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which CI
prints.

## Layout of the repository

| Path | Content |
|---|---|
| `abirs/` | the package: model, generators, extraction, checks, bench measurements |
| `models/inductor2.lib` | the spiral model, generated by `abirs.spiral_model` |
| `designs/` | design files read by `abirs build` |
| `benches/` | ngspice testbenches that signoff runs |
| `signoff/` | the sign-off configuration `spdt_ka.toml`, the locked limits and the pending list |
| `doc/` | method, datasheets and the design review; `doc/spdt_ka/` holds the datasheet's generated tables |
| `tests/` | pytest, with the project's own inputs in `tests/cases/` |
