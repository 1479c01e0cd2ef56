=====================================
spdt_ka Ka-band SPDT switch datasheet
=====================================

spdt_ka is a series-shunt SPDT switch for 26.5 to 40 GHz on IHP SG13G2. Each
arm holds a series device and a shunt device (sg13_lv_nmos in isolated
wells), and every device is resonated by a TopMetal2 spiral across its
drain and source, so that an off device and its spiral form a
high-impedance tank at 33 GHz. The antenna arm ends in the GSG pad ``ant``
and the load arm in an on-chip 50 Ohm rsil load. This is the first layout,
with hand-picked sizes. On the signed-off extraction, which holds R and C
but no inductance of the straps, it meets the loss, isolation, P1dB,
switching and area rows at every point, and misses both return-loss rows,
which the sizing and the feed spiral LF are to mend. The loss at 30 GHz
meets its row by 0.027 dB at ss and 125 C. With the strap and ground-return
inductance and the coupling between the spirals added (section 5),
isolation is still met when each port is referenced to its own ground pads
(17.06 dB at worst), but misses the 17 dB row at every point when both
ports are referenced to the vss pin (14.63 dB at ss and 125 C), because M2
then returns through the
TopMetal1 bar between the ground pads. That miss stands in signoff/pending
until the ground plane of the feed and ground issue replaces the bar. By
the spiral model with its silicon surface nodes, L4 resonates at 32.1 GHz,
inside the band, and the sizing is to replace it.

Every figure of sections 4 and 5 was measured on the project's extraction
by ``make build``, ``signoff run signoff/spdt_ka.toml`` and ``make
check-straps`` on a copy of the tree of f3f46cc on 2026-12-24 (six cores),
named the run of f3f46cc below. The tables of ``doc/spdt_ka/`` and the three
plots were written from that run's build by ``make datasheet``.

1 Operation
===========

The two controls are complementary. The states are listed in the following
table.

====== ====== ========================== ==================================
ctrl   ctrl_b On devices                 Path
====== ====== ========================== ==================================
vdd    0      M1 (series), M4 (shunt)    rfin to ant; the load arm's shunt
                                         grounds its side
0      vdd    M3 (series), M2 (shunt)    rfin to the 50 Ohm load; ant is
                                         isolated and grounded through M2
====== ====== ========================== ==================================

The gates, bodies and wells are fed through 5 kOhm rppd resistors, the
bodies from vss and the wells from vdd.

2 Ports
=======

The ports are listed in the following table.

====== ========= ============================================================
Port   Layer     Function
====== ========= ============================================================
rfin   TopMetal2 common RF port, at the junction of M1 and M3 on the axis
ant    TopMetal2 antenna RF port, the signal pad of the GSG row
ctrl   Metal4    control of M1 and M4, 0 or vdd, at the right edge
ctrl_b Metal4    control of M2 and M3, 0 or vdd, at the right edge
vdd    Metal4    well bias, 1.2 V
vss    TopMetal2 ground, labelled on the inner ground pad
====== ========= ============================================================

3 Design values
===============

The design values are those of ``designs/spdt_ka.toml``.

.. include:: spdt_ka/design.rst

4 Specification
===============

4.1 Figures at the nine points
------------------------------

The figures of every row of the specification, as signoff measured them at
each corner and temperature, are given in the following table. The
extraction holds R and C and no inductance (section 5 adds it). Columns are
the corner and the temperature in C. Worst is the figure of least margin
over the nine points, and Margin its distance inside the limit (negative
where the row is missed).

.. include:: spdt_ka/spec.rst

.. include:: spdt_ka/area.rst

4.2 S-parameters
----------------

The S-parameters of both states are plotted over the band in the following
figure, at tt and 27 C (thick) and at the three corners that bound the rows.
The dotted line is the return-loss row, the dash-dotted line the isolation
row and the marker the loss row at 30 GHz.

.. figure:: spdt_ka_sparams.png
   :width: 100%

   S-parameters of both states after extraction, from ``make datasheet``
   on the run of f3f46cc.

4.3 Compression
---------------

The compression of the 30 GHz gain against the available input power is
plotted in the following figure, with the points of the bench's sweep.

.. figure:: spdt_ka_compression.png
   :width: 70%

   Compression at 30 GHz, antenna arm on, from ``make datasheet`` on the
   run of f3f46cc.

4.4 Switching
-------------

The carrier envelope at ``ant`` through a control step up and down is
plotted in the following figure.

.. figure:: spdt_ka_switching.png
   :width: 70%

   Envelope of a -10 dBm carrier at 30 GHz at ``ant``, from ``make
   datasheet`` on the run of f3f46cc.

5 Strap analysis
================

The signed-off figures leave out the inductance of the straps and ground
returns and the coupling between the spirals. ``make check-straps`` adds
both to the extraction as the method document describes in section 4, and
reruns sp_through and sp_isolate at the nine points. The coupling between
the spirals (k of -0.016 to 0.012, the layout document, section 3) lowers
isolation under own by 0.08 to 0.11 dB and moves loss and return loss by
under 0.005 dB, in sp_isolate and sp_through with and without its K
elements at ff and -40 C, tt and 27 C and ss and 125 C, on the run of
1770d45 with the spiral model before its surface nodes.

5.1 Straps and ground returns
-----------------------------

The straps as the analysis placed them on the extraction are given in the
following table. L is the partial inductance of the drawn strap and R its
drawn resistance, which together set the series inductor of each extracted
resistor on it. R ends and L ends hold the extracted resistance and the
inserted inductance between the strap's two outermost nodes.

.. include:: spdt_ka/straps.rst

The signal straps carry 10 to 29 pH each as drawn (10 to 30 pH as placed).
The ground returns carry more. M4 and the load reach the vss pin over part
of the 150 pH ground bus (80 and 52 % of its drawn resistance on the first
layout, the method document, section 4.1), and the bar between the ground
pads holds
179 pH as drawn. As placed between its outermost extracted nodes it holds
186 pH, because the extracted resistance of the bar (678.6 mOhm) exceeds the
drawn (654.5 mOhm) where it joins the pads, and each inserted inductor is
scaled with the resistance of its resistor.

5.2 Figures with the straps
---------------------------

Under the reference own, rfin is referenced to the vss pin and ant to both
GSG ground pads, joined as a probe joins them. The figures are given in the
following table.

.. include:: spdt_ka/straps_own.rst

Under the reference vss_pin, both ports are referenced to the vss pin, as
signoff's benches reference them. The outer ground pad, which carries M2's
return, then reaches the ports only through the TopMetal1 bar between the
ground pads (179 pH drawn). The figures are given in the following table.

.. include:: spdt_ka/straps_vss_pin.rst

.. include:: spdt_ka/straps_none.rst

With the straps, loss at 30 GHz falls slightly, because the series straps
tune part of the capacitance at rfin, and the through-state return loss
rises, but neither return-loss row is met. Isolation falls from 22.9 dB to
17.8 dB at worst under own, and to 15.35 dB under vss_pin, which misses the
17 dB row at every point. These misses are listed in signoff/pending.

5.3 Each strap alone
--------------------

The share of each strap is given in the following table, with only that
strap's inductance added, at tt and 27 C. IL30 is the loss at 30 GHz, ISO
the isolation, RLT and RLI the return loss of the through and isolate
states, each in dB, under the two references. The row none holds the
reference alone.

.. include:: spdt_ka/straps_alone.rst

Under own, the isolation is set by vss_m2, the 21 pH from M2's source to
the outer ground pad (24.8 to 20.0 dB), and the bar between the pads has no
effect, because the probe joins the pads. Under vss_pin the bar alone takes
the isolation from 24.1 to 18.1 dB. The ground plane of the feed and ground
issue is to replace both.

6 Reproduction
==============

The figures are remade by the commands below, on a clean clone.

.. code-block:: sh

   make build signoff
   make check-straps
   make datasheet RUN="..."
