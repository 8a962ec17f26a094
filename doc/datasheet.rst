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

A read cycle registers the address and raises ``rd`` and the selected ``cs`` one delay segment after the
edge, which switches the selected column's header from VDDC to VDD. A segment later the precharge is
released and the word line is pulsed for one segment, and ``sae`` rises as the word line closes. The read
mux closes as ``sae`` rises, so the latch's kickback stays off the bitlines. ``dout`` holds the decision
until the next read or calibration cycle. A write drives the data lines through the write mux while the word
line is high, and ``wen`` stays on until after ``cs`` has fallen, so no written bitline floats.

A calibration cycle (``cal`` high) fires the sense amplifiers with the selected bitlines equalized and no word
line. The trim search in ``rtl/lovage_trim_search.sv`` sets each amplifier's code from the MSB, two cycles a
bit: one cycle presents the trial code, and the calibration cycle's ``dout`` keeps the bit when it is 1. A
higher code raises the amplifier's offset by one step, and ``dout`` = 1 in calibration means a negative
offset at the present code.

.. figure:: timing.png

   A read of address 63 (data F) at 30 ns, a read of address 0 at 40 ns and a write of 0 to address 63 at
   50 ns, at tt on the extracted slice (``timing`` bench, ``signoff sim`` at commit ``fc38bc6``'s netlists).
   ``wlb15`` is the active-low word line of row 15, ``cs3`` the column select and ``vc15``, ``bl15`` and
   ``blb15`` the cell supply and bitlines of physical column 15, which holds bit 3.

In that read the word line opens 1.62 ns after the edge with ``vc15`` at 1.53 V, and ``sae`` rises at
1.80 ns with ``vc15`` at 1.59 V. The cell supply reaches VDD only 3.1 ns after the edge, after the read, so
the accessed cell is read close to VDDC and not at VDD as the cell supply scheme intends. The read SNM row,
which is taken at a cell supply of 1.62 V, therefore does not describe these reads, and the point stands in
``signoff/pending``.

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

Every figure below comes from one clean-clone run of ``.ci/run`` at commit ``2072e59`` (``signoff run
signoff/lovage.toml``), on 2026-12-24. Mismatch rows use 30 fixed-seed samples at each corner and give mean
minus 3 sigma (or the worst sample where stated). The source column says whether the figure comes from the
schematic, the extracted slice (the macro with the drawn slice extracted and the rest on its schematic) or
the model.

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
     - 2.75
     - 4.28
     - 2.03
     - 3.84
     - 3.38
     - extracted slice
   * - Data-line split at ``sae`` (mV)
     -
     - 145 to 146
     - 154
     - 154 to 159
     - 220 to 230
     - 91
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
     - 2.24
     - 3.34
     - 2.23
     - 3.25
     - 2.67
     - extracted slice
   * - Offset sigma before trim (mV)
     - at most 10 (stretch)
     - 4.80
     - 4.96
     - 5.04
     - 4.52
     - 5.11
     - extracted slice
   * - Trim step (mV)
     - 2.3 to 4 (plan)
     - 1.85 to 1.95
     - 1.22 to 1.47
     - 2.41 to 2.51
     - 1.50 to 1.62
     - 1.39 to 1.62
     - extracted slice
   * - Standby leakage at 1.98 V, 85 C (nA per bit)
     - at most 5
     -
     -
     - 1.23
     -
     -
     - extracted slice
   * - Read energy at 1.8 V, 27 C (pJ)
     - at most 3
     - 6.45, not met
     -
     -
     -
     -
     - extracted slice
   * - Energy of an idle cycle, ``ce`` low (pJ)
     -
     - 0.34
     -
     -
     -
     -
     - extracted slice
   * - Model split against transistors (%)
     - within 15
     - 6.8
     - 10.7
     - 0.13
     - 32.3, not met
     - 23.9, not met
     - model
   * - Input-referred noise (uV rms)
     -
     - 332
     - 298
     - 357
     - 283
     - 428
     - model, estimated from .noise

The half-selected and read SNM are the mean minus 3 sigma of 30 samples. The leakage is the whole macro's
standby current (304 nA from VDD and 10.9 nA from VDDC) over 256 bits. The read energy counts all that VDD and
VDDC deliver and credits no charge returned into VDDC.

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
   tt. The split grows linearly with time, and the offset after trim leaves the residue and the noise.

.. figure:: ../layout/slice.png

   The drawn slice, 17.6 um wide.

The curves are made by ``python3 -m lovage.plots`` from the run folders of the run above
(``build/signoff/lovage/spec``). Read energy is specified at tt only, so it has no corner curve.

Area
----

================================  ==========  =============================================
Part                              Area (um2)  Source
================================  ==========  =============================================
Four slices                       5,883       drawn, 1,470.7 um2 each (``signoff/slice.toml``)
Array, 256 cells                  4,618       cell pitch 4.4 by 4.1 um, not drawn
Control and row decoder           about 1,800 estimated at the slice's density
Total                             about 12,300
Per bit                           about 48
================================  ==========  =============================================

The control and row decoder hold 321 devices, and the drawn slice holds 259 devices in 1,470.7 um2. The
estimate above places them at that density. The array is estimated from the cell pitch under logic rules.

Rows that do not apply
----------------------

No stability or start-up row applies. The macro holds no feedback amplifier, since the sense amplifier is a
clocked latch that is reset every cycle, and no self-biased block, since every bias is a rail or a clocked
gate and VDDC is the user's supply.
