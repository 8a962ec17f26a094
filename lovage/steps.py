"""Step settings of the pattern benches against a fine reference, on a short cut of a pattern deck.

Run as `python3 -m lovage.steps RUN_FOLDER OUT`, where RUN_FOLDER is the folder of one run of a pattern bench
that `signoff sim` left (it holds run.sp and cells.spice, and two levels up spice/.spiceinit). The cut keeps
the deck's netlist, models and initial state, and replaces its cycles with writes and reads of the last two
rows' words, so every read moves every dout. Each setting runs once under /usr/bin/time, one thread, and the
table gives its CPU seconds, the words it read, the split at the amplifier's inputs at sae's rise, the margin
from the output latch's set to sae's fall, and the largest dout edge's distance from the reference.
"""

import os
import shutil
import subprocess
import sys

from lovage import benchgen, patterns
from lovage.macro import access_times, count_words, supply_of
from lovage.waveform import WaveformError, first_crossing, load_wrdata, value_at

FIRST = 56
WORDS = 8

# the reference is the fine end: no bypass, tight charge and relative tolerances, a 50 ps step ceiling
SETTINGS = {
    "reference": ([".option reltol=1e-4 chgtol=1e-15"], 0.05),
    "pattern": (benchgen.PATTERN_OPTIONS, benchgen.PATTERN_STEP),
    "access": (benchgen.ACCESS_OPTIONS, benchgen.ACCESS_STEP),
    "no_bypass": ([".option bypass=0"], benchgen.PATTERN_STEP),
    "reltol_2e-3": ([".option bypass=1 reltol=2e-3"], benchgen.PATTERN_STEP),
    "reltol_2e-3_chgtol": ([".option bypass=1 reltol=2e-3 chgtol=1e-15"], benchgen.PATTERN_STEP),
    "chgtol_3e-15": ([".option bypass=1 chgtol=3e-15"], benchgen.PATTERN_STEP),
    "chgtol_5e-15": ([".option bypass=1 chgtol=5e-15"], benchgen.PATTERN_STEP),
    "gear_chgtol_5e-15": ([".option bypass=1 chgtol=5e-15 method=gear"], benchgen.PATTERN_STEP),
    "trtol_14_chgtol_2e-15": ([".option bypass=1 chgtol=2e-15 trtol=14"], benchgen.PATTERN_STEP),
    "reltol_2e-3_chgtol_1ns": ([".option bypass=1 reltol=2e-3 chgtol=1e-15"], 1.0),
}


def cut_cycles(pattern="checkerboard"):
    words = patterns.data_of(pattern)
    addresses = range(FIRST, FIRST + WORDS)
    cycles = [patterns.Cycle(ce=1, we=1, address=address, data=words[address]) for address in addresses]
    cycles += [patterns.Cycle(ce=1, we=0, address=address, expect=words[address]) for address in addresses]
    return cycles


def saved_nodes():
    bit = patterns.BITS - 1
    slice_name = benchgen.SLICES[bit]
    return {"sae": "xm.sae", "dl": benchgen.node(slice_name, "dl"), "dlb": benchgen.node(slice_name, "dlb"),
            "q": benchgen.latch_node(bit, "q"), "qb": benchgen.latch_node(bit, "qb")}


def cut_deck(text, options, max_step):
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("vclk ")), None)
    if start is None:
        raise ValueError("the run's deck has no clock source, so it is not a pattern deck")
    cycles = cut_cycles()
    saves = ["v(clk)"] + [f"v(dout{bit})" for bit in range(4)] + [f"v({name})" for name in saved_nodes().values()]
    stop = benchgen.edge_time(len(cycles)) + benchgen.PERIOD
    deck = lines[:start] + benchgen.stimulus(cycles) + [""] + list(options)
    deck += [".save " + " ".join(saves), f".tran 10p {stop:.1f}n 0 {max_step}n uic",
             ".control", "run", "wrdata cut.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(deck) + "\n"


def run_setting(run_folder, out, name):
    options, max_step = SETTINGS[name]
    folder = os.path.join(out, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(run_folder, "run.sp")) as handle:
        deck = cut_deck(handle.read(), options, max_step)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    shutil.copy(os.path.join(run_folder, "cells.spice"), folder)
    init = os.path.join(run_folder, "..", "..", "..", "spice", ".spiceinit")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["/usr/bin/time", "-f", "cpu %U %S", "ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}, see its run.log")
    return folder


def cpu_seconds(folder):
    with open(os.path.join(folder, "run.log")) as handle:
        for line in handle:
            if line.startswith("cpu "):
                user, system = line.split()[1:3]
                return float(user) + float(system)
    raise WaveformError(f"no CPU time in {folder}/run.log")


def read_phases(waves, cycles, supply):
    """Per read of the watched bit: dl - dlb at sae's rise, and sae's fall less the output latch's set."""
    threshold = supply / 2
    bit = patterns.BITS - 1
    splits, margins = [], []
    for index, cycle in enumerate(cycles):
        if cycle.expect is None:
            continue
        start = benchgen.edge_time(index) * 1e-9
        stop = start + benchgen.PERIOD * 1e-9
        rise = first_crossing(*waves["sae"], threshold, +1, start, stop)
        fall = first_crossing(*waves["sae"], threshold, -1, rise, stop)
        splits.append(value_at(*waves["dl"], rise) - value_at(*waves["dlb"], rise))
        rising = waves["q" if (cycle.expect >> bit) & 1 else "qb"]
        if value_at(*rising, start) > threshold:
            continue
        margins.append(fall - first_crossing(*rising, threshold, +1, start, stop))
    return splits, margins


def figures(folder):
    cycles = cut_cycles()
    columns = ["clk"] + [f"dout{bit}" for bit in range(4)] + list(saved_nodes())
    waves = load_wrdata(os.path.join(folder, "cut.txt"), columns)
    supply = supply_of(waves["clk"])
    right, _ = count_words(waves, cycles)
    splits, margins = read_phases(waves, cycles, supply)
    return {"cpu_s": cpu_seconds(folder), "words_right": right,
            "words": sum(cycle.expect is not None for cycle in cycles),
            "split_mv": [abs(split) * 1e3 for split in splits], "margin_ns": [margin * 1e9 for margin in margins],
            "edges_ns": [delay * 1e9 for delay in access_times(waves, cycles)]}


def table(results):
    reference = results["reference"]
    rows = ["| setting | CPU s | words right | split at sae, mV (worst deviation) | latch margin, ns (worst) "
            "| largest dout edge shift, ps |", "|---|---|---|---|---|---|"]
    for name, result in results.items():
        split = max(abs(a - b) / b for a, b in zip(result["split_mv"], reference["split_mv"]))
        edge = max(abs(a - b) for a, b in zip(result["edges_ns"], reference["edges_ns"]))
        rows.append(f"| {name} | {result['cpu_s']:.0f} | {result['words_right']} of {result['words']} "
                    f"| {min(result['split_mv']):.0f} to {max(result['split_mv']):.0f} ({split * 100:.1f}%) "
                    f"| {min(result['margin_ns']):.3f} | {edge * 1e3:.0f} |")
    return "\n".join(rows)


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    run_folder, out = argv[0], argv[1]
    names = argv[2:] or list(SETTINGS)
    results = {}
    for name in names:
        folder = os.path.join(out, name)
        if not os.path.exists(os.path.join(folder, "cut.txt")):
            run_setting(run_folder, out, name)
        results[name] = figures(folder)
    if "reference" not in results:
        raise SystemExit("the table needs the reference setting")
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
