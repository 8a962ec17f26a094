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
                 | rdc, sel_b,     v                           |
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
Every macro bench and the trim bench simulate the slice as extracted from that layout, with the rest of the
macro on its schematic. `doc/design_review.rst` holds the review of the plan and `doc/design_notes.rst` the
failures met while designing.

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

The bank is steered by the trim code's most significant bit. Each integration node carries seven units in
binary groups of one, two and four units, and a half unit, and a unit loads its node while its drive is low.
Codes 8 to 15 load `di` (the node of the `dl` side) with the half unit and code - 8 units, and codes 0 to 7
load `dib` with the half unit and 7 - code units, so mid-code loads the nodes least. Both nodes also carry a
cal channel, on in reads and off in calibration (the registered `cal`). The one on `di` is longer by about a
quarter unit, so a read sits a fraction of a step above the calibration state and the residue that the
search leaves is centred on zero.

| quantity | convention |
|---|---|
| offset Vos | `dout` = 1 when `dl` - `dlb` > Vos at the rising edge of `sae` |
| code | a higher code raises Vos by one step |
| `dout` in a calibration cycle | 1 means that Vos is negative with the present code |
| search | from the MSB, set the trial bit, fire a calibration cycle, keep the bit when `dout` = 1, at the operating supply and again after VDD changes |
| residue | the search ends on the largest code whose calibration offset is negative; the read offset is within half a step of zero where the calibration and read states agree |

The trim bench runs the search on the slice's transistors in two ngspice runs in one folder. In the first, the
SystemVerilog search (`rtl/lovage_trim_search.sv`, through the wrapper `rtl/lovage_trim_cosim.v`) drives
the slice's trim pins through d_cosim and Icarus, at a 5 ns clock with one calibration cycle every other
cycle, and samples the slice's `dout` as the macro would. The wrapper records each calibration cycle's code
and decision, and the bench replays those decisions through the tested Python search and fails where the
replayed code differs from the code that the SystemVerilog left on the pins. The second run starts from
that code and measures the offsets. Both runs list every device's threshold shift, and the bench fails
where the lists differ, so both carry the same mismatch sample.

The trim bench measures the read offset as a read presents it. One bitline stays at its precharged level and
the other falls at a steady slope from the release of precharge until `sae` rises, through the column's
read mux, as a cell at the threshold would pull it. The offset is taken at the amplifier's own inputs, as
`dl` - `dlb` at the rising edge of `sae`, in both the read and the calibration state. For every sample the
bench prints the residue (the read offset at the chosen code in steps) and the shift between the
calibration and read states in steps.

## Results

Every figure below comes from one clean-clone run of `.ci/run` at commit `9291fd4` (`signoff run
signoff/lovage.toml` on two cores, 2026-12-25). Mismatch rows use 30 fixed-seed samples at each of the five
corners. The macro rows simulate the slice extracted from its layout with the rest of the macro on its
schematic, and the cell rows the schematic cell. signoff's tables label the macro rows after the bitcell,
which has no layout, as schematic. All three planted faults of the macro (a local inverter on VDD, the search
keeping the wrong branch, and the column's equalizer on a phase that stays on through sensing) were caught.
The specification's limits are in `signoff/lovage.limits.toml`, and `doc/datasheet.rst` gives every row at
every corner.

| row | limit | figure | corners and samples | source |
|---|---|---|---|---|
| read access, clock to valid data | at most 5.0 ns | 4.29 ns at ss (tt 2.74, ff 2.00, sf 3.77, fs 3.41) | five corners | extracted slice |
| half-selected SNM, mean minus 3 sigma, VDDC 1.32 V | at least 250 mV | 354 mV at sf | five corners, 30 samples | schematic |
| read SNM, mean minus 3 sigma, cell supply 1.62 V | at least 100 mV | 333 mV at sf | five corners, 30 samples | schematic |
| write trip, mean minus 3 sigma, VDD 1.98 V | at least 200 mV | 699 mV at fs | five corners, 30 samples | schematic |
| offset after trim, worst sample | at most 5 mV | 3.49 mV at ff (tt 3.32, ss 3.46, sf 3.04, fs 2.65) | five corners, 30 samples | extracted slice |
| offset sigma before trim (stretch) | at most 10 mV | 6.29 mV at ff (tt 6.09, ss 5.95, sf 6.08, fs 5.99) | five corners, 30 samples | extracted slice |
| standby leakage at ff, 1.98 V, 85 C | at most 5 nA per bit | 1.37 nA per bit (341 nA from VDD, 10.9 nA from VDDC) | ff | extracted slice |
| read energy at tt | at most 3 pJ | 5.58 pJ, not met; 0.24 pJ an idle cycle (ss 4.41, ff 6.84, sf 4.31, fs 4.49, printed only) | tt | extracted slice |
| model split against transistors | within 15% | 8.3% at sf (tt 0.5, ss 4.6, ff 2.1, fs 3.7) | five corners | model against extracted slice |
| checkerboard, 64 words | 64 | 64 at every corner | five corners | extracted slice |
| inverse checkerboard at tt | 64 | 64 | tt | extracted slice |
| address as data at tt | 64 | 64 | tt | extracted slice |
| checkerboard at VDD 1.5 V (stretch) | 64 | 64 | tt | extracted slice |
| trim search logic: failures, cases, unknown outputs after reset | 0, at least 16, 0 | 0, 39, 0 | one run | SystemVerilog in Icarus |
| trim search flow: setup and hold slack, route violations, derate | at least 0 ns, at least 0 ns, 0, at least 5% | 3.04 ns, 0.27 ns, 0, 5% | slow and fast Liberty | OpenROAD on sky130hd |
| drawn slice: DRC, LVS, slice reads | zero errors, match, 3 reads | clean, match, 3 reads at tt, ss and ff; 1156.6 um2 (`signoff run signoff/slice.toml`, SIGNOFF PASS, with its layout fault caught) | tt, ss, ff | extracted slice |

The access bench gives two splits at the rising edge of `sae`: the bitline's (`bl` - `blb`, 308 to 637 mV
over the five corners) and the amplifier's (`dl` - `dlb` at its inputs, behind the read mux, 97 to 133 mV),
and the plan's floor of 80 mV applies to the amplifier's. It also prints the cell supply's shortfall from VDD
when the local word line rises (8.8 to 17.0 mV), the bitline's swing in a read (0.61 to 1.36 V, most of it
the coupling of `cs`'s fall after `sae`) and the margin from the output latch's set to `sae`'s fall (3.42 to
4.31 ns). The trim bench prints the step, the range, and each sample's residue and shift in steps, and the
code that the SystemVerilog search left beside the code that the tested Python search reaches from the same
decisions, which agreed in all 150 samples. The step is 3.51 to 3.61 mV at tt, 2.53 to 2.64 mV at ss, 4.30 to
4.44 mV at ff, 3.18 to 3.27 mV at sf and 2.73 to 2.81 mV at fs, inside the plan's 2.3 to 4 mV except at ff.
The worst residue is 0.80 to 1.32 steps over the corners, above the plan's 0.75. The model bench's split
(model against the transistors at the amplifier's inputs) and the model's trim step and noise are given at
every corner in the datasheet. `doc/crossings.rst` holds the crossings on the same slice, and the datasheet
the mismatch record of 300 samples.

Rows that are not met, and every part of the specification that is not built yet, are listed in
`signoff/pending`, which CI prints.

No stability or start-up row applies. The macro holds no feedback amplifier (the sense amplifier is a
clocked latch that is reset every cycle) and no self-biased block (every bias is a rail or a clocked
gate, and VDDC is a supply of the user's).

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice,
the KLayout Python module, Icarus Verilog and the SKY130 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF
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

The trim search is a SystemVerilog block, `rtl/lovage_trim_search.sv`. It searches the four amplifiers
in parallel, two cycles a bit: one cycle presents the trial code with `ce` and `cal` raised for the next,
and the calibration cycle's `dout` decides the bit on the edge that ends it. `done` rises with the codes
eight cycles after `start` and holds until the next `start`. Its self-checking Icarus bench is the
`trim_rtl` bench, and the trim bench drives the slice from it through d_cosim (see Trim).

`lovage/model.py` is the model of a read, whose parameters the `model` bench takes from block simulations
on the extracted slice at each corner. The cell's current follows its local word line into the bitline's
capacitance, and the read mux joins the bitline to the data line's capacitance through its measured
conductance, so the split at the amplifier's inputs follows both time constants:

    V_dl(t) = I / (C_bl + C_dl) * (t - tau * (1 - exp(-t / tau))),   tau = C_bl C_dl / (G (C_bl + C_dl))

The bench steps this equation over the read, with the cell current taken from its own sweep against the
word line and the mux conductance from its gate and the lines' level, and prints the model's split beside
the transistors'. The model's trim step is the offset that the code's admittance on the extracted
integration nodes gives through the input pair's gm/ID. Its error rate against `sae` timing and its noise
estimate are the model's.

`make plots` draws the datasheet's curves under `doc/` from the run folders of the last whole `signoff
run` (`lovage/plots.py`); the committed curves come from the clean-clone run named under Results.

`make layout` draws the slice, and `signoff run signoff/slice.toml` checks it alone (DRC, LVS, extraction,
the slice read bench and the planted layout fault). `make crossings` runs each block's shortest bench at the
crossing corners of `sweeps/crossings.toml`, outside CI; `doc/crossings.rst` records the figures. `make
mismatch` runs the trim bench and the cell benches with 300 samples at tt and at each row's worst corner,
outside CI, and prints the record that `doc/datasheet.rst` carries (worst sample, mean, sigma, failed
samples, and amplifiers whose offset lies beyond the trim range).

## Run time

The clean-clone run of `.ci/run` at commit `9291fd4` took 103.2 minutes of wall time and 202.3 CPU minutes
(11,936 s of user and 204 s of system time, `/usr/bin/time`), pinned to two cores with `taskset` and an empty
HOME, so `signoff run` ran two simulations at a time. Other runs (the mismatch record and the crossings)
used the machine's other six cores at the same time. The minutes of each bench below are the spans of its
run folders in that run, from the first file written to the last, which is the CPU time of a
single-threaded ngspice run on a core of its own; they add up to 199 minutes.

| bench | runs | CPU minutes a run | CPU minutes in all |
|---|---|---|---|
| checkerboard (five corners and 1.5 V at tt) | 6 | 14.6 to 18.0 | 100.2 |
| inverse, address | 2 | 16.9, 17.6 | 34.5 |
| energy (tt, and the other four corners for the datasheet) | 5 | 4.0 to 5.4 | 23.1 |
| trim (two ngspice runs a sample, the first with Icarus through d_cosim) | 150 samples | 0.11 to 0.23 | 21.3 |
| access | 5 | 1.8 to 2.3 | 10.4 |
| snm_half, snm_read, wtp | 450 | under 0.05 | 6.6 |
| trim_flow | 1 | 1.1 | 1.1 |
| leakage | 1 | 0.8 | 0.8 |
| model | 5 | under 0.2 | 0.6 |
| trim_rtl, faults, slice checks, generated files and Python tests | | | about 3, the rest of the 202 |

The run finished inside CI's 120 minutes on two cores. It took 11 CPU minutes more than the run at commit
`1f9fd03` (191): the trim bench through d_cosim added 5.4 (0.14 CPU minutes a sample against 0.11) and the
read energy at the four other corners added 18.6, while the pattern runs came out 10.5 shorter. That is 2.3
over the 200 CPU minutes set as the ceiling and 52 over the 150 budgeted, so the budget stands in
`signoff/pending`. The pattern benches run at the cheapest step settings whose words, split at the
amplifier's inputs (within 10%) and decision margin match a fine reference on a short cut of the
checkerboard deck; the comparison is in `doc/design_notes.rst`. The eight 128-cycle pattern runs are 135 of
the 202 minutes.
