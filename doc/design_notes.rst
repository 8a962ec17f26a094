Design notes
============

Each note records a failure met while designing, with its cause and the fix or the state it was left in.
Figures are from the schematic unless a note says otherwise, and each names the run that gave it.

Sense amplifier output latch loaded the latch unequally
--------------------------------------------------------

A NAND set-reset latch hung directly on ``setb`` and ``resetb`` moved the amplifier's offset by about 25 mV,
because the latch's own state loaded the two outputs differently (``senseamp`` bench, tt, no mismatch).
The outputs now drive two inverters that feed a NOR latch, and the state dependence fell to 0.2 mV.

Reset devices set the offset
----------------------------

The pfets that reset ``setb`` and ``resetb`` still conduct while the tail turns on, so their mismatch reaches
the latch directly. At minimum size the untrimmed offset sigma was 6.9 mV (``senseamp`` bench, tt, 20
samples). At 0.84/0.50 it is 3.7 mV. A longer 0.42/1.0 device was too slow to reset at ss.

Trim step falls below its budget at ss
--------------------------------------

The budget asks for a step of 2.3 to 4 mV at every corner. The step scales about as VDD to the
power 2.2 and rises as the nfet threshold falls, so it is 2.17 mV at ss and 4.33 mV at ff (``trim`` bench,
``signoff sim``, no mismatch). Changes of tail size, input device, latch strength, ``sae`` edge and source
impedance never brought the ratio of ff to ss below about 1.8, which the 2.3 to 4 mV window cannot hold.
The specification's limit is on the trimmed offset, and half of the smallest step is 1.1 mV, so the
budget miss costs range rather than residue. The range at ss is 7.5 steps of 2.17 mV, 16 mV, about 3.3
sigma of the untrimmed offset, short of the 3.5 sigma budgeted. A step that tracks the supply (a tail
biased from a replica rather than from ``sae`` at full swing) is the next attempt.

Mode decode glitched in calibration cycles
------------------------------------------

With ``we`` registered raw and the read and write modes decoded after the flip-flops, ``rd`` pulsed to
0.77 V at the start of a calibration cycle while the registers loaded (``control`` bench, tt). The decoded
modes are now registered (``xfrd`` holds a read, ``xfwe`` a write), so they switch once a cycle.

Bitline split far above its budget
----------------------------------

The first macro held the word line 0.41 ns before ``sae``, so the split at ``sae`` was about 1.05 V at tt
against a budget of at most 0.4 V, which cost read energy and took the split out of the model's near-linear
range. A read now pulses the word line for one delay segment and fires ``sae`` about 0.1 ns after the word
line opens, and the read mux closes as ``sae`` rises, so the latch's kickback stays off the bitlines. The
split is 205 mV at tt, 242 mV at ss and 232 mV at ff (``access`` bench, ``signoff sim``, schematic).

Three failures were met on the way. A word-line pulse of about 60 ps never reached ``wlb``, and a 0.2 ns
pulse gave a 70 ps runt at tt but 0.36 ns at ss, so ``wlen`` is now held from one tap of the chain to the
next and ``sae`` fires on the later tap. With too short a sense segment ``sae`` came at 1.50 ns and ``wlb``
fell at 1.59 ns at tt, and the second read of address 63 returned 0, so the segment was lengthened. The read
mux first closed 0.2 to 0.25 ns after ``sae``, which let the latch drag ``dl`` and the bitlines. A stronger
NAND in every column cost 0.25 pJ a read, so ``sae`` now has a strong driver and the gating gates stay small.

Column select falls on a floating bitline
-----------------------------------------

``cs`` couples about 4.9 fF into ``bl`` of each column. In a write of the first macro ``wen`` released the
written bitline before ``cs`` fell, which pushed it about 0.3 V below ground until precharge returned. The
``cs`` path is about 0.3 ns slower than ``wen``'s, so ``rd``, ``wen`` and precharge now each fall one delay
segment after ``cs`` (``control`` bench, tt: ``cs`` falls at 2.88 ns and ``wen`` at 3.05 ns in a write).
In a write ``wen`` still rises 80 ps before precharge releases, so the driver briefly fights the
precharge. That is not changed yet.

Standby leakage
---------------

The first macro drew 7.7 uA from VDD and 0.25 uA from VDDC at ff, 1.98 V and 85 C, 31.0 nA a bit. The
cause is pfets of 0.15 um length that hold VDD across them in standby, in every block: at ff and 85 C such a
device leaks about 57 nA per um, a 0.18 um device 1 to 2 nA, and a 0.25 um device a few pA. The bitlines,
which the first version of this note blamed, leak about 5 nA in all. Every logic pfet is now 0.18 um long,
the cell pull-ups and the read header (0.3 V across it in standby) 0.25 um, and the dout driver's pfet
0.2 um. The macro now draws 296 nA from VDD and 10.9 nA from VDDC, 1.20 nA a bit (``leakage`` bench, ff,
``signoff sim``, schematic). The standby pfet currents were printed device by device from one run of the
leakage deck; gate capacitance is estimated at 8.5 fF per um2.

.. list-table::
   :header-rows: 1

   * - Block
     - Off pfets
     - Off width (um)
     - Off gate C (fF)
     - Leakage now (nA)
     - Leakage before (nA)
   * - control logic
     - 44
     - 49.1
     - 75
     - 40.6
     - 1386
   * - registers and clock gates
     - 95
     - 82.3
     - 126
     - 58.6
     - 999
   * - delay chain
     - 21
     - 14.7
     - 28
     - 20.4
     - 268
   * - cs drivers
     - 11
     - 19.3
     - 30
     - 5.5
     - 658
   * - row decoder
     - 58
     - 117.6
     - 180
     - 24.1
     - 463
   * - cells
     - 256
     - 107.5
     - 229
     - 11.2
     - 277
   * - slice gating
     - 88
     - 58.8
     - 90
     - 100.6
     - 3026
   * - headers
     - 48
     - 29.4
     - 41
     - 30.9
     - 394
   * - columns
     - 32
     - 26.9
     - 34
     - 5.0
     - 5.0
   * - write drivers
     - 26
     - 22.7
     - 33
     - 17.8
     - 513
   * - sense amplifiers
     - 36
     - 28.2
     - 44
     - 22.8
     - 705

Read energy
-----------

A read costs 4.32 pJ at tt against the 3 pJ limit (``energy`` bench, ``signoff sim``, schematic, with no
credit for charge returned into VDDC, which adds 0.17 pJ). The first macro took 4.15 pJ. The breakdown
comes from a copy of the macro deck with one supply a function (``benches/energy_breakdown.sp``, run with
``ngspice -b`` on the tt model header):

.. list-table::
   :header-rows: 1

   * - Function
     - First macro (pJ)
     - Now (pJ)
   * - control
     - 2.03
     - 2.00
   * - row decoder
     - 0.24
     - 0.25
   * - slice column gating
     - 1.08 (slice without amplifiers)
     - 0.46
   * - column headers
     - in the line above
     - 0.29
   * - bitline precharge
     - in the line above
     - 0.12
   * - write driver and data-line precharge
     - in the line above
     - 0.15
   * - four sense amplifiers
     - 0.96
     - 1.23
   * - returned into VDDC
     - -0.17
     - -0.17

An idle cycle with ``ce`` low fell from 1.26 to 0.21 pJ, because a clock gate now stops the registers and
the delay chain. The control's 2.0 pJ splits into about 0.47 for the delay chain, 0.51 for the registers and
clock gates, 0.46 for ``cs``, 0.26 for ``sae``, 0.22 for the column decode, 0.17 for ``pre_b``, 0.14 for
``rd`` and 0.10 for ``wlen`` (a control deck with split supplies, earlier netlist). The smaller split made the
sense amplifiers dearer: with 0.2 V both internal nodes discharge fully on every read, where the old 1 V
split left one side charged. The fixed loads of ``cs`` (89 fF), ``sae`` (63 fF), ``pre_b`` and ``rd`` cost
about 0.8 pJ. The clock gate also added register delay (clock to ``csel`` went from 0.47 to 0.71 ns at tt).

This is the first recorded attempt at the limit, and it did not reach it. The next attempt is a change of
the sense-amplifier core: a tail that turns off once ``s`` or ``r`` has risen, or a smaller amplifier with
its trim bank rescaled. A write at ss now ends at 4.75 ns, close to the falling clock edge, which leaves
little room for a longer chain.

ngspice traps met in the benches
--------------------------------

- ngspice allows at most 99 ``par()`` calls in a deck, so the energy and leakage benches, which measure
  every cell, failed in the first whole sign-off run. Each node is now measured alone.
- A ``.ic`` line whose substituted value is followed by another node was rejected as a syntax error, so every
  bench ``.ic`` names one node a line.
- In a ``.control`` script, ``>`` inside ``let`` is taken as output redirection, so comparisons use ``gt``.
- A vector made with ``let`` after a transient lives in that transient's plot and is gone after the next one.
  The trim search makes all of its vectors in the ``const`` plot before the first run.

Simulation setup time of the whole macro
----------------------------------------

Every instance of the kit's ``nfet_01v8`` and ``pfet_01v8`` whose ``w`` or ``l`` was an expression kept all of
the kit's binned models, and the expansion time grew faster than the device count: 2 s for 250 devices, 22 s
for 1,000 and 275 s for the macro's 3,300, with 3.5 GB of memory per run (ngspice's own timing report, tt).
The parameterised gates were replaced by fixed-size gates, one subcircuit a size, so every kit device line
now carries literal ``w``, ``l``, ``ad``, ``as``, ``pd`` and ``ps``.

Literal sizes alone did not cut the expansion. The kit's ``nfet_01v8`` and ``pfet_01v8`` are subcircuits
whose model cards hold expressions of the instance's own sizes, so every instance expands its own cards, and
the expansion still grew with the square of the device count: 7 s for 512 devices, 29 s for 1,024 and 92 s
for 2,048, and 363 s for the whole macro with literal sizes (``ngspice -b`` with ``rusage``, tt model
header). The kit's own ngspice start-up settings (``set ngbehavior=hsa`` and ``set ng_nomodcheck``) took
1,024 devices from 29 s to 3 s and the macro to 22 s, and they are now set for every run through the
configuration's ``init``. They changed the current of the sense amplifier's two-finger input device by 2%
and no single-finger device.

The operating point of a macro bench costs most of the rest. Every node held by ``.ic`` makes ngspice search
the whole node list on each operating-point iteration: the macro's operating point took 2.5 s with no
``.ic``, 12.5 s with the 52 held nodes of the registers and latches, and 127 s with those and both nodes of
every cell (564 in all). Holding only one node of each latch (274 in all) tripled the iterations to 176 and
took 200 s, so both nodes are held again.

Step ceiling and tolerance of the macro benches
-----------------------------------------------

The ceiling was chosen on a block deck (control, row decoder, slice 0 and eight cells, 11 cycles at tt, five
``dout`` edges) against a reference with a 20 ps ceiling and ``reltol`` 1e-4. CPU seconds are ngspice's
analysis time, after about 23 s of setup.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU s
     - Worst ``dout`` edge shift
   * - reference, 20 ps, ``reltol`` 1e-4
     - 133.3
     - 0
   * - 0.05 ns
     - 64.2
     - 48.0 ps
   * - 0.1 ns (first macro)
     - 45.7
     - 120.3 ps
   * - 0.5 ns
     - 38.4
     - 101.8 ps
   * - 1.0 ns
     - 39.5
     - 103.3 ps
   * - 0.5 ns, ``bypass=1``
     - 32.4
     - 93.7 ps
   * - 0.1 ns, ``reltol`` 1e-4
     - 111.5
     - 2.2 ps
   * - 0.5 ns, ``reltol`` 1e-4
     - 106.6
     - 3.3 ps

Every word was the same in every run. At the default ``reltol`` no ceiling keeps the edges within 5 ps of
the reference, because the tolerance, not the ceiling, sets the error. The pattern benches only count the
words at the strobe, 9.5 ns after each edge, so they run at the default ``reltol`` with a 0.5 ns ceiling and
``bypass=1``: their edges may move by up to about 100 ps, and ``reltol`` 1e-4 would cost about 2.4 times as
much on the runs that take most of the sign-off.

The same comparison on the whole macro (the checkerboard deck cut to 8 writes and 9 reads, 170 ns at tt,
``ngspice -b`` with ``rusage``, 28 ``dout`` edges against a 20 ps, ``reltol`` 1e-4 reference) showed that the
charge tolerance sets the error there. Transient CPU seconds, after 40 to 56 s of setup:

.. list-table::
   :header-rows: 1

   * - Setting (0.5 ns ceiling, ``bypass=1``)
     - Transient CPU s
     - Time points
     - ``dout`` edges from the reference
   * - default tolerances
     - 190
     - 1,821
     - 85 to 110 ps
   * - ``chgtol`` 1e-15
     - 372
     - 5,058
     - 8 to 9 ps
   * - ``trtol`` 20
     - 143
     - 1,109
     - 137 to 156 ps
   * - ``reltol`` 3e-3
     - 155
     - 1,094
     - 137 to 183 ps
   * - ``method=gear``
     - 282
     - 3,024
     - 39 to 45 ps
   * - ``chgtol`` 1e-13
     - 145
     - 945
     - edges up to 9.3 ns off
   * - ``abstol`` 1e-9, ``vntol`` 1e-5
     - 175
     - 1,841
     - 99 to 111 ps
   * - ``gmin`` 1e-10
     - 195
     - 1,833
     - 91 to 110 ps
   * - without ``bypass``
     - 246
     - 1,835
     - 100 to 113 ps

Every setting took about 5.6 Newton iterations a time point. The access bench, which measures an edge, now
runs with ``chgtol`` 1e-15, and its five runs are short enough to bear the cost. The pattern, energy and
leakage benches keep the default tolerances.

Every macro bench now starts its transient with ``uic`` from the ``.ic`` state and solves no operating
point. On the same deck this removed 199 s of operating point (81 iterations at 2.5 s, most of it the
``.ic`` node search) and moved the ``dout`` edges by under 10 ps against the run with an operating point.
With these settings the access bench at ss read in 3.59 ns with a split at ``sae`` of 263 to 268 mV
(``signoff sim access --corner ss``, schematic slice), against 3.74 ns and up to 244 mV before. The split
now lies above the 250 mV end of the window that the plan gives as an example. The energy bench at tt with
``uic`` gave 4.55 pJ a read and 0.29 pJ an idle cycle (``signoff sim energy --corner tt``, schematic), against
4.32 and 0.21 pJ with an operating point, and the cause of that difference was not found before the session
ended. The pattern, leakage and trim benches were not rerun with ``uic``.

Trim bench rebuilt the models on every decision
-----------------------------------------------

Each ``alterparam`` followed by ``reset`` rebuilt the kit's models, about 1.7 s, against 0.3 s for the
transient itself. Every level of the trim bench is now changed with ``alter``, so no decision resets the
circuit. A strobe of ``dout`` 1.3 ns after the start was too early (``dout`` had not settled and the search
picked the wrong code), and the bench now fails any decision whose ``dout`` lies between the rails.

Moving ``.option reltol`` changed the mismatch draw of the same seed (sample 1 at tt went from 9.2 to
2.2 mV at mid-code), so figures of runs whose decks differ in their options are not compared sample by
sample.

Trim bench read stimulus
------------------------

The first read stimulus of the trim bench pulled one bitline at a read's full slope (2.5 V/ns) and ended
the pull at ``sae``. Near the threshold the pull lasted a few picoseconds, so ``dl`` hardly moved before
``sae``: at tt, code 6, bitline splits from -8 to +8 mV gave ``dl`` - ``dlb`` of only -0.26 to -0.15 mV at
the ``sae`` edge, set mostly by the kick of the precharge release. Referred to the bitline instead, the step
read 6.3 mV against 3.4 mV static, because the read mux lags the bitline. The read state is now a cell at
the threshold: one bitline falls at a steady slope from the precharge release until ``sae`` rises, and every
offset, read and calibration alike, is taken as ``dl`` - ``dlb`` at the rising edge of ``sae``.

The bench's cost per sample went from about 40 CPU-s to 13 to 17 (``signoff sim``, two samples a corner):
windows seeded from what the sample already measured, a bracket that stops at its resolution (0.25 mV for
the trimmed offset), and ``reltol`` 1e-4 with ``bypass`` and KLU. Against a reference at ``reltol`` 1e-5
and a 10 ps ceiling on tt sample 1, the trimmed offset moved by 0.02 mV. The default ``reltol`` picked code
7 instead of 6 on that sample and moved the calibration offset by 1.6 mV, because its tolerance is about
the size of the offset being measured.

Data lines of the drawn slice coupled ``sae`` unequally
-------------------------------------------------------

With the first drawn slice the trim search rejected every trial bit and ended on code 0, and ``dl`` -
``dlb`` read +6.5 mV at the ``sae`` edge in calibration and +16 mV in the read state at zero pull
(``trim`` bench on the extracted slice, tt). The extracted netlist showed ``dl`` coupled 0.88 fF to ``sae``
against 0.49 fF for ``dlb``, ``sae_b`` on ``dl`` alone, 0.8 fF more ground on ``dl``, and ``release0``
coupled 0.51 fF to ``bl0`` against 0.03 fF to ``blb0``. A 0.4 fF difference under a 1.8 V edge on a data
line of about 20 fF is about 35 mV, beyond the trim range. The write driver is now drawn as a mirror image
with the equalizer on the centre line, ``dl`` and ``dlb`` run as a pair between the bitline tracks, ``sae``
sits on the track beside ``di`` and ``dib``, and the column verticals beside the bitlines stop below the mux
rows. ``sae`` now couples 0.619 and 0.620 fF to the two data lines, and the read-state difference at zero
pull fell to 0.46 mV. About 0.5 fF of ground and 0.2 fF of ``csel0`` and ``sel0`` still load ``dl`` more
than ``dlb``.

Trim bench on the extracted slice
---------------------------------

On the extracted slice ``dl`` - ``dlb`` moves about 0.25 of the commanded bitline split at tt and 0.19 at
ss, not the 0.5 that the bench assumed, so its windows after the chosen code were half as wide as meant and
its bisections ran out of tests. The gain is now measured from the chosen code's own bisection. At ss
``dout`` 1.9 ns after the start still lagged the latch, and the search read 0.94 V as a 1 while the latch
had decided 0, so it kept wrong bits (codes 12 and 9, against 8 and 4 once mended). The search now reads
``dout`` at 3.5 ns, and a decision whose latch has not resolved counts only as a point at the threshold
inside the bracket of decided tests. A sample now costs 17 to 23 CPU-s.

The drawn slice loads the integration nodes more than the schematic did, so the step is about 1.9 mV at
tt, 1.2 mV at ss and 2.4 mV at ff (two samples a corner), under the plan's 2.3 to 4 mV. At ss one sample
kept a residue of 1.6 steps, where the calibration and read states differ by about 0.8 step. The trimmed
offset still meets its limit at every corner with 30 samples: worst 2.47 mV at tt, 3.25 mV at ss, 2.15 mV
at ff, 3.01 mV at sf and 1.65 mV at fs (``signoff sim`` of the ``trim`` bench, extracted slice, commit
``10178d6``). The offset sigma before trim is 4.2 to 4.5 mV.

Trimmed offset on the schematic slice
-------------------------------------

Back on the schematic slice, which has lost its data-line wire estimate and now closes its read mux as
``sae`` rises, the trim bench measured as a read presents it gives a trimmed offset of up to 6.85 mV at sf,
4.94 mV at tt and 4.92 mV at ss (``signoff sim`` of the ``trim`` bench, 30 samples a corner, commit
``eddea12``), and one ff sample's bisection ended on a 1.06 mV bracket, wider than its 1 mV resolution. The
calibration and read states differ by up to 2.6 steps there, so the search's code no longer centres the read
offset (residue up to 2.5 steps). On the extracted slice, whose data lines carry 18.6 fF each, the same bench
met the row at every corner (worst 3.25 mV). The row stands in ``signoff/pending`` until the calibration
state presents the amplifier what a read does, or the extracted slice reads right in the macro.

Extracted slice misreads at four corners
----------------------------------------

With the extracted slice in every macro bench, a clean-clone run of ``.ci/run`` (commit ``e164f62``) read
address 63 as 0 where F was written, at ss, ff, sf and fs, so the access bench gave no figure there, while tt
read right in 3.13 ns. At ss the bitlines split the right way before ``sae`` (``blb`` about 150 to 200 mV
below ``bl``), but ``sae`` at the slice peaked at 1.4 V in its pulse and both bitlines kept falling by about
0.4 V after it, so the read mux did not close and the latch did not set the output. The extracted ``sae``
net carries more wire than the schematic estimated, and its driver and pulse width were sized on the
schematic. The run was stopped once this was seen, and the macro and trim benches went back to the
schematic slice. The drawn slice stays clean on its own, and the cause is not mended yet.

Sense enable too slow on the extracted slice
--------------------------------------------

The misreads above came from the ``sae`` edge. Each drawn slice puts 18.9 fF of wire on ``sae`` (6.7 fF to
ground, 2.7 fF to VDD, 2.5 fF to ``sae_b`` and 3.5 fF to ``setb`` and ``resetb``), so the four slices add
about 76 fF to the gates and the 9 fF wire estimate for which the single ``lovage_inv_4`` was sized. In the
read of address 63 at ss (clock edge at 30 ns), ``saeb`` fell at 32.6 ns with either slice, but on the
extracted slice ``sae`` reached only 1.21 V at 33.33 ns and peaked at 1.40 V at 33.59 ns as the pulse
ended, where the schematic slice had 1.32 V at 32.96 ns and 1.60 V at 33.27 ns. The slow edge kept the
slice's ``sae_b`` inverter from switching until 33.5 ns, so the read mux stayed open while the tail turned
on and pulled both bitlines down (``bl15`` from 1.53 to 1.19 V). ``setb`` fell to 0.35 V only as ``sae``
fell, ``s`` reached 0.88 V, and ``q`` never set. At ff ``sae`` peaked at 1.61 V of 1.98 V and the latch
was reset in the same way. The extracted subcircuit keeps the schematic's port order and the macro's
instances match it, so no connection was at fault.

A second ``lovage_inv_4`` now drives ``sae`` in parallel with the first. With the extracted slice the
access bench reads every word right at every corner (``signoff sim`` of the ``access`` bench, one run a
corner):

======  ================  =======================
Corner  Access time (ns)  Least split at sae (mV)
======  ================  =======================
tt      2.85              156
ss      4.50              149
ff      2.12              161
sf      4.01              123
fs      3.48              85
======  ================  =======================

At ss and ff the latch still resolves late in the pulse, and ``q`` sets 0.1 to 0.2 ns after ``sae`` has
fallen, so the pulse width is the next margin to watch.

Ideal data-line capacitors in the drawn slice
---------------------------------------------

The slice schematic carried ``cdl`` and ``cdlb``, 6 fF each, as estimated wire loads. LVS of the drawn slice
refuses ideal elements that the layout cannot hold, so they were taken out once the slice was drawn, and the
extracted netlist carries the wiring instead (18.6 fF on each data line after the wiring was balanced,
``signoff extract``). While the macro still runs on the schematic slice, its data lines therefore carry no
wire estimate.

Read energy on the extracted slice
----------------------------------

With the extracted slice in the macro, a read at tt costs 6.68 pJ and an idle cycle 0.34 pJ (``signoff sim``
of the ``energy`` bench, extracted slice, merge commit ``e659dbb``), against 4.55 pJ on the schematic slice.
The drawn slice puts its wire on nets that switch in every read. Summed over the extracted capacitors of
one slice:

============================  ============
Net                           Wire (fF)
============================  ============
``sae``                       18.9
``dl``, ``dlb``               18.6 each
``xsa_di``, ``xsa_dib``       14.8 each
``pre_b``                     13.8
``csel0`` to ``csel3``        10.5 to 11.3
``sae_b``                     10.9
``xsa_setb``, ``xsa_resetb``  10.1, 10.7
``sel_b0`` to ``sel_b3``      8.3 to 8.4
============================  ============

At 1.8 V these come to about 0.4 pJ a slice in a read, about 1.6 pJ for the four, which is most of the rise.
The macro also still carried its 9 fF estimates for the control lines across the four slices, which the
extracted slices now hold themselves.

The second attempt at the limit took two steps in the control and the macro. The last two delay segments
(``tf`` and ``tg``) serve writes only, so a NAND of ``te`` and ``wrm`` now feeds them and a read stops the
chain at ``te``. The control-line estimates in the macro fell from 9 fF to 2 fF, the run from the control's
drivers to the edge of slice 0. A read then cost 6.52 pJ and an idle cycle 0.34 pJ (same bench and corner),
and the access at ss was 4.32 ns with a split of 164 to 166 mV (``signoff sim`` of the ``access`` bench),
against 4.34 ns before. The limit is far off. What remains is the slice's wire and the four sense
amplifiers, whose integration nodes discharge fully in every read. Both live in the drawn slice.

The same deck run once more with an operating point in place of ``uic`` (``ngspice -b`` on a copy of the run
folder) gave 6.5155 pJ a read and 0.3439 pJ an idle cycle, against 6.5160 and 0.3439 pJ with ``uic``. The
start does not move the figure on these netlists, so the earlier gap of 4.55 against 4.32 pJ on the
schematic slice was not reproduced, and its cause stays unknown.

The third attempt shortened the slice's own wire on ``sae``, ``sae_b`` and ``pre_b`` (see "Switched wire
capacitance of the drawn slice" below). With it and the two control steps, a read costs 6.45 pJ and an idle
cycle 0.34 pJ at tt, and the access at ss is 4.28 ns with a split of 154 mV (``signoff sim`` of the
``energy`` and ``access`` benches, extracted slice, merge commit ``aafc78b``). Three attempts have taken
0.23 pJ off 6.68. The limit needs a different sense amplifier, one whose integration nodes stop short of
ground once the latch has decided, and a slice whose data lines and integration nodes carry less wire. Both
are a redesign of the drawn slice, so the row stays in ``signoff/pending`` with this figure.

Read energy by net
------------------

The read energy missed its limit by more than twice after three attempts on the landed slice (6.45 pJ at
tt against 3 pJ, see "Read energy on the extracted slice" above), so the redesign began with a budget of
the read, net by net, that names where the energy goes.

The energy of a read is the charge that the macro's supplies put on each net that switches. The budget
takes every net under the macro instance and the four ``dout`` pins, adds its capacitance, and charges it
at VDD for each volt that the net rises in a read. The rises are averaged over the eight read cycles of the
energy bench, so the budget and the bench see the same cycles and the same deck.

Capacitance of a net
~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~

A net's rise in a read is the sum of its upward moves, where a reversal of less than 20 mV counts as
ripple and not as a move. A rise of at least a fifth of VDD counts as a toggle in the table of nets.
Energy is capacitance times VDD times the rise, so a bitline that falls by its split and is restored
costs C VDD times the split, and a full-swing phase costs C VDD squared for each time it rises.

Parts
~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Budget of the redesigned read
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The redesign took the changes that the landed budget named, part by part: integration nodes without the
always-on ballast units and a trim bank steered by its most significant bit (``di`` and ``dib`` from 38 fF
to 17 fF), a tail cut once the latch has decided, one read phase for each column group from the control in
place of ``pre_b``, ``rd`` and ``sae_b`` re-gated in every column, a mux that stays off from ``sae`` to the
next precharge, a delay chain of three taps, registers on one clock pair, ``cs`` falling on ``sae``'s tap
and a compact redrawn slice. The same bench on the redesigned macro (``signoff sim signoff/lovage.toml
energy_breakdown --corner tt``, commit ``0b2b7f2`` with the budget's names of commit ``b0c4085``, extracted
slice) gives 5.4213 pJ a read in the bench and 5.827 pJ by net, 7.5% above it:

========================================================  ===========  ===========  ===========
Part                                                      Budget (pJ)  Landed (pJ)  Now (pJ)
========================================================  ===========  ===========  ===========
clock, registers and the delay chain                      0.50         0.80         0.69
decode and the global phases                              0.80         2.01         2.35
column gating and headers in the slices                   0.35         1.62         0.78
bitlines and data lines                                   0.10         0.70         0.59
amplifiers                                                0.50         1.46         1.06
output latches and ``dout``, all four bits toggling       0.35         0.30         0.34
write drivers                                             0            0.00         0.00
total by net                                              2.60         6.89         5.83
energy bench                                                           6.45         5.42
========================================================  ===========  ===========  ===========

What each change bought, from the two tables: the amplifiers' smaller integration nodes and the cut tail took
0.40 pJ (``di`` and ``dib`` now 0.054 pJ each in a slice, ``setb`` and ``resetb`` 0.05 each); moving the read
phases from the slices to one driver for each column group took 0.84 pJ out of the slices' gating and put 0.34
pJ into the global phases, 0.50 pJ net; the shorter chain and the shared clock pair took 0.11 pJ; ``cs``
falling two gates after the mux shuts on ``sae``'s tap cut the bitline swing by about 0.3 V (to 0.88 to 1.11 V
at tt, access bench, same commit), and the bitlines and data lines 0.11 pJ. The bench fell by 1.03 pJ.

The read still costs 2.4 pJ more than its limit, and the budget names where: the global phases are 1.55 pJ
over their share. Their dearest nets are the four ``cs`` lines (80 fF each, 0.30 pJ), the four ``sel_b`` lines
(about 62 fF each, 0.24 pJ), ``sae`` (65 fF, 0.22 pJ), the four ``rdc`` lines (about 52 fF, 0.18 pJ), the four
``pre_b`` lines (about 35 fF, 0.13 pJ), ``wlb15`` (0.11 pJ) and the control's own phase nets ``window``,
``muxen``, ``tas``, ``wlen`` and ``csen`` (18 to 25 fF each, full swing, 0.33 pJ together). Split another way,
from the same run's saved nodes, the decode and phase part is 0.84 pJ of the control's own internal nets (the
phase gates and buffers, ``window`` 25 fF, ``muxen``, ``tas`` and ``csen`` 18 to 19 fF each, which fan out to
four large NAND gates apiece), 1.23 pJ of global lines (``cs`` 0.30, ``sel_b`` 0.24, the precharge lines 0.22,
``sae`` 0.22, ``rdc`` 0.18, ``wlen`` 0.06) and 0.28 pJ of row decoder, ``wlb`` and local word line; the clock
part is 0.18 pJ of delay chain and 0.52 pJ of clock, registers and clock gates (``gck`` 41 fF and ``gckb`` 27
fF). Smaller phase gates in the control would take perhaps 0.1 to 0.2 pJ, a tenth of the gap or less, so they
were not tried as a fourth tweak. Then come the amplifiers (0.56 pJ over), the bitlines and data lines (0.49
pJ over, most of it ``dl`` and ``dlb`` at 37 fF with a 0.55 V swing) and the slices' gating (0.43 pJ over).
Meeting 3 pJ needs the global phase lines shortened or swung below the rail, and a data line that does not
discharge by half a volt; these are changes of the array and the column plan, not of one device, so
``read_energy`` stays in ``signoff/pending`` with 5.42 pJ.

The same run splits the supply current by function, and those parts add up to the bench's figure:
control 2.77 pJ, row decoder 0.24, column headers 0.60, slice column gating 0.21, bitline precharge and mux
0.14, write driver and data-line precharge 0.04, sense amplifiers 0.94, output latches and ``dout`` drivers
0.37, VDDC -0.19, and the charge returned into VDD and VDDC, which the bench does not credit, 0.10 and 0.20.

The extracted slice leaves the tail's two stop nodes (the schematic's ``foot0`` and ``foot1``) under Magic's
names, which the budget first stopped on; the amplifiers' part now names them by their drawn place, so a
redrawn amplifier stops the budget again until its names are added.

The budget runs as one command on whatever the netlists hold::

    signoff sim signoff/lovage.toml energy_breakdown --corner tt --out build/breakdown

It prints each supply part, the bench's figure (``pj_per_read``), each part of the budget by net, their sum
and its difference from the bench (``budget_error_pct``), and writes the two tables with the 80 dearest nets
to ``budget.rst`` in the run folder. No row reads the bench, so the sign-off does not run it. It took 4.5
CPU minutes at tt (``/usr/bin/time``, same run).

Failures met in the redesign of the read
----------------------------------------

``cs`` against the bitline. ``cs`` couples into ``bl`` of its column alone (the local word line's pfet
source sits on it). With ``cs`` falling on ``sae``'s tap while the read mux was still open, that charge
reached the amplifier and cancelled the split of a stored 1 (access bench, tt and ss, schematic of the
control with the extracted slice). ``cs`` now falls after the mux has shut: first four gates behind it,
then two, which still reads every word and cut the bitline swing by about 0.3 V at tt and ss.

``cs`` too soon. A first cut of the control in which ``cs`` fell too soon gave a local word line of about
0.1 ns and no split at all. ``cs`` now falls from the sense tap ``tc`` through a gate and two inverters
(``csen``), so the local word line stays open from ``tb`` until just after ``sae`` rises.

Thresholds above VDD/2. The bench's clock driver kicks the clock pin about 0.1 V over its rail for 20 ps at
each falling edge (1.925 V at tt), and the macro figures first took half of the clock's peak as VDD/2. That
put every access and word threshold 60 mV high, and made the cell supply's shortfall at the local word
line's rise read 373 mV against 248 mV on the header of that time. The figures now take VDD from the supply
node (access bench, tt and ss, extracted slice).

Transient run twice. A deck with ``.meas`` lines and a ``.control`` block ran its transient a second time
after the control block: the energy bench at tt took 614 s of CPU with two analyses and 320 s with one, with
the same 6.4513 pJ a read. The energy and leakage decks now quit at the end of their control blocks.

Trim step on the compact amplifier. With the amplifier redrawn compact, the integration nodes fell to about
17 fF and the step moved with them. A tail of 1.2/0.3 left a step of 2.24 mV at ss, under the plan's 2.3 mV,
and so did a trim unit of 0.27 um (2.16 mV at ss); the tail is 1.6/0.3 in two fingers and the unit 0.42/0.28
(trim bench at ss, 30 samples, extracted slice). The step is now 3.43 to 3.54 mV at tt, 2.53 to 2.62 at ss,
4.16 to 4.31 at ff, 3.12 to 3.23 at sf and 2.67 to 2.78 at fs (clean-clone ``.ci/run`` at commit ``1f9fd03``),
inside the plan's window except at ff, where it is 0.3 mV above; the ratio of ff to ss is 1.65.

Bitline swing after ``sae``. The access bench's bitline swing in a read (0.88 to 1.11 V at tt) is still
several times the split at ``sae``, but the cell makes little of it now. In the ``timing`` bench's read of
address 63 at tt (``signoff sim timing --corner tt``, commit ``1f9fd03``, extracted slice) ``sae`` crosses
VDD/2 1.71 ns after the edge with ``blb15`` at 1.43 V and ``bl15`` at 1.85 V. As ``cs3`` falls over the next
0.2 ns, ``bl15`` falls to 1.48 V and ``blb15`` to 1.01 V, and both then hold until the precharge: about 0.37 V
of each bitline's fall is the coupling of ``cs``'s fall into the floating bitlines (through the local word
line and the access gates, and the ``cs`` wire beside them), and only about 0.05 V is the cell's pull before
the local word line drops. The precharge restores that coupled charge in every read, which is a share of the
0.25 pJ that the budget gives the bitlines of the four columns. Letting ``cs`` fall while the precharge is on
would remove it but would keep the word line open until the precharge, which is the cell pulling that the
design review's H5 removed; the coupling is left as it is and named in the budget's bitline part.

Residue after the calibration state changed. With calibration taken as a read without a word line, the worst
residue at tt was 0.68 step while the trim bench drove the column select from its own sources, and 0.83 step
once it drove the slice's own phases from the control's timing (same bench, 30 samples, commits before and at
``0b2b7f2``). The shift between calibration and read is 0.29 to 0.51 step at tt; how much of the worst residue
it makes, and how much the search's own half step, is not separated yet. In the clean-clone ``.ci/run`` at
commit ``1f9fd03`` the worst residue is 0.83 step at tt, 1.30 at ss, 0.83 at ff, 0.84 at sf and 1.05 at fs,
with shifts of 0.22 to 0.56 step, so the plan's 0.75 step is missed at every corner and stands in
``signoff/pending``; the trimmed offset row is met (3.53 mV at worst, at ff).

Step settings of the pattern benches on the redesigned read
-----------------------------------------------------------

The eight pattern runs were 169 of the 227 CPU minutes of the clean-clone run at commit ``eda8e50``. A pattern
bench may run at the coarsest settings whose words, split at the amplifier's inputs at ``sae`` (within 10%)
and decision margin match a fine reference. ``python3 -m lovage.steps`` cuts a pattern deck that ``signoff
sim`` left to writes and reads of eight words of the last two rows, keeping its netlist, models and initial
state, and runs each setting once under ``/usr/bin/time`` on one thread. The reference has ``reltol`` 1e-4,
``chgtol`` 1e-15, ngspice's default bypass and a 50 ps step ceiling; every other setting has a 0.5 ns ceiling,
except the last, which has 1 ns. The deck is the checkerboard at tt of commit ``0b2b7f2`` (extracted slice),
and the split is that of bit 3:

=============================================  ======  ===========  ==================  ==============  ================
Setting                                        CPU s   Words right  Split at sae (mV)   Latch margin    Largest ``dout``
                                                                    and worst change    (ns, worst)     edge shift (ps)
=============================================  ======  ===========  ==================  ==============  ================
reference                                      727     8 of 8       107 to 122, 0.0%    4.085           0
``bypass=1`` (the old pattern setting)         125     8 of 8       120 to 147, 24.9%   3.954           163
``bypass=1 chgtol=1e-15`` (the access bench)   217     8 of 8       106 to 124, 4.4%    4.073           36
no bypass                                      137     8 of 8       120 to 147, 25.0%   3.955           163
``reltol=2e-3``                                97      8 of 8       54 to 145, 49.5%    3.641           229
``reltol=2e-3 chgtol=1e-15``                   138     8 of 8       109 to 125, 6.6%    4.085           78
``chgtol=3e-15``                               167     8 of 8       112 to 126, 9.3%    4.084           60
``chgtol=5e-15``                               148     8 of 8       114 to 131, 15.5%   4.108           67
``chgtol=5e-15 method=gear``                   190     8 of 8       107 to 124, 4.7%    4.085           44
``chgtol=2e-15 trtol=14``                      140     8 of 8       110 to 128, 15.1%   4.091           129
``reltol=2e-3 chgtol=1e-15``, 1 ns ceiling     157     8 of 8       109 to 125, 5.1%    4.098           70
=============================================  ======  ===========  ==================  ==============  ================

Every setting read the eight words, but the old pattern setting put the split a quarter above the
reference's and the decision margin 0.13 ns short, so it was too coarse for the redesigned read. The
cheapest setting within 10% is ``reltol`` 2e-3 with ``chgtol`` 1e-15 at 0.5 ns, 10% dearer than the old one,
and the pattern benches now run at it. The whole checkerboard pair at tt (tt and the 1.5 V row) took 27.1
CPU minutes at the old setting (``signoff sim checkerboard --corner tt``, ``/usr/bin/time``, same commit).
The study was run at tt on the checkerboard deck only; the other corners and patterns were not cut.

Sign-off CPU time on the extracted slice
----------------------------------------

With the extracted slice in the macro, single ``signoff sim`` runs on 8 cores took these CPU times
(``/usr/bin/time``, user seconds over all of a command's ngspice runs):

================================  ============  ============
Bench and corner                  ngspice runs  CPU minutes
================================  ============  ============
checkerboard, tt and tt at 1.5 V  2             48.8
checkerboard, ss and ss at 1.5 V  2             48.0
energy, tt                        1             16.0 to 16.9
access, ss                        1             3.9
leakage, ff                       1             1.9
trim, sf                          30 samples    10.2
================================  ============  ============

That puts the whole sign-off near 300 CPU minutes: eight pattern runs at about 24 each, five trim corners
at about 10, energy 16, five access runs at about 4, the cell benches about 17, and the slice's own checks.
The budget is 150, and a two-core machine cannot finish inside CI's 120 minutes.

The third recorded attempt followed the plan's hint that fewer sequential edges a cycle cut time points. A
read now stops the delay chain at ``te``, so the two write-only segments no longer switch in reads (see
the read energy notes above). The checkerboard at tt went from 11,898 to 11,797 time points and its pair of
runs from 2,930 to 2,987 CPU seconds, so nothing was gained. The segments switched after the read's own
edges, where the step had already grown to its ceiling.

The cost is set by the netlist. The macro holds about 3,400 kit devices (2,048 in the array, 259 in each
extracted slice), and on the 17-cycle cut of the checkerboard deck (schematic slice) 78% of the transient time
went to evaluating them (191 of 246 s, ``rusage``), at about 92 time points a cycle and 5.6 Newton iterations
a point. Meeting 150 CPU minutes would need each pattern run under about 8 CPU minutes, a third of today's,
and the tolerance study above found no setting that cheap whose words and edges stay near the reference. The
rows ask for the whole macro at every corner, so the budget stays listed as out of reach with its best figure.

The clean-clone run of ``.ci/run`` at commit ``2072e59`` then took 329 CPU minutes (``/usr/bin/time``) and
68.6 minutes of wall time on 8 cores, with 224 of those minutes in the eight pattern runs.

The clean-clone run of ``.ci/run`` at commit ``1f9fd03``, on the redesigned read with the pattern benches at
the step study's setting, took 191 CPU minutes (11,249 s of user and 211 s of system time, ``/usr/bin/time``)
and 46.4 minutes of wall time on 8 cores with five runs at a time. The eight pattern runs took 145 of those
minutes (16.4 to 20.4 each), the trim bench 15.9 for 150 samples and the access bench 11.6 for five corners.
The redesigned slice holds fewer devices than the landed one (195 against 259 extracted), and each pattern
run fell from 24 to 33 CPU minutes to 16 to 20. The whole run is within the 200 minutes that a two-core
machine finishes inside CI's 120, and over the 150 budgeted, which stays in ``signoff/pending``.

Cell supply late for the word line
----------------------------------

The model bench's first read deck followed the slice bench, which raises ``rd`` 0.7 ns before the word line.
There the column's cell supply ``vc`` stood at only 1.50 V at tt when the word line opened and reached
1.78 V about 3.5 ns later: the header's gate switches about 0.6 ns after ``rd``, and ``vc`` then rises with a
time constant near 1 ns. The plan wants ``vc`` at VDD before ``lwl`` rises, so the read deck of the model
bench now raises ``rd`` 3 ns ahead (``vc`` 1.799 V when the word line opens). The macro's control raises
``rd`` one delay segment, about 0.27 ns at tt, before the word line, so its reads most likely open the cell
with ``vc`` close to VDDC.

The ``timing`` bench (the access sequence with the word line, column select, cell supply and bitlines of
row 15 and physical column 15 saved, ``signoff sim`` at tt, extracted slice) confirms it. In the read of
address 63, ``cs3`` rises 1.15 ns after the edge, the word line opens at 1.62 ns with ``vc15`` at 1.53 V,
``sae`` rises at 1.80 ns with ``vc15`` at 1.59 V, and ``vc15`` peaks at 1.81 V only at 3.1 ns. Every read
therefore senses the cell at a supply close to VDDC, and the read SNM row at 1.62 V does not describe it.
The reads still return every word at every corner. Raising the header a segment earlier, or opening the
word line later, would cost access time, and neither was tried in this session.

Model split at the skewed corners
---------------------------------

The first cut of the model predicts the data-line split at ``sae`` from the cell's read current, the
bitline and data-line capacitance measured by a known charge, and the integration time of the transistor
read. Against the transistor read of the extracted slice it is within 7.1% at tt, 6.0% at ss and 0.03% at
ff, but 28.5% off at sf and 25.1% at fs (``signoff sim`` of the ``model`` bench, one run a corner). The
measured data-line capacitance moves from 83 fF at ff to 192 fF at ss, more than wire and junctions
explain, so the charge measurement most likely includes a non-linear part, such as the amplifier's floating
tail. The close figure at ff may be partly luck. The cause at the skewed corners was not found in this
session.

Switched wire capacitance of the drawn slice
--------------------------------------------

The read energy on the extracted slice was 6.68 pJ at tt, against 4.55 pJ on the schematic slice, and most
of the difference is wire on nets that switch in every read. The slice layout was reworked to shorten that
wire without touching the sense amplifier's matching. ``sae`` now rises at the right edge of the slice
instead of the left, and the ``sae_b`` inverter sits at the right edge of the write driver, so ``sae`` and
``sae_b`` no longer run across the write driver and ``sae_b`` drops to the column selects beside its
inverter. The ``pre_b`` strap moved to the left edge that ``sae`` left free. In the release block the
``release_b`` tracks now lie between ``pre_b`` and the four full-width ``csel`` tracks.

Each shared control keeps one track from edge to edge for abutment (``sae`` in the latch pfet channel,
``pre_b`` and ``csel`` in the release block). ``dl`` and ``dlb`` keep their full-width tracks in the
bitline channel, because a trimmed pair would cross the verticals of column 0 on one side and of column 3 on
the other, and those switch in a read of their column.

The old ``sae`` wiring was balanced on ``dl`` and ``dlb`` by accident. Inside the sense amplifier ``sae``
coupled 0.564 fF to ``dl`` and 0.490 fF to ``dlb``, because the tail's gate li crosses ``dl`` below the
``sae`` track and the ``dl`` gate li crosses the ``sae`` track. The ``sae_b`` inverter beside the ``dlb``
riser made up the difference. With that inverter moved, an li stub above the ``sae`` track now crosses
``dlb`` and ``resetb``, and the ``dlb`` gate li runs on past the ``sae`` track. The stub sits 0.1 um left of
centre, which brings the two couplings to 0.6015 and 0.6017 fF.

Totals for each net are the sums of every extracted capacitor that touches it (``signoff run
signoff/slice.toml``, netlist ``build/signoff/slice/netlists/lovage_slice.spice``, extracted slice). The
layout before is commit ``e659dbb`` and the layout after is commit ``1b05590``.

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - After (fF)
   * - ``sae``
     - 18.93
     - 15.32
   * - ``sae_b``
     - 10.91
     - 8.04
   * - ``pre_b``
     - 13.76
     - 13.18
   * - ``csel0`` to ``csel3``
     - 10.49 to 11.33
     - 9.94 to 11.31
   * - ``dl``, ``dlb``
     - 18.62, 18.58
     - 18.55, 18.61
   * - ``xsa_di``, ``xsa_dib``
     - 14.77, 14.89
     - 14.76, 14.90
   * - ``xsa_setb``, ``xsa_resetb``
     - 10.09, 10.65
     - 10.09, 10.65
   * - ``sel_b0`` to ``sel_b3``
     - 8.34 to 8.44
     - 8.39 to 8.44

The integration nodes are unchanged, so the trim step is too. With 30 samples at ss (``signoff sim
signoff/lovage.toml trim --corner ss``, extracted slice) the step averaged 1.25 mV before and 1.28 mV after,
the worst trimmed offset was 3.25 mV before and 3.34 mV after, and the offset sigma before trim rose from
4.52 to 4.96 mV. The read energy after the change is 6.62 pJ at tt (``signoff sim signoff/lovage.toml energy
--corner tt``, extracted slice). The figure before the change was not rerun here. The trim bench was not run
at the other corners, and the access bench was not rerun.

A shorter ``sae`` was tried and not kept. With the ``sae`` spines moved from 5.0 um to 1.1 um beside the
centre, so that they come up beside the tail, ``sae`` fell to 12.92 fF on the extracted slice. The track in
the latch pfet channel then faces ``setb`` alone between the spines, since ``setb`` lies below ``resetb``
there, and ``sae`` coupled 1.30 fF to ``setb`` against 1.09 fF to ``resetb`` (1.78 and 1.68 fF before). At
ss the mean offset before trim moved from 0.44 to 3.12 mV, and one sample's search ended on a 3 mV bracket.
With that track left open between the spines, ``sae`` was 12.61 fF, the two couplings were 1.12 and 1.01 fF,
and the mean offset returned to 0.44 mV. The offset sigma before trim then rose to 5.36 mV and the step fell
to 1.22 mV, so the worst trimmed offset reached 4.52 mV, with one sample beyond the trim range at code 0
(same trim bench at ss). Across the three layouts the offset sigma at ss rose as the ``sae`` load fell
(4.52, 4.96 and 5.36 mV), which suggests that the offset depends on the ``sae`` edge rate. The
change waits until that dependence is understood.

Model of the split behind the read mux
--------------------------------------

On the redesigned slice the model missed by 73 to 327% at every corner (clean-clone ``.ci/run`` at commit
``1f9fd03``), because it took I t / C, which is the bitline's split, while the mux and the data line hold the
amplifier's split to about a third of it. A two-capacitor form with the measured capacitances and mux
conductance was still 38 to 134% high. The cell's current follows the slow rise of its local word line (at ss,
8.8 fC had reached the lines by ``sae`` against I t = 12.8 fC), and the read mux shuts as ``sae`` rises. The
model now takes the cell's current from the cell's own sweep against its word line, and the mux's conductance
from its gate and the lines' level.

Releasing precharge 0.7 ns before the pull did not move the transistors' split (155.8 to 155.4 mV at tt):
the precharge had not been feeding the read. The charge measurement's first sample had been caught in the
release kick instead (``blb`` rose 38 mV inside the open-mux window). Every pull now starts from a settled
precharge level, 20 ps after which the first sample is taken.

A differential bitline measurement let an equalizer fault move the model. With the equalizer left on, the
pair's difference barely fell, the bitline read 932 fF, and the model fell with the transistors. The bitline
is now taken from the common fall of the pair, which an equalizer cannot move (22.8 fF, against 23.2 fF
differential at tt). The data line is taken from its own pull, differentially, because ``dl`` and ``dlb``
couple by about 8 fF through wire and the input pair.

The mux's dependence on the lines' level alone left ss and sf at -11 and -14%. Two more terms came from the
waveforms. As ``sel_b`` rises, the pulled side's mux pinches off first while the other side still releases
channel charge (0.62 to 0.67 fF). ``cs`` dips 35 mV at ss as the local word line draws on it, and couples into
``bl`` through the 4.92 fF of array wire between them. With both terms the model lies within 0.4 to 7.8% at
the five corners (model bench, extracted slice).

The model's trim step was 2.3 to 2.5 times the trim bench's, because it counted about 8 fF on each
integration node (wire and off channels). The admittance of the extracted nodes at 100 MHz, biased as in
integration, gives 14 to 16.5 fF. The nodes also couple through the tail, so the common-mode value (15.3 fF at
tt) is used, since both nodes fall together in integration. The step now lies 4 to 14% above the trim
bench's, which takes gm/ID at one bias point.

ngspice's ``wrdata`` read ``v(xcell.lwl) -i(vbl)`` as one difference and wrote two columns, so the current is
made a vector with ``let`` first. A ``.meas integ`` line prints ``from=`` and ``to=`` after its value, which
the bench's figure reader now accepts.

Failures met in the search through d_cosim and the model fault
---------------------------------------------------------------

The trim bench drives the slice's trim pins from the SystemVerilog search through d_cosim, with Icarus
through ivlng. A second ``tran`` in the same ngspice run set the cosimulation up again, but Icarus did not
restart: the log reported no ports, the outputs stayed at zero and ngspice exited 0. The search is now its own
run, and the bisections a second run in the same folder from the logic's code. Both decks place the kit's
devices in the same order, both list every device's ``delvto``, and the bench fails where the two lists
differ, so both runs carry the same mismatch sample.

A ``meas`` at the transient's last point fails as out of interval and leaves the vector at its previous value,
so the chosen code read 11 while the pins held 10 (tt, sample 4). The error went to standard error, which the
bench did not read. The final code is now read from the vector's last point, and the bench fails on an error
in either stream.

ngspice lowers ``trtol`` to 1 whenever an XSPICE device is in the circuit. ``set xtrtol=7`` keeps the
setting that the bisections have always run with.

A hand run of a signoff deck drew a different mismatch sample from signoff's own run (code 7 against 4),
because signoff starts ngspice in HSPICE compatibility. A hand run needs the same ``.spiceinit`` lines as the
``[spice]`` section of the configuration.

The model fault was to collapse the transistors' split by gating the column's equalizer from a phase that
stays on through integration. With ``sel_b`` on its gate, the split at the amplifier's inputs fell by only 22
to 34% (155.8 to 112.4 mV at tt, model bench), because the 0.42/0.15 equalizer, under half a read mux, carries
only part of the cell's charge across in the 143 to 177 ps of integration. Any phase that is low through
integration gives the same split at ``sae``, since the mux isolates the amplifier once ``sae`` rises. A patch
to the layout script alone failed LVS on the gate counts of ``pre_b`` and ``sel_b``, so the fault patches the
script and the column schematic together and rebuilds the slice. The model takes the bitline from the pair's
common fall, which the equalizer cannot move, so under the fault its capacitances and its split stay put
(157.2 mV at tt against 157.0 clean) while the transistors' split falls (156.2 to 114.2 mV). In the
clean-clone ``.ci/run`` at commit ``9291fd4`` the fault failed ``model_split`` at four corners of five (13.9
to 53.6%, worst at ff), where the clean slice gives 0.5 to 8.3%.

Amplifier's offset depended on its last decision
------------------------------------------------

The first trim bench through d_cosim moved the worst trimmed offset at ff from 3.53 to 4.88 mV (30 samples,
``signoff sim`` at commit ``40e87e2``), and the residue to 1.13 steps. The search's calibration cycles run
back to back, while each bisection of the offset starts from a DC operating point. After ``sae`` falls, the
amplifier's tail recharged only through the input pair in subthreshold: it stood at 1.41 V at DC and at
1.17 V after a decision at tt, and was still recovering 20 ns later. The amplifier's threshold therefore
depended on how long ago it had last fired, so the search kept trials that a read after idle did not
support. Longer clock periods in the bench (up to 20 ns) gave the same decisions.

Two minimum pfets (0.42/0.18, one in each half of the reset row) now hold the tail at VDD while ``sae`` is
low, so the tail stands at VDD on every rise of ``sae`` (1.9799 V on each of four cycles at ff). The worst
trimmed offset fell to 3.49 mV at ff, 3.32 at tt, 3.46 at ss, 3.04 at sf and 2.65 at fs (30 samples a corner,
``signoff sim`` on the extracted slice). The tail now falls from VDD before the input pair conducts in every
decision, which costs 0.11 ns of access at ss (4.18 to 4.29 ns) and 0.16 pJ a read at tt (5.42 to 5.58 pJ,
energy bench). The old figures had relied on a tail still low from the previous read. The longer decision
also lets the data line catch up: at the crossing of ff, 1.62 V and 85 C the split at the amplifier's inputs
rose from 78 mV, under the plan's floor of 80 mV, to 84 mV (``make crossings`` at commits ``b6e6bfc`` and
``9291fd4``).

The read-energy budget by net on the same netlists (``signoff sim signoff/lovage.toml energy_breakdown --corner
tt`` at commit ``0e8e734``, whose netlists are those of ``9291fd4``, 4.4 CPU minutes) puts the cost in the
tails: each amplifier's tail (18.6 fF) now swings 1.76 V every read, 0.059 pJ apiece, and the amplifiers'
part rose from 1.06 to 1.20 pJ. The budget sums to 6.02 pJ against the bench's 5.58 (+7.9%), with the
decode and global phases at 2.37 pJ, the clock part at 0.69, the slices' gating at 0.78, the bitlines and
data lines at 0.63 and the output at 0.34.

The first drawing lengthened the tail track out to the new pfets, and extraction gave 2.08 fF from the tail
to ``di`` against 1.87 fF to ``dib``, because the latch's common-centroid row runs the ``di`` track 1.3 um
further out than the ``dib`` track. Each drop now jogs on met3 over the latch row and lands inside the
track's own span, which leaves 0.06 fF between the two.

The residue still leans positive (up to 1.33 steps at ss). In calibration cycles ``dl`` - ``dlb`` at the
half-swing point of ``sae`` is +0.6 to +2.9 mV, because ``sae``'s edge kicks both data lines up by about 37 mV
with about 5% asymmetry, and the sample falls inside that kick. That is a separate cause, present before
the tail reset, and is listed in ``signoff/pending``.
