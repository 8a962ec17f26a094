"""Writes the macro testbenches under benches/ from the patterns.

Run as `python3 -m lovage.benchgen benches`. The decks and include files it writes are generated: edit
this file instead. What every macro bench shares (drivers, supplies, the macro and its dout loads, the
initial state) is in include files, so that a deck holds its own stimulus, measures and analysis.
"""

import os
import sys

from lovage import patterns

PERIOD = 10.0
EDGE = 0.08
INPUT_DELAY = 1.0
TRIM_CODE = 8
INPUTS = ["clk", "ce", "we", "cal"] + [f"addr{k}" for k in range(6)] + [f"din{k}" for k in range(4)]
# the slice and its sub-blocks come from signoff with the listed cells
INCLUDES = ["gates", "rowdec", "control", "array", "macro"]
MACRO_PORTS = (["clk", "ce", "we", "cal"] + [f"addr{k}" for k in range(6)] + [f"din{k}" for k in range(4)]
               + [f"trim{k}" for k in range(16)] + [f"dout{k}" for k in range(4)] + ["vdd", "vddc", "vss"])
FLOPS = ["xfce", "xfrd", "xfwe", "xfrw", "xfcal"] + [f"xfa{k}" for k in range(6)] + [f"xfd{k}" for k in range(4)]
# latches of the clock gates, closed
GATE_LATCHES = ["xicg"] + [f"xrg{column}" for column in range(4)]
SLICES = [f"xs{bit}" for bit in range(4)]

# the extracted slice is flat, so a node below a slice instance joins its path with underscores
# (xm.xs0.xsa.q becomes xm.xs0.xsa_q); set this when the macro benches run on the layout
SLICE_FLAT = True

COMMON = "macro_bench.inc"
STATE = "macro_state.inc"

# step ceilings and tolerances, chosen against a 20 ps, reltol 1e-4 reference on a block of the macro
# (control, row decoder, one slice and eight cells, 11 cycles at tt). At the default reltol every ceiling from
# 0.05 to 1 ns read the same words but moved dout edges by 48 to 122 ps; reltol 1e-4 kept a 0.5 ns ceiling
# within 3.3 ps but cost 30 s of one core a macro cycle against 12 s, which the access bench's five runs
# cannot afford, so every macro bench runs at the default reltol with bypass
# On the whole macro (17 cycles at tt) the default run's dout edges sat 85 to 110 ps from that reference, and
# chgtol 1e-15 brought them within 10 ps at twice the cost, so only the access bench, which measures an
# edge, pays for it.
# On the redesigned read the pattern benches' default tolerances put the split at sae 25% from a fine
# reference on a short cut of the checkerboard deck; reltol 2e-3 with chgtol 1e-15 is the cheapest setting
# within 10% with the same words and decision margin (lovage/steps.py, design notes)
PATTERN_STEP = 0.5
PATTERN_OPTIONS = [".option bypass=1 reltol=2e-3 chgtol=1e-15"]
ACCESS_STEP = 0.5
ACCESS_OPTIONS = [".option bypass=1 chgtol=1e-15"]
ENERGY_STEP = 0.05
LEAKAGE_STEP = 1.0

BENCH_DRIVE = [
    ".subckt bench_drive in out vdd vss",
    "xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
    "xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
    "xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
    "xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3",
    ".ends",
]

BENCH_LOAD = [
    ".subckt bench_load in vdd vss",
    "xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
    "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3",
    "cw in vss 15f",
    ".ends",
]


def edge_time(cycle):
    """Rising clock edge that starts a cycle; cycle 0 starts after one idle period."""
    return (cycle + 1) * PERIOD


def strobe_time(cycle):
    return edge_time(cycle) + PERIOD - 0.5


def node(*path):
    """Name of a node inside the macro instance, for .ic, .meas and .save lines."""
    if SLICE_FLAT and len(path) > 2 and path[0] in SLICES:
        return f"xm.{path[0]}." + "_".join(path[1:])
    return ".".join(("xm",) + path)


def cell_node(row, column, side):
    return node("xarray", f"xr{row}c{column}", side)


def latch_node(bit, side):
    return node(SLICES[bit], "xsa", side)


def input_levels(cycles):
    levels = {name: [] for name in INPUTS if name != "clk"}
    for cycle in cycles:
        levels["ce"].append(cycle.ce)
        levels["we"].append(cycle.we)
        levels["cal"].append(cycle.cal)
        for bit in range(6):
            levels[f"addr{bit}"].append((cycle.address >> bit) & 1)
        for bit in range(4):
            levels[f"din{bit}"].append((cycle.data >> bit) & 1)
    return levels


def pwl(points):
    return "pwl(" + " ".join(f"{time:.3f}n {value}" for time, value in points) + ")"


def input_source(name, values):
    # inputs for a cycle move 1 ns after the edge before it, so cycle 0's levels settle during the idle period
    points = [(0.0, values[0] and "{vdd}" or "0")]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            start = edge_time(index - 1) + INPUT_DELAY
            points.append((start, values[index - 1] and "{vdd}" or "0"))
            points.append((start + EDGE, values[index] and "{vdd}" or "0"))
    last = edge_time(len(values) - 1) + INPUT_DELAY
    points.append((last, values[-1] and "{vdd}" or "0"))
    points.append((last + EDGE, "0"))
    return f"v{name} {name}_src 0 {pwl(points)}"


def clock_source(count):
    points = [(0.0, "0")]
    for cycle in range(count):
        start = edge_time(cycle) - EDGE / 2
        points += [(start, "0"), (start + EDGE, "{vdd}"),
                   (start + PERIOD / 2, "{vdd}"), (start + PERIOD / 2 + EDGE, "0")]
    return f"vclk clk_src 0 {pwl(points)}"


# shared include files

def common_include():
    lines = ["* generated by lovage/benchgen.py: the macro, its supplies, input drivers and dout loads", ""]
    lines += [f".include spice/{name}.spice" for name in INCLUDES]
    lines += ["", "* bench drivers on their own supply, so the macro's supply current is the macro's alone"]
    lines += BENCH_DRIVE
    lines += ["", "* next stage of dout: a 4x inverter and 15 fF of wire"]
    lines += BENCH_LOAD
    lines += ["",
              "* KLU solves the macro's matrix about 1.5 times faster than the default solver; no bench here runs .noise",
              ".option klu",
              "",
              "vdd vdd 0 {vdd}",
              "vddc vddc 0 {vddc}",
              "vbench vbench 0 {vdd}",
              "",
              "* static trim codes through the pad resistance"]
    for amplifier in range(4):
        for bit in range(4):
            level = "{vdd}" if (TRIM_CODE >> bit) & 1 else "0"
            index = 4 * amplifier + bit
            lines += [f"rtrim{index} trim{index} trim{index}_src 1k", f"vtrim{index} trim{index}_src 0 {level}"]
    lines += ["", "xm " + " ".join(MACRO_PORTS[:-3]) + " vdd vddc 0 lovage_macro"]
    lines += [f"xl{bit} dout{bit} vbench 0 bench_load" for bit in range(4)]
    return "\n".join(lines) + "\n"


def state_ic(dout_start):
    """Flip-flops, the clock gate's latch and the sense amplifiers' output latches at a known idle state."""
    lines = []
    for flop in FLOPS:
        # one node a line: ngspice misreads a substituted value followed by another node
        lines += [f".ic v({node('xcontrol', flop, 'm')})=0", f".ic v({node('xcontrol', flop, 'mb')})={{vdd}}",
                  f".ic v({node('xcontrol', flop, 's')})={{vdd}}"]
    for gate in GATE_LATCHES:
        lines += [f".ic v({node('xcontrol', gate, 'l')})=0", f".ic v({node('xcontrol', gate, 'lb')})={{vdd}}"]
    for bit in range(4):
        q, qb = ("{vdd}", "0") if (dout_start >> bit) & 1 else ("0", "{vdd}")
        lines += [f".ic v({latch_node(bit, 'q')})={q}", f".ic v({latch_node(bit, 'qb')})={qb}"]
    return lines


def state_include():
    lines = ["* generated by lovage/benchgen.py: registers and output latches at rest, dout low", ""]
    return "\n".join(lines + state_ic(0)) + "\n"


def cell_ic(contents):
    lines = []
    for (row, column), bit in sorted(contents.items()):
        high, low = ("{vddc}", "0") if bit else ("0", "{vddc}")
        lines += [f".ic v({cell_node(row, column, 'q')})={high}", f".ic v({cell_node(row, column, 'qb')})={low}"]
    return lines


def complement(words):
    return [word ^ 0xF for word in words]


def cell_presets():
    """Include file name -> words that the array starts with."""
    presets = {f"cells_{pattern}.inc": patterns.data_of(pattern) for pattern in ("checkerboard", "inverse")}
    for pattern in patterns.PATTERNS:
        # a pattern deck starts from the complement of its pattern, so every write must act
        start = complement(patterns.data_of(pattern))
        if start not in presets.values():
            presets[f"cells_{pattern}_complement.inc"] = start
    return presets


def preset_of(words):
    for name, start in cell_presets().items():
        if start == words:
            return name
    raise ValueError("no cell preset holds these words")


def cell_include(words):
    lines = ["* generated by lovage/benchgen.py: the array's starting contents", ""]
    return "\n".join(lines + cell_ic(patterns.cell_contents(words))) + "\n"


def includes():
    files = {COMMON: common_include(), STATE: state_include()}
    files.update({name: cell_include(words) for name, words in cell_presets().items()})
    return files


# decks

def header(title, note, start_words):
    return [title, f"* generated by lovage/benchgen.py; {note}", "",
            f".include {COMMON}", f".include {STATE}", f".include {preset_of(start_words)}", ""]


def stimulus(cycles, clock_cycles=None):
    clocked = len(cycles) if clock_cycles is None else clock_cycles
    lines = [clock_source(clocked), "xdclk clk_src clk vbench 0 bench_drive"]
    for name, values in input_levels(cycles).items():
        lines.append(input_source(name, values))
        lines.append(f"xd{name} {name}_src {name} vbench 0 bench_drive")
    return lines


def transient(cycles, extra_saves=(), max_step=PATTERN_STEP):
    stop = edge_time(len(cycles)) + PERIOD
    saves = ["v(clk)"] + [f"v(dout{bit})" for bit in range(4)] + list(extra_saves)
    # uic starts from the .ic state without an operating point: ngspice searches the node list for every .ic
    # node on each operating-point iteration, which cost about 200 s a macro run, and the dout edges of a
    # 17-cycle run moved by under 10 ps
    return [".save " + " ".join(saves),
            f".tran 10p {stop:.1f}n 0 {max_step}n uic"], saves


def pattern_deck(pattern):
    words = patterns.data_of(pattern)
    cycles = patterns.write_then_read(words)
    lines = header(f"lovage macro, {pattern} over all 64 words", "64 writes then 64 reads",
                   complement(words))
    lines += stimulus(cycles)
    tran, saves = transient(cycles)
    lines += [""] + PATTERN_OPTIONS + tran
    lines += [".control", "run", "wrdata dout.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_measures(when):
    """Cell and output-latch nodes at the start of a supply window, for the metastable check."""
    lines = []
    for row in range(patterns.ROWS):
        for column in range(patterns.COLUMNS):
            # each node is measured alone: ngspice allows at most 99 par() calls in a deck
            lines.append(f".meas tran cellq_{row}_{column} find v({cell_node(row, column, 'q')}) at={when:.3f}n")
            lines.append(f".meas tran cellqb_{row}_{column} find v({cell_node(row, column, 'qb')}) at={when:.3f}n")
    for bit in range(4):
        lines.append(f".meas tran saq_{bit} find v({latch_node(bit, 'q')}) at={when:.3f}n")
        lines.append(f".meas tran saqb_{bit} find v({latch_node(bit, 'qb')}) at={when:.3f}n")
    return lines


def state_saves():
    cells = [f"v({cell_node(row, column, side)})" for row in range(patterns.ROWS)
             for column in range(patterns.COLUMNS) for side in ("q", "qb")]
    return cells + [f"v({latch_node(bit, side)})" for bit in range(4) for side in ("q", "qb")]


def access_sequence_deck(title, note, extra_saves, output):
    cycles = patterns.access_sequence()
    lines = header(title, note, patterns.data_of("checkerboard"))
    lines += stimulus(cycles)
    tran, saves = transient(cycles, extra_saves, max_step=ACCESS_STEP)
    lines += [""] + ACCESS_OPTIONS + tran
    lines += [".control", "run", f"wrdata {output} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def far_column():
    """Row, physical column and slice of the far word's last bit, which the access bench watches."""
    bit = patterns.BITS - 1
    row, column = patterns.cell_location(patterns.WORDS - 1, bit)
    return row, column, bit


def access_nodes():
    """Nodes that the access bench saves beside clk and dout, by the name that lovage.macro reads."""
    row, column, bit = far_column()
    return {"sae": node("sae"), "bl": node(f"bl{column}"), "blb": node(f"blb{column}"),
            "lwl": cell_node(row, column, "lwl"), "vc": node(f"vc{column}"),
            "dl": node(SLICES[bit], "dl"), "dlb": node(SLICES[bit], "dlb"),
            "q": latch_node(bit, "q"), "qb": latch_node(bit, "qb"), "vdd": "vdd"}


def access_deck():
    return access_sequence_deck("lovage macro, read access at the far row and column",
                                "writes then reads address 63 and address 0, both values",
                                [f"v({name})" for name in access_nodes().values()], "dout.txt")


# the datasheet's waveforms: word line of row 15, column select 3 and the nodes of physical column 15
TIMING_SAVES = ["v(xm.wlb15)", "v(xm.cs3)", "v(xm.vc15)", "v(xm.bl15)", "v(xm.blb15)", "v(xm.sae)"]


def timing_deck():
    return access_sequence_deck("lovage macro, waveforms of reads and writes at the far row and column",
                                "the access sequence with the datasheet's nodes saved", TIMING_SAVES, "timing.txt")


def energy_deck():
    cycles = patterns.energy_sequence()
    lines = header("lovage macro, read energy",
                   f"eight reads over every column and both values, then {patterns.ENERGY_IDLE} idle cycles with ce low",
                   patterns.data_of("checkerboard"))
    lines += stimulus(cycles)
    tran, _ = transient(cycles, state_saves() + ["v(vdd)", "v(vddc)", "i(vdd)", "i(vddc)"], max_step=ENERGY_STEP)
    lines += [""] + state_measures(edge_time(4)) + [""] + tran
    # ngspice -b runs the transient of a deck with .meas lines again after its control block, unless the block
    # quits; the second run doubled the bench's time and changed nothing that it reports
    lines += [".control", "run", "wrdata supply.txt v(vdd) v(vddc) i(vdd) i(vddc)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


LEAKAGE_IDLE = 12


def leakage_cycles():
    cycles = [patterns.Cycle(ce=1, we=1, address=0, data=0xF), patterns.Cycle(ce=1, we=1, address=63, data=0x0)]
    return cycles + [patterns.Cycle() for _ in range(LEAKAGE_IDLE)]


def leakage_window():
    """Averaging window after the clock stops, in seconds."""
    return edge_time(6) * 1e-9, edge_time(len(leakage_cycles())) * 1e-9


def leakage_deck():
    cycles = leakage_cycles()
    lines = header("lovage macro, standby leakage",
                   "two writes, then the clock stops low with every input static", patterns.data_of("checkerboard"))
    lines += stimulus(cycles, clock_cycles=2)
    tran, _ = transient(cycles, state_saves() + ["v(vdd)", "v(vddc)", "i(vdd)", "i(vddc)"], max_step=LEAKAGE_STEP)
    start, _ = leakage_window()
    lines += [""] + state_measures(start * 1e9) + [""] + tran
    lines += [".control", "run", "wrdata supply.txt v(vdd) v(vddc) i(vdd) i(vddc)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def generated():
    """File name -> text of every generated deck and include file."""
    files = {f"{pattern}.sp": pattern_deck(pattern) for pattern in patterns.PATTERNS}
    files.update({"access.sp": access_deck(), "energy.sp": energy_deck(), "leakage.sp": leakage_deck(),
                  "timing.sp": timing_deck()})
    files.update(includes())
    return files


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m lovage.benchgen OUTDIR", file=sys.stderr)
        return 2
    outdir = argv[1]
    for name, text in generated().items():
        with open(os.path.join(outdir, name), "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
