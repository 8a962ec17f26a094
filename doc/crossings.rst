Crossings
=========

The locked corners pair slow devices with a cold low supply (ss, sf) and fast devices with a hot high supply
(ff) or a hot low supply (fs). The crossings below pair them the other ways that the specification's ranges
allow, and set passives against transistors. Each block's shortest bench ran once at each crossing, on the
schematic slice, without mismatch (one trim run at two mismatch samples). The runs are outside CI.

The figures come from ``make crossings`` on the netlists of commit ``c9319b5``, before the drawn slice was
put into the macro, with the crossing corners of ``sweeps/crossings.toml``. The run was split over three
copies of the tree by corner (``make crossings CROSSINGS="..."``), which runs the same commands.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature
     - Half-selected SNM (mV)
     - Read SNM (mV)
     - Write trip (mV)
     - Access (ns)
     - Split at ``sae`` (mV)
     - Trimmed offset (mV)
     - Trim step (mV)
   * - ``ss_cold_high``
     - ss, 1.98 V, -40 C
     - 646.7
     - 543.5
     - 892.6
     - 2.311
     - 163 to 187
     - 1.15 to 1.27
     - 3.59 to 3.62
   * - ``ss_hot_low``
     - ss, 1.62 V, 85 C
     - 535.6
     - 435.0
     - 706.3
     - 3.644
     - 145 to 178
     - 0.16 to 0.29
     - 2.42 to 2.47
   * - ``ff_hot_low``
     - ff, 1.62 V, 85 C
     - 512.2
     - 403.9
     - 761.4
     - 2.515
     - 171 to 194
     - 0.80 to 0.85
     - 2.78 to 2.85
   * - ``ff_cold_high``
     - ff, 1.98 V, -40 C
     - 614.6
     - 495.4
     - 957.8
     - 1.656
     - 145 to 245
     - 1.03 to 1.07
     - 3.96 to 4.00
   * - ``ss_rc_low``
     - ss, 1.62 V, -40 C, low R and C
     - 512.2
     - 442.7
     - 726.1
     - 3.754
     - 154 to 212
     - 0.37 to 0.66
     - 2.05 to 2.10
   * - ``ff_rc_high``
     - ff, 1.98 V, 85 C, high R and C
     - 621.2
     - 459.9
     - 902.0
     - 1.818
     - 210 to 242
     - 0.75 to 1.05
     - 4.14 to 4.24

The cell figures have no mismatch, so they compare with the mean of the mismatch rows, not with their
limits at mean minus 3 sigma. Every crossing reads both values, keeps its split inside the plan's 80 to
400 mV and meets the access and trimmed-offset limits, so no block was mended and no crossing became a row.

Two findings stand. The trim step at the slow crossings (2.05 to 2.47 mV) is at or below the plan's 2.3 mV
floor, as it is at ss, and stays listed in ``signoff/pending``. The access run at ``ff_cold_high`` took
about 22 minutes of one core against about 5 at the other crossings; its figures are in the table, and the
cause of the slow run was not looked into.

The schematic's wire loads are fixed capacitors, so ``ss_rc_low`` and ``ff_rc_high`` differ from the
locked ss and ff corners only in what the kit's own passives model, which this schematic does not use. The
passive crossings become meaningful on the extracted slice, which was not yet in the macro when they ran.
