=============
Abirs method
=============

1 Spiral model
==============

Each spiral is an octagon on TopMetal2 with TopMetal1 underpasses at the
crossovers. It is modelled after Figure 6 of "Design and Simulation of a Low
Loss Ka-band SPDT Switch for Time Modulated Array Beam Steering" (section
2-1), with the winding split into two sections: Ls and Rs in series between
LA and LB, the turn-to-turn capacitance across the leads and across each
section, and the oxide capacitance from LA, from the middle of the winding
and from LB to the silicon. The silicon under the spiral is two surface
nodes, one shared by the end sections and one under the middle, which
couple the sections and reach SUB. Every element value is a closed form of
the track width w, the spacing s, the inner diameter d and the turn count
n. The capacitances per length come from a two-dimensional electrostatic
solve of the turn bundle in the kit's dielectric stack, the silicon's
elements from a two-dimensional solve of the lossy silicon, and Rs follows
frequency through a fixed R-L ladder.

The geometry follows the kit's LVS deck. d is the inner flat-to-flat
diameter, the outer diameter is d_out = d + 2 n w + 2 (n - 1) s and the
pitch is p = w + s. In the formulas below t = tan 22.5 deg = sqrt(2) - 1, the
centre line of turn k (k = 0 outermost) has the flat-to-flat width
D_k = D_0 - 2 k p with D_0 = d_out - w, and l is the centre-line length of the
winding without the leads:

.. math::

   l = 8 t n (d + w) + 2 t p (n - 1)(4 n + 1) - p

The sources of the element formulas are listed in the following table.

============== ===============================================================
Element        Source
============== ===============================================================
Ls             data-fitted monomial, Mohan, Hershenson, Boyd and Lee,
               "Simple accurate expressions for planar spiral inductances",
               fitted for each turn count to partial-inductance sums of the
               drawn spirals (section 1.1)
k              coupling of the two sections, fitted to partial-inductance
               sums of the drawn halves (section 1.1)
Rs(f)          skin current on the whole perimeter of each track with a skin
               factor fitted to a two-dimensional current solve, carried by
               a fixed R-L ladder (section 1.2)
C per length   two-dimensional electrostatic solve of the turn bundle in the
               kit's stack, fitted in closed form (section 1.3)
sections       the capacitances shared among LA, the middle and LB by the
               sections' linear shape functions (section 1.4)
silicon        two surface nodes with their lateral elements and paths to
               SUB, from a lossy two-dimensional solve of a cut across the
               spiral, fitted in closed form (section 1.4)
Q              Im(Z)/Re(Z) of the two-section model; equation 2 of the
               switch paper on one section, with the substrate branch of
               Yue and Wong, "Physical modeling of spiral inductors on
               silicon", seen from LA (section 1.6)
============== ===============================================================

1.1 Series inductance
---------------------

Ls is the data-fitted monomial expression of Mohan, Hershenson, Boyd and
Lee, with one set of coefficients for each turn count n and the sizes in um:

.. math::

   L_s = \beta_n \, d_{out}^{a_1} \, w^{a_2} \, d_{avg}^{a_3} \, s^{a_4},
   \qquad d_{avg} = \frac{d_{out} + d}{2}

The coefficients are fitted to a partial-inductance sum over the drawn
segments of the spirals that the generator draws, which ``abirs.inductance``
evaluates over the drawn centre line with the track's width and thickness:
the exact self inductance of a rectangular bar with uniform current, and
Neumann mutual terms averaged over filaments of the cross-section. The leads
are cut at the edge of the IND marker, where the deck places the model's
terminals. The exact self term agrees with Grover's form for a long bar
within 0.04 % at lengths of 100 um and more, and on a piece shorter than its
width plus thickness it is larger by 2.7 % (9 um of a 14 um strap) up to a
factor of 2 (1 um of a 4 um track). ``tests/test_inductance.py`` holds it
within 1e-6 of an adaptive cubature of its defining volume integral.

The fit is the minimax of the relative error for each turn count over the
807 drawable geometries of the grid below, each (w, s, n) also at its least
drawable d rounded up to a whole um. The range is the one that the sizing
and the spiral chooser search, and ``abirs build`` and the chooser refuse a
spiral outside it with a message that names the spiral and the bound. Every
drawable spiral has d above 15.2 um, so the lower bound of d is kept by the
geometry check, which refuses the spiral as not drawable.

======== ==================== ===================================
Quantity Range                Grid
======== ==================== ===================================
w        2.1 to 10 um         2.1, 3, 4, 5, 6, 8, 10 um
s        2.1 to 5 um          2.1, 3, 4, 5 um
d        15 to 120 um         15 to 120 um in 15 um steps, and the
                              least drawable d
n        1 to 5 turns         1, 2, 3, 4, 5
======== ==================== ===================================

The coefficients and the largest error of each turn count over the grid are
given in the following table. The minimax is a bounded search (SLSQP on
the least bound of the relative errors, started from least squares on the
logarithms), because a Nelder-Mead search on the largest error stopped
short of the optimum, by up to 0.14 % at one turn. The fit and every point
of it are written by
``python -m abirs.spiral_model --fit-inductance doc/spiral_inductance_fit.csv``,
which took 95 s on six cores.

===== ========= ======== ======== ======= ======== ============= ==========
n     beta (pH) a1       a2       a3      a4       Largest error Geometries
===== ========= ======== ======== ======= ======== ============= ==========
1     1.02771   -0.25191 -0.15261 1.47511 0.00402  1.88 %        199
2     4.24310   -1.55268 -0.08247 2.73798 -0.03194 1.17 %        152
3     9.53923   -1.50534 -0.07616 2.67664 -0.04073 1.26 %        152
4     19.60836  -1.66804 -0.04967 2.79846 -0.02956 1.26 %        152
5     31.18102  -1.61609 -0.04629 2.73576 -0.02974 1.21 %        152
===== ========= ======== ======== ======= ======== ============= ==========

Between the grid points the error stays as small: on 24 drawable
geometries drawn evenly over the range with the seed 20261223, the largest
is 1.20 % (``test_inductance_between_grid_points`` in
``tests/test_spiral_model.py``, which also holds the first spiral_test, the
corners of the range and the four spirals of spdt_ka within 3 %). For the
first spiral_test (w 5 um, s 2.1 um, d 60 um, 3 turns) the model gives
989 pH against a sum of 993 pH (-0.4 %). Over the same range Rs stays
within 2.94 % of the current solve on groups of tracks and within 5.53 % on
single tracks (section 1.2), and the ladder that carries it over frequency
adds up to 1.9 % between its anchors.

The model took the modified Wheeler expression before, with d_in = d,

.. math::

   L_s = \frac{K_1 \mu_0 n^2 d_{avg}}{1 + K_2 \rho}, \qquad
   \rho = \frac{d_{out} - d}{d_{out} + d}

The published octagon coefficients (K1 = 2.25, K2 = 3.55) read 9 to 11 %
above the sum; for the first spiral_test they give 1083 pH. Refit to the
sum over w 5 to 10 um, d 51 to 120 um and 2 to 4 turns (K1 = 1.9325,
K2 = 2.9862) it held within 2.91 % there, but it has no term in w, and a
minimax of K1 and K2 on the sums of the grid above, run once for this
comparison with the fit's own code, missed by up to 8.7 % over the whole
range (7.7 % at one turn with a K1 and K2 for each turn count). The spirals
of spdt_ka read 1.7 to 2.8 % lower in Ls with the monomial than with the
refit Wheeler form, and their inner diameters were raised by 0.5 to 1.5 um
so that each keeps the Ls it was picked for.

The winding is split at its middle, the innermost join, into two sections
of equal inductance. The first section holds the inward half of every turn
and the second the outward half, so the two are interleaved and strongly
coupled. Each section's inductor is (Ls - L_ladder) / (2 (1 + k)), with the
ladder's own inductance L_ladder of section 1.2, and the two are coupled by
k. k is fitted, for each turn count from 1 to 5, to the partial-inductance
sums of the two drawn halves (the leads included) as

.. math::

   k = a_n + b_n \rho + c_n \frac{p}{d_{out} + d}

by least squares over w of 2.1 to 10 um, s of 2.1 to 5 um and d of 15 to
120 um. The largest error in k is 0.082 for one turn, where k is small and
negative (about -0.1), and 0.018 to 0.031 for 2 to 5 turns. The fit and its
grid are written by
``python -m abirs.spiral_model --fit-coupling doc/spiral_coupling_fit.csv``.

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
other turns adds. A group of n tracks of width w and thickness t carries

.. math::

   R' = \frac{\rho_m F}{2 \delta (w + t)}, \qquad
   \delta = \sqrt{\frac{\rho_m}{\pi f \mu_0}}

per unit length, with the skin factor

.. math::

   F = \left(c_0 + c_1 \frac{\delta}{w} + c_2 \ln\frac{w}{t}\right)(1 + M),
   \qquad
   M = a \left(\frac{t}{s}\right)^{e_0 + e_1 \ln(w/t)}
       (n - 1)^{g_0 + g_1 \ln(w/t)} \left(1 - k_\delta \frac{\delta}{t}\right)

and M = 0 for one track. The underpasses and leads take one TopMetal1 track
(n = 1, t = 2 um). The coefficients, given in the following table, are a
fit to a two-dimensional current solve of one side of the winding, in which
the n tracks are cut into filaments graded towards their surfaces and carry
the same current: c0, c1 and c2 by least squares on the single tracks, and
the five of M by the minimax of the relative error on the groups. The fit
covers w of 2.1 to 10 um, s of 2.1 to 5 um, 1 to 5 turns, 20 to 45 GHz and
-40, 27 and 125 C, which holds the sizing's range of w, s and turns; d does
not enter it. Its largest error is 2.94 % on the groups of tracks and
within 2 % on single tracks, except 5.53 % on TopMetal1 at w 2.1 um, 125 C
and 20 GHz, where the skin depth nears half the thickness. The solve and
the fit are in ``tests/crosssection.py``; ``python tests/crosssection.py
skin`` prints the fit and its largest errors (8 min on two cores). The first
form, a crowding factor fitted at 33 GHz only, read up to 16 % low on
narrow tracks and single turns.

The minimax of M was first found by a Nelder-Mead search, which stopped
short of the optimum at a point that moved with the last bits of the solve,
so that a run with another BLAS thread count printed e0 1.0121 against
1.0155. It is now a bounded minimax (SLSQP on the least bound of the
errors), which gives the same coefficients from every start and on every
run, and the model carries them. The two sets differ by under 0.003 % in
their largest errors and by 0.01 % in the Rs of the spirals of spdt_ka.

====== ======= ====== ======= ====== ======= ====== ====== ========
c0     c1      c2     a       e0     e1      g0     g1     k_delta
====== ======= ====== ======= ====== ======= ====== ====== ========
1.1826 1.0944  0.1256 0.1647  1.0124 -0.2067 0.6716 0.1393 1.9482
====== ======= ====== ======= ====== ======= ====== ====== ========

Rs over frequency is carried by a fixed R-L ladder (``abirs.skin_ladder``)
rather than by an expression in frequency, because ngspice evaluates such an
expression at DC in a transient, or at whatever frequency an earlier
analysis ended on. The metal of the whole spiral is

.. math::

   Z(f) = R_0 + R_1 \parallel j \omega L_1 + R_2 \parallel j \omega L_2

with R0 its DC resistance, the corners R_i / (2 pi L_i) fixed at 10 and
60 GHz, and R1 and R2 set so that Re(Z) equals the closed form above at 20
and 45 GHz. R1 and R2 are then fixed linear combinations of the closed form
less R0 at the two anchors, which a SPICE parameter expression can hold.
Against the current solve the ladder stays within 1.9 % from 20 to 60 GHz at
27 C on the geometries of ``tests/test_skin_ladder.py``, and within 5 % at 20,
33 and 45 GHz on the seven geometries of ``tests/test_spiral_resistance.py``
(w 2.1 to 10 um, 1 to 4 turns). Every R of the ladder carries the TopMetal2
coefficient of 3800 ppm/K, the TopMetal1 parts too (their own coefficient
is 3700 ppm/K). Scaling every R of an R-L network by a gives
a Z(omega / a), so the skin-limited Rs follows the square root of the
resistivity by itself, and the solve's winding rises 17 % from 27 to 125 C
where a linear scaling would give 37 %. The TopVia2 arrays stay outside the
ladder, because the specification gives no temperature coefficient for
them. The back-end resistances take their typical values at every process
corner.

The ladder's own inductance L1 + L2 stands for the internal inductance of
the tracks, which falls as the current moves to the surface. It is taken
out of the sections' inductors, so that L at low frequency stays Ls. For
w 4 um, s 2.1 um, d 42.5 um and 4 turns it is 72 pH of 1221 pH, and from DC to
33 GHz it falls by 48 pH against the current solve's 52 pH.

1.3 Capacitance per length
--------------------------

The capacitances of the tracks come from a two-dimensional electrostatic
solve (``abirs.field2d``) of the cross-section of the turn bundle in the
kit's stack, which is read from the kit's typical interconnect technology
file. The silicon surface under the field oxide is the ground plane, and
every dielectric layer above it is kept with its permittivity: the oxides of
4.1 up to the top of TopMetal2 (bottom at 11.23 um, TopMetal1 at 6.43 to
8.43 um), the nitride passivation of 0.4 um and 6.6 over TopMetal2, and air
above. The solve is a finite-volume Laplace solve on a rectilinear grid
graded towards the conductor edges, with the far boundary 60 box sizes
away. The Maxwell matrix follows from the discrete energy, so it is
symmetric, and a three times finer grid moves the bundle values by less
than 0.1 %.

The solver is held on its own to closed forms that do not share it
(``tests/test_field2d.py``), with the results given in the following table.

======================================================== ============== ==========
Case                                                     Error          Limit
======================================================== ============== ==========
coaxial line, b/a 2 and 4, against 2 pi eps / ln(b/a)    -0.87, -0.44 % 3 %
strip over ground, w/h 0.5, 1, 4, against Wheeler (1977) 0.40, 0.30,    3 %
                                                         -0.80 %
coplanar strips, s/w 1 and 0.2, against eps K(k')/K(k)   0.57, 0.44 %   3 %
strip of thickness t over ground against Sakurai and     0.47, 0.79 %   10 %
Tamaru, (w/h, t/h) (1, 1) and (4, 0.5)
======================================================== ============== ==========

The same solver takes a conductivity for each band and then solves at a
frequency for the complex admittance per length, G + j omega C, with the
complex permittivity eps - j sigma / omega in every cell. A plate over two
lossy bands (silicon of 2 and 5 S/m, and 1 um of oxide over 4 um of 15 S/m
silicon) matches the series admittance of the two layers, the
Maxwell-Wagner capacitor, within 0.57 % in C and 0.025 % in G at 1, 10 and
40 GHz (the cases of ``tests/test_field2d.py`` run at b08f633), against a
limit of 1 %, with the fringe at the plate edges taken out as the
difference of two plate widths. Without a lossy band the solve is
the lossless one, bit for bit.

It is also held to kpex's 2.5D capacitance of TopMetal2 bars 500 um long,
drawn and extracted in ``tests/test_kpex_bars.py``. The capacitance to
ground agrees within 20 % (ratios 0.81 to 0.99 of kpex, for w 5 and 10 um
alone and for pairs at s 2.1 and 5 um). The coupling of a pair does not: kpex
0.6.12 gives 14.2 fF for w 5 um at s 2.1 um against the solve's 44.8 fF, and
the sidewall plate alone gives 25.9 fF. kpex writes its TopMetal2 sidewall
coupling as 227.323 aF / (s + 1.893 um) per um and halves it twice in its
code. That comparison stays a listed miss of the test, and the extraction's
coupling between TopMetal2 wires outside the spirals is low by the same
factor.

The solved values are fitted in closed form over w of 2.1 to 10 um and s of
2.1 to 5 um, in units of eps_0 4.1, with u = w/h and v = s/h for the height
h of the track's bottom over the silicon. The forms and their largest
errors over the grid are given in the following table
(``python -m abirs.spiral_capacitance --fit doc/spiral_capacitance_fit.csv``
writes the fit and every point of it).

=================== ================================= =============
Quantity            Form                              Largest error
=================== ================================= =============
adjacent turns      t/s + a u^b v^-c                  4.3 %
TopMetal1 leads     the same with TopMetal1's t, h    2.7 %
second neighbours   adjacent times a u^b v^c          31 %
edge turn to ground a u + b u^c v^d                   1.7 %
inner turn          a u + b u^c v^d                   9.8 %
turn of a pair      a u + b u^c v^d                   0.6 %
lone track          a u + b u^c                       0.02 %
crossing            eps/t_ox (w1 + 2 dx1)(w2 + 2 dx2) 0.2 %
=================== ================================= =============

The errors of the adjacent coupling and of the inner turns follow from the
spread of the solved values between the positions in a bundle (7 % and
17 % at one w and s), which one form of w and s cannot follow. At w 4 um and
s 2.1 um the solve gives 88.6 pF/m between the two turns of a pair, 1.71
times the 51.9 pF/m of the sidewall plate, and to the silicon 22 (inner),
46 (edge) and 73 pF/m (lone track), against the plate's 12.9 pF/m. Second
neighbours hold 1.3 to 7.9 % of the adjacent coupling; the model leaves them
out, and the ladder of section 1.7 keeps them (they move its self-resonance
by 0.2 %). A crossing of a TopMetal1 strip under a TopMetal2 strip takes the
plate through the 2.8 um oxide with each width extended by the fringe dx
that the solve gives for a strip under a wide plate (about 2.6 um for
TopMetal1 and 3.5 um for TopMetal2), so a 4 um crossing holds 1.2 fF where
the plate gives 0.21 fF.

1.4 Sections and substrate branches
-----------------------------------

The winding runs inwards through the halves L0, R1, L2 and so on to the
innermost turn, joins its two halves, and runs outwards through the other
half of every turn to R0. Left halves run upwards and right halves
downwards. A half of turn k is 4 t D_k long from the middle of one flat to
the middle of the other, and every pass through a crossover adds t p. The
path P from the middle of the outer flat at LA to that at LB is l + p, and
positions are measured as offsets u from its middle, the innermost join.
Each offset is a linear form t (a D_0 + b p) with integer a and b, which the
generator of the SPICE model writes out for every turn count.

Every capacitance along the path is shared among LA, the middle M and LB by
the sections' linear shape functions, which is the consistent capacitance
matrix of a two-element ladder. A coupling C between the offsets u_a < 0 (on
an inward half) and u_b > 0 (on an outward half) gives

.. math::

   C_{LA,M} = \frac{4 C u_a (u_a + u_b)}{P^2}, \qquad
   C_{M,LB} = \frac{4 C u_b (u_a + u_b)}{P^2}, \qquad
   C_{LA,LB} = -\frac{4 C u_a u_b}{P^2}

Adjacent turns on one side always pair an inward half with an outward one,
and the right side mirrors the left with the offsets negated and swapped, so
the two sides together give 4 C (u_a + u_b)^2 / P^2 on each section and
-8 C u_a u_b / P^2 across the leads, and no capacitor is negative. The two
branches of a crossover sit at u and -u, so a crossover's capacitance lands
across the leads alone. With the voltage linear along the path the sections
store the energy of the one-section form, C ((u_b - u_a) / P)^2 across the
leads, exactly.

The facing length of turns k and k + 1 on each side is the half length
4 t D_(k+1) of the inner turn, less g_k where the flats are interrupted by
the crossovers, the innermost join and the lead landings, as given in the
following table. x_v = (s + 0.01 um) sqrt(2) - p/2 + w + w/sqrt(2) is the
distance from the middle of a flat to the via landing centre of a crossover,
and x_L = p/2 is the distance to a lead centre line.

======================== ===========================
Pair of turns            g_k
======================== ===========================
k = 0, n = 2             x_v + x_L
k = 0, n > 2             1.5 x_v + 0.5 x_L
0 < k < n - 2            2 x_v
k = n - 2, n > 2         1.5 x_v + 0.25 p
======================== ===========================

The two TopMetal1 leads run s apart inside the marker, 1.5 w + 10 um long,
and their coupling lands across the leads. Each half of turn k holds its
turn's capacitance to ground per length (lone track, turn of a pair, edge or
inner turn) over 4 t D_k, shared by the same shape functions: LA takes the
sum over the inward halves of C_half (-2 u / P), M the rest. Each underpass
holds a lone TopMetal1 track in place of the TopMetal2 of its turns, on the
branch that dips (the outward one at the top crossovers, the inward one at
the bottom), and each lead adds its TopMetal1 track at its own end. The
closed forms are held within 5 % against sums taken segment by segment along
the drawn centre line, with Gauss points along every facing stretch, in
``tests/test_spiral_model.py``.

The capacitance to ground of each node is Cox, which ends on the silicon.
The silicon under the spiral is one body, so the sections couple through it
and not only by way of SUB. It is carried as two surface nodes: the end
node E, which the oxide capacitances of LA and LB share, and the middle
node, under M. Each lead reaches E through its own lateral element, a
conductance in parallel with a capacitance that holds the loss of the
silicon between the parts of the winding that belong to LA and to LB. E
and the middle node each reach SUB through a conductance in parallel with
a capacitance. A single node under every section cannot be split at the
leads for the extraction (section 1.5), because eliminating it leaves a
negative conductance between LA and LB.

The six elements come from a lossy two-dimensional solve of a cut across
the middle of the side flats (``abirs.spiral_substrate``). The silicon is
IHP's set-up for SG13G2 field solutions: 3.75 um of epitaxial silicon of
5 S/m over 280 um of bulk of 2 S/m (RSBLK, 50 Ohm cm), permittivity 11.9,
on a grounded backside, under the kit's oxides. Under each half turn a
patch of the track's width holds the silicon surface at one potential. The
cut's admittance per length is taken over each half's length 4 t D_k, and
each half shares its silicon between its lead and the middle as the model
shares its Cox, the lead taking 2 \|u\| / P. Each lead's lateral element is
its share of the rows of its own halves with those halves at +1 and the
other lead's at -1, where E stays at 0 by symmetry. With every half at +1
the same rows give the lead's lateral element in series with its part of
E's path to SUB, and the rest of the silicon is the middle node's path.
The solve is made at 33 GHz. Each element
read as G and C there stays within 0.1 % of the solve from 26.5 to 52 GHz
(spiral_test), and within 2 % at 5 GHz.

Each element is a monomial of one turn count in d_out, w, d_avg and s, as
Ls is, fitted minimax over the grid of section 1.1. The middle node's
elements fall to nothing where the inner turns are shielded by their
neighbours, so their error is taken against the whole silicon's element
of the same kind. The largest errors are given in the following table.
``python -m abirs.spiral_substrate --solve doc/spiral_substrate_fit.csv``
writes the solves of the grid (451 s on six cores), and ``--fit`` refits
the coefficients that ``abirs.spiral_model`` holds.

=============================== ======= ======= ======= ======= =======
Element, largest error           n = 1   n = 2   n = 3   n = 4   n = 5
=============================== ======= ======= ======= ======= =======
lateral G, C                    0.9,    1.4,    1.5,    1.5,    1.5,
                                0.3 %   0.8 %   0.5 %   0.6 %   0.5 %
end node to SUB, G and C        6.5,    1.5,    1.7,    1.9,    2.0,
                                6.1 %   1.6 %   1.6 %   1.6 %   1.6 %
middle node to SUB, G and C     0.7,    1.6,    3.1,    4.9,    6.5,
(of the whole silicon's)        0.7 %   0.9 %   1.3 %   1.7 %   2.0 %
=============================== ======= ======= ======= ======= =======

For spiral_test (w 4 um, s 5 um, d 60.5 um, 3 turns) at 27 C each lead
reaches E through 716 Ohm in parallel with 43.5 fF, E reaches SUB through
3.22 kOhm and 14.6 fF, and the middle node through 13.2 kOhm and 5.7 fF,
behind oxide capacitances of 11.1 fF at each lead and 19.5 fF at M. At
33 GHz the silicon is mostly a dielectric (omega eps / sigma is 10 in the
bulk and 4 in the epitaxial layer), so the lateral elements join the
sections nearly as one node does.

The model has no element between E and the middle node, because the
extraction writes E outside the model (section 1.5) while the middle node
stays inside it, so the two nodes meet only at SUB. With LB grounded they
sit about an eighth of the drive apart on spiral_test. The cut gives their
coupling when each half is given wholly to the node of its larger share
(``abirs.spiral_substrate.node_coupling``, 0.95 mS and 29.7 fF on
spiral_test). Added to the model, it lowers the self-resonance by 0.59 %
on spiral_test, 0.29 % on L1, 0.20 % on L2 and 0.35 % on L4, and Q at
33 GHz by up to 2.8 %, which ``tests/test_spiral_substrate.py`` holds under
1 % in self-resonance on spiral_test and L4.

The layout draws no substrate tie along a spiral. spiral_test has one 2 um
tap 19 um off the outer edge, and the spirals of spdt_ka have the ties of
the switch cells. The fit therefore takes the backside as the only ground.
A tie strip along the whole side at spiral_test's tap distance, which is how
a cut would have to carry the tap, raises the path to SUB by 98 % in G and
63 % in C. The tap's own spreading resistance in the epitaxial layer, some
44 kOhm against 3.2 kOhm of the end node's path, bounds its effect near 7 %.

The silicon's conductance follows the lattice-limited hole mobility, as
T^-2.2, which the model carries as the second-order resistor law of SPICE
about 27 C (tc1 7.33e-3 /K, tc2 1.47e-5 /K^2, within 0.2 % of the power
law from -40 to 125 C). Its capacitances carry no temperature dependence.

1.5 Extraction of the spiral
----------------------------

The extraction reaches only the two lead ends. With postsim = 1 the model
opens both oxide capacitances of the end node through a zero Cox, so that
the end node's network hangs from SUB alone, and the extraction writes that
network whole between the lead ends and SUB instead: Cox from each lead end
to an inner node, each lead's lateral element from there to one end node,
and the end node's path to SUB. The lines come from one function,
``abirs.spiral_model.end_network``, and its resistors carry the silicon's
tc1 and tc2. The middle node and the turn-to-turn capacitances stay in the
model. The series form is needed because signoff reads a resistor between
two nets of an extraction as wiring, which would join the lead to the
substrate. The extraction's spiral (its end node network with the
postsim = 1 model) is held against the postsim = 0 two-port within 0.1 %
from 26.5 to 52 GHz, with LB grounded and open and SUB through 50 Ohm, on
the five geometries of section 1.11. With two sections the ends hold about
half of the capacitance to ground. Signoff's pex check, which wants at
least half of Magic's capacitance in an extraction, passes on spiral_test.

1.6 Quality factor and self-resonance
-------------------------------------

Q is Im(Zin)/Re(Zin) of the two-section model with LB and SUB grounded, and
the self-resonance is the first frequency where Im(Zin) falls through zero.
The datasheet's Q and every spiral chooser take these from the model's own
two-port (``abirs.spiral_model.quality`` and ``self_resonance``), which is
held against ngspice .ac runs of the SPICE model within 1e-5 at -40, 27 and
125 C, at 1, 26.5, 40 and 52 GHz, with LB grounded and across the leads.

Equation 2 of the switch paper is the exact Q of one section:

.. math::

   Q = \frac{\omega L_s}{R_s}
       \cdot \frac{R_p}{R_p + \left[\left(\frac{\omega L_s}{R_s}\right)^2
                                      + 1\right] R_s}
       \cdot \left[1 - \frac{R_s^2 (C_s + C_p)}{L_s}
                     - \omega^2 L_s (C_s + C_p)\right]

Here Rs and Ls are the series resistance and inductance of the ladder and
inductors at the frequency, and Cs the one-section capacitance across the
leads. Rp and Cp are the parallel form, at the frequency, of the substrate
branch seen from LA with LB and SUB grounded: Cox_A in series with the
lateral element, then the end node's path to SUB in parallel with the way
back through the other lateral element and Cox_B. With one section the
middle node's silicon joins the end node. This is still Yue and Wong's
substrate term, a Cox in series with the silicon, whose silicon part is
here a network of the two-port's own elements. The paper prints
R_s^2 / L_s^2 in the third factor, which is not dimensionless; the form
above is Yue and Wong's. Equation 2 is held within 1 % against an instance
of the same subcircuit with sections = 1. On the sectioned model it reads 5
to 57 % lower than the two-port at 33 GHz on the spirals of section 1.11
that resonate above 33 GHz, which is why no chooser ranks by it.

1.7 Ladder of the drawn winding
-------------------------------

The project's second simulation of a spiral is a ladder of the drawn
winding (``abirs.winding_ladder``). The drawn centre line, leads cut at the
marker edge, is cut into bars of at most 10 um. Each bar is an inductor
with the partial self inductance of the bar, coupled to every other bar by
a K element of their partial mutual inductance (``abirs.inductance``), in
series with its share of the model's Rs ladder in proportion to its DC
resistance. The capacitances are taken from the solve of section 1.3 itself,
not from the fits: each TopMetal2 bar holds the row sum of its track in the
n-turn bundle to ground, half at each end node; parallel bars of adjacent
and second-neighbour turns are coupled by the bundle's coupling times their
projected overlap; TopMetal1 bars hold a lone TopMetal1 track; the leads
are coupled as a TopMetal1 pair; and each crossover couples the underpass to
the TopMetal2 track above it by the crossing capacitance. Two substrate
cases are run: the silicon surface taken as ground, and the model's two
surface nodes. In the second case each node's capacitance to ground is
shared by the shape functions along the ladder's own path, 2 \|u\| / P to
the silicon node of its lead and the rest to the middle node, and the
silicon network of section 1.4 follows. ngspice runs each
case with LB grounded and across the leads from 1 to 60 GHz, refines the
first resonance on a finer sweep, and goes on to 400 GHz where it finds
none below 60 GHz.

The model and the ladder are given in the following table, written by
``python -m abirs.winding_ladder --table doc/method/spiral_ladder.rst``
on 2026-12-24 (46 s on two cores), on the model of this document. L is
Im(Zin)/omega with LB grounded, so it rises towards the self-resonance and
is negative above it.

.. include:: method/spiral_ladder.rst

The model takes the substrate as the ladder's second case does. Against
that case its self-resonance with LB grounded lies between 0.2 % above
(spiral_test) and 2.9 % above (L4), the one across the leads between 0.3 %
below (single turn) and 3.6 % above (L4), and its L at 1 GHz within 1.0 %.
With the disc substrate of the previous model the same figures were -1.8 to
+4.0 % and -7.4 to +5.4 %. Only the single turn across the leads lies
between the two cases; everywhere else the model lies above both.
``tests/test_spiral_against_ladder.py`` holds the model within 10 % of the
range of the two cases in both self-resonances and within 5 % in L at
1 GHz, at a single turn, spiral_test and a four-turn spiral, and keeps the
bracket as a listed miss where it fails. The held-out ladder of the second
review matched a field solution within 3 % on the spirals of the first
switch (d 42.5 and 49 um), with self-resonances of 27 to 34 GHz for L4, 31
to 40 GHz for the first spiral_test and 39 to 50 GHz for L1. The ladder's
two cases here give 27.2 to 31.2, 31.5 to 37.0 and 38.4 to 45.0 GHz, on L1
and L4 of 1.5 and 0.5 um more inner diameter. The field solution of the
third review, a two-turn octagon of w 12 um, s 3 um and d 200 um, lies
outside the range of the capacitance fits, so the model is not compared
with it.

1.8 Self-resonance rule
-----------------------

Every spiral chooser keeps the self-resonance with LB grounded at least
1.1 times the top of the band, 44 GHz for 26.5 to 40 GHz, so that a spiral
whose capacitance is 20 % above the model's still resonates above the band.
``abirs.spiral_model.choose`` picks, for an asked Ls, the spiral of the
highest two-port Q at 33 GHz on the grid of section 1.1 (w of 2.1 to 10 um,
s of 2.1 to 5 um and 1 to 5 turns), with d from the monomial rounded up to
0.5 um and kept within 15 to 120 um, and stops with a message that names the
asked Ls and the rule where none meets it. It refuses a candidate outside
the fitted range with the same message as the build. At this band no spiral
above about 1.1 nH meets the rule, and no spiral of five turns does (the
highest, w 2.1 um, s 2.1 um, d 27 um, resonates at 35.1 GHz). ``abirs
build`` prints every spiral's self-resonance, also with the surface nodes
grounded, and lists each one under the rule. Grounded means that every
silicon node is tied to SUB, so that each oxide capacitance ends on SUB as
in the ladder's surface case. The rule is held on the model with its
surface nodes; the grounded figure is the bound that the sizing reports.

spiral_test is the spiral that the chooser picked for 1.0 nH, the Ls of the
first spiral_test, with Ls from the modified Wheeler form: w 4 um, s 5 um,
d 60.5 um and 3 turns. The monomial of section 1.1 gives it 989 pH, and with
the surface nodes it resonates at 45.0 GHz, so it keeps the rule and is not
redrawn. The chooser still picks d 61.5 um for 1.0 nH (44.4 GHz). The
spirals of spdt_ka were picked by hand and stay until the sizing replaces
them. Their figures with the disc substrate of the previous model
(``abirs.spiral_model`` at 109d8b2), with the surface nodes of this one
(at f3f46cc), and with its surface nodes grounded are given in the following table, at
27 C with LB grounded.

=========== =============== ======= ======= ======== ========== ========== ===========
Spiral      w/s/d um, turns SRF GHz SRF GHz SRF GHz  L 33 GHz   L 33 GHz   L 33 GHz pH
                            disc    nodes   grounded pH, disc   pH, nodes  grounded
=========== =============== ======= ======= ======== ========== ========== ===========
spiral_test 4/5/60.5, 3     48.6    45.0    34.7     1758       2049       8272
L1, L3      4/2.1/50.5, 3   48.1    45.7    38.7     1486       1638       2835
L2          4/2.1/66, 2     71.6    67.8    55.6     628        649        762
L4          4/2.1/43, 4     33.7    32.1    27.5     10283      -11343     -2714
=========== =============== ======= ======= ======== ========== ========== ===========

The surface nodes lower the self-resonance by 4.7 to 7.4 %, and grounding
them by a further 14 to 23 %. L4 resonates inside the band and breaks the
rule, and it is listed by the build until the sizing replaces it.

1.9 Process constants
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
Bulk thickness, grounded backside          280 um       IHP's openEMS inductor set-up for SG13G2
Epitaxial layer thickness and conductivity 3.75 um,     same set-up
                                           5 S/m
Bulk conductivity                          2 S/m        same set-up, the inverse of RSBLK
Silicon conductivity against temperature   T^-2.2       lattice-limited hole mobility of lightly doped
                                                        silicon
========================================== ============ ====================================================

The oxide permittivity and the TopMetal1 to TopMetal2 spacing give
12.96 aF/um2, against the 13 aF/um2 of CATOPMET2 in section 2.17 Parasitic
Capacitances.

1.10 Units and SPICE model
--------------------------

Lengths are in um in Python (``abirs.spiral_model``) and in metres in SPICE,
and element values are in henries, ohms and farads. The SPICE model is
``models/inductor2.lib``, which is written by
``python -m abirs.spiral_model --write-lib models/inductor2.lib``. It defines the
subcircuit ``inductor2 LA LB SUB`` with the parameters w, s, d, nr_r,
postsim and sections, and the same body again as ``inductor``, the name the
kit's LVS deck extracts. Every element value is a parameter expression of
w, s, d and nr_r, evaluated with the same formulas as Python. The model
holds for nr_r from 1 to 5, and any other nr_r stops ngspice, as does a
ladder branch that is not positive.

sections = 2 (the default) is the model of this section. sections = 1 puts
every turn-to-turn capacitance across the leads with the one-section weight
and half of the capacitance to ground on each lead, and leaves the middle
node bare, so that the series branch is one element; it is the circuit of
equation 2, with the middle node's silicon joined to the end node.
postsim = 1 drops the end node's network as section 1.5 describes.
Every resistor of the ladder follows the simulation temperature through
tc1 and every resistor of the silicon through tc1 and tc2, the TopVia2
arrays do not, and the inductors and capacitors carry no temperature
dependence. A transient of a small 30 GHz current reads the
same Re(Z) as the .ac run within 3 %, because no element depends on the
frequency of an analysis.

1.11 Element values
-------------------

The element values at five geometries are given in the following table, at
27 C, as ``abirs.spiral_model`` computes them. Rs is the ladder's Re(Z) at
33 GHz, C_sec is across each section, C_across across the leads, Cox_end
and Cox_mid are the oxide capacitances of a lead and of the middle, and Q
and the self-resonances are those of the two-section two-port with LB
grounded (f_SR) and across the leads (f_SR,x).

=================== ====== ===== ====== ====== ======== ======= ======= ==== ===== ======
w, s, d (um), n     Ls     k     Rs     C_sec  C_across Cox_end Cox_mid Q    f_SR  f_SR,x
                    (pH)         (Ohm)  (fF)   (fF)     (fF)    (fF)         (GHz) (GHz)
=================== ====== ===== ====== ====== ======== ======= ======= ==== ===== ======
4, 5, 60.5, 3       989    0.466 7.73   1.03   5.01     11.12   19.46   8.7  45.0  51.7
5, 2.1, 60, 3       989    0.531 7.37   2.15   10.40    10.55   17.76   4.6  37.6  40.9
4, 2.1, 50, 2       373    0.491 4.25   1.76   3.72     6.32    10.25   14.1 89.6  100.9
8, 3, 90, 2         699    0.500 3.75   2.48   5.05     14.13   24.52   13.4 48.4  56.5
4, 2.1, 43, 4       1235   0.665 9.81   1.52   13.20    9.83    16.31   -1.1 32.1  34.2
=================== ====== ===== ====== ====== ======== ======= ======= ==== ===== ======

The silicon elements of the same geometries are given in the following
table, as resistance and capacitance at 27 C: each lead's lateral element,
the end node's path to SUB and the middle node's.

=================== ========== ========== ========== ========== ========== ==========
w, s, d (um), n     R_lat      C_lat      R_end      C_end      R_mid      C_mid
                    (Ohm)      (fF)       (Ohm)      (fF)       (Ohm)      (fF)
=================== ========== ========== ========== ========== ========== ==========
4, 5, 60.5, 3       716        43.54      3220       14.58      13205      5.73
5, 2.1, 60, 3       515        58.50      3436       13.19      15407      5.21
4, 2.1, 50, 2       1183       25.76      5648       8.11       14605      4.24
8, 3, 90, 2         642        50.92      2736       17.62      6447       9.44
4, 2.1, 43, 4       460        64.23      3632       12.13      41455      3.22
=================== ========== ========== ========== ========== ========== ==========

Q of the four-turn spiral is negative, because it resonates below 33 GHz.
With the disc substrate of the previous model spiral_test read Q 10.1 at
33 GHz and 48.6 GHz with LB grounded.

The first model put 5.8 fF across the leads and 4.0 fF from each lead to
the substrate for the first spiral_test (5, 2.1, 60, 3), with its
self-resonance at 50.7 GHz and Q 14.1 at 33 GHz.

1.12 Earlier repairs of Ls and Rs
---------------------------------


The first model took the published Wheeler coefficients and the current in
one skin depth under one face of the track, with no temperature
dependence. The figures of the first spiral_test at 33 GHz before and after the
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
s 2.1 um sized with the published Wheeler coefficients has d = 55.1 um, and
its drawn partial sum of 905 pH resonates the cell at 34.44 GHz. Sized with
the monomial of section 1.1 it has d = 59.9 um and resonates at 32.92 GHz.
These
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
more than 1 Ohm (it rose from 13.38 to 15.62 Ohm when the test was run
with -s on a6d4e43).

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
end branches of section 1.5 at its lead ends. The model holds the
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
spiral_test (w 4 um, s 5 um, d 60.5 um, 3 turns) with the spiral_ac bench.
Its resistance Re(Z) at 33 GHz, as the tests printed it in a pytest run of
f3f46cc, with the silicon surface nodes, is listed in the following table. kpex's
square counting puts no resistance between two points of one rectangle
that is no longer than it is wide, so the landing itself adds nothing.

================================= =============== ============== ============
Case                              Re(Z) (Ohm)     Rise (Ohm)     Hand (Ohm)
================================= =============== ============== ============
as built                          68.134
one of 4 TopVia2 cuts in lead LA  69.045          0.910          0.825
as built, no wiring capacitors    49.829
lead LA twice as long, no wiring  49.852          0.0225         0.0225
capacitors
model with hand-calculated leads  49.832                         0.306 a lead
================================= =============== ============== ============

The longer lead also adds about 0.3 fF to the substrate, which alone moves
Re(Z) by far more than the lead's resistance near the spiral's resonance,
so that case and the reference are simulated without the wiring
capacitors. The hand figure of a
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
27 C) the gain over periods 17 to 24 was 0.009 dB above that over periods
293 to 300, and over periods 9 to 16 0.025 dB above it.

Each short window was held once against a long run, at tt and 27 C and at
ff and 125 C, with ``abirs bench`` on the extraction of f5c9233 (the build
of the .ci/run of f5c9233, whose figures the datasheet of spdt_ka gave
before the spiral model was refitted over the sizing's range).
The long P1dB sweep ran with ``--param periods=300 --param steps=64`` and
the long switching run with ``--param t_up=1n --param t_down=5n --param
t_stop=9n --param t_step=0.5p``. The results are listed in the following
table.

=================== ============================= ========== ========== =======
Figure              Window                        tt, 27 C   ff, 125 C  Limit
=================== ============================= ========== ========== =======
P1dB (dBm)          24 periods at 1/32 period     14.7553    13.6562
P1dB (dBm)          300 periods at 1/64 period    14.7124    13.5978
difference (dB)                                   +0.043     +0.058     0.1
t_on (ns)           0.8, 3.8, 6.8 ns at 1/32      0.3337     0.4038
t_on (ns)           1, 5, 9 ns at 0.5 ps          0.3344     0.4043
difference                                        -0.2 %     -0.1 %     2 %
t_off (ns)          0.8, 3.8, 6.8 ns at 1/32      0.2882     0.3875
t_off (ns)          1, 5, 9 ns at 0.5 ps          0.2892     0.3884
difference                                        -0.3 %     -0.2 %     2 %
=================== ============================= ========== ========== =======

The short P1dB window reads 0.043 and 0.058 dB high. Near 1 dB of
compression the gain over periods 17 to 24 still lies about 0.01 dB above
its settled value, and the compression grows by only about 0.2 dB per dB of
power there. The long P1dB runs took about 80 minutes each, one ngspice
thread apiece on a loaded machine, so they ran through a short script with
a longer time-out than the bench's 3600 s, outside CI. An earlier study on
the extraction before the capacitance repair also ran a time step of 1/64
period alone, which moved P1dB by under 0.008 dB at both points, and found
the switching edges moved under 0.1 % between steps of 0.5 ps and 1/32
period; those two cases were not rerun.

With these windows the spec step of signoff (six benches at nine points, on
the whole extraction) took 661 s of the 1213 s CI run of f5c9233 pinned to
two cores, and 1836 s of 3015 s in a run of ``.ci/run`` on dbe1646 pinned to
two cores while other runs held the other six, so no reduced extraction is
used.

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
ground bus of the load arm as first drawn (147 pH), the return of M4
crossed 80 % of the bus's drawn resistance (118 pH) and the return of the
load 52 % (77 pH).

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
its return).

The coupling between spirals is carried. The build sums the mutual
inductance M of every pair of spirals over their drawn centre lines as
placed, each from LA to LB, with the routine that sums the straps, and
writes it to ``build/straps/spdt_ka_spirals.csv``. The sign follows the
drawn winding senses, so neighbours that wind the same way couple
negatively. Each spiral's model holds two section inductors, both from LA
towards LB and each linking about half of a neighbour's flux, so the
analysis puts a quarter of M on each of the four pairs of section
inductors, as K elements of k = M / (4 sqrt(L_sec,a L_sec,b)) with the
section inductors that the model computes. ngspice cannot couple
inductors inside one instance of a subcircuit to those inside another from
within the subcircuit, so the K elements follow the switch's .ends and name
the sections through the benches' instance of the switch (Xdut). The
analysis refuses a table whose pairs are not exactly those of the
extraction's spirals. On two grounded spirals driven by a current at
1 GHz, the open-circuit voltage of the second is j omega M within 2 % with
the K elements in place (``tests/test_spiral_coupling.py``), and the sum
itself is held to the closed forms of two coaxial square and circular loops
within 2 %.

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
the command, with a line for each finished run. The check fails on a
binding row missed at any point under either reference, unless
signoff/pending lists it as check-straps:REFERENCE:ROW, and on a listed row
that every point meets. signoff leaves the rows under that key to the
project, and CI prints the one list. The
figures are written to ``build/check-straps/figures.csv`` and
``alone.csv``, and the datasheet of spdt_ka gives them. On the extraction
alone, the project's runs give the figures of signoff to four decimals
(2.1841 dB of loss and 23.1463 dB of isolation at tt and 27 C, against
signoff's 2.1841 and 23.1463 dB, in the run of f3f46cc on 2026-12-24, the
build of the datasheet).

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
