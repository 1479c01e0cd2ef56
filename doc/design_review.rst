==========================
Abirs design review record
==========================

The plan of Abirs was reviewed before any design work, two further cases
came from a second reading of the plan and the specification, the central
cells were reviewed once they had landed, and the first layout of the whole
switch was reviewed twice, first because its floorplan departs from the
plan's and then by held-out decks. A third review followed the capacitance
repair. Each finding below gives the failing case, its severity, the fix
(or the reason for none) and the test or run that covers it. The state
column says what the present build does about it: closed, open (with the
issue that will close it), or partly closed. The issues are named by their
subject: the spiral capacitance issue, the spiral model issue, the surface
node issue (the spiral substrate as coupled surface nodes), the same-layer
coupling issue (the coupling that kpex leaves out), the feed and ground
issue (the feed spiral LF, ground pins at rfin and a slotted ground
plane), the sizing issue (the sizing by the paper's steps), the robust
search issue and the crossing study. A figure of the project's own runs
names the run that made it. The .ci/run of f5c9233 is a run of ``.ci/run``
on a clean clone of f5c9233 on 2026-12-23 (four cores), whose build made
the datasheet of spdt_ka until the spiral model was refitted over the
sizing's range. The run of 7d2d7f1 is ``make build``, ``signoff run
signoff/spdt_ka.toml`` and ``make check-straps`` on a clean clone of
7d2d7f1 on 2026-12-24 (four cores), whose build made the datasheet until
the spiral model took its silicon surface nodes. The run of f3f46cc is the
same three commands on a copy of the tree of f3f46cc on 2026-12-24 (six
cores), whose build makes the datasheet now. A
figure in the failing case column without
a run is the reviewer's own, from the review's decks.

1 Findings of the plan review
=============================

The findings R1 to R9 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The kit's isolbox behind a 5 kOhm body resistor settles the body
       near -7.7 V, so .sp and transient runs start from a false point and
       the loss at 30 GHz reads about 2 dB high.
     - high
     - Every deck that holds the isolbox model sets a nodeset of 0 V on
       each body and vdd on each well. The extraction keeps the body and
       well net names (labels gate, body and well in the layout).
     - ``tests/test_switch_cell.py`` (body within 10 mV with nodesets in both
       gate states, and the false point at -7.3 V caught without them) and
       ``tests/test_build.py`` (body and well of the extracted cell within
       10 mV). The extraction holds the wells as junction capacitors and no
       isolbox model, so every body of it sits at exactly 0 V and a bench
       of the operating point could not fail (finding C8); none is
       written.
     - closed
   * - R2
     - signoff's LVS reader has no isolbox device, so a cell with isolated
       wells can never pass lvs.
     - high
     - The well is drawn without the isolbox recognition layer and text,
       and its junctions are carried as capacitors in the project's
       extraction.
     - lvs of switch_cell in ``signoff run signoff/spdt_ka.toml`` (4 devices
       and 5 ports match), and ``tests/test_switch_cell.py`` (capacitor form
       against isolbox form within 0.1 dB at 26.5, 33 and 40 GHz).
     - closed
   * - R3
     - The kit deck extracts a drawn spiral as a three-terminal inductor
       with its own meaning of d and nr_r, so a two-pin schematic fails
       LVS.
     - high
     - ``inductor2 LA LB SUB`` with the body also named inductor, d with the
       deck's meaning, and a spiral check that applies the deck's rules.
     - lvs of spiral_test in ``signoff run signoff/spdt_ka.toml``, and
       ``tests/test_spiral_check.py`` and ``tests/test_spiral_geometry.py``
       (deck reading within 0.15 % at five geometries).
     - closed
   * - R4
     - The well grounds the body at RF and moves every resonance when the
       spirals are tuned on the bare device's Coff.
     - high
     - RN feeds each well, and Coff and the terminal capacitances come from
       the cell_ac bench on the extracted cell.
     - cell_ac in ``signoff run signoff/spdt_ka.toml`` (Coff 23.4 to
       24.0 fF over the corners in the .ci/run of f5c9233), and sp_through
       and sp_isolate of spdt_ka at the nine points.
     - open (sizing issue)
   * - R5
     - Strap inductance is in no netlist that signoff accepts; 0.2 nH per
       arm drops the isolate-state return loss to 9 dB.
     - high
     - Straps held to about 0.05 nH, ``abirs.straps`` and the strap
       analysis.
     - ``make check-straps`` in CI, ``tests/test_strap_analysis.py``
     - partly closed. The strap analysis carries every strap (at most
       28 pH drawn and 29 pH as placed on a signal strap, in the .ci/run of
       f5c9233) and is in CI. Its return-loss misses stand in
       signoff/pending (sizing issue).
   * - R6
     - The loss half of the shunt-short fault cannot be caught by signoff's
       spec, because signoff refuses an extraction that differs from the
       schematic.
     - high
     - The command form ``make check-loss``.
     - the fault entry shunt_short_loss of spdt_ka, caught in CI (31.99 dB
       at 30 GHz at tt on the faulted copy in the .ci/run of f5c9233, run
       by ``make check-loss``)
     - closed
   * - R7
     - The area row is a bounding box, so an in-line plan fails it.
     - medium
     - A dimensioned, stacked floorplan at 100 um pad pitch.
     - the area row of spdt_ka (99386 um2 in the .ci/run of f5c9233)
     - closed
   * - R8
     - A strap-open fault cut only in TopMetal2 leaves the net whole.
     - medium
     - The patch removes the strap on every layer over 5 um.
     - the fault entry strap_open of spdt_ka, caught by lvs in CI
     - closed
   * - R9
     - CI on a machine of 2 cores may exceed 60 minutes.
     - medium
     - The budget binds on 2 cores, the bench windows are cut to what their
       settling needs and held against long runs, and each fault rebuilds
       only the design file that it changes.
     - the CI time of every landing, pinned to 2 cores
     - open (read at each landing)

2 Cases of the second reading
=============================

Both cases held for the plan. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - Cs counted only the underpass overlap (under 1 fF). The facing
       TopMetal2 sidewalls of adjacent turns were missing, so a tank tuned
       with the model would resonate below the band in silicon, and the
       schematic and extraction would agree on the wrong value.
     - high
     - Cs now adds the sidewall capacitance of adjacent turns, weighted by
       the square of their voltage difference in the drawn winding order
       (5.65 fF against 0.15 fF of underpass for the spiral of
       ``designs/ka_cells.toml``).
     - ``tests/test_spiral_model.py``: the closed form against a sum over the
       drawn centre-line segments within 5 % at three geometries.
     - closed
   * - 2
     - The extraction had no source of series wiring resistance, so a
       missing via cut in the RF path would leave the simulated loss
       unchanged.
     - high
     - Every cell is extracted with kpex's RC network, which splits each
       net at the device terminals. kpex 0.6.12 in RC mode refuses the IND
       pin layer, so a cell with spirals is extracted from a copy without
       the marked spirals, with a label on each lead just outside its
       marker, and each spiral model (postsim=1, with its substrate
       branch) is joined between its two labelled lead ends. The model
       holds everything inside the marker and the extraction everything
       outside it, so the winding is counted once.
     - ``tests/test_build.py``: removing all but one drain TopVia1 cut of the
       switch cell raises its on resistance from 13.38 to 15.62 Ohm (run
       with -s on a6d4e43).
       ``tests/test_spiral_extraction.py`` on spiral_test, spiral_ac at
       33 GHz, as printed in the pytest run of the spiral capacitance
       landing (section 2.3 of the method document): one of four TopVia2
       cuts left in lead LA raises Re(Z) by 0.900 Ohm (hand figure
       0.825 Ohm); lead LA drawn twice as long raises it by 0.0225 Ohm
       (hand figure 0.0225 Ohm, wiring capacitors left out); the
       extraction reads 38.286 Ohm against 38.289 Ohm for the model with
       the hand-calculated leads. A lost lead end, a missing or garbled
       kpex netlist and a spiral off its lead ends each end the build with
       a message naming the cell.
     - closed (the whole switch takes the same route when it is laid
       out)

3 Findings of the review of the central cells
=============================================

The review of the central cells built a fresh clone with an empty HOME,
checked the spiral model against an independent calculation on the drawn
layout, and ran eight mutations of the product code. Its findings on the
configuration, the spiral model and the build are listed in the following
table, numbered as in the review. Its findings on the plan (C5 to C9: the off
capacitance, the tuning of rfin, the cell wiring in the sizing, the
operating-point bench and the CI budget) are carried by the plan and close
with the whole switch, its benches and its sizing. C11, the wiring
resistance of cells with spirals, is case 2 of section 2 and is closed
there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - C1
     - Every row of the cells' own configuration was a stretch row, so
       signoff's spec check ended in 'no binding row is measured by a
       bench', and the pending row blamed signoff for it.
     - high
     - The cells and their four characterisation rows moved into
       ``signoff/spdt_ka.toml`` beside the locked limits of the switch, and
       the 'tool:' row was dropped.
     - ``signoff run signoff/spdt_ka.toml`` in CI (drc, lvs and pex of both
       cells pass, the four rows are printed at tt, ss and ff and at -40,
       27 and 125 C), and ``signoff/pending``, which holds no row of the
       cells.
     - closed
   * - C2
     - Ls read 9 to 11 % above the partial-inductance sum of the drawn
       spirals (spiral_test 1083 pH against 992 pH), so a tank sized on it
       resonates 4.5 % high.
     - high
     - K1 and K2 refit to the drawn sums over the design range (largest
       error 2.91 %).
     - ``tests/test_spiral_model.py``: the refit Ls against the drawn sum
       within 3 % at spiral_test and at eight geometries of the range, the
       fit table against the constants, and the tank of the 56 um cell
       within 1.5 % of 33 GHz.
     - closed
   * - C3
     - Rs at 33 GHz read 1.9 times high (10.4 Ohm for spiral_test), because
       the current was taken in one skin depth under one face of the track.
     - high
     - The current on the whole perimeter with a crowding factor for the
       corners and the adjacent turns, with the TopMetal1 underpasses and
       leads and the TopVia2 arrays added (7.30 Ohm).
     - ``tests/test_spiral_resistance.py``: Rs against a two-dimensional
       current solve within 15 % at five geometries, and the DC resistance
       against a hand figure within 2 %.
     - closed
   * - C4
     - Rs had no temperature dependence, and a linear scaling of a
       skin-limited resistance reads 37 % high at 125 C where the solve
       gives 17 %.
     - medium
     - tc1 and tc2 of the square root of the resistivity on each metal part
       of Rs.
     - ``tests/test_spiral_resistance.py`` (the solve repeated at -40 and
       125 C within 15 %, and the rise from 27 to 125 C within 3 % of the
       solve's) and ``tests/test_spiral_model.py`` (ngspice at -40 and
       125 C against Python within 0.1 %).
     - closed
   * - C10a
     - The mutant that relaxes the bar length bound in
       ``abirs/inductance.py`` from ``length <= 0`` to ``length < 0``
       survived, because the test checked only the exception type.
     - low
     - The test matches the error text.
     - ``tests/test_inductance.py::test_missing_thickness_fails``
     - closed
   * - C10b
     - Two KLayout runs at once broke each other through the file that the
       kit's PCell code writes into the shared temporary folder (1 of 16
       simultaneous PCell draws failed with a shared /tmp).
     - medium
     - Every KLayout and kpex run of the build gets its own TMPDIR.
     - ``tests/test_build.py``: each run's TMPDIR lies in its own folder,
       and two builds at once into separate folders both pass.
     - closed

4 Findings of the review of the first whole-switch layout
=========================================================

The first layout of spdt_ka places each arm's spirals in line along one band
and the pad row above the antenna arm, where the plan stacks them across the
axis with the pad at the arm's end. The review of that change read the
requirements, the plan, the layout document and the generator, ran ngspice
.ac on the extraction at tt 27 C, ss -40 and 125 C and ff -40 and 125 C, and
estimated the strap and ground-path effects on a reduced lumped model of the
schematic with the extracted node capacitances. The benches of the
specification did not exist then, so its figures are its own runs, not the
project's. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 22 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - W1
     - Input return loss fails on the extraction with the hand-picked
       sizes, before any strap inductance: at 40 GHz, tt 27 C, 6.5 dB
       through and 6.0 dB isolate, and 4.9 dB isolate at ss 125 C. The
       spirals were picked on the off capacitance and their own Cs only,
       while ant carries 50 fF of wiring, rfin 17 fF and ld 22 fF.
     - high
     - Size the spirals on the extracted node capacitances (sizing step),
       and narrow the 14 um straps.
     - sp_through and sp_isolate at the nine points in CI (6.47 dB through
       and 4.86 dB isolate at worst with the first spiral model, in the CI
       runs before the capacitance repair, and 5.72 and 4.30 dB in the
       .ci/run of f5c9233); both rows stand in ``signoff/pending``.
     - open (sizing issue, feed and ground issue)
   * - W2
     - About 67 fF sits across L2 (pad 27 fF, bar 5 fF, straps and
       wiring), against the 45 fF that L2 of 516 pH resonates at 33 GHz,
       so its tank sits near 27 GHz and the ant wiring costs 0.4 dB of loss
       at 30 GHz.
     - medium
     - L2 sized on the whole capacitance at ant (about 0.35 nH).
     - the sizing step's L2 rule, sp_through
     - open (sizing issue)
   * - W3
     - M2 returns to the outer ground pad, which reaches the vss pin only
       through the 200 um TopMetal1 bar between the pads (179 pH, j45 Ohm at
       40 GHz). Unless the probe or the level above ties the pads,
       isolation falls by 6 to 8.6 dB, to about 15 to 17 dB.
     - medium
     - None in this layout beyond the bar. A GSG probe and the tile's
       ground plane tie the pads. The bar is listed as the strap vss_bar,
       so that the strap analysis can put it in M2's return.
     - the strap table of the build (vss_bar), ``make check-straps``
     - partly closed. With ant at the vss pin the strap analysis gives
       15.52 dB at worst (listed), with ant at both ground pads 18.03 dB,
       in the .ci/run of f5c9233. The ground plane replaces the bar (feed
       and ground issue).
   * - W4
     - rfin is labelled at the junction inside the block. A feed reaches it
       only through the 10 um channel between the series spirals (about
       82 pH, no ground beside it) or from the top between the pads, so a
       user's feed is not the port that the benches drive.
     - medium
     - None yet. The benches drive rfin at the junction; a case with the
       channel feed added has not been run.
     - the feed spiral LF at the block edge
     - open (feed and ground issue)
   * - W5
     - Insertion loss at 30 GHz on the extraction is 1.96 dB at tt and
       2.25 dB at ss 125 C against 2.5 dB, with DC wiring resistance only.
       The stretch row at 33 GHz misses (2.28 and 2.59 dB).
     - medium
     - As W1 and W2.
     - sp_through at the nine points in CI (2.02 to 2.47 dB at 30 GHz; the
       stretch row at 33 GHz reads 2.38 to 2.84 dB, in the .ci/run of
       f5c9233)
     - open (sizing issue)
   * - W6
     - The strap table gave each strap's partial self inductance only. The
       collinear straps rfin_m1 and ant_m1 add 2 x 6 pH of mutual
       inductance, and the ground returns (the bar and the load arm's
       ground bus) were not listed.
     - low
     - The bar (vss_bar) and the ground bus (vss_bus) are listed in the
       strap table. Mutual terms between straps are not summed.
     - ``tests/test_spdt_layout.py::test_straps_are_the_routed_rf_paths``
     - partly closed


5 Findings of the held-out review of the first whole switch
===========================================================

The first whole switch was reviewed again after it landed, with decks and
sums written apart from the project: S-parameter and transient decks at the
nine points and two crossings, a Greenhouse sum and a current solve of the
four drawn spirals, a study of spiral choices on a multiport reduction of
the extraction, and a draw of ten mutants of the product code (seed
20261223). A reader of the revised plan then worked cases through it. The
findings H1 to H18 are listed in the following table with their states.
The benches of spdt_ka measure the rows that H1 to H3 move at the nine
points in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - H1
     - Return loss at rfin fails in both states at every point of the
       extraction (4.9 to 7.2 dB at 40 GHz against 10 dB), while loss,
       isolation and P1dB hold. The schematic alone met every row.
     - high
     - Spirals sized on the extraction's node capacitances, with the feed
       spiral LF.
     - sp_through and sp_isolate at the nine points in CI; both return
       loss rows stand in ``signoff/pending`` with their figures.
     - open (sizing issue, feed and ground issue)
   * - H2
     - Retuning L1 to L4 alone meets the four S-parameter rows at ss
       125 C by 0.15 dB, because about 44 fF at the junction of the series
       devices is tuned by nothing.
     - high
     - A series feed spiral LF near Z0^2 C makes the junction a low-pass
       section (about 0.4 dB of margin in the study).
     - sp_through and sp_isolate in CI
     - open (feed and ground issue)
   * - H3
     - M2 returns to the vss pin only through the 179 pH TopMetal1 bar
       between the ground pads. With that inductance, isolation at tt
       27 C falls from 25 to 4.4 dB and loss at 30 GHz rises from 2.0 to
       6.5 dB. The R and C extraction shows none of it.
     - high
     - A stitched TopMetal2 and TopMetal1 ground plane joining both ground
       pads and every shunt source, each return carried by the strap
       analysis.
     - ``make check-straps``
     - partly closed. The strap analysis carries the bar. With ant at the
       vss pin the bar alone takes isolation at tt and 27 C from 24.46 to
       18.27 dB, and every strap together to 15.62 dB (15.52 dB at worst,
       listed), while loss at 30 GHz stays near 1.9 dB, in the .ci/run of
       f5c9233. The 4.4 and 6.5 dB of the held-out deck are not
       reproduced, and that deck was not available here. The plane is the
       feed and ground issue.
   * - H4
     - Every spiral of the layout lies outside the range that the model's
       coefficients were fitted on (w 4 um, d down to 42.5 um).
     - medium
     - The fit covers the sizing's search range and the build refuses a
       spiral outside it.
     - the spiral model's tests, ``tests/test_build.py``
     - closed. Ls is a monomial for each turn count, fitted over w 2.1 to
       10 um, s 2.1 to 5 um, d 15 to 120 um and 1 to 5 turns with a
       largest error of 1.88 % (the method document, section 1.1).
       ``abirs build`` and the spiral chooser refuse a spiral outside
       that range, naming the spiral and the bound.
   * - H5
     - Five of ten mutants survived pytest: a zero strap size, the
       temperature path of the Python model, and three generator mutants
       (a cell off its spiral leads, overlapping TopVia2 cuts, a column
       margin).
     - medium
     - Cases just past each bound, Rs at -40 and 125 C through the Python
       path, and a check named for each layout mutant.
     - ``tests/test_straps.py``, ``tests/test_spiral_temperature.py``,
       ``tests/test_spdt_layout.py``
     - closed. A width, length or inductance of exactly 0 is refused by a
       test each, and Rs from the Python path is held to ngspice at -40
       and 125 C. Run through ``signoff run signoff/spdt_ka.toml --only
       drc,lvs``, the cell off its leads fails drc (TM1.b, four notches)
       and the overlapping cuts fail drc (TV2.b, 16 pairs), while the
       column margin passes drc and lvs. Geometric tests of the drawn
       block catch all three, each shown on its patch.
   * - H6
     - The straps reader raises a bare decoding error on non-UTF-8 bytes
       and accepts a NUL byte in a name. A 9 um strap piece lies outside
       the bar formula.
     - low
     - Clear errors naming file and line, and the exact self term of a
       short rectangular bar.
     - ``tests/test_straps.py``, ``tests/test_inductance.py``
     - closed. The reader names the file and line of a byte that is not
       UTF-8 and of a control character in any field. Every bar takes the
       exact self term of a rectangular bar, which the 9 um piece of
       vss_m4 raises by 2.7 % over Grover's form.
   * - H7
     - Neighbouring spirals couple by 1.2 to 1.6 %, which no netlist
       carries.
     - low
     - Mutual inductance between spirals from the drawn centre lines,
       carried by the strap analysis.
     - ``make check-straps``, ``tests/test_spiral_coupling.py``
     - closed. The build sums the mutual inductance of every pair over
       the placed centre lines (k -0.016 to 0.012, negative within an
       arm), and the strap analysis carries it as K elements between the
       section inductors. Under the reference own it lowers isolation by
       0.08 to 0.11 dB and raises loss at 30 GHz by 0.004 dB (ff -40 C,
       tt 27 C and ss 125 C, in the run of 7d2d7f1).
   * - H8
     - A solid ground plane fails the kit's slit rules (Slt.c.TM1 and
       Slt.c.TM2 beyond 30 um).
     - high
     - A mesh of bars or a slotted plane along the return current, summed
       as drawn.
     - drc of spdt_ka in CI
     - open (feed and ground issue)
   * - H9
     - A plane that closes around a spiral acts as a shorted turn (k of
       0.36 to 0.48, L 13 to 23 % lower, tank 2 to 4 GHz higher).
     - high
     - The opening around each spiral is cut through to the plane's edge,
       and its coupling to the plane is carried.
     - a test of one spiral with and without the plane
     - open (feed and ground issue)
   * - H10
     - One ground-return figure cannot hold every return, and the return
       between the two port grounds was not listed (81 pH behind the load
       reads 50 + j20 Ohm at 40 GHz).
     - medium
     - Ground pins beside rfin, each shunt device and the load close to its
       ground, every return listed, each port referenced to its own
       ground.
     - ``make check-straps``
     - partly closed. Every return of the layout is listed, and the strap
       analysis references ant to both ground pads and rfin to the vss
       pin. The load sees 77 pH of the ground bus. Ground pins at rfin
       are the feed and ground issue.
   * - H11
     - The area budget left out LF, L0 and their clear zones (6400 to
       13200 um2 and 8600 to 12100 um2 more).
     - medium
     - The floorplanner's box is a hard constraint on every sizing
       candidate.
     - the area row in CI, the floorplan tests
     - open (feed and ground issue, sizing issue)
   * - H12
     - Stamping spirals into a reduction of the extraction counts Cp twice.
     - medium
     - The extraction's spiral substrate branches are removed before the
       reduction.
     - a stamped geometry against a full netlist within 0.01 dB
     - open (sizing issue)
   * - H13
     - The model's spiral capacitance is 2 to 2.5 times low, so L4 of the
       layout resonates between 27 and 34 GHz, inside the band, against
       the model's 43 GHz.
     - high
     - Capacitance per length from a two-dimensional solve with the
       fringe, spread along the winding, held against the project's own
       ladder of the drawn spiral.
     - the ladder against the model at three geometries
     - closed for the model. The model's capacitances come from a
       two-dimensional solve fitted in closed form and spread over two
       sections; it lies within 3 % of the ladder's substrate case in
       self-resonance with LB grounded (method section 1.7). L4 of the
       layout resonates at 33.7 GHz by the model and stays, listed by the
       build, until the sizing replaces it.
   * - H14
     - The extraction puts every substrate branch at the lead ends, so a
       sectioned model with ``postsim = 1`` would differ from the
       schematic's spiral.
     - high
     - ``postsim = 1`` drops only the end sections' branches, written by
       one function for both netlists.
     - the extraction's spiral against the schematic's two-port within
       0.1 % up to 52 GHz
     - closed. ``tests/test_spiral_model.py`` holds it from 26.5 to 52 GHz.
   * - H15
     - Equation 2 is exact for one section only (12 to 33 % off on a
       sectioned model).
     - medium
     - The equation 2 check runs on a one-section instance.
     - ``tests/test_spiral_model.py``
     - closed. The check runs on ``sections = 1``, and the datasheet and
       the chooser take Q from the two-section two-port.
   * - H16
     - The ladder shares the two-dimensional solve, so a solver error of 2
       passes.
     - medium
     - The solver is held on its own to closed forms and to kpex on drawn
       bars.
     - the solver's tests
     - closed for the closed forms (within 0.9 %) and kpex's capacitance
       to ground (within 20 %). kpex's coupling of two bars is about a
       third of the solve's, because kpex 0.6.12 halves its TopMetal2
       sidewall coupling twice; it is a listed miss of
       ``tests/test_kpex_bars.py``.
   * - H17
     - A self-resonance rule of 1.3 times the band top leaves no legal
       spiral near 1.0 to 1.24 nH.
     - medium
     - The rule is 1.1 times (44 GHz), and the sizing holds its margin with
       each spiral's capacitance at 0.8 and 1.2 times.
     - a chooser asked under the rule refuses with a clear message
     - partly closed. ``abirs.spiral_model.choose`` keeps the rule and
       refuses with a message naming the Ls and the rule, and spiral_test
       is the chooser's spiral for 1.0 nH. The margin at 0.8 and 1.2 times
       the capacitance is the sizing issue.
   * - H18
     - An Rs written with ngspice's ``hertz`` reads 1 Ohm in a transient
       and 31 Ohm after an .ac run in the same deck.
     - medium
     - A fixed R-L ladder for Rs over frequency.
     - Re(Z) from a small-signal transient against .ac within 3 %
     - closed. Rs is a fixed R-L ladder, held against the current solve
       within 5 % at 20, 33 and 45 GHz.

6 Findings of the review of the capacitance repair
==================================================

The third review measured the benches, the strap analysis and the spiral
capacitance after they had landed, with a fresh clone pinned to two cores,
independent decks on the extraction, a field solution of an SG13G2
octagon, a mutation draw (seed 20261224) and a trial as a new user would
make it. A reader of the plan changes that followed added H23 to H26. The
findings H19 to H29 are listed in the following table with their states.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - H19
     - The substrate branches of the spiral model reach SUB one by one, so
       its sections couple through the silicon only by way of SUB. A field
       solution of a two-turn octagon (w 12, s 3, d 200 um) resonates near
       23 GHz, the model at 29.5 GHz, and the model with its branches
       joined at 23.1 GHz. Joined, spiral_test falls from 48.3 to 42.0 GHz
       with LB grounded and breaks the 44 GHz rule.
     - high
     - Surface nodes that couple the sections, with their path to SUB and
       the lateral loss from a two-dimensional solve of the lossy silicon;
       the ladder's substrate case takes the same nodes.
     - the lossy solve against its lossless case and against a plate over
       two lossy layers (``tests/test_field2d.py``), the fit of the two
       surface nodes against its solves (``tests/test_spiral_substrate.py``)
       and the model against the ladder with the same nodes
       (``tests/test_spiral_against_ladder.py``); the octagon lies outside
       the capacitance fits and is not compared
     - closed
   * - H20
     - kpex 0.6.12 halves every same-layer sidewall coupling once more than
       its edge bookkeeping needs. Two 500 um TopMetal2 bars 2.1 um apart
       read 14.2 fF against 44.8 fF from the project's solve, and the Metal1
       finger comb of a 56 um switch cell 3.3 fF against the kit rule's
       6.6 fF, so Coff reads about 14 % low.
     - high
     - A kpex release that counts each pair once, or the missing coupling
       added by the project's extraction (kit rule on Metal1 to Metal5 and
       GatPoly, the solve on TopMetal1 and TopMetal2).
     - ``tests/test_kpex_bars.py`` (the coupling of a bar pair, a listed
       miss today) and a Metal1 comb
     - open (same-layer coupling issue)
   * - H21
     - The first layout misses loss at 30 GHz at the crossing of ff
       transistors with rppd wcs at 125 C and 1.08 V (2.52 dB by the
       held-out decks), though it meets the row at the nine signed-off
       points.
     - medium
     - That crossing is a hard constraint of the sizing, and the crossing
       study runs it on every design.
     - ``make crossings`` and the sizing's corners
     - open (sizing issue, crossing study)
   * - H22
     - The strap analysis kept its misses in a second list, because the
       locked pending list did not hold them.
     - low
     - The locked list now holds them. They stand in signoff/pending, which
       ``make check-straps`` reads for its own keys, and CI prints the one
       list.
     - ``tests/test_strap_check.py`` (the strap analysis's rows read from
       beside signoff's rows, and a garbled, doubled or unreasoned row
       refused), ``signoff lock`` and ``make check-straps`` in CI
     - closed
   * - H23
     - One surface node cannot be split at the leads. With ``postsim = 1``
       dropping the end branches, spiral_test would read 48.3 GHz after
       extraction against 42.0 GHz in the schematic, and eliminating the
       node leaves a negative conductance between the leads.
     - high
     - Two surface nodes, one shared by the end sections and one under the
       middle; the extraction writes the end node's network whole and
       ``postsim = 1`` drops it whole.
     - the extraction's spiral against the schematic's two-port within
       0.1 % from 26.5 to 52 GHz on five geometries
       (``tests/test_spiral_model.py``)
     - closed
   * - H24
     - With joined nodes, a one-section instance gives Q 3.80 against 8.18
       from equation 2 on spiral_test, so the 1 % check of equation 2 would
       fail.
     - medium
     - Equation 2 takes the substrate branch as seen from LA.
     - the equation 2 check of ``tests/test_spiral_model.py``, within 1 %
       of a one-section instance
     - closed
   * - H25
     - Holding every row over the product of corners, crossing,
       capacitance at 0.8 and 1.2 times and grounded surface nodes leaves
       no design (a lumped study reached -0.44 dB over the product), and
       the plan understated the grounded node's effect (11 to 18 %).
     - high
     - The nine points and the crossing are hard constraints; the search
       maximises the worst margin over the capacitance scaling and the
       conductivity spread, each alone, and reports the grounded-node
       margin without holding it.
     - the robust search's report
     - open (robust search issue)
   * - H26
     - The robust search costs about 16 s a point in transients, so a
       smoke run of six trials over every case would take 34 minutes on
       two cores.
     - medium
     - Spiral variants are stamped into the S-parameter rows only, P1dB and
       switching run at the seven transistor points, and the smoke run is
       two trials at two points.
     - the CI time of the smoke run
     - open (robust search issue)
   * - H27
     - A wrdata file cut inside its last field was read by the three
       readers of the benches without complaint, and abirs.rf wrote a
       Touchstone file whose S22 at 40 GHz is 0.435 + j8.7. Two other
       errors did not name the data file.
     - medium
     - A row must end as ngspice ends it, and every error names the file
       and line. The design reader also gives the line of a byte that is
       not UTF-8, an area error names its file and key, and an odd shunt
       finger count is refused at input.
     - ``tests/test_rf.py``, ``tests/test_p1db.py``,
       ``tests/test_switching.py`` and the design reader's tests
     - closed
   * - H28
     - Mutation draw seed 20261224, 7 of 10 caught: the least-squares
       solution of ``write_coupling_table`` replaced by its residuals, and
       an empty list returned by ``datasheet.write``, survived, and
       ``_flat`` in the spiral model was dead code.
     - low
     - A run of the coupling table on a small grid held to the drawn k,
       the written files of the datasheet held to its returned list, and
       ``_flat`` removed.
     - ``tests/test_spiral_model.py`` and ``tests/test_datasheet.py``
     - closed
   * - H29
     - Tried as a new user would, the README's ``abirs build`` was not on
       PATH in a fresh clone, figures in the method document and in this
       record named no run and were older than the datasheet's, the
       datasheet's lead gave isolation as met while the strap analysis
       misses it under vss_pin, and an odd shunt finger count was built.
     - low
     - README commands that run as written, with their two-core times;
       each figure refreshed from a named run or marked as the figure of
       the run that made it; a worst figure and margin for every row of
       the datasheet; the odd count refused.
     - each README command run on a fresh clone with an empty HOME; the
       design reader's tests
     - closed
