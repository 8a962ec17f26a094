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
| search | from the MSB, set the trial bit, fire a calibration cycle, keep the bit when `dout` = 1 |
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

Every figure below comes from one clean-clone run of `.ci/run` at commit `1f9fd03` (`signoff run
signoff/lovage.toml` on 8 cores, 2026-12-25). Mismatch rows use 30 fixed-seed samples at each of the five
corners. The macro rows simulate the slice extracted from its layout with the rest of the macro on its
schematic, and the cell rows the schematic cell. signoff's tables label the macro rows after the bitcell,
which has no layout, as schematic. Both planted faults of the macro (a local inverter on VDD, and the search
keeping the wrong branch) were caught. The specification's limits are in
`signoff/lovage.limits.toml`, and `doc/datasheet.rst` gives every row at every corner.

| row | limit | figure | corners and samples | source |
|---|---|---|---|---|
| read access, clock to valid data | at most 5.0 ns | 4.18 ns at ss (tt 2.69, ff 1.96, sf 3.72, fs 3.32) | five corners | extracted slice |
| half-selected SNM, mean minus 3 sigma, VDDC 1.32 V | at least 250 mV | 354 mV at sf | five corners, 30 samples | schematic |
| read SNM, mean minus 3 sigma, cell supply 1.62 V | at least 100 mV | 333 mV at sf | five corners, 30 samples | schematic |
| write trip, mean minus 3 sigma, VDD 1.98 V | at least 200 mV | 699 mV at fs | five corners, 30 samples | schematic |
| offset after trim, worst sample | at most 5 mV | 3.53 mV at ff (tt 2.90, ss 3.35, sf 2.64, fs 2.83) | five corners, 30 samples | extracted slice |
| offset sigma before trim (stretch) | at most 10 mV | 6.57 mV at ff (tt 6.28, ss 6.08, sf 6.21, fs 6.07) | five corners, 30 samples | extracted slice |
| standby leakage at ff, 1.98 V, 85 C | at most 5 nA per bit | 1.37 nA per bit (341 nA from VDD, 10.9 nA from VDDC) | ff | extracted slice |
| read energy at tt | at most 3 pJ | 5.42 pJ, not met; 0.24 pJ an idle cycle | tt | extracted slice |
| model split against transistors | within 15% | 327.2% at ss, not met at any corner (tt 118.5, ff 72.9, sf 318.5, fs 127.1) | five corners | model against extracted slice |
| checkerboard, 64 words | 64 | 64 at every corner | five corners | extracted slice |
| inverse checkerboard at tt | 64 | 64 | tt | extracted slice |
| address as data at tt | 64 | 64 | tt | extracted slice |
| checkerboard at VDD 1.5 V (stretch) | 64 | 64 | tt | extracted slice |
| trim search logic: failures, cases, unknown outputs after reset | 0, at least 16, 0 | 0, 39, 0 | one run | SystemVerilog in Icarus |
| trim search flow: setup and hold slack, route violations, derate | at least 0 ns, at least 0 ns, 0, at least 5% | 3.04 ns, 0.27 ns, 0, 5% | slow and fast Liberty | OpenROAD on sky130hd |
| drawn slice: DRC, LVS, slice reads | zero errors, match, 3 reads | clean, match, 3 reads at tt, ss and ff; 1156.6 um2 (`signoff run signoff/slice.toml`, SIGNOFF PASS, with its layout fault caught) | tt, ss, ff | extracted slice |

The access bench gives two splits at the rising edge of `sae`: the bitline's (`bl` - `blb`, 298 to 580 mV
over the five corners) and the amplifier's (`dl` - `dlb` at its inputs, behind the read mux, 93 to 121 mV),
and the plan's floor of 80 mV applies to the amplifier's. It also prints the cell supply's shortfall from VDD
when the local word line rises (8.7 to 16.9 mV), the bitline's swing in a read (0.61 to 1.36 V, most of it
the coupling of `cs`'s fall after `sae`) and the margin from the output latch's set to `sae`'s fall (3.53 to
4.34 ns). The trim bench prints the step, the range, and each sample's residue and shift in steps. The step is
3.43 to 3.54 mV at tt, 2.53 to 2.62 mV at ss, 4.16 to 4.31 mV at ff, 3.12 to 3.23 mV at sf and 2.67 to
2.78 mV at fs, inside the plan's 2.3 to 4 mV except at ff. The worst residue is 0.83 to 1.30 steps over the
corners, above the plan's 0.75. The crossings in `doc/crossings.rst` were taken on an earlier schematic
slice and were not rerun.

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
crossing corners of `sweeps/crossings.toml`, outside CI; `doc/crossings.rst` records the figures.

## Run time

The clean-clone run of `.ci/run` at commit `1f9fd03` took 46.4 minutes of wall time and 191 CPU minutes
(11,249 s of user and 211 s of system time, `/usr/bin/time`) on 8 cores, with five runs at a time and an
empty HOME. The minutes of each bench below are the spans of its run folders in that run, from the first
file written to the last, which is the CPU time of a single-threaded ngspice run on a core of its own; they
add up to 187 minutes.

| bench | runs | CPU minutes a run | CPU minutes in all |
|---|---|---|---|
| checkerboard (five corners and 1.5 V at tt) | 6 | 16.4 to 20.4 | 108.7 |
| inverse, address | 2 | 18.0, 18.5 | 36.5 |
| trim | 150 samples | 0.08 to 0.16 | 15.9 |
| access | 5 | 2.2 to 2.5 | 11.6 |
| snm_half, snm_read, wtp | 450 | under 0.05 | 7.6 |
| energy | 1 | 4.5 | 4.5 |
| trim_flow | 1 | 1.4 | 1.4 |
| leakage | 1 | 0.6 | 0.6 |
| model | 5 | under 0.1 | 0.3 |
| trim_rtl, faults, slice checks, generated files and Python tests | | | about 4, the rest of the 191 |

The whole sign-off is within the 200 CPU minutes that a two-core machine can finish inside CI's 120 minutes,
but over the 150 budgeted, so the budget stands in `signoff/pending`. No two-core run was made. The pattern
benches run at the cheapest step settings whose words, split at the amplifier's inputs (within 10%) and
decision margin match a fine reference on a short cut of the checkerboard deck; the comparison is in
`doc/design_notes.rst`. The eight 128-cycle pattern runs are 145 of the 191 minutes.
