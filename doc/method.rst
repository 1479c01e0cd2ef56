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
         accurate expressions for planar spiral inductances"
Rs       sheet resistance with skin depth, Yue and Wong, "Physical modeling of
         spiral inductors on silicon"
Cs       TopMetal1 underpass and TopMetal2 sidewalls, each weighted by the
         voltage between the two conductors (section 1.3)
Cp, Rp   oxide and substrate under the conductor, Yue and Wong, "Physical
         modeling of spiral inductors on silicon"
Q        equation 2 of the switch paper, section 2-1
======== =====================================================================

1.1 Series inductance
---------------------

Ls is the modified Wheeler expression with the octagon coefficients
K1 = 2.25 and K2 = 3.55, with d_in = d:

.. math::

   L_s = \frac{K_1 \mu_0 n^2 d_{avg}}{1 + K_2 \rho}, \qquad
   d_{avg} = \frac{d_{out} + d}{2}, \qquad
   \rho = \frac{d_{out} - d}{d_{out} + d}

1.2 Series resistance
---------------------

The resistivity of TopMetal2 is its sheet resistance times its thickness,
rho_m = R_sh t_TM2. The current is taken to flow in one skin depth:

.. math::

   \delta = \sqrt{\frac{\rho_m}{\pi f \mu_0}}, \qquad
   R_s = \frac{\rho_m l}{w \delta (1 - e^{-t_{TM2}/\delta})}

At 33 GHz the skin depth is 0.503 um, so Rs is about six times the DC
resistance of the winding.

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
with their sources. The first six are also read from the kit's typical
interconnect technology file by a test, which fails on a difference above
0.5 %.

========================================== ============ ====================================================
Constant                                   Value        Source
========================================== ============ ====================================================
TopMetal2 sheet resistance R_sh            11 mOhm/sq   SG13G2 Process Specification Rev. 1.2, section 2.13
                                                        Resistances, Line Width Deltas, Temperature
                                                        Coefficients (RSTM2)
TopMetal2 thickness t_TM2                  3.0 um       same, section 2.16 Layer Thickness Values (TTM2)
TopMetal1 thickness                        2.0 um       same, section 2.16 (TTM1)
Oxide between TopMetal1 and TopMetal2 t_ox 2.8 um       same, section 2.16 (TILTM2)
TopMetal2 height over silicon h            11.23 um     same, section 2.16, sum of TILTM2, TTM1, TILDTM1,
                                                        Metal1 to Metal5 with their isolators, TILD0 and
                                                        TSTI
Oxide relative permittivity eps_ox         4.1          same, section 1.1 Main Processing Sequence and
                                                        Cross-Section Schematic (Fig. 1.1.1)
Substrate resistivity rho_sub              50 Ohm cm    same, section 2.13 (RSBLK), and Fig. 1.1.2 of
                                                        section 1.1
Silicon relative permittivity eps_si       11.9         same, section 1.1 (Fig. 1.1.2)
========================================== ============ ====================================================

The oxide permittivity and the TopMetal1 to TopMetal2 spacing give
12.96 aF/um2, against the 13 aF/um2 of CATOPMET2 in section 2.17 Parasitic
Capacitances.

1.7 Units and SPICE model
-------------------------

Lengths are in um in Python (``abirs.spiral``) and in metres in SPICE, and
element values are in henries, ohms and farads. The SPICE model is
``models/inductor2.lib``, which is written by
``python -m abirs.spiral --write-lib models/inductor2.lib``. It defines the
subcircuit ``inductor2 LA LB SUB`` with the parameters w, s, d, nr_r and
postsim, and the same body again as ``inductor``, the name the kit's LVS
deck extracts. Every element value is a parameter expression of w, s, d and
nr_r, evaluated with the same formulas as Python. The model holds for nr_r
from 1 to 6, and any other nr_r stops ngspice.

With postsim = 0 (the schematic) the model contains Cp and Rp. With
postsim = 1 (the extraction) Cp and Rp are removed, as the kit's rppd model
does with its own postsim, and the extraction places the substrate network
of section 1.4 from LA and from LB to SUB instead: Cox from the terminal to
an inner node, and Rsi and Csi from that node to SUB. At 33 GHz this network
has exactly the admittance of Rp parallel to Cp. The series form is used
because signoff reads a resistor between two nets of an extraction as wiring,
which would join the terminal to the substrate.

The model carries no temperature dependence. TopMetal2 resistance rises
with temperature (TC1RSTM2 in section 2.13 of the process specification),
so Rs at 125 C is higher than the model gives.

1.8 Element values
------------------

The element values at three geometries are given in the following table.
They are computed by ``abirs.spiral.elements``, and the Q column is held
against ngspice .ac runs of the SPICE model by ``tests/test_spiral_model.py``.
Cs,u is the underpass part and Cs,sw the sidewall part of Cs, Cp and Rp are
per terminal, Q is at 33 GHz and f_SR is the self-resonance frequency.

========================= ======= ====== ======= ======== ====== ======== ===== =======
w, s, d (um), n           Ls      Rs     Cs,u    Cs,sw    Cp     Rp       Q     f_SR
                          (pH)    (Ohm)  (fF)    (fF)     (fF)   (kOhm)         (GHz)
========================= ======= ====== ======= ======== ====== ======== ===== =======
5, 2.1, 60, 3             1083    10.41  0.147   5.65     4.01   35.2     10.3  48.8
4, 2.1, 50, 2             426     6.53   0.043   1.92     1.92   109      12.4  124
8, 3, 90, 2               762     5.92   0.173   2.44     5.58   23.6     16.6  63.7
========================= ======= ====== ======= ======== ====== ======== ===== =======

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

kpex cannot take the deck's inductor into its RC network, because it has no
layer for the IND pins, and it stops before its own netlist because it has
no mapping for the inductor class. A cell with spirals is therefore
extracted in capacitance mode. The deck's device netlist and the 2.5D
capacitance table, which kpex writes before it stops, are joined by
``abirs.extract``. Each spiral becomes an inductor2 instance with the drawn
w, s, d and nr_r and postsim = 1, with the substrate network of section 1.7
at each terminal. The substrate node of kpex (VSUBS) becomes the cell's
substrate net. Such a cell carries no wiring resistance.

The kit's LVS deck removes the metal inside the IND marker from the
wiring, so kpex counts none of the spiral's own capacitance. The spiral's
substrate network carries it instead. ``make cap-report`` compares each
cell's extraction with the capacitance that Magic finds, in the extraction
report.

3 Lumped Wilkinson divider
==========================

Each quarter-wave line of the divider is replaced by a series inductance L
with a shunt capacitance C at each end, so the common input of an N-way
divider carries N C. The element values are those of equations 7 and 8 of
the switch paper (section 3), for a line impedance Z_T at the design
frequency f:

.. math::

   L = \frac{Z_T}{2 \pi f}, \qquad C = \frac{1}{2 \pi f Z_T}

For Z_T = 100 Ohm at 33 GHz they give 482 pH and 48.2 fF.
