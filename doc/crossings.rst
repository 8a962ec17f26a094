Crossings
=========

The locked corners pair slow devices with a cold low supply (ss, sf) and fast devices with a hot high supply
(ff) or a hot low supply (fs). The crossings below pair them the other ways that the specification's ranges
allow, and set passives against transistors. Each block's shortest bench ran once at each crossing without
mismatch, and the trim bench at two mismatch samples. The access and trim benches simulate the slice
extracted from its layout with the rest of the macro on its schematic, and the cell benches the schematic
cell. The runs are outside CI.

The figures come from one run of ``make crossings`` at commit ``b6e6bfc`` on the redrawn slice, with the
crossing corners of ``sweeps/crossings.toml`` (13.9 CPU minutes, 12.9 minutes on one core at a time). The
trim bench of that commit ran its search in Python on the transistors' decisions, before it drove the slice
from the SystemVerilog search.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature
     - Half-selected SNM (mV)
     - Read SNM (mV)
     - Write trip (mV)
     - Access (ns)
     - Bitline split at ``sae`` (mV)
     - Amplifier split at ``sae`` (mV)
     - Trimmed offset (mV)
     - Trim step (mV)
   * - ``ss_cold_high``
     - ss, 1.98 V, -40 C
     - 646.7
     - 543.5
     - 892.6
     - 2.601
     - 549 to 596
     - 138 to 143
     - 0.58 to 3.32
     - 3.54
   * - ``ss_hot_low``
     - ss, 1.62 V, 85 C
     - 535.6
     - 435.0
     - 706.3
     - 4.020
     - 345 to 372
     - 104 to 112
     - 0.32 to 0.48
     - 2.79
   * - ``ff_hot_low``
     - ff, 1.62 V, 85 C
     - 512.2
     - 403.9
     - 761.4
     - 2.714
     - 279 to 311
     - 78 to 88
     - 0.10 to 0.85
     - 3.26 to 3.29
   * - ``ff_cold_high``
     - ff, 1.98 V, -40 C
     - 614.6
     - 495.4
     - 957.8
     - 1.831
     - 467 to 509
     - 119 to 129
     - 0.84 to 2.06
     - 4.01 to 4.06
   * - ``ss_rc_low``
     - ss, 1.62 V, -40 C, low R and C
     - 512.2
     - 442.7
     - 726.1
     - 4.180
     - 516 to 564
     - 108 to 120
     - 0.49 to 1.47
     - 2.55 to 2.60
   * - ``ff_rc_high``
     - ff, 1.98 V, 85 C, high R and C
     - 621.2
     - 459.9
     - 902.0
     - 1.963
     - 368 to 404
     - 112 to 121
     - 0.61 to 1.32
     - 4.24 to 4.25

The cell figures have no mismatch, so they compare with the mean of the mismatch rows, not with their
limits at mean minus 3 sigma. Every crossing reads both values and meets the access and trimmed-offset
limits, so no block was mended and no crossing became a row.

Two findings stand. At ``ff_hot_low`` the split at the amplifier's inputs is 78 mV in the worst read, under
the plan's floor of 80 mV, because the fast pfet mux and the low supply leave the data line furthest behind
the bitline there (the bitline's own split is 279 mV). The read still resolves with the trimmed offset
under 1 mV, and the shortfall is listed in ``signoff/pending``. The trim step at the slow crossings (2.55 to
2.79 mV) is inside the plan's 2.3 to 4 mV, and at the fast crossings at 1.98 V (4.01 to 4.25 mV) it is
above it, as it is at ff; both stay with the trim step's row in ``signoff/pending``.

The extracted slice carries its wire as fixed capacitors, and the rest of the macro is on its schematic,
so ``ss_rc_low`` and ``ff_rc_high`` differ from the locked ss and ff corners only in what the kit's own
passives model. ``ss_rc_low`` gives the same access as ss (4.18 ns), and the passive crossings say little
about the slice's own wire.
