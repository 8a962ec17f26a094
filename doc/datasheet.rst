lovage-bank datasheet
=====================

lovage-bank is a 256-bit SRAM macro, 64 words of 4 bits, for the register file of a low-power
microcontroller on SKY130. It is built from nfet_01v8 and pfet_01v8 only. The cell is a differential 8T
cell whose access pair is gated by a local inverter. The inverter's input is the row's active-low word line
``wlb`` and its supply is the column select ``cs``, so only the addressed cell of a row opens, and each slice
interleaves its four words for ECC. The selected column's cell supply ``vc`` rises from VDDC to VDD for a
read and stays at VDDC in hold and write. Each of the four sense amplifiers is an NMOS-input voltage latch
with a 4-bit trim of switched gate capacitors, set by a successive-approximation search.

Block diagram
-------------

::

            clk ce we cal addr[5:0] din[3:0]                trim[15:0]
                      |                                         |
              +---------------+  ra, wlen   +-------------+    |
              | lovage_control|------------>|lovage_rowdec|    |
              | registers,    |             +-------------+    |
              | delay chain   |                  | wlb[15:0]   |
              +---------------+                  v             |
                 | cs[3:0]      +--------------------------+   |
                 +------------->| lovage_array 16 x 16     |   |
                 |              | lovage_bitcell (8T)      |   |
                 |              +--------------------------+   |
                 |                 | bl, blb, vc (4 columns a slice)
                 | csel, rd,       v                           |
                 | pre_b, wen,  +--------------------------+   |
                 | sae, calq,   | lovage_slice x 4 (drawn) |<--+
                 +------------->| headers, precharge, mux, |
                   rdin[b]      | write driver, trimmed    |
                                | sense amplifier          |
                                +--------------------------+
                                             | dout[3:0]

Bit ``b`` of the word at row ``r`` and column address ``c`` is placed in physical column ``4b + c``.

Ports
-----

==========  =========  ==========================================================================
Port        Direction  Function
==========  =========  ==========================================================================
clk         input      a rising edge starts a cycle, 100 MHz, 50% duty, held low in standby
ce          input      cycle enable, active high
we          input      write when high, read when low
cal         input      calibration cycle: no word line, bitlines held equalized, amplifiers fire
addr[5:0]   input      addr[5:2] selects the row, addr[1:0] the column of each slice
din[3:0]    input      write data, registered in write cycles only
trim[15:0]  input      trim code of bit b in trim[4b+3:4b], offset binary about mid-code
dout[3:0]   output     read data, held from one read or calibration cycle to the next
vdd         supply     1.62 to 1.98 V
vddc        supply     VDD minus 0.3 V, cell supply in hold and write
vss         ground
==========  =========  ==========================================================================

Inputs are sampled on the rising edge of ``clk`` and may move 1.0 ns after it. ``trim`` is not registered.
It must be stable from the end of the cycle before a calibration cycle to the end of that cycle.

Operation
---------

A read cycle turns the selected column group's headers from VDDC to VDD at the clock edge, from the read
mode and column address latched from the pins while the clock is low, so the cell supply ``vc`` is at VDD
before the word line opens; the headers keep their break-before-make. A delay chain of three taps times the
rest of the cycle. At the first tap (``ta``) the selected ``cs`` rises. At the second (``tb``) the precharge and
equalizer of the selected column group release, the read mux opens and the word line opens. At the third
(``tc``) ``sae`` rises and the read mux shuts in the same number of gates, so the latch's kickback stays off
the bitlines, and ``cs`` falls two gates after the mux has shut, which drops the local word line so the cell
stops pulling. The mux stays shut until the next precharge. ``sae`` is held until the clock's falling edge,
long after the output latch has set. The amplifier's tail is cut once its latch has decided, and is held at
VDD while ``sae`` is low, so every decision starts from the same state however recently the last one was
made. ``dout``
holds the decision until the next read or calibration cycle. A write drives the data lines through the
write mux while the word line is high; ``wen`` turns on with the column's release, and stays on until after
``cs`` has fallen, so no written bitline floats.

A calibration cycle (``cal`` high) is a read without a word line: the precharge and equalizer release at the
read's tap with the bitlines equalized at VDD, the headers stay at VDDC, ``cs`` and the word line stay low,
and the sense amplifiers fire at the read's ``sae``. The trim search in ``rtl/lovage_trim_search.sv`` sets
each amplifier's code from the MSB, two cycles a bit: one cycle presents the trial code, and the calibration
cycle's ``dout`` keeps the bit when it is 1. A higher code raises the amplifier's offset by one step, and
``dout`` = 1 in calibration means a negative offset at the present code. The offset figures hold for codes
that the search found at the present supply. The trim step grows with VDD, and codes found at 1.62 V and held
at 1.98 V fail the specification's 5 mV, so run the search again after VDD changes.

.. figure:: timing.png

   A read of address 63 (data F) at 30 ns, a read of address 0 at 40 ns and a write of 0 to address 63 at
   50 ns, at tt on the extracted slice (``timing`` bench, ``make bench BENCH=timing`` at commit
   ``9291fd4``). ``wlb15`` is the active-low word line of row 15, ``cs3`` the column select and ``vc15``,
   ``bl15`` and ``blb15`` the cell supply and bitlines of physical column 15, which holds bit 3.

In the read of address 63, ``vc15`` has risen with the clock edge and stands at 1.782 V when ``wlb15`` crosses
VDD/2 falling, 1.43 ns after the clock crosses VDD/2; ``sae`` crosses VDD/2 at 1.65 ns and ``dout3`` at
2.52 ns. ``cs3`` falls
just after ``sae`` and drops the local word line, and the bitlines then hold until the precharge returns at
the falling clock edge (their fall while ``cs3`` falls is mostly its coupling). The header returns the column
to VDDC at the falling edge.

Operating conditions
--------------------

=====================  ============================
Parameter              Range
=====================  ============================
VDD                    1.62 to 1.98 V
VDDC                   VDD minus 0.3 V
Temperature            -40 to 85 C
Clock                  100 MHz, 50% duty
=====================  ============================

Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 85 C), sf (1.62 V, -40 C) and fs (1.62 V,
85 C), with VDDC at VDD minus 0.3 V. The cell rows state their own supply where they differ.

Electrical characteristics
--------------------------

Every figure below comes from one clean-clone run of ``.ci/run`` at commit ``9291fd4`` (``signoff run
signoff/lovage.toml``) on 2026-12-25, on two cores. Mismatch rows use 30 fixed-seed samples at each corner and
give mean minus 3 sigma (or the worst sample where stated). The source column says whether the figure comes
from the schematic, the extracted slice (the macro with the drawn slice extracted and the rest on its
schematic) or the model. Rows marked 'plan' hold the plan's budgets, not the specification's limits.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - Source
   * - Read access, clock to valid data (ns)
     - at most 5.0
     - 2.74
     - 4.29
     - 2.00
     - 3.77
     - 3.41
     - extracted slice
   * - Split at the amplifier's inputs, ``dl`` - ``dlb`` at ``sae`` (mV)
     - at least 80 (plan)
     - 116 to 130
     - 111 to 123
     - 121 to 133
     - 97 to 109
     - 105 to 115
     - extracted slice
   * - Bitline split, ``bl`` - ``blb`` at ``sae`` (mV)
     -
     - 411 to 465
     - 547 to 606
     - 388 to 436
     - 574 to 637
     - 308 to 342
     - extracted slice
   * - Bitline swing in a read (mV)
     -
     - 883 to 1113
     - 1092 to 1220
     - 840 to 1104
     - 1337 to 1363
     - 614 to 810
     - extracted slice
   * - Cell supply below VDD at the local word line's rise (mV)
     - at most 20 (plan)
     - 12.5
     - 8.8
     - 17.0
     - 9.9
     - 11.5
     - extracted slice
   * - Output latch set to ``sae`` fall, least (ns)
     - positive (plan)
     - 4.03
     - 3.42
     - 4.31
     - 3.64
     - 3.75
     - extracted slice
   * - Half-selected SNM, VDDC 1.32 V (mV)
     - at least 250
     - 453
     - 455
     - 459
     - 354
     - 531
     - schematic
   * - Read SNM, cell supply 1.62 V (mV)
     - at least 100
     - 376
     - 394
     - 351
     - 333
     - 402
     - schematic
   * - Write trip at VDD 1.98 V (mV)
     - at least 200
     - 823
     - 808
     - 818
     - 944
     - 699
     - schematic
   * - Offset after trim, worst sample (mV)
     - at most 5
     - 3.32
     - 3.46
     - 3.49
     - 3.04
     - 2.65
     - extracted slice
   * - Offset sigma before trim (mV)
     - at most 10 (stretch)
     - 6.09
     - 5.95
     - 6.29
     - 6.08
     - 5.99
     - extracted slice
   * - Trim step (mV)
     - 2.3 to 4 (plan)
     - 3.51 to 3.61
     - 2.53 to 2.64
     - 4.30 to 4.44, above
     - 3.18 to 3.27
     - 2.73 to 2.81
     - extracted slice
   * - Worst residue after the search (steps)
     - at most 0.75 (plan)
     - 0.93, above
     - 1.32, above
     - 0.80, above
     - 0.93, above
     - 0.95, above
     - extracted slice
   * - Standby leakage at 1.98 V, 85 C (nA per bit)
     - at most 5
     -
     -
     - 1.37
     -
     -
     - extracted slice
   * - Read energy (pJ)
     - at most 3 at tt
     - 5.58, not met
     - 4.41
     - 6.84
     - 4.31
     - 4.49
     - extracted slice
   * - Energy of an idle cycle, ``ce`` low (pJ)
     -
     - 0.24
     - 0.12
     - 0.28
     - 0.21
     - 0.20
     - extracted slice
   * - Model split against transistors (%)
     - within 15
     - 0.5
     - 4.6
     - 2.1
     - 8.3
     - 3.7
     - model against extracted slice
   * - Model split, ``dl`` - ``dlb`` at ``sae`` (mV)
     -
     - 157.0
     - 49.0
     - 275.0
     - 67.7
     - 90.9
     - model
   * - Transistor split in the model bench's read (mV)
     -
     - 156.2
     - 51.4
     - 269.3
     - 73.8
     - 87.6
     - extracted slice
   * - Trim step (mV)
     -
     - 3.79
     - 2.86
     - 4.73
     - 3.40
     - 3.07
     - model
   * - Input-referred noise (uV rms)
     -
     - 361
     - 347
     - 371
     - 322
     - 473
     - model, estimated from .noise

The half-selected and read SNM are the mean minus 3 sigma of 30 samples. The leakage is the whole macro's
standby current (341 nA from VDD and 10.9 nA from VDDC) over 256 bits. The read energy counts all that VDD and
VDDC deliver and credits no charge returned into VDDC. The specification sets it at tt, and the other corners
are printed for this table. The energy bench reads every word of row 15 with all four bits toggling, which is
a worst case of the data; the budget of a read by net is in the design notes. The bitline's swing after
``sae`` is mostly the coupling of ``cs``'s fall into the floating bitlines. The model's split is its
prediction of ``dl`` - ``dlb`` at ``sae`` in the model bench's own read, whose transistor figure is given beside
it, and the model's trim step is the mean over the code. In every sample of the trim bench the code that the
SystemVerilog search left on the pins was the code that the tested Python search reaches from the same
decisions, and no amplifier's offset lay beyond its trim range.

Mismatch record
---------------

``make mismatch`` runs the trim bench and the three cell benches with 300 fixed-seed samples at tt and at
each row's worst corner in CI, once and outside CI (``lovage/mismatch.py`` summarizes the run folders). The
record below comes from one run at commit ``9291fd4``, which took 120 CPU minutes (``/usr/bin/time``), about
89 of them in the 600 trim samples. No sample failed. The CI figure beside each row is the same row's figure from the clean-clone run
named above, with 30 samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Worst of 300
     - Mean
     - Sigma
     - Mean minus 3 sigma
     - CI, 30 samples
   * - Half-selected SNM (mV)
     - tt
     - 450.1
     - 500.7
     - 11.0
     - 467.7
     - 453.4
   * - Half-selected SNM (mV)
     - sf
     - 351.2
     - 402.0
     - 11.5
     - 367.6
     - 354.2
   * - Read SNM (mV)
     - tt
     - 374.7
     - 415.4
     - 11.0
     - 382.5
     - 376.0
   * - Read SNM (mV)
     - sf
     - 341.4
     - 374.2
     - 10.6
     - 342.4
     - 332.5
   * - Write trip (mV)
     - tt
     - 839.8
     - 906.5
     - 23.8
     - 835.0
     - 822.5
   * - Write trip (mV)
     - fs
     - 723.5
     - 788.9
     - 24.7
     - 714.9
     - 699.3
   * - Offset after trim (mV)
     - tt
     - 3.74
     - 1.51
     - 0.99
     -
     - 3.32
   * - Offset after trim (mV)
     - ff
     - 3.79
     - 1.43
     - 1.01
     -
     - 3.49

The offset before trim has a sigma of 6.43 mV at tt and 6.56 mV at ff over the 300 samples (means +4.94 and
+3.60 mV), and no amplifier's offset lies beyond its trim range at either corner. The search's residue exceeds
the plan's 0.75 step in 45 of 300 samples at tt (worst 1.05 steps) and in 17 at ff (worst 0.86), which the
residue's row in ``signoff/pending`` lists. The cell rows are limits on the mean minus 3 sigma, and the
trimmed offset's on the worst sample. Each holds at 300 samples.

Curves
------

.. figure:: butterfly.png

   Butterfly curves of the half-selected cell (VDDC 1.32 V) and the read cell (cell supply 1.62 V), first
   mismatch sample at tt, schematic.

.. figure:: access.png

   Read access against corner, extracted slice.

.. figure:: offset_trim.png

   Offset of each sample before trim and after the search's code, as a read presents it, extracted slice.

.. figure:: ber_sae.png

   Read bit-error rate against the integration time before ``sae``, from the model with its parameters at
   tt. The split on the data line follows the model's two-capacitor equation behind the read mux, and the
   offset after trim leaves the residue and the noise.

.. figure:: ../layout/slice.png

   The drawn slice, 17.6 um wide and 65.7 um tall.

The curves are made by ``python3 -m lovage.plots`` from the run folders of the run above
(``build/signoff/lovage/spec``), and the drawn slice by ``layout/slice.py --plot``.

Area
----

================================  ============  ==================================================
Part                              Area (um2)    Source
================================  ============  ==================================================
Four slices                       4,626         drawn, 1,156.6 um2 each (``signoff/slice.toml``)
Array, 256 cells                  4,618         cell pitch 4.4 by 4.1 um, not drawn
Control and row decoder           about 4,600   estimated at the slice's density
Total                             about 13,800
Per bit                           about 54
================================  ============  ==================================================

The control and row decoder hold 780 kit devices (644 and 136, counted by flattening their schematic
netlists), and the drawn slice holds 197 in 1,156.6 um2 (its extracted netlist, dummies included), 5.9 um2 a
device. The estimate above places the control and row decoder at that density; the control grew with the
read phase for each column group. The array is estimated from the cell pitch under logic rules. Figures are
from the clean-clone run named above.

Rows that do not apply
----------------------

No stability or start-up row applies. The macro holds no feedback amplifier, since the sense amplifier is a
clocked latch that is reset every cycle, and no self-biased block, since every bias is a rail or a clocked
gate and VDDC is the user's supply.
