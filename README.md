# lovage-bank

lovage-bank is a 256-bit SRAM macro (64 words of 4 bits) for the register file of a low-power
microcontroller on SKY130, built from nfet_01v8 and pfet_01v8 only. Its cell is a differential 8T cell
whose access pair is gated by a local inverter: the inverter's input is the row's active-low word line
`wlb` and its supply is the column select `cs`, so only the addressed cell of a row opens and words can be
interleaved four ways for ECC. The selected column's cell supply `vc` rises from VDDC to VDD for a read and
stays at VDDC for hold and write. Each of the four sense amplifiers is an NMOS-input voltage latch with a
4-bit binary-weighted trim of switched nfet gate capacitors, set by a successive-approximation search.

```
            clk ce we cal addr[5:0] din[3:0]                trim[15:0]
                      |                                         |
              +---------------+  ra, wlen   +-----------+      |
              | lovage_control|------------>|lovage_rowdec|    |
              | flip-flops,   |             +-----------+      |
              | delay chain   |                  | wlb[15:0]   |
              +---------------+                  v             |
                 | cs[3:0]      +--------------------------+   |
                 +------------->| lovage_array 16 x 16     |   |
                 |              | lovage_bitcell (8T)      |   |
                 |              +--------------------------+   |
                 |                 | bl, blb, vc (4 columns a slice)
                 | csel, rd,       v                           |
                 | pre_b, wen,  +--------------------------+   |
                 | sae, calq,   | lovage_slice x 4         |<--+
                 +------------->| headers, precharge, mux, |
                   rdin[b]      | write driver, trimmed    |
                                | sense amplifier          |
                                +--------------------------+
                                             | dout[3:0]
```

Bit `b` of the word at row `r` and column address `c` sits in physical column `4b + c`. The circuits are
hand-written SPICE subcircuits under `spice/`, one block a file. The bit slice is drawn by `layout/slice.py`
(17.6 um wide, four cell pitches, so that it abuts the array) and checked alone by `signoff/slice.toml`.
The macro benches still simulate the schematic slice, because the extracted slice does not read right at
every corner yet (see `signoff/pending`); `doc/design_review.rst` holds the review
of the plan and `doc/design_notes.rst` the failures met while designing.

## Ports

| port | direction | function |
|---|---|---|
| clk | input | a rising edge starts a cycle; 100 MHz, 50% duty; held low in standby |
| ce | input | cycle enable, active high |
| we | input | write when high, read when low |
| cal | input | calibration cycle: no word line, the selected bitlines held equalized, the sense amplifiers fire |
| addr[5:0] | input | addr[5:2] selects the row, addr[1:0] the column of each slice |
| din[3:0] | input | write data, registered in write cycles only |
| trim[15:0] | input | trim code of bit b in trim[4b+3:4b], offset binary about mid-code, not registered |
| dout[3:0] | output | read data, held from one read or calibration cycle to the next |
| vdd | supply | 1.62 to 1.98 V |
| vddc | supply | VDD minus 0.3 V, cell supply in hold and write; it must sink the charge a read column returns |
| vss | ground | |

Inputs are sampled on the rising edge and may move 1.0 ns after it. `trim` must be stable from the end of
the cycle before a calibration cycle to the end of that cycle, so a search spends two cycles a bit.

## Trim

The switched bank sits on the internal node of the `dlb` side, and a low trim bit turns its units on. The
fixed bank on the `dl` side holds 7 units, a half unit switched by the registered `cal` (on in reads, off in
calibration) and 7.5 units held off, so that the off-state parasitics match at mid-code. The read state
balances at code 7.5 and the calibration state sits half a step lower.

| quantity | convention |
|---|---|
| offset Vos | `dout` = 1 when `dl` - `dlb` > Vos at the rising edge of `sae` |
| code | a higher code raises Vos by one step |
| `dout` in a calibration cycle | 1 means that Vos is negative with the present code |
| search | from the MSB, set the trial bit, fire a calibration cycle, keep the bit when `dout` = 1 |
| residue | the search ends on the largest code whose calibration offset is negative; the read offset is within half a step of zero where the calibration and read states agree |

The trim bench measures the read offset as a read presents it. One bitline stays at its precharged level and
the other falls at a steady slope from the release of precharge until `sae` rises, through the column's
read mux, as a cell at the threshold would pull it. The offset is taken at the amplifier's own inputs, as
`dl` - `dlb` at the rising edge of `sae`, in both the read and the calibration state. For every sample the
bench prints the residue (the read offset at the chosen code in steps) and the shift between the
calibration and read states in steps.

## Results

Every figure below is from the schematic (no block is drawn yet) and comes from the run named in its row:
`signoff run` is the whole sign-off run of `signoff/lovage.toml` in this tree on 2026-12-23, and `signoff
sim` a single bench. Mismatch rows use 30 fixed-seed samples at each of the five corners. The
specification's limits are in `signoff/lovage.limits.toml`.

| row | limit | figure | corners and samples | source | run |
|---|---|---|---|---|---|
| read access, clock to valid data | at most 5.0 ns | 3.55 ns at ss (tt 2.38, ff 1.84, sf 3.21, fs 2.95) | five corners | schematic | `signoff run`, bench access |
| half-selected SNM, mean minus 3 sigma, VDDC 1.32 V | at least 250 mV | 388 mV at sf (tt 504) | five corners, 30 samples | schematic | `signoff run`, bench snm_half |
| read SNM, mean minus 3 sigma, cell supply 1.62 V | at least 100 mV | 349 mV at sf (tt 396) | five corners, 30 samples | schematic | `signoff run`, bench snm_read |
| write trip, mean minus 3 sigma, VDD 1.98 V | at least 200 mV | 547 mV at fs (tt 705) | five corners, 30 samples | schematic | `signoff run`, bench wtp |
| offset after trim, worst sample | at most 5 mV | 3.91 mV at sf | five corners, 30 samples | schematic slice | `signoff run`, bench trim |
| offset sigma before trim (stretch) | at most 10 mV | 3.38 mV at sf | five corners, 30 samples | schematic slice | `signoff run`, bench trim |
| standby leakage at ff, 1.98 V, 85 C | at most 5 nA per bit | 31.0 nA per bit, not met | ff | schematic | `signoff sim`, bench leakage |
| read energy at tt | at most 3 pJ | 4.15 pJ, not met | tt | schematic | `signoff sim`, bench energy |
| model split against transistors | within 15% | no model yet | | | |
| checkerboard, 64 words | 64 | 64 at every corner | five corners | schematic | `signoff run`, bench checkerboard |
| inverse checkerboard at tt | 64 | 64 | tt | schematic | `signoff run`, bench inverse |
| address as data at tt | 64 | 64 | tt | schematic | `signoff run`, bench address |
| checkerboard at VDD 1.5 V (stretch) | 64 | 64 | tt | schematic | `signoff run`, bench checkerboard |

The trim bench also prints the step and range. The step is 3.4 to 3.6 mV at tt, 2.0 to 2.25 mV at ss and
4.3 to 4.5 mV at ff over the 30 samples (`signoff run`, bench trim). The bitline split at `sae` is 0.81 to
1.16 V over the five corners (`signoff run`, bench access, nominal cell), well above the 0.4 V budgeted
for it. The leakage and energy figures come from single `signoff sim` runs made after the whole
`signoff run`, because their decks failed there on an ngspice limit that has since been mended.

Rows that are not met, and every part of the specification that is not built yet, are listed in
`signoff/pending`, which CI prints.

No stability or start-up row applies. The macro holds no feedback amplifier (the sense amplifier is a
clocked latch that is reset every cycle) and no self-biased block (every bias is a rail or a clocked
gate, and VDDC is a supply of the user's).

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice,
the KLayout Python module and the SKY130 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list.

The main job, the checkerboard over all 64 words at typical followed by the read access, prints the words
read back right and the access time:

    make checkerboard

The tests, as CI runs them (generated files checked, the slice's GDS drawn under `build/layout/`, the
Python tests, then `signoff run` on every configuration under `signoff/`, and the pending list):

    make test

`make bench BENCH=trim CORNER=ss` runs one bench at one corner. `make tables` regenerates the gm/ID and
inverter delay tables under `tables/`, and `make benches` the generated macro testbenches under `benches/`.
Both are committed with their generators (`lovage/tables.py`, `lovage/benchgen.py`).

`make layout` draws the slice, and `signoff run signoff/slice.toml` checks it alone (DRC, LVS, extraction,
the slice read bench and the planted layout fault). `make crossings` runs each block's shortest bench at the
crossing corners of `sweeps/crossings.toml`, outside CI; `doc/crossings.rst` records the figures.

## Run time

A whole `signoff run` of `signoff/lovage.toml` took 83 minutes on 8 cores with six runs at a time, and 380
CPU minutes (the run of the table above). That is over the 200 core-minutes budgeted for CI. Each
whole-macro run first spends about 5 minutes and 3.2 GB expanding the kit's models (see the design notes),
which is why the Makefile sets the number of parallel runs from free memory.

| bench | runs | minutes a run |
|---|---|---|
| access | 5 | 5 to 6 |
| checkerboard, inverse, address | 8 | 29 to 36 |
| energy, leakage | 2 | about 15 |
| trim | 150 | about 0.5 |
| snm_half, snm_read, wtp | 450 | under 0.1 |
