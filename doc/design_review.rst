Design review
=============

The plan was reviewed before design work began, by reading and hand calculation. A second reading of the
plan added three cases (C1 to C3). Each finding is listed with the case that fails, its severity, the fix
that the design carries and the test or run that covers it. Where the covering part is not built yet, the
row names the part and the finding stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The nfet threshold sigma was taken as 3.4 mV um over the root of the area, but the kit multiplies it by
       three geometry factors, which gives 55 mV at 0.42/0.15. A near-minimum cell then misses read SNM and
       write trip at mean minus 3 sigma.
     - serious
     - Access devices 0.84/0.15 and pull-downs 1.0/0.15 in the cell. Sense-amplifier input pair and latch sized
       by the same expressions.
     - ``read_snm``, ``write_trip`` and ``half_select_snm`` with 30 samples at five corners.
   * - R2
     - One minimum trim unit on a 10 fF node moves the offset by 5 to 16 mV, and a sign-driven search leaves up
       to a whole step.
     - serious
     - Unit of two minimum channels, so a half unit exists. Node capacitance and tail current set the step.
       The half unit now switches with calibration (C3).
     - ``trim`` bench prints step and range beside the offsets, 30 samples at five corners.
   * - R3
     - ``trim`` reached the banks unregistered while ``sae`` fired before the inputs moved at the fast corner,
       so a search decided on the old code at ff and the new one at ss.
     - serious
     - ``trim`` is static from the end of the cycle before a calibration cycle to the end of that cycle, and
       the search spends two cycles a bit.
     - ``trim`` bench settles each trial code before it fires. The SystemVerilog search and its assertion are
       not built yet.
   * - R4
     - ``cs`` and ``vc`` switched while the bitlines floated and coupled about 180 mV into one bitline.
     - serious
     - ``cs`` and ``vc`` switch while precharge is on, and precharge is released just before ``wlb`` falls.
       The array's wire loads include the coupling of ``cs`` and ``vc`` to the bitlines, one-sided.
     - ``access`` and the three pattern benches on the array with coupling. ``access`` reads both values of
       the far column.
   * - R5
     - The leakage bench measured a running clock, about 37 uA against a 1.28 uA limit.
     - serious
     - Standby is the clock held low with every input static. The bench averages after settling.
     - ``leakage`` row.
   * - R6
     - ngspice starts undriven cells and latches at their metastable point, where one cell draws 5 to 20 uA.
     - serious
     - Every macro bench sets every cell and output latch with ``.ic``, and reads only words it wrote or set.
     - ``energy`` and ``leakage`` print ``metastable_cells`` and give no figure unless it is zero.
   * - R7
     - Read energy came to 3.0 to 3.7 pJ because the word line stayed on, all precharge toggled and ``din``
       was clocked on reads.
     - serious
     - Word line ends with ``sae``, only the selected group's precharge is released, ``din`` is clocked only
       in write cycles.
     - ``read_energy`` row.
   * - R8
     - CI could not finish in 30 minutes or on two cores.
     - serious
     - Relaxed step ceiling on the long patterns, only the needed nodes saved, ``minutes = 60`` on them.
     - CPU time of each bench is recorded in the README.
   * - R9
     - Flip-flop clock-to-output at ss is 0.72 to 0.79 ns, and ``wlen`` could open the previous row for a
       moment.
     - minor
     - Access re-budgeted to 3.8 ns, ``wlen`` gated after the registered address settles.
     - ``access`` row and the ``address`` pattern, which writes consecutive rows.
   * - R10
     - Periphery leakage was left out of the leakage budget.
     - minor
     - Budget of 2 nA per bit, block by block.
     - ``leakage`` row prints the current of each supply.
   * - C1
     - With ``addr[4]`` wired in place of ``addr[5]`` in a predecoder, aliased words were written with equal
       data, so every pattern passed with half of the rows unused.
     - serious
     - The address pattern writes ``addr[3:0]`` XOR ``{addr[5:4], addr[5:4]}``, so words aliased by a fault in
       either predecoder differ.
     - ``address_typical`` row and ``tests/test_patterns.py``.
   * - C2
     - The meaning of ``dout`` in calibration and the direction of the trim code were undefined between the
       search and the amplifier, so the two could pass apart and fail together.
     - serious
     - Defined in the port table of the README: a higher code raises the offset, and ``dout`` = 1 in
       calibration means the offset is negative, so the search keeps a trial bit on 1.
     - ``trim`` bench at the slice. Replaying its decisions through the SystemVerilog search is not built yet.
   * - C3
     - The fixed half unit was the same in calibration and reads, so a search left up to a whole step, not
       half.
     - serious
     - The half unit is switched by the registered ``cal``: off in calibration and on in reads, so the read
       state sits half a step above the calibration state and the residue is centred.
     - ``trim`` bench measures the trimmed offset in the read state.
