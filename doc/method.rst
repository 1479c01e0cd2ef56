=============
Abirs method
=============

1 Spiral model
==============

Each spiral is an octagon on TopMetal2 with TopMetal1 underpasses at the
crossovers, and it is modelled in the lumped form of Figure 6 of "Design and
Simulation of a Low Loss Ka-band SPDT Switch for Time Modulated Array Beam
Steering" (section 2-1). Ls and Rs are in series between LA and LB, Cs is
across LA and LB, and a Cp in parallel with an Rp is placed from each
terminal to SUB. Every element value is a closed form of the track width w,
the spacing s, the inner diameter d and the turn count n. The element values
are fixed at the design frequency f = 33 GHz.

The geometry follows the kit's LVS deck. d is the inner flat-to-flat
diameter, the outer diameter is d_out = d + 2 n w + 2 (n - 1) s and the
pitch is p = w + s. In the formulas below t = tan 22.5 deg = sqrt(2) - 1, the
centre line of turn k (k = 0 outermost) has the flat-to-flat width
D_k = D_0 - 2 k p with D_0 = d_out - w, and l is the centre-line length of the
winding without the leads:

.. math::

   l = 8 t n (d + w) + 2 t p (n - 1)(4 n + 1) - p

The sources of the element formulas are listed in the following table.

======== =====================================================================
Element  Source
======== =====================================================================
Ls       modified Wheeler expression, Mohan, Hershenson, Boyd and Lee, "Simple
         accurate expressions for planar spiral inductances", with K1 and K2
         refit to partial-inductance sums of the drawn spirals (section 1.1)
Rs       skin current on the whole perimeter of each track, with a crowding
         factor for the corners and the adjacent turns (section 1.2)
Cs       TopMetal1 underpass and TopMetal2 sidewalls, each weighted by the
         voltage between the two conductors (section 1.3)
Cp, Rp   oxide and substrate under the conductor, Yue and Wong, "Physical
         modeling of spiral inductors on silicon"
Q        equation 2 of the switch paper, section 2-1
======== =====================================================================

1.1 Series inductance
---------------------

Ls is the modified Wheeler expression with d_in = d:

.. math::

   L_s = \frac{K_1 \mu_0 n^2 d_{avg}}{1 + K_2 \rho}, \qquad
   d_{avg} = \frac{d_{out} + d}{2}, \qquad
   \rho = \frac{d_{out} - d}{d_{out} + d}

The published octagon coefficients (K1 = 2.25, K2 = 3.55) read 9 to 11 %
above a partial-inductance sum over the drawn segments of the spirals that
the generator draws. For spiral_test (w 5 um, s 2.1 um, d 60 um, 3 turns)
they give 1083 pH against a sum of 992 pH. The coefficients are therefore
refit to that sum, which ``abirs.inductance`` evaluates over the drawn
centre line with the track's width and thickness (Grover's self terms and
Neumann mutual terms). The leads are cut at the edge of the IND marker,
where the deck places the model's terminals.

The fit is the minimax of the relative error over the 276 drawable
geometries of the grid below, each (w, s, n) also at its least drawable d.
It gives K1 = 1.9325 and K2 = 2.9862, with a largest error of 2.91 %. The
fit and every point of it are written by
``python -m abirs.spiral_model --fit-inductance doc/spiral_inductance_fit.csv``.
The sizing keeps its spirals inside this range, and
``abirs.spiral_model.in_fit_range`` tells whether a geometry lies in it.

======== =================================== ===========================
Quantity Range                               Grid
======== =================================== ===========================
w        5 to 10 um                          5, 6, 7, 8, 10 um
s        2.1 to 4 um                         2.1, 2.5, 3, 4 um
d        least drawable (51 um at w 5 um)    45 to 120 um in 15 um steps
         to 120 um
n        2 to 4 turns                        2, 3, 4
======== =================================== ===========================

At spiral_test the refit expression gives 1004 pH, 1.6 % above the sum.

1.2 Series resistance
---------------------

Rs is the sum of four parts: the TopMetal2 winding, the TopMetal1
underpasses, the TopMetal1 leads from their landings to the marker edge
(1.5 w + 10 um each) and the 2 n TopVia2 arrays. Each array holds the
largest square of cuts that fits a w by w landing, at 1.1 Ohm per cut.

At 33 GHz the skin depth of TopMetal2 is 0.50 um and that of TopMetal1
0.53 um, against thicknesses of 3 and 2 um. The current of a track then
flows in one skin depth around its whole perimeter, and it crowds towards
the corners and towards the edges of the winding, where the field of the
other turns adds. A track of width w and thickness t carries

.. math::

   R' = \frac{\rho_m F}{2 \delta (w + t)}, \qquad
   \delta = \sqrt{\frac{\rho_m}{\pi f \mu_0}}, \qquad
   F_k = F_0 + F_e \frac{(n - 1) w}{p} \frac{1}{(2 m_k + 1)^2}

per unit length, where m_k is the number of turns between turn k and the
nearer edge of the winding (0 for the outer and the inner turn). The winding
takes the mean of F_k weighted by the length of each turn, which is in
proportion to its apothem a_k = (d + w)/2 + (n - 1 - k) p. The underpasses
and leads take F_0.

The crowding coefficients F_0 = 1.2753 and F_e = 0.4101 are a least-squares
fit to a two-dimensional current solve of one side of the winding, in which
the n tracks are cut into filaments graded towards their surfaces and carry
the same current. The fit covers w of 4 to 10 um, s of 2.1 to 4 um and 1 to
4 turns at -40, 27 and 125 C, and its largest error on one track is 9.6 %.
The solve and the fit are in ``tests/crosssection.py``
(``python tests/crosssection.py`` prints the fit). Kuhn and Ibrahim's
eddy-current expression was not used, because it holds below the critical
frequency of the winding, which is about 1.2 GHz here.

The resistivities follow the temperature with the coefficients of the
process specification (3800 ppm/K for TopMetal2 and 3700 ppm/K for
TopMetal1, about 27 C). A skin-limited resistance follows the square root of
resistivity, so each metal part of Rs carries tc1 = a/2 and tc2 = -a^2/8 in
the SPICE model, which is sqrt(1 + a (T - 27)) to second order. The
specification gives no temperature coefficient for TopVia2, so the arrays
keep 1.1 Ohm per cut. The back-end resistances take their typical values at
every process corner.

Rs of spiral_test is held against the solve in
``tests/test_spiral_resistance.py``. It is given in the following table,
with the winding from the solve of its three tracks and the other parts as
in the model. The solve's winding rises 17 % from 27 to 125 C, where a
linear scaling of the resistivity gives 37 %.

=========== ============== ============= =============== ==========
Temperature Rs, model      Winding,      Winding, solve  DC
            (Ohm)          model (Ohm)   (Ohm)           (Ohm)
=========== ============== ============= =============== ==========
-40 C       6.54           4.49          4.56            3.08
27 C        7.30           5.20          5.31            3.57
125 C       8.25           6.08          6.23            4.28
=========== ============== ============= =============== ==========

1.3 Capacitance across the terminals
------------------------------------

The voltage is assumed to fall linearly along the winding from LA to LB. Two
conductors at path positions x_a and x_b then hold the terminal voltage
times (x_a - x_b) / l, and a capacitance C between them stores the energy of
C ((x_a - x_b) / l)^2 across the terminals. Cs is the sum of such weighted
capacitances over the underpasses and over the facing sidewalls of adjacent
turns.

The winding runs inwards through the halves L0, R1, L2 and so on to the
innermost turn, joins its two halves, and runs outwards through the other
half of every turn to R0. Left halves run upwards and right halves
downwards. A half of turn k is 4 t D_k long from the middle of one flat to
the middle of the other, and every pass through a crossover adds t p.
Counting along this path, the middles of the left halves of turns k and
k + 1 are Delta_k apart, and the two branches of the crossover between turns
k and k + 1 are Delta'_k apart:

.. math::

   \Delta_k = 8 t \sum_{i=k+1}^{n-1} D_i + (2 n + 1 - 2 k)\, t p, \qquad
   \Delta'_k = 8 t \sum_{i=k+1}^{n-1} D_i + (2 n - 3 - 2 k)\, t p

The right halves mirror the left ones, with the same distances.

The sidewall part takes the facing TopMetal2 sidewalls of turns k and k + 1
as a parallel-plate capacitor of epsilon t_TM2 / s per unit length. The
facing length on each side is the half length 4 t D_(k+1) of the inner turn,
less g_k where the flats are interrupted by the crossovers, the innermost
join and the lead landings:

.. math::

   C_{s,sw} = \frac{\varepsilon_0 \varepsilon_{ox} t_{TM2}}{s}
              \sum_{k=0}^{n-2} 2 \left(4 t D_{k+1} - g_k\right)
              \left(\frac{\Delta_k}{l}\right)^2

Here x_v = (s + 0.01 um) sqrt(2) - p/2 + w + w/sqrt(2) is the distance from
the middle of a flat to the via landing centre of a crossover, and
x_L = p/2 is the distance to a lead centre line. The loss g_k is given in the
following table.

======================== ===========================
Pair of turns            g_k
======================== ===========================
k = 0, n = 2             x_v + x_L
k = 0, n > 2             1.5 x_v + 0.5 x_L
0 < k < n - 2            2 x_v
k = n - 2, n > 2         1.5 x_v + 0.25 p
======================== ===========================

The underpass part takes the square of side w where the TopMetal1 diagonal
of each crossover passes under the TopMetal2 diagonal of the other branch,
through the oxide of thickness t_ox between TopMetal1 and TopMetal2:

.. math::

   C_{s,u} = \frac{\varepsilon_0 \varepsilon_{ox} w^2}{t_{ox}}
             \sum_{k=0}^{n-2} \left(\frac{\Delta'_k}{l}\right)^2

A single turn has no Cs. Fringing fields are not included. The closed form
is tested against a sum over the drawn centre-line segments, in which every
pair of parallel TopMetal2 segments of adjacent turns is integrated along
its facing length with the voltage of each point, and every crossing of a
TopMetal1 and a TopMetal2 segment counts one square of side w. The two must
agree within 5 %, and at the geometries of section 1.8 they agree within
0.6 %.

1.4 Substrate branch
--------------------

Each terminal takes half of the conductor area l w. The oxide capacitance
between TopMetal2 and the silicon is

.. math::

   C_{ox} = \frac{\varepsilon_0 \varepsilon_{ox}}{h} \frac{l w}{2}

where h is the height of TopMetal2 over the silicon under the field oxide.
The bulk is 750 um of 50 Ohm cm silicon, far thicker than a spiral is wide,
so it is taken as a half-space. The substrate under the whole spiral is then
the spreading capacitance 4 epsilon_si a and conductance 4 a / rho_sub of a
disc with the area of the outer octagon, of radius
a = d_out sqrt(2 (sqrt(2) - 1) / pi), and each terminal takes half:

.. math::

   C_{si} = 2 \varepsilon_0 \varepsilon_{si} a, \qquad
   R_{si} = \frac{\rho_{sub}}{2 a}

The 3.75 um epitaxial layer of 20 Ohm cm is left out, because it is thin
against the spreading depth of about 0.4 d_out. The series connection of
Cox with Rsi parallel to Csi is reduced to the parallel form at 33 GHz:

.. math::

   R_p = \frac{1}{\omega^2 C_{ox}^2 R_{si}}
         + \frac{R_{si} (C_{ox} + C_{si})^2}{C_{ox}^2}, \qquad
   C_p = C_{ox} \frac{1 + \omega^2 (C_{ox} + C_{si}) C_{si} R_{si}^2}
                     {1 + \omega^2 (C_{ox} + C_{si})^2 R_{si}^2}

Because the dielectric relaxation frequency of the bulk is 3 GHz, Cp at
33 GHz is close to Cox in series with Csi, between 60 and 75 % of Cox for
the geometries of section 1.8.

1.5 Quality factor
------------------

With LB and SUB grounded, only the Cp and Rp of LA remain, and the quality
factor is equation 2 of the switch paper:

.. math::

   Q = \frac{\omega L_s}{R_s}
       \cdot \frac{R_p}{R_p + \left[\left(\frac{\omega L_s}{R_s}\right)^2
                                      + 1\right] R_s}
       \cdot \left[1 - \frac{R_s^2 (C_s + C_p)}{L_s}
                     - \omega^2 L_s (C_s + C_p)\right]

The paper prints R_s^2 / L_s^2 in the third factor, which is not
dimensionless. The form above is the exact Im(Zin) / Re(Zin) of the lumped
circuit and is the one given by Yue and Wong. The self-resonance frequency
is the frequency at which the third factor is zero.

1.6 Process constants
---------------------

The constants of the model are typical values, given in the following table
with their sources. The first seven are also read from the kit's typical
interconnect technology file by a test, which fails on a difference above
0.5 %.

========================================== ============ ====================================================
Constant                                   Value        Source
========================================== ============ ====================================================
TopMetal2 sheet resistance R_sh            11 mOhm/sq   SG13G2 Process Specification Rev. 1.2, section 2.13
                                                        Resistances, Line Width Deltas, Temperature
                                                        Coefficients (RSTM2)
TopMetal1 sheet resistance                 18 mOhm/sq   same, section 2.13 (RSTM1)
TopMetal2 thickness t_TM2                  3.0 um       same, section 2.16 Layer Thickness Values (TTM2)
TopMetal1 thickness                        2.0 um       same, section 2.16 (TTM1)
Oxide between TopMetal1 and TopMetal2 t_ox 2.8 um       same, section 2.16 (TILTM2)
TopMetal2 height over silicon h            11.23 um     same, section 2.16, sum of TILTM2, TTM1, TILDTM1,
                                                        Metal1 to Metal5 with their isolators, TILD0 and
                                                        TSTI
Oxide relative permittivity eps_ox         4.1          same, section 1.1 Main Processing Sequence and
                                                        Cross-Section Schematic (Fig. 1.1.1)
TopMetal2 temperature coefficient          3800 ppm/K   same, section 2.13 (TC1RSTM2), about 27 C
TopMetal1 temperature coefficient          3700 ppm/K   same, section 2.13 (TC1RSTM1), about 27 C
TopVia2 resistance                         1.1 Ohm/cut  same, section 2.14 Contact & Via Resistances (RTV2)
Substrate resistivity rho_sub              50 Ohm cm    same, section 2.13 (RSBLK), and Fig. 1.1.2 of
                                                        section 1.1
Silicon relative permittivity eps_si       11.9         same, section 1.1 (Fig. 1.1.2)
========================================== ============ ====================================================

The oxide permittivity and the TopMetal1 to TopMetal2 spacing give
12.96 aF/um2, against the 13 aF/um2 of CATOPMET2 in section 2.17 Parasitic
Capacitances.

1.7 Units and SPICE model
-------------------------

Lengths are in um in Python (``abirs.spiral_model``) and in metres in SPICE,
and element values are in henries, ohms and farads. The SPICE model is
``models/inductor2.lib``, which is written by
``python -m abirs.spiral_model --write-lib models/inductor2.lib``. It defines the
subcircuit ``inductor2 LA LB SUB`` with the parameters w, s, d, nr_r and
postsim, and the same body again as ``inductor``, the name the kit's LVS
deck extracts. Every element value is a parameter expression of w, s, d and
nr_r, evaluated with the same formulas as Python. The model holds for nr_r
from 1 to 6, and any other nr_r stops ngspice. Rs is three resistors in
series (winding, TopMetal1 parts and TopVia2 arrays), so that each carries
its own temperature coefficients.

With postsim = 0 (the schematic) the model contains Cp and Rp. With
postsim = 1 (the extraction) Cp and Rp are removed, as the kit's rppd model
does with its own postsim, and the extraction places the substrate network
of section 1.4 from LA and from LB to SUB instead: Cox from the terminal to
an inner node, and Rsi and Csi from that node to SUB. At 33 GHz this network
has exactly the admittance of Rp parallel to Cp. The series form is used
because signoff reads a resistor between two nets of an extraction as wiring,
which would join the terminal to the substrate.

Rs follows the simulation temperature as section 1.2 describes. Ls, Cs and
the substrate branch carry no temperature dependence, and every element
value is fixed at 33 GHz, so Rs at 40 GHz is about 10 % lower in the model
than its skin-depth scaling would give.

1.8 Element values
------------------

The element values at three geometries are given in the following table,
at 27 C. They are computed by ``abirs.spiral_model.elements``, and the Q
column is held against ngspice .ac runs of the SPICE model by
``tests/test_spiral_model.py``. Cs,u is the underpass part and Cs,sw the
sidewall part of Cs, Cp and Rp are per terminal, Q is at 33 GHz and f_SR is
the self-resonance frequency.

========================= ======= ====== ======= ======== ====== ======== ===== =======
w, s, d (um), n           Ls      Rs     Cs,u    Cs,sw    Cp     Rp       Q     f_SR
                          (pH)    (Ohm)  (fF)    (fF)     (fF)   (kOhm)         (GHz)
========================= ======= ====== ======= ======== ====== ======== ===== =======
5, 2.1, 60, 3             1004    7.30   0.147   5.65     4.01   35.2     14.1  50.7
4, 2.1, 50, 2             389     4.21   0.043   1.92     1.92   109      17.7  130
8, 3, 90, 2               696     3.84   0.173   2.44     5.58   23.6     23.1  66.6
========================= ======= ====== ======= ======== ====== ======== ===== =======

1.9 Effect of the repaired Ls and Rs
------------------------------------

The first model took the published Wheeler coefficients and the current in
one skin depth under one face of the track, with no temperature
dependence. The figures of spiral_test at 33 GHz before and after the
repair, and after its leads gained their TopMetal2 landings and their
resistance in the extraction (section 2.3), are given in the following
table. All come from the stretch rows of ``signoff run
signoff/spdt_ka.toml`` on its extraction at tt: the first in the run of the
landing that added the central cells, the second in the run of the landing
that repaired the model, and the third in the run of the landing that
extracted the wiring resistance of cells with spirals. L is Im(Z)/omega
with LB grounded, so it includes the rise towards self-resonance.

=============== ================ ================ ================
Model           L at 27 C (pH)   Q at 27 C        Q at -40 / 125 C
=============== ================ ================ ================
first           2153             9.46             9.46 / 9.46
repaired        1866             13.07            14.36 / 11.75
leads extracted 2046             11.57            12.68 / 10.44
=============== ================ ================ ================

The last row has the same model. The lead landings add about 1.9 fF of
wiring capacitance, which moves the self-resonance down and raises L and
Re(Z) at 33 GHz, and each lead adds 0.30 Ohm, most of it in its four
TopVia2 cuts.

The tank of the 56 um switch cell (Coff = 23.58 fF from cell_ac at tt and
27 C) needs Ls = 0.986 nH for 33 GHz. A three-turn spiral of w 5 um and
s 2.1 um sized with the published coefficients has d = 55.1 um, and its
drawn partial sum of 904 pH resonates the cell at 34.47 GHz. Sized with the
refit coefficients it has d = 59.0 um and resonates at 33.22 GHz. These
figures are printed by ``test_tank_of_the_56_um_cell`` in
``tests/test_spiral_model.py``, and they leave out the spiral's own Cs and
Cp, which the sizing adds.

2 Switch cell and extraction
============================

2.1 Switch cell
---------------

The switch cell is one sg13_lv_nmos of L = 0.13 um, drawn as the kit's
multi-finger PCell, in its own isolated p-well. Its gates are joined by a
poly bar with contacts along its length. Sources leave on a Metal1 bus below
the fingers and drains on Metal2 above the gate bar, and each rises to a
TopMetal1 plate (d and s). Only the top 0.7 um of each drain strip carries
Via1 and Metal2, to keep Metal2 off the source strips.

The p-well is isolated by an NWell ring of 1.2 um over nBuLay, drawn without
the isolbox recognition layer (99/31) and text. The kit's LVS deck then puts
the NMOS bulk on the isolated p-well net and extracts no isolbox device. A
p+ ring contacts the body and an n+ ring the well. Three unbent rppd
resistors sit beside the well, RG from ctrl to the gate, RB from the body
to vss and RN from vdd to the well. Their length is set for 5 kOhm at the
typical corner. The cell's ports are listed in the following table.

====== ====================================================
Port   Function
====== ====================================================
d      drain, TopMetal1 plate above the device
s      source, TopMetal1 plate below the device
ctrl   gate control, through RG
vdd    well bias, through RN
vss    ground, substrate tap and RB
====== ====================================================

The inner nets carry the labels gate, body and well, so that every
extraction keeps those names and the benches' nodesets reach them.

2.2 Well junctions
------------------

The two junctions of the well are taken from the kit's isolbox model, which
splits into dpwdnw (p-well to well, area aw and perimeter pw inside the
ring) and ddnwpsub (well to substrate, area ab and perimeter pb of the whole
well). The areas and perimeters are measured on the drawn NWell ring. The
small-signal capacitance of each junction is found by an ngspice AC run at
1 GHz of the two kit models at the switch's DC bias, body at 0 V and well at
vdd, at the typical corner and 27 C. For the cell of ``designs/ka_cells.toml``
this gives 130.0 fF from body to well and 35.5 fF from well to substrate.

The simulation netlists that hold the isolbox model itself set a nodeset of
0 V on each body net and vdd on each well net. Behind a 5 kOhm body resistor
with the well tied to vdd the model otherwise settles the body near -7.3 V.
``tests/test_switch_cell.py`` holds the capacitor form against the isolbox
form at 26.5, 33 and 40 GHz in both gate states within 0.1 dB, and
``tests/test_junctions.py`` holds the capacitances against a hand
calculation from the models' coefficients within 2 %.

2.3 Extraction
--------------

The project's extraction, ``build/pex/CELL.spice``, is written by
``abirs build`` with KLayout-PEX (kpex 0.6.12) and the kit's LVS deck.

A cell without spirals is extracted by kpex's 2.5D engine in RC mode. Its
netlist holds the kit devices on split terminal nodes, the metal and via
resistance of every net and the wiring capacitance. The project adds the
well junction capacitors and puts the ports in the schematic's order.
``tests/test_build.py`` removes all but one TopVia1 cut of the drain stack
from a copy of the switch cell, and the on resistance at 33 GHz must rise by
more than 1 Ohm (it rose from 13.38 to 15.62 Ohm in that test).

kpex cannot take the deck's inductor into its RC network, because its RC
mode has no layer for the IND pins (27/2). A cell with spirals is therefore
extracted from a copy that ``abirs.extract`` writes, in which each IND
marker is removed with the TopMetal1, TopMetal2 and TopVia2 inside it, as the
kit deck removes that metal from the wiring. Each lead carries a label of its
own (lead_xl1_la and lead_xl1_lb for the spiral XL1) 0.1 um beyond the
marker edge, on the metal that crosses the edge under the spiral's IND pin.
kpex then extracts the leads, straps and via arrays outside the markers, and
each spiral becomes an inductor2 instance between its two labelled nodes,
with w, s, d and nr_r as the spiral check measures them, postsim = 1 and the
substrate network of section 1.7 at each terminal. The model holds the
winding, the underpasses, their TopVia2 arrays and the leads inside the
marker, and the extraction holds everything outside it, so no part is
counted twice.

Each lead of the spiral leaves the marker on TopMetal1 and rises, 5 um
beyond the marker edge, to a w by w TopMetal2 landing through a TopVia2
array, where the straps and ports join it. The extraction fails with a
message naming the cell when a lead end cannot be found (no single IND pin
with its text, or no single top metal at the label point), when kpex writes
no netlist or one that cannot be read, and when a spiral model is not joined
between its lead ends or a lead end reaches no resistor or device besides the
model.

``tests/test_spiral_extraction.py`` holds the route against hand figures on
spiral_test with the spiral_ac bench. Its resistance Re(Z) at 33 GHz, as the
tests printed it in the pytest run of the landing that extracted the wiring
resistance of cells with spirals, is listed in the following table. kpex's square counting puts no resistance
between two points of one rectangle that is no longer than it is wide, so
the landing itself adds nothing.

================================= =============== ============== ============
Case                              Re(Z) (Ohm)     Rise (Ohm)     Hand (Ohm)
================================= =============== ============== ============
as built                          36.654
one of 4 TopVia2 cuts in lead LA  37.568          0.914          0.825
as built, no wiring capacitors    26.451
lead LA twice as long, no wiring  26.469          0.0180         0.0180
capacitors
model with hand-calculated leads  26.453                         0.302 a lead
================================= =============== ============== ============

The longer lead also adds about 0.3 fF to the substrate, which alone moves
Re(Z) by about 2 Ohm near the spiral's resonance, so that case and the
reference are simulated without the wiring capacitors. The hand figure of a
lead is the TopMetal1 sheet resistance of 18 mOhm times the squares from the
label to the landing centre, plus 1.1 Ohm per TopVia2 cut over the cut
count. Wiring resistance is extracted at DC; at 33 GHz the skin effect
raises it about 2.4 times on a 5 um TopMetal2 track, which the figures of
the extraction leave out.

The kit's LVS deck removes the metal inside the IND marker from the
wiring, so kpex counts none of the spiral's own capacitance. The spiral's
substrate network carries it instead. ``make cap-report`` compares each
cell's extraction with the capacitance that Magic finds, in the extraction
report.

3 Testbenches and measurements
==============================

3.1 Benches
-----------

The benches of spdt_ka are plain ngspice decks under ``benches/spdt_ka/``.
signoff runs each of them on the project's extraction at the three corners
of the specification and at -40, 27 and 125 C, and a post script of
``abirs`` reads what the deck wrote into its run folder and prints the
figures. ``abirs bench NAME`` runs the same deck and post script outside
signoff at one corner and temperature, and ``--param`` changes a ``.param``
of the deck. The benches and their figures are listed in the following
table.

=========== ===================== ===============================================
Bench       Figure                Definition
=========== ===================== ===============================================
sp_through  il_30g_db, il_33g_db  -20 log10 abs(S21) at 30 and 33 GHz, antenna
                                  arm on
sp_through  rl_in_db              least -20 log10 abs(S11) from 26.5 to 40 GHz,
                                  antenna arm on
sp_isolate  iso_db                least -20 log10 abs(S21) from 26.5 to 40 GHz,
                                  load arm on
sp_isolate  rl_in_db              least -20 log10 abs(S11) from 26.5 to 40 GHz,
                                  load arm on
p1db        p1db_in_dbm           available input power at which the gain at
                                  30 GHz has dropped 1 dB from its value at
                                  -10 dBm, antenna arm on
p1db        gain_ss_db            available gain at -10 dBm, 30 GHz
switching   t_on_ns, t_off_ns     10 to 90 % of the ant envelope after the
                                  control step that turns the antenna arm on,
                                  and after the one that turns it off
switching   t_switch_ns           the larger of t_on_ns and t_off_ns
=========== ===================== ===============================================

The controls are DC sources at 0 V and vdd, and the load arm ends in its own
on-chip resistor. The extraction holds each isolated well as two junction
capacitors and no isolbox model, so every body sits at exactly 0 V and no
bench of the operating point is written; a deck that holds the isolbox model
sets the nodesets of section 2.2 and checks them with ``abirs.bias``. The
transient decks use ngspice's KLU solver. A 10-period transient of the
extraction at 64 steps a period (tt, 27 C, one thread) took 8.3 s with KLU
against 41 s with the default solver, and v(ant) at its last point agreed
to seven digits.

3.2 S-parameters
----------------

sp_through and sp_isolate run ngspice's .sp analysis with 50 Ohm ports on
rfin (port 1) and ant (port 2) from 26.5 to 40 GHz in 0.5 GHz steps, and
write S11, S21, S12 and S22 with ``wrdata``. ``abirs.rf`` reads them,
writes a version 1 Touchstone file (``spdt_ka_through.s2p``,
``spdt_ka_isolate.s2p``, GHz, real and imaginary parts, 50 Ohm) into the
run folder and prints the figures. A loss at a frequency takes the sweep
point within 1 Hz of it, and a least over the band needs a sweep that
reaches both band edges; otherwise the script fails. ``tests/test_rf.py``
holds every figure against scikit-rf on the same ngspice output of a
lumped two-port within 0.01 dB, and ``tests/test_bench.py`` holds
sp_through on a series resistor between the ports against the hand figures
20 log10(1 + R / 100) and 20 log10((R + 100) / R).

3.3 Input P1dB
--------------

A 50 Ohm source at 30 GHz drives rfin, and ant is loaded by 50 Ohm. Each
power point is a transient of its own from the operating point, 24 carrier
periods long at 32 time steps a period. The first point, at -10 dBm, gives
the small-signal gain. The sweep then starts at 4 dBm, 4 dB under the
specification's limit, and steps 2 dB until the gain has dropped 0.5 dB.
From there each step goes to the 1 dB point extrapolated from the last two
points, rounded to 0.5 dB, until a point is compressed by more than
1.02 dB, and the sweep walks back 0.5 dB at a time until it has a point under 0.98 dB with
every 0.5 dB step up to the first point past 1.02 dB run. The deck steers
by its own least-squares fit of the carrier at ant (cosine and sine only)
against the nominal source power. On the runs of the first layout it agreed
with the post script's fit within 0.0001 dB, and the 0.02 dB guard band
keeps the two points around 1 dB 0.5 dB apart for the post script where
ngspice spaces its time points unevenly. A first version of the sweep
steered by a resampled estimate and had no band. It read a point at
1.011 dB as under 1 dB, and the post script refused the run (tt, -40 C). On
the first layout the sweep takes 8 to 10 points.

``abirs.post.p1db`` fits DC and the first five harmonics of the carrier by
least squares to ngspice's own time points over the last 8 periods of each
point, at rfin's source (v(src), the open voltage behind 50 Ohm) and at ant.
The available power is the source amplitude squared over 8 times 50 Ohm and
the delivered power the ant amplitude squared over 2 times 50 Ohm. P1dB is
interpolated linearly in dB between the first two neighbouring points that
straddle 1 dB of compression. The script fails when no point compresses by
1 dB, when the first point after -10 dBm is already past 1 dB, when the two
points are more than 0.5 dB apart, and when a point's gain moves by more
than 0.1 dB between the last two windows of 8 periods. ``tests/test_p1db.py``
holds the result on a tanh limiter against its compression point found by
a fine quadrature of the fundamental within 0.1 dB.

3.4 Switching time
------------------

A -10 dBm carrier at 30 GHz drives rfin through 50 Ohm, and ant is loaded by
50 Ohm. The run starts with the load arm on, ctrl steps up at 0.8 ns and
down at 3.8 ns with ctrl_b opposite and 10 ps edges, and the run ends at
6.8 ns with a time step of 1/32 of a carrier period. ``abirs.post.switching``
takes the envelope as the carrier amplitude of each whole period (the same
least-squares fit as above, placed at the period's centre) and finds the two
control steps where ctrl crosses half its swing. The settled levels are the
means over the last 20 periods before the rising step, before the falling
step and before the end of the run. Each edge is the time from 10 % to
90 % of the move between its two levels, linear between period centres,
starting from the last period before its step. The script fails when the
control does not rise and then fall exactly once, when the swing from the
larger off level to the on level is under half the on level, and when a
level moves more than 1 % of the swing between the two halves of its 20
periods, which is how an unsettled window shows.

``tests/test_switching.py`` holds the edges of an analytic RC envelope
(10 to 90 % = 2.197 tau) within 2 %, with the two time constants swapped in
a second case so that turn-on and turn-off cannot be mixed up. One value a
carrier period limits the resolution: an edge of under about seven periods
reads long (2.8 % at tau = 0.1 ns, a 0.22 ns edge), a case kept in the tests
as a listed miss. The edges of spdt_ka are ten periods or more.

3.5 Bench windows
-----------------

The floating gates and bodies settle through 5 kOhm. RG with the gate
capacitance of M1 (about 90 fF) gives a time constant near 0.45 ns, so the
switching window holds each state for 3 ns, about six time constants. A hold
of 1.5 ns failed the settling test (the on level still moved 0.9 mV over its
last 20 periods), and a hold of 2 ns read both edges 1.5 % short. The P1dB
points hold their controls still, so only the tanks ring up (2Q/omega, about
3 carrier periods for a Q near 10) and the gates and bodies shift slowly
under the swing. Each point therefore waits 16 periods and takes the
carrier over the next 8. At the 15 dBm point of the long sweep below (tt,
27 C) the gain over periods 17 to 24 was 0.010 dB above that over periods
293 to 300, and over periods 9 to 16 0.027 dB above it.

Each short window was held once against a long run on the extraction of the
committed design, at tt and 27 C and at ff and 125 C, with ``abirs bench``.
The long P1dB sweep ran with ``--param periods=300 --param steps=64`` and
the long switching run with ``--param t_up=1n --param t_down=5n --param
t_stop=9n --param t_step=0.5p``. The results are listed in the following
table.

=================== ============================= ========== ========== =======
Figure              Window                        tt, 27 C   ff, 125 C  Limit
=================== ============================= ========== ========== =======
P1dB (dBm)          24 periods at 1/32 period     14.5265    13.3875
P1dB (dBm)          300 periods at 1/64 period    14.4848    13.3247
difference (dB)                                   +0.042     +0.063     0.1
t_on (ns)           0.8, 3.8, 6.8 ns at 1/32      0.3336     0.4046
t_on (ns)           1, 5, 9 ns at 0.5 ps          0.3342     0.4050
difference                                        -0.2 %     -0.1 %     2 %
t_off (ns)          0.8, 3.8, 6.8 ns at 1/32      0.2877     0.3854
t_off (ns)          1, 5, 9 ns at 0.5 ps          0.2881     0.3855
difference                                        -0.2 %     -0.0 %     2 %
=================== ============================= ========== ========== =======

The short P1dB window reads 0.042 and 0.063 dB high. Near 1 dB of
compression the gain over periods 17 to 24 still lies about 0.01 dB above
its settled value, and the compression grows by only about 0.2 dB per dB of
power there. A time step of 1/64 period gave the same P1dB within 0.008 dB
at both points, and the switching edges moved under 0.1 % between steps of
0.5 ps and 1/32 period.

With these windows the spec step of signoff (six benches at nine points, on
the whole extraction) took 948 s of a 1433 s CI run pinned to two cores, so
no reduced extraction is used.

4 Strap analysis
================

The signed-off extraction carries the resistance and capacitance of the
straps and ground returns, but no inductance, because no netlist that
signoff reads can hold it. The strap analysis (``make check-straps``,
``abirs.strap_check``) adds that inductance to the project's extraction and
reruns sp_through and sp_isolate on it.

4.1 Straps on the extraction
----------------------------

The build writes every strap of the layout to ``build/straps/spdt_ka.csv``
with its net, layer, width, drawn centre line and partial inductance, and
the place of every node of kpex's resistor network, taken from kpex's
report, to ``build/pex/spdt_ka_nodes.csv``. ``abirs.strap_analysis`` gives
each resistor of the extraction to the strap that holds the largest share
of the straight run between its two nodes, counting a point as on a strap
when it lies within half the width of the centre line and between the
strap's two ends. A fifth of the run is enough, because a run may reach
past the strap's end into a pad. The neck of the signal pad, for example,
is one resistor from the band to the pin at the pad's centre, and 53 % of
it lies on the strap ant_pad.

Every resistor R of a strap then gets a series inductor tau R, where tau is
the strap's partial inductance over its drawn resistance (the sheet
resistance of 11 mOhm for TopMetal2 and 18 mOhm for TopMetal1 times the
squares). Between any two nodes of the strap's network the impedance is
then R (1 + j omega tau), for a chain and a mesh alike, and the inductance
follows the drawn length wherever kpex's resistance follows the sheet
resistance. A return shared by two paths is one network, so each path sees
the part of it that it crosses, and the return is counted once. On the
ground bus of the load arm, the return of M4 crosses 80 % of the bus's
drawn resistance (118 pH) and the return of the load 52 % (77 pH).

The analysis also solves each strap's network for the resistance between
its two nodes that lie farthest apart along the centre line, and gives the
inductance between them (the datasheet of spdt_ka, section 5.1). On the
first layout it lies between 0.69 and 1.15 times the partial inductance. It
is lower where kpex's network stops short of the strap's end, as on the
ground bus, whose far end carries no return, and where the extracted
resistance departs from the sheet value, as on vss_m4.

The strap analysis stops with a message naming the strap when a strap of
the table has no resistor of the extraction along its path, or when the
resistors along it belong to another net than the table gives. The
extracted net names are read through the spiral lead labels, so the
extracted net lead_xl3_lb|lead_xl4_la is the schematic's ld.

The analysis leaves out the mutual inductance between straps (6 pH between
the collinear rfin_m1 and ant_m1, and the coupling of each signal strap to
its return) and between spirals, which the spiral model issue adds.

4.2 Port references
-------------------

The benches are signoff's decks, unchanged, so both ports are referenced to
node 0, which is the vss pin. The strap analysis runs them under the two
references listed in the following table.

========= ===================================================================
Reference Ports
========= ===================================================================
own       rfin at the vss pin, because this layout has no ground pins at
          rfin; ant at both GSG ground pads, joined as a probe joins them
          (every TopMetal2 node inside either ground pad is tied to the
          vss pin)
vss_pin   both ports at the vss pin, as the signed-off benches reference
          them, so the outer ground pad reaches the ports only through the
          bar between the pads
========= ===================================================================

Under own, every port's ground must hold the vss pin, and the analysis
refuses a grounds table where it does not. A layout with ground pins at rfin
apart from the GSG row needs a reference node for each port and the plane
between them, which the feed and ground issue adds.

4.3 Check
---------

``make check-straps`` runs both benches on three netlists (the extraction
alone, and the extraction with the straps under each reference) at the nine
points, and once more with each strap alone at tt and 27 C. Each run has its
own folder and one ngspice thread, and the runs share the cores given to
the command. The check fails on a binding row missed at any point under
either reference, unless signoff/check-straps.pending lists it as
check-straps:REFERENCE:ROW, and on a listed row that every point meets.
signoff/pending cannot hold these rows, because signoff's lock check takes
only the rows of the locked list, and CI prints both lists. The
figures are written to ``build/check-straps/figures.csv`` and
``alone.csv``, and the datasheet of spdt_ka gives them. On the extraction
alone, the project's runs give the figures of signoff to four decimals
(1.9673 dB of loss and 25.3428 dB of isolation at tt and 27 C).

The insertion of a strap is compared with hand calculations on two
stand-in extractions in ``tests/test_strap_analysis.py``. The results are
listed in the following table, loss at 30 GHz between 50 Ohm ports.

=============================================== ========= ========= =========
Case                                            Hand      ngspice   Wrong
=============================================== ========= ========= =========
100 pH strap in series with 1.076 Ohm           0.2414 dB 0.2414 dB 0.6586 dB
                                                                    (2 L)
two 100 Ohm shunts on one 300 pH return         2.0036 dB 2.0036 dB 3.0046 dB
                                                                    (L each)
=============================================== ========= ========= =========

5 Lumped Wilkinson divider
==========================

Each quarter-wave line of the divider is replaced by a series inductance L
with a shunt capacitance C at each end, so the common input of an N-way
divider carries N C. The element values are those of equations 7 and 8 of
the switch paper (section 3), for a line impedance Z_T at the design
frequency f:

.. math::

   L = \frac{Z_T}{2 \pi f}, \qquad C = \frac{1}{2 \pi f Z_T}

For Z_T = 100 Ohm at 33 GHz they give 482 pH and 48.2 fF.
