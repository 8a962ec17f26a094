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

The cell reads with about 120 uA at tt, and the control holds the word line 0.41 ns before ``sae``, so the
split at ``sae`` is about 1.05 V (``access`` bench, tt) against a budget of at most 0.4 V. Reads are correct,
but the bitlines swing further than they need, which costs read energy and takes the split out of the range
where the model is close to linear. The split window is set by ``lsplit`` in the control's delay chain and
can shrink by about 0.25 ns before ss runs short of the 80 mV floor. Not changed yet.

Column select falls on a floating bitline
-----------------------------------------

``cs`` couples about 4.9 fF into ``bl`` of each column. In a write, ``wen`` releases the written bitline
before ``cs`` falls, so the bitline, held at 0 V, is pushed about 0.3 V below ground until precharge returns
0.14 ns later (array check at tt). The pattern benches run through this, and any disturbed cell would read
back wrong. Moving the fall of ``wen`` after that of ``cs`` is the fix if a pattern shows a disturb.

Read energy of the periphery
----------------------------

The control block alone draws about 2.9 pJ a read at tt with its own bench loads (``control`` bench), of
which the ``cs`` line and its drivers take 0.7 pJ, the delay chain 0.45 pJ, the flip-flops 0.34 pJ and the
row decoder 0.34 pJ. The four sense amplifiers add about 1.3 pJ, because their internal nodes and trim banks
swing rail to rail. This is over the 2.3 pJ budget before the array and slices are counted. The
whole macro takes 4.15 pJ a read (``energy`` bench, tt, ``signoff sim``) against the 3 pJ limit, so the row
stands in ``signoff/pending``. A lighter ``cs`` line, a shorter delay chain, a smaller split and a trim bank
with less swing are the candidates. No attempt at the limit has been made yet.

Standby leakage
---------------

With the clock stopped the macro draws 7.7 uA from VDD and 0.25 uA from VDDC at ff, 1.98 V and 85 C, which
is 31.0 nA a bit against the 5 nA limit (``leakage`` bench, ``signoff sim``). The cells on VDDC are not the
problem. The bitlines stay precharged to VDD in standby, so every cell leaks through the access device on
its low side, and the 1,300 periphery devices are never gated. Letting the bitlines float or sit at VDDC in
standby, and gating the periphery's supply, are the candidates. No attempt at the limit has been made yet.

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
the reference, because the tolerance, not the ceiling, sets the error. The access bench, which measures
edges, runs at ``reltol`` 1e-4 with a 0.5 ns ceiling (3.3 ps). The pattern benches only count the words at
the strobe, 9.5 ns after each edge, so they run at the default ``reltol`` with a 0.5 ns ceiling and
``bypass=1``: their edges may move by up to about 100 ps, and ``reltol`` 1e-4 would cost about 2.4 times as
much on the runs that take most of the sign-off.

Trim bench rebuilt the models on every decision
-----------------------------------------------

Each ``alterparam`` followed by ``reset`` rebuilt the kit's models, about 1.7 s, against 0.3 s for the
transient itself. Every level of the trim bench is now changed with ``alter``, so no decision resets the
circuit. A strobe of ``dout`` 1.3 ns after the start was too early (``dout`` had not settled and the search
picked the wrong code), and the bench now fails any decision whose ``dout`` lies between the rails.

Moving ``.option reltol`` changed the mismatch draw of the same seed (sample 1 at tt went from 9.2 to
2.2 mV at mid-code), so figures of runs whose decks differ in their options are not compared sample by
sample.

Ideal data-line capacitors in the drawn slice
---------------------------------------------

The slice schematic carried ``cdl`` and ``cdlb``, 6 fF each, as estimated wire loads. LVS of the drawn slice
refuses ideal elements that the layout cannot hold, so they were taken out once the slice was drawn, and the
extracted netlist carries the wiring instead (17.7 and 17.5 fF on ``dl`` and ``dlb``, ``signoff extract``).
