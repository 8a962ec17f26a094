Design review
=============

The plan was reviewed before design work began, by reading and hand calculation. A second reading of the
plan added three cases (C1 to C3). The first whole macro was then reviewed from its own runs (F1 to F6), and
the revised plan once more (G1 to G5), and the drawn macro from its runs and netlists (H1 to H7, with the
lesser items after them). Each finding is listed with the case that fails, its severity, the fix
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
     - Pull-downs 1.0/0.15 in the cell; access devices first 0.84/0.15, now 0.42/0.30, which has about the
       same threshold sigma at half the read current. Sense-amplifier input pair and latch sized by the same
       expressions.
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
     - ``trim`` bench settles each trial code before it fires. The SystemVerilog search's Icarus bench
       (``trim_rtl``) fails any case in which ``trim`` moves during a calibration cycle.
   * - R4
     - ``cs`` and ``vc`` switched while the bitlines floated and coupled about 180 mV into one bitline.
     - serious
     - ``cs`` and ``vc`` switch while precharge is on, and precharge is released just before ``wlb`` falls.
       The array's wire loads include the coupling of ``cs`` and ``vc`` to the bitlines, one-sided.
     - ``access`` and the three pattern benches on the array with coupling. ``access`` reads both values of
       the far column. The ``timing`` bench shows that ``vc`` is still rising when the word line opens
       (1.53 V at tt) and reaches VDD only after the read, which stands in ``signoff/pending``.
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
   * - F1
     - The whole sign-off took 79 minutes on 8 cores and about 380 CPU minutes, over three hours on two cores.
       A kit device sized by an expression keeps every binned model, so each macro run spent 275 s and 3.5 GB
       before its transient.
     - serious
     - Fixed-size gates with literal ``w``, ``l``, ``ad``, ``as``, ``pd`` and ``ps`` on every kit device line.
       The step ceiling is chosen against a fine-step reference, the trim bench runs shorter transients, and the
       macro benches share generated include files.
     - The README's table of CPU minutes a bench from a whole run, and the step comparison in the design notes.
   * - F2
     - Standby leakage was 31.0 nA per bit at ff, set by off pfets of minimum length in the periphery, not by
       the bitlines.
     - serious
     - Every pfet that holds VDD across it in standby is long enough or stacked, chosen path by path, and the
       cell's pull-ups are chosen for leakage and write trip together.
     - ``leakage`` row, which prints each supply's current.
   * - F3
     - A read swung the bitline almost to ground (split above 1 V at ``sae``), and the control block cost
       2.9 pJ a read, so a read took 4.15 pJ. An idle cycle cost 1.2 pJ, and returned charge was credited.
     - serious
     - Split inside its budget, read mux off once ``sae`` rises, ``wen`` falling after ``cs``, drivers sized
       for their loads, delay chain and registers still when ``ce`` is low, no credit for returned charge.
     - ``read_energy`` row with the idle-cycle energy beside it, and ``access`` printing the split range.
   * - F4
     - The search left more than half a step in 58 of 150 samples, because calibration and a read present
       different common modes to the amplifier.
     - serious
     - The trimmed offset is measured as a read presents it, with one input at VDD and the other falling at a
       read's slope, and the split is held in a narrow window.
     - ``offset_trimmed`` row on the extracted slice, and the ``trim`` bench's residue and shift in steps
       for every sample.
   * - F5
     - The trim search and the supply figures had no test that a wrong branch, a wrong window or a factor of
       two could fail, and the access test used ideal edges.
     - serious
     - The search, its parsing and its figures are functions with tests against a comparator of known offset.
       The supply figures are tested on waveforms whose reads, writes and idle cycles draw different currents,
       with a spike before the standby window, and access on finite edges at half the supply.
     - ``tests/test_trim.py``, ``tests/test_supply.py`` and ``tests/test_macro.py``, each seen failing on the
       change it guards.
   * - F6
     - The configuration named a slice bench with no deck, and the documents disagreed with the netlists.
     - minor
     - The stale bench entry is removed. The documents follow the netlists.
     - ``signoff validate`` and the whole ``signoff run``.
   * - G1
     - Once the slice is extracted and flat, a ``.ic`` on ``xm.xs0.xsa.q`` names no node, so every macro
       bench would fail.
     - serious
     - The benches take the latch node paths from one function that follows the extracted names, and the
       metastable check of the energy and leakage benches counts the sense-amplifier latches.
     - ``energy`` and ``leakage`` print ``metastable_latches``. Every macro bench now simulates the
       extracted slice with the flat names. Its first reads failed at four corners because ``sae`` rose too
       slowly under the drawn slice's wire, and a second ``sae`` driver mended that (access 4.32 ns at ss,
       checkerboard 64 words at tt, ``signoff sim`` on the extracted slice).
   * - G2
     - A layout fault without a rebuild, or a schematic fault in a drawn block, changes nothing simulated.
     - serious
     - The layout fault rebuilds the GDS (``build = "make layout"``), and the model fault patches what the
       extracted benches simulate.
     - The layout fault is planted in ``signoff/slice.toml`` with its rebuild and fails ``lvs``. The model
       fault patches the layout script and the column schematic together, rebuilds the slice and fails
       ``model_split``; the model bench prints the model's split beside the transistors'.
   * - G3
     - Longer pfets on every gate would cost about 3.5 pJ a read and slow access at ss.
     - serious
     - Lengths chosen path by path from a block table, with energy, access and leakage rerun together.
     - ``leakage``, ``read_energy`` and ``access`` from the same run.
   * - G4
     - Calibration holds the lines at VDD while a read presents VDD minus half the split, so no single half
       unit centres the residue at every corner.
     - serious
     - A narrow split window at every corner, the offset measured with a real read input, and the shift
       printed in steps.
     - ``offset_trimmed`` row and the ``trim`` bench's shift and residue figures.
   * - G5
     - Driving the trim bench from the SystemVerilog search at the real clock would double its cost, and a
       replay of decisions that the search itself made proves nothing.
     - serious
     - The trim bench drives the slice from the SystemVerilog search through d_cosim at a 5 ns clock, records
       each decision that the transistors make, replays the decisions through the tested Python search and
       fails where the two codes differ. The whole run is held to 150 CPU minutes where it can be.
     - ``trim`` bench at every corner (``logic_code`` and ``replay_code``), ``offset_trimmed`` row, and the
       README's run-time table.
   * - H1
     - A read cost 6.45 pJ at tt against 3 pJ (energy bench, extracted slice), and three recorded attempts
       had taken only 0.23 pJ off it: the cost was in the architecture (ballast trim units on 38 fF
       integration nodes, phases re-gated in every column, a mux that reopened, a long delay chain).
     - serious
     - A budget of the read net by net whose sum is checked against the bench, then the redesign that it
       names: integration nodes without ballast units and a steered bank, a tail cut by the decision, one read
       phase for each column group, a chain of three taps and a compact redrawn slice. A read cost 5.42 pJ
       at tt after the redesign (the clean-clone ``.ci/run`` at commit ``1f9fd03``, extracted slice) and
       5.58 pJ with the amplifier's tail reset (the same run at commit ``9291fd4``), still over the limit, so ``read_energy`` stands in ``signoff/pending`` with the parts that the budget names.
     - ``read_energy`` row, and the ``energy_breakdown`` bench, whose parts add up to it; the budget table in
       the design notes (read energy by net).
   * - H2
     - The cell was read near VDDC: vc stood at 1.53 V at tt and 1.35 V at ss when the local word line rose,
       because the header turned on six gates after ``rd`` and was sized for 40 fF of a 75 fF column.
     - serious
     - The header turns from the registered read mode and column select at the clock edge, with its
       break-before-make, and is 4/0.25. vc is 8.8 to 17.0 mV below VDD when the local word line rises over
       the five corners (access bench, the clean-clone ``.ci/run`` at commit ``9291fd4``, extracted slice).
     - The access bench prints ``vc_below_vdd_at_word_line_mv`` at every corner; ``read_snm`` row.
   * - H3
     - Calibration held the precharge on through integration, a state that no read presents, which left up
       to 2.63 steps of residue at ss.
     - serious
     - A calibration cycle is a read without a word line: precharge and equalize release at the read's tap
       with the lines at VDD, and ``rd``, ``cs`` and ``wlen`` stay low; the trim bench's calibration state
       releases in the same way; the half unit is resized. The shift between calibration and read is now
       0.26 to 0.58 step, but the worst residue is 0.80 to 1.32 steps over the corners (trim bench, 30
       samples a corner, the clean-clone ``.ci/run`` at commit ``9291fd4``), over the 0.75 step allowed.
     - ``trim`` bench: each sample's residue and shift in steps and each corner's worst residue;
       ``offset_trimmed`` row. A corner whose worst residue exceeds 0.75 step stands in ``signoff/pending``.
   * - H4
     - The model bench measured a data-line capacitance that the precharge was still feeding, and took the
       bitline's split as the data line's, so ``model_split`` missed at sf and fs.
     - serious
     - Precharge releases 0.7 ns before the pull, and every sample is taken from a settled level. The model
       carries the data line behind the read mux through the mux's conductance measured in the same deck,
       with the cell's current following its word line. The model's trim step counts the admittance of the
       extracted integration nodes. The design notes (model of the split behind the read mux) hold the
       steps.
     - ``model_split`` row at every corner; the model's tests give the two-capacitor equation known
       answers.
   * - H5
     - The word line stayed open 0.35 ns after ``sae``, so the cell pulled the bitline far past the split that
       sensing used.
     - serious
     - ``cs`` falls two gates after the read mux shuts on ``sae``'s tap, so the local word line drops at once.
       Letting it fall first cancelled a stored 1 by coupling into the bitline. The swing that remains
       (0.61 to 1.36 V) is mostly that coupling after ``sae``, not the cell (design notes, failures met in the
       redesign of the read).
     - The access bench prints ``bitline_swing_min_mv`` and ``bitline_swing_max_mv`` beside the split at
       ``sae`` at every corner; ``read_energy`` row.
   * - H6
     - The output latch set 0.1 to 0.2 ns after ``sae`` fell at ss and ff, a race that the patterns passed by
       timing alone.
     - serious
     - ``sae`` is held until the clock's falling edge, well after the output latch has set, and the tail is
       cut by the latch's decision.
     - The access bench prints ``latch_set_to_sae_fall_min_ps``, which must be positive at every corner (3.42
       to 4.31 ns over the five corners, the clean-clone ``.ci/run`` at commit ``9291fd4``); ``access`` row.
   * - H7
     - The access bench reported the bitline's split (153 mV at ss) while the amplifier saw 41 to 46 mV.
     - serious
     - A smaller input pair and data line, and the plan's 80 mV floor applied at the amplifier's inputs.
       The README names which split each figure is.
     - The access bench prints ``split_amplifier_min_mv`` (dl - dlb at ``sae``) beside the bitline's
       ``split_min_mv`` at every corner: 97 to 133 mV over the five corners, with the bitline's 308 to
       637 mV (the clean-clone ``.ci/run`` at commit ``9291fd4``).
   * - H8
     - Lesser items of the same review: the energy bench reads every word on row 15 with all four bits
       toggling; ``wen`` turned on about 80 ps before the column's release and fought the precharge; a read
       returned about 90 fC into VDDC; the model's trim step left out about 9 fF of devices on the
       integration nodes; R1 still named access devices of 0.84/0.15.
     - minor
     - The energy bench's reads are a worst case, and the datasheet says so. ``wen`` now turns on with the
       column's release (both one gate behind the window). A read now draws 0.006 pJ from VDDC at tt
       (energy bench, the clean-clone ``.ci/run`` at commit ``9291fd4``). R1 names the present cell. The
       model's trim step now counts the extracted nodes' admittance.
     - ``read_energy``, ``write`` pattern and ``energy`` benches; the datasheet's read-energy row.
