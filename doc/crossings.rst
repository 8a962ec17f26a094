Crossings
=========

The locked corners pair slow devices with a cold low supply (ss, sf) and fast devices with a hot high supply
(ff) or a hot low supply (fs). The crossings below pair them the other ways that the specification's ranges
allow, and set passives against transistors. Each block's shortest bench ran once at each crossing without
mismatch, and the trim bench at two mismatch samples. The access and trim benches simulate the slice
extracted from its layout with the rest of the macro on its schematic, and the cell benches the schematic
cell. The runs are outside CI.

The figures come from one run of ``make crossings`` at commit ``9291fd4`` on the redrawn slice with its tail
reset, with the crossing corners of ``sweeps/crossings.toml`` (14.2 CPU minutes on one core, beside other
runs). The trim bench drives the slice from the SystemVerilog search through d_cosim, and its replayed code
matched the logic's in every run.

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
     - 2.647
     - 584 to 641
     - 141 to 153
     - 1.62 to 3.16
     - 3.64 to 3.69
   * - ``ss_hot_low``
     - ss, 1.62 V, 85 C
     - 535.6
     - 435.0
     - 706.3
     - 4.103
     - 358 to 401
     - 108 to 118
     - 1.34 to 1.85
     - 2.85
   * - ``ff_hot_low``
     - ff, 1.62 V, 85 C
     - 512.2
     - 403.9
     - 761.4
     - 2.767
     - 292 to 336
     - 84 to 97
     - 0.20 to 0.36
     - 3.36 to 3.41
   * - ``ff_cold_high``
     - ff, 1.98 V, -40 C
     - 614.6
     - 495.4
     - 957.8
     - 1.863
     - 492 to 556
     - 126 to 139
     - 0.15 to 1.69
     - 4.15
   * - ``ss_rc_low``
     - ss, 1.62 V, -40 C, low R and C
     - 512.2
     - 442.7
     - 726.1
     - 4.289
     - 547 to 606
     - 111 to 123
     - 0.34 to 1.04
     - 2.56 to 2.58
   * - ``ff_rc_high``
     - ff, 1.98 V, 85 C, high R and C
     - 621.2
     - 459.9
     - 902.0
     - 1.998
     - 388 to 436
     - 121 to 133
     - 0.87 to 3.04
     - 4.35 to 4.43

The cell figures have no mismatch, so they compare with the mean of the mismatch rows, not with their
limits at mean minus 3 sigma. Every crossing reads both values and meets the access and trimmed-offset
limits, so no block was mended and no crossing became a row.

The split at the amplifier's inputs is least at ``ff_hot_low`` (84 mV in the worst read, against the plan's
floor of 80 mV), because the fast pfet mux and the low supply leave the data line furthest behind the bitline
there. The trim step at the slow crossings (2.56 to 2.85 mV) is inside the plan's 2.3 to 4 mV, and at the
fast crossings at 1.98 V (4.15 to 4.43 mV) it is above it, as it is at ff. That stays with the trim step's
row in ``signoff/pending``.

The extracted slice carries its wire as fixed capacitors, and the rest of the macro is on its schematic,
so ``ss_rc_low`` and ``ff_rc_high`` differ from the locked ss and ff corners only in what the kit's own
passives model. ``ss_rc_low`` gives the same access as ss (4.29 ns), and the passive crossings say little
about the slice's own wire.
