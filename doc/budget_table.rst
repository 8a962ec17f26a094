Read energy by net
==================

The energy of a read is the charge that the macro's supplies put on each net that switches. The budget
takes every net under the macro instance and the four ``dout`` pins, adds its capacitance, and charges it
at VDD for each volt that the net rises in a read. The rises are averaged over the eight read cycles of the
energy bench, so the budget and the bench see the same cycles and the same deck.

Capacitance of a net
--------------------

A net's capacitance is the sum of three parts:

* wire, from the capacitors of the extracted slice and the estimated wire loads of the schematic blocks;
* gate, from the width and length on every kit device line;
* junction, from ``ad``, ``as``, ``pd`` and ``ps`` on every kit device line, with the overlap of the gate.

The device figures are charge over a 1.8 V ramp of one kit device at tt and 27 C through the sign-off
header, so each one is an average over the whole swing.

======================================  ===============  ===============
Figure                                  nfet_01v8        pfet_01v8
======================================  ===============  ===============
gate, per um2 of channel                6.17 fF          4.33 fF
gate overlap, per um of width           0.347 fF         0.406 fF
gate of an off unit, per um2            1.44 fF          1.49 fF
gate overlap of an off unit, per um     0.559 fF         0.335 fF
junction, per um2 of diffusion          0.982 fF         0.565 fF
junction sidewall, per um               0.0367 fF        0.080 fF
drain overlap, per um of width          0.396 fF         0.228 fF
======================================  ===============  ===============

The kit's models count the edge under the gate in ``pd`` and ``ps``, so the sidewall is the perimeter less
the width. A capacitor unit whose channel sits at the rail that keeps it from inverting (an nfet with
source and drain high, such as the fixed off units and the trim units of a high bit) counts at its off
value. Its level is read from the run itself.

Swing and toggles
-----------------

A net's rise in a read is the sum of its upward moves, where a reversal of less than 20 mV counts as
ripple and not as a move. A rise of at least a fifth of VDD counts as a toggle in the table of nets.
Energy is capacitance times VDD times the rise, so a bitline that falls by its split and is restored
costs C VDD times the split, and a full-swing phase costs C VDD squared for each time it rises.

Parts
-----

Every switching net belongs to one part of the read budget by its name. The table holds the names
of the landed slice and of the slice with a read phase for each column group (``rdc``, ``pre_b`` and
``sel_b`` for each column group, and ``rdc_b`` and ``sel`` inside the slice). A net that no part names stops
the budget with its name, so a renamed or new net is added to a part and never dropped.

========================================================  ==========================================================
Part                                                      Nets
========================================================  ==========================================================
clock, registers and the delay chain                      clock buffer, cycle clock and its gates, flip-flops and
                                                          their outputs (``ra``, ``calq``, ``rdin``), delay taps
decode and the global phases                              column decode, ``csel``, ``cs``, ``rd``, ``pre_b``,
                                                          ``sae``, ``wlen``, ``wen``, ``rdc``, ``sel_b`` and
                                                          ``pre_b`` of each column group, row decoder, ``wlb``,
                                                          local word lines
column gating and headers in the slices                   ``sae_b``, ``sel``, ``sel_b``, ``rdsel``, ``release``
                                                          and ``rdc_b`` in the slices, header gates, ``vc``, the
                                                          cells' storage nodes that follow ``vc``
bitlines and data lines                                   ``bl``, ``blb``, ``dl``, ``dlb``
amplifiers                                                ``di``, ``dib``, ``setb``, ``resetb``, ``tail``
output latches and ``dout``                               ``s``, ``r``, ``q``, ``qb`` and their stacks, ``dout``
                                                          with the bench's load
write drivers                                             the write driver's own nodes, still in a read
========================================================  ==========================================================

Budget of the landed macro
--------------------------

The landed macro at commit eda8e50 (extracted slice, tt, 1.8 V, 27 C) gives the table below. The run is
``signoff sim signoff/lovage.toml energy_breakdown --corner tt``, whose deck is the energy bench's on a
supply for each function. Its measured figure is 6.4512 pJ a read, and the energy bench's own run at tt gives
6.4513 pJ (0.3378 pJ an idle cycle in both), so splitting the supplies leaves the circuit as it was.

========================================================  ===========  ===========
Part                                                      Budget (pJ)  By net (pJ)
========================================================  ===========  ===========
clock, registers and the delay chain                      0.50         0.80
decode and the global phases                              0.80         2.01
column gating and headers in the slices                   0.35         1.62
bitlines and data lines                                   0.10         0.70
amplifiers                                                0.50         1.46
output latches and ``dout``, all four bits toggling       0.35         0.30
write drivers                                             0            0.00
total                                                     2.60         6.89
energy bench                                                           6.45
========================================================  ===========  ===========

The sum by net is 6.9% above the bench. A capacitor between two nets that both switch counts whole on
each of them, as if the other held still, and 1.61 pJ of the sum goes through such capacitors. Where the
two nets move the same way (``dl`` and ``dlb`` while they are restored, a bitline and its data line) the
true charge is smaller, and where they move apart (``sel`` and ``sel_b`` of one column) it is larger.
Crowbar current in the gates is in the bench's figure and not in the sum, so it works the other way.

The dearest nets in each part:

========================================================  ==============================================
Part                                                      Nets (pJ a read)
========================================================  ==============================================
clock, registers and the delay chain                      taps ``ta`` to ``tg`` 0.24, flip-flops' inner
                                                          nodes 0.17, ``gck`` 0.12, delay segments'
                                                          inner nodes 0.09, clock gates 0.05
decode and the global phases                              ``sae`` 0.35 (109 fF), four ``cs`` 0.35, four
                                                          ``csel`` 0.25, ``pre_b`` 0.24 (82 fF), ``rd``
                                                          0.15, row decoder 0.13, ``wlb`` 0.11
column gating and headers in the slices                   ``sel_b`` 0.36 and ``sel`` 0.26 (each toggles
                                                          twice, since the mux reopens when ``sae``
                                                          falls), ``sae_b`` 0.18, ``release`` 0.20,
                                                          ``rdsel`` 0.20, header gates 0.23, cells and
                                                          ``vc`` 0.16
bitlines and data lines                                   ``dl`` and ``dlb`` 0.45 (49 fF each, 0.63 V
                                                          swing), bitlines 0.24
amplifiers                                                ``di`` and ``dib`` 0.92 (38 fF each, 15 fF of
                                                          it wire), ``setb`` and ``resetb`` 0.44, tails
                                                          0.11
output latches and ``dout``                               ``dout`` 0.16, ``q`` and ``qb`` 0.09
========================================================  ==============================================

The same run splits the supply current by function. The parts below add up to the bench's figure
exactly, because the charge that flows back into a supply, which the energy bench does not credit, is a
part of its own.

================================================  ===========
Supply                                            pJ a read
================================================  ===========
control                                           2.55
row decoder                                       0.25
slice column gating                               1.20
column headers                                    0.43
bitline precharge and mux                         0.12
write driver and data-line precharge              0.17
sense amplifiers                                  1.29
output latches and ``dout`` drivers               0.33
VDDC                                              -0.16
charge returned into VDD, not credited            0.10
charge returned into VDDC, not credited           0.16
total                                             6.45
================================================  ===========

Running it again
----------------

The budget runs as one command on whatever the netlists hold::

    signoff sim signoff/lovage.toml energy_breakdown --corner tt --out build/breakdown

It prints each supply part, the bench's figure (``pj_per_read``), each part of the budget by net, their sum
and its difference from the bench (``budget_error_pct``), and writes the two tables with the 80 dearest nets
to ``budget.rst`` in the run folder. No row reads the bench, so the sign-off does not run it.
