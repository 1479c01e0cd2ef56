=========================================
spdt_ka layout: floorplan and RF straps
=========================================

The whole switch is drawn by ``abirs build designs/spdt_ka.toml`` from the
hand-picked first sizes of the design file. The figures below were made by
that command (``make build``) and by ``signoff run signoff/spdt_ka.toml`` on
a clone of 7d2d7f1 on 2026-12-24, the return loss with the silicon surface
nodes on a copy of the tree of f3f46cc, the figure by ``make layout-png`` on
a clone of 1770d45, whose layout is the same, and the capacitance report by
``make cap-report`` in the working tree of the landing that gave the spiral
its surface nodes.

.. figure:: spdt_ka_layout.png
   :width: 100%

   The switch as drawn, from ``make layout-png`` (``klayout -zz``). The
   antenna arm is on the left, the load arm on the right.

1 Floorplan
===========

The rfin axis runs vertically through the middle of the block, and the two
arms are mirror images about it. The four spiral markers stand in one row
below a horizontal band that holds the devices and the RF straps. Each
switch cell sits directly on the two leads of its own spiral, with its drain
and source bars on the TopMetal1 lead stubs, so each device and its spiral
form one tank. The series tank of each arm is next to the axis and the shunt
tank outside it. The GSG pad row stands above the antenna arm, and the 50 Ohm
load and a TopMetal2 ground bus above the load arm.

The dimensions of the floorplan are given in the following table. The
floorplan is computed before any drawing, and a test holds the drawn bounding
box to it.

================================ ===================================
Item                             Value
================================ ===================================
bounding box                     476.2 um by 210.7 um
area                             100360 um2, against the 120000 um2 row
spiral markers (IND)             110.9, 114.2, 110.9 and 115.6 um (L1 to L4)
marker gap, rfin feed channel    2 um, 10 um
strap band above the markers     3.4 to 17.4 um
control lines (Metal4)           4 lines at 3 um pitch above the cells
pads                             50 um square, 100 um pitch
================================ ===================================

The plan's sketch stacks each arm's two spirals across the axis. This layout
places them in line along the band instead, with smaller spirals (w = 4 um)
than the sketch assumed (118 um cells), and puts the pad row over the arm
rather than at its end. The area row then holds with 16 % to spare.

2 Tanks
=======

The devices and spirals are listed in the following table. Each spiral's IND
marker is its clear zone, w + 10 um beyond the outer turn, and only its two
leads leave it.

====== ===================== ============================== ========
Tank   Device                Spiral (w, s, d, turns)        Model L
====== ===================== ============================== ========
L1, M1 28 x 2.0 um, series   4, 2.1, 50.5 um, 3             822 pH
L2, M2 12 x 2.5 um, shunt    4, 2.1, 66.0 um, 2             517 pH
L3, M3 28 x 2.0 um, series   4, 2.1, 50.5 um, 3             822 pH
L4, M4 12 x 2.5 um, shunt    4, 2.1, 43.0 um, 4             1235 pH
====== ===================== ============================== ========

The shunt devices have an even finger count, so both outer diffusions are
sources, and each is grounded on both sides of its fingers. The design
reader refuses an odd count on a shunt device. The spiral check
compares all four drawn spirals with the schematic in every build.

3 RF straps
===========

The RF straps run on TopMetal2, 14 um wide, over the bars of the devices. The
bars of M1 and M3 reach them through a TopVia2 column each. The shorter bars
of M2 and M4 reach them through the four TopVia2 cuts of the spiral landing
under each bar. The partial inductance of each strap, summed
over its routed segments by ``abirs.straps``, is given in the following
table. The build prints it and writes it to ``build/straps/spdt_ka.csv``.

========= =============================== ========== ======
Strap     Between                         Length     L
========= =============================== ========== ======
rfin_m1   rfin junction and M1            57.6 um    28.7 pH
ant_m1    M1 and the pad neck             54.4 um    26.6 pH
ant_m2    M2 and the pad neck             54.1 um    26.4 pH
ant_pad   neck up to the signal pad       27.7 um    10.3 pH
vss_m2    M2 source to the outer G pad    56.3 um    21.3 pH
rfin_m3   rfin junction and M3            57.6 um    28.7 pH
ld_m3     M3 and the load                 54.7 um    26.8 pH
ld_m4     M4 and the load                 54.5 um    26.6 pH
vss_m4    M4 source to the ground bus     43.7 um    16.0 pH
vss_rl    load to the ground bus (4 um)   20.7 um    9.8 pH
vss_bus   ground bus, whole (25 um)       226.2 um   150.1 pH
vss_bar   bar between the G pads (TM1)    200.0 um   179.4 pH
========= =============================== ========== ======

Every signal strap stays under the plan's 0.05 nH. In the through state the
signal passes rfin_m1, ant_m1 and ant_pad, 64 pH in self terms and about
76 pH with the mutual inductance of the two collinear straps (6 pH, counted
twice), which the table does not sum. The ground bus and the bar between the
ground pads are ground returns, listed so that the strap analysis can carry
them. The signed-off extraction carries the straps' resistance and
capacitance but no inductance, which the strap analysis adds (the datasheet
of spdt_ka, section 5).

The spirals couple to each other as well. The build sums the mutual
inductance of every pair over their drawn centre lines, from LA to LB of
each, with the routine that sums the straps (``abirs.spiral_coupling``),
prints it beside the straps and writes it to
``build/straps/spdt_ka_spirals.csv``. The pairs are given in the following
table, with k taken over the model Ls of the two spirals.

======== ========= ========
Spirals  M         k
======== ========= ========
L1, L2   -10.29 pH -0.0158
L1, L3   9.58 pH   0.0117
L1, L4   1.41 pH   0.0014
L2, L3   0.94 pH   0.0014
L2, L4   0.35 pH   0.0004
L3, L4   -14.89 pH -0.0148
======== ========= ========

The two spirals of one arm wind the same way, so the return field of each
opposes the other's own field and M is negative. The load arm's spirals are
mirrored, so the series spirals on either side of the axis wind in opposite
senses and M is positive. The strap analysis carries every pair as K
elements between the section inductors of the two models, a quarter of M on
each of the four section pairs. The signed-off extraction carries none of
it.

4 Pads, ground and controls
===========================

The GSG pads are TopMetal2 and TopMetal1 only, with the passivation opening
5 um inside the metal and a TopVia2 ring outside the opening. The signal pad
is ``ant``, and ``vss`` is labelled on the inner ground pad. The ground bus of
the load arm leaves the inner ground pad on TopMetal2. The controls and bias
(``ctrl``, ``ctrl_b``, ``vdd`` and the body returns on ``vss``) run on Metal4
lines above the cells, with Metal2 and Metal3 drops to the resistor heads,
and end at the right edge. ``rfin`` is labelled at the junction on the axis,
where the feed arrives through the channel between the series spirals.

The two ground pads are joined on chip by a TopMetal1 bar, 5.5 um wide, that
runs just below the pad row and under the signal pad's neck. The outer ground
pad carries M2 and L2, the inner one the vss label and the load arm, so M2's
ground reaches the vss pin only through that bar (179 pH). A GSG probe and
the tile's ground plane tie the two pads at RF.

5 Checks
========

``signoff run signoff/spdt_ka.toml`` on this layout passed drc, lvs (21
devices and 6 ports), pex and the area row (100360 um2), and caught the three
layout faults: the shorted antenna shunt device and the opened rfin strap
fail lvs, and the TopMetal1 spacing cut fails drc. The benches of the
specification measure every other row at the nine points (the method
document, section 3), and the two loss faults are caught as well.

The first layout was reviewed because its floorplan departs from the plan's
(the design review record, section 4). On the extraction, with its own .ac
runs, the review found the input return loss under 10 dB at 40 GHz in both
states with these hand-picked sizes, because the spirals were picked without
the wiring and well capacitance at each node. The benches confirm it
(6.47 dB through and 4.86 dB isolate at worst with the first spiral model,
5.72 and 4.30 dB with the repaired spiral capacitance, by which L4
resonates at 33.7 GHz, 5.67 and 4.27 dB with Ls refitted over the
sizing's range, and 5.66 and 4.23 dB with the silicon surface nodes, by
which L4 resonates at 32.1 GHz), and both rows stand in signoff/pending
until the sizing step.

The capacitance report (``make cap-report``, in the extraction report of
spdt_ka, remade on 2026-12-24 with the end node networks) gives 1443 fF for
the project's extraction against 190 fF from Magic, whose figure loses the
RF nets' capacitance because it reads each spiral as a wire. The spiral
column sums every capacitor of the end node networks, the lateral and
silicon ones behind each Cox included, as signoff's pex check does, so it is
a count of the extraction and not a capacitance of the leads. On the copy
without spirals, kpex's wiring is 411 fF against Magic's 310 fF (ratio
1.33). The project's share is over one half in both, so the plan's postsim
fallback is not applied.
