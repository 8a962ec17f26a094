"""Writes the macro testbenches under benches/ from the patterns.

Run as `python3 -m lovage.benchgen benches`. The decks it writes are generated: edit this file instead.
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


BENCH_DRIVE = [
    ".subckt bench_drive in out vdd vss",
    "xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
    "xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
    "xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
    "xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3",
    ".ends",
]


def edge_time(cycle):
    """Rising clock edge that starts a cycle; cycle 0 starts after one idle period."""
    return (cycle + 1) * PERIOD


def strobe_time(cycle):
    return edge_time(cycle) + PERIOD - 0.5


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


def cell_ic(contents):
    lines = []
    for (row, column), bit in sorted(contents.items()):
        high, low = ("{vddc}", "0") if bit else ("0", "{vddc}")
        # one node a line: ngspice misreads a substituted value followed by another node
        lines += [f".ic v(xm.xarray.xr{row}c{column}.q)={high}", f".ic v(xm.xarray.xr{row}c{column}.qb)={low}"]
    return lines


def state_ic(dout_start):
    """Flip-flops, set-reset latches and sense-amplifier nodes at a known idle state."""
    lines = []
    for flop in ["xfce", "xfrd", "xfwe", "xfcal"] + [f"xfa{k}" for k in range(6)] + [f"xfd{k}" for k in range(4)]:
        node = f"xm.xcontrol.{flop}"
        lines += [f".ic v({node}.m)=0", f".ic v({node}.mb)={{vdd}}", f".ic v({node}.s)={{vdd}}"]
    lines += [".ic v(xm.xcontrol.xicg.l)=0", ".ic v(xm.xcontrol.xicg.lb)={vdd}"]
    for bit in range(4):
        q, qb = ("{vdd}", "0") if (dout_start >> bit) & 1 else ("0", "{vdd}")
        lines += [f".ic v(xm.xs{bit}.xsa.q)={q}", f".ic v(xm.xs{bit}.xsa.qb)={qb}"]
    return lines


def header(title, corner_note):
    lines = [title, corner_note, ""]
    lines += [f".include spice/{name}.spice" for name in INCLUDES]
    lines += ["",
              "* bench drivers on their own supply, so the macro's supply current is the macro's alone"]
    lines += BENCH_DRIVE
    lines += ["",
              "* next stage of dout: a 4x inverter and 15 fF of wire",
              ".subckt bench_load in vdd vss",
              "xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
              "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3",
              "cw in vss 15f",
              ".ends",
              "",
              "* KLU solves the macro's matrix about 1.5 times faster than the default solver; no bench here runs .noise",
              ".option klu",
              "",
              "vdd vdd 0 {vdd}",
              "vddc vddc 0 {vddc}",
              "vbench vbench 0 {vdd}",
              ""]
    return lines


def stimulus(cycles, trim_code=TRIM_CODE, clock_cycles=None):
    clocked = len(cycles) if clock_cycles is None else clock_cycles
    lines = [clock_source(clocked), "xdclk clk_src clk vbench 0 bench_drive"]
    for name, values in input_levels(cycles).items():
        lines.append(input_source(name, values))
        lines.append(f"xd{name} {name}_src {name} vbench 0 bench_drive")
    lines.append("")
    lines.append("* static trim codes through the pad resistance")
    for amplifier in range(4):
        for bit in range(4):
            level = "{vdd}" if (trim_code >> bit) & 1 else "0"
            lines.append(f"rtrim{4 * amplifier + bit} trim{4 * amplifier + bit} trim{4 * amplifier + bit}_src 1k")
            lines.append(f"vtrim{4 * amplifier + bit} trim{4 * amplifier + bit}_src 0 {level}")
    lines.append("")
    lines.append("xm " + " ".join(MACRO_PORTS[:-3]) + " vdd vddc 0 lovage_macro")
    lines += [f"xl{bit} dout{bit} vbench 0 bench_load" for bit in range(4)]
    return lines


def transient(cycles, extra_saves=(), max_step=0.1):
    stop = edge_time(len(cycles)) + PERIOD
    saves = ["v(clk)"] + [f"v(dout{bit})" for bit in range(4)] + list(extra_saves)
    return [".save " + " ".join(saves),
            f".tran 10p {stop:.1f}n 0 {max_step}n"], saves


def pattern_deck(pattern):
    words = patterns.data_of(pattern)
    cycles = patterns.write_then_read(words)
    start = cell_contents_inverse(words)
    lines = header(f"lovage macro, {pattern} over all 64 words",
                   "* generated by lovage/benchgen.py; 64 writes then 64 reads")
    lines += stimulus(cycles)
    lines += ["", "* array starts with the complement of the pattern, so every write must act"]
    lines += cell_ic(start)
    lines += state_ic(0)
    tran, saves = transient(cycles)
    lines += [""] + tran
    lines += [".control", "run", "wrdata dout.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_measures(when):
    lines = []
    for row in range(patterns.ROWS):
        for column in range(patterns.COLUMNS):
            # each node is measured alone: ngspice allows at most 99 par() calls in a deck
            cell = f"xm.xarray.xr{row}c{column}"
            lines.append(f".meas tran cellq_{row}_{column} find v({cell}.q) at={when:.3f}n")
            lines.append(f".meas tran cellqb_{row}_{column} find v({cell}.qb) at={when:.3f}n")
    return lines


def cell_saves():
    return [f"v(xm.xarray.xr{row}c{column}.{node})" for row in range(patterns.ROWS)
            for column in range(patterns.COLUMNS) for node in ("q", "qb")]


def access_deck():
    cycles = patterns.access_sequence()
    lines = header("lovage macro, read access at the far row and column",
                   "* generated by lovage/benchgen.py; writes then reads address 63 and address 0, both values")
    lines += stimulus(cycles)
    lines += [""] + cell_ic(patterns.cell_contents(patterns.data_of("checkerboard")))
    lines += state_ic(0)
    tran, saves = transient(cycles, ["v(xm.sae)", "v(xm.bl15)", "v(xm.blb15)"], max_step=0.05)
    lines += [""] + tran
    lines += [".control", "run", "wrdata dout.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def energy_deck():
    cycles = patterns.energy_sequence()
    lines = header("lovage macro, read energy",
                   "* generated by lovage/benchgen.py; eight reads over every column and both values")
    lines += stimulus(cycles)
    lines += [""] + cell_ic(patterns.cell_contents(patterns.data_of("checkerboard")))
    lines += state_ic(0)
    tran, _ = transient(cycles, cell_saves() + ["v(vdd)", "v(vddc)", "i(vdd)", "i(vddc)"], max_step=0.05)
    lines += [""] + cell_measures(edge_time(4)) + [""] + tran
    lines += [".control", "run", "wrdata supply.txt v(vdd) v(vddc) i(vdd) i(vddc)", ".endc", ".end"]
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
                   "* generated by lovage/benchgen.py; two writes, then the clock stops low with every input static")
    lines += stimulus(cycles, clock_cycles=2)
    lines += [""] + cell_ic(patterns.cell_contents(patterns.data_of("checkerboard")))
    lines += state_ic(0)
    tran, _ = transient(cycles, cell_saves() + ["v(vdd)", "v(vddc)", "i(vdd)", "i(vddc)"], max_step=1.0)
    start, _ = leakage_window()
    lines += [""] + cell_measures(start * 1e9) + [""] + tran
    lines += [".control", "run", "wrdata supply.txt v(vdd) v(vddc) i(vdd) i(vddc)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_contents_inverse(words):
    return patterns.cell_contents([word ^ 0xF for word in words])


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m lovage.benchgen OUTDIR", file=sys.stderr)
        return 2
    outdir = argv[1]
    decks = {f"{pattern}.sp": pattern_deck(pattern) for pattern in patterns.PATTERNS}
    decks.update({"access.sp": access_deck(), "energy.sp": energy_deck(), "leakage.sp": leakage_deck()})
    for name, text in decks.items():
        with open(os.path.join(outdir, name), "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
