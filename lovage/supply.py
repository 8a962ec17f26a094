"""Read energy and standby leakage of the macro from its supply currents.

Run from a bench's post script as `python3 -m lovage.supply energy` or `python3 -m lovage.supply leakage`.
Both refuse to give a figure while any cell or sense-amplifier output latch sits near its metastable point
at the start of the window, because such a node draws far more than the macro's own current.
"""

import os
import re
import sys

import numpy as np

from lovage import benchgen, patterns
from lovage.waveform import WaveformError, load_wrdata

SUPPLIES = ["vdd", "vddc", "i_vdd", "i_vddc"]
CELL_LINE = re.compile(r"^\s*cell(q|qb)_(\d+)_(\d+)\s*=\s*(\S+)")
LATCH_LINE = re.compile(r"^\s*sa(q|qb)_(\d+)\s*=\s*(\S+)")
BITS = 256
AMPLIFIERS = 4


def measured_pairs(log_text, pattern, kind):
    """q and qb measures of the log, keyed by what follows the name (row and column, or bit)."""
    nodes = {"q": {}, "qb": {}}
    for line in log_text.splitlines():
        match = pattern.match(line)
        if match:
            *key, value = match.groups()[1:]
            try:
                nodes[match.group(1)][tuple(int(part) for part in key)] = float(value)
            except ValueError:
                raise WaveformError(f"unreadable {kind} measure: {line.strip()}") from None
    return nodes


def cell_margins(log_text):
    """q - qb of every cell, from the deck's cellq_ROW_COLUMN and cellqb_ROW_COLUMN measures."""
    nodes = measured_pairs(log_text, CELL_LINE, "cell")
    for node, values in nodes.items():
        if len(values) != BITS:
            raise WaveformError(f"found {len(values)} of {BITS} {node} measures in the log")
    if nodes["q"].keys() != nodes["qb"].keys():
        raise WaveformError("the q and qb measures name different cells")
    return {cell: nodes["q"][cell] - nodes["qb"][cell] for cell in nodes["q"]}


def latch_margins(log_text):
    """q - qb of every sense amplifier's output latch, from the deck's saq_BIT and saqb_BIT measures."""
    nodes = measured_pairs(log_text, LATCH_LINE, "latch")
    for node, values in nodes.items():
        bits = sorted(bit for bit, in values)
        if bits != list(range(AMPLIFIERS)):
            raise WaveformError(f"found {node} measures of latches {bits}, expected 0 to {AMPLIFIERS - 1}")
    return {bit: nodes["q"][(bit,)] - nodes["qb"][(bit,)] for bit in range(AMPLIFIERS)}


def near_metastable(margins, supply):
    return sorted(node for node, margin in margins.items() if abs(margin) < supply / 2)


def supply_energy(waves, supply, start, stop):
    """Energy that one supply delivers between start and stop (joules).

    Charge that flows back into the supply is not credited: a regulator that feeds vddc cannot be
    counted on to take it back.
    """
    time = waves[supply][0]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    power = np.clip(-waves[supply][1] * waves["i_" + supply][1], 0.0, None)
    return float(np.trapezoid(power[inside], time[inside]))


def window_energy(waves, start, stop):
    """Energy delivered by vdd and vddc between start and stop (joules)."""
    return sum(supply_energy(waves, supply, start, stop) for supply in ("vdd", "vddc"))


def mean_current(waves, supply, start, stop):
    """Average current drawn from a supply between start and stop (amperes, positive when drawn)."""
    time, current = waves["i_" + supply]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    return -float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def cycle_window(index):
    return benchgen.edge_time(index) * 1e-9, (benchgen.edge_time(index) + benchgen.PERIOD) * 1e-9


def read_windows(cycles):
    return [cycle_window(index) for index, cycle in enumerate(cycles) if cycle.expect is not None]


def idle_windows(cycles):
    """Cycles with ce low after the first read, so the clock runs with the macro deselected."""
    reads = [index for index, cycle in enumerate(cycles) if cycle.expect is not None]
    if not reads:
        return []
    return [cycle_window(index) for index, cycle in enumerate(cycles) if index > reads[0] and not cycle.ce]


def read_energy(waves, cycles):
    """Energy of a read, by supply and in all, and of an idle cycle (picojoules)."""
    reads, idles = read_windows(cycles), idle_windows(cycles)
    if not reads:
        raise WaveformError("the energy sequence has no read")
    if not idles:
        raise WaveformError("the energy sequence has no idle cycle after its reads")
    figures = {}
    for supply in ("vdd", "vddc"):
        part = sum(supply_energy(waves, supply, start, stop) for start, stop in reads)
        figures[f"pj_per_read_{supply}"] = part / len(reads) * 1e12
    figures["pj_per_read"] = figures["pj_per_read_vdd"] + figures["pj_per_read_vddc"]
    idle = sum(window_energy(waves, start, stop) for start, stop in idles)
    figures["pj_per_idle_cycle"] = idle / len(idles) * 1e12
    return figures


def standby_current(waves):
    """Mean supply currents in the standby window (nanoamperes) and their sum over the bits."""
    start, stop = benchgen.leakage_window()
    from_vdd = mean_current(waves, "vdd", start, stop)
    from_vddc = mean_current(waves, "vddc", start, stop)
    # vddc may sink the header's leakage; counting its magnitude keeps the figure an upper bound
    return {"i_vdd_na": from_vdd * 1e9, "i_vddc_na": from_vddc * 1e9,
            "na_per_bit": (abs(from_vdd) + abs(from_vddc)) / BITS * 1e9}


def main(argv):
    if len(argv) != 2 or argv[1] not in ("energy", "leakage"):
        print("usage: python3 -m lovage.supply energy | leakage", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = load_wrdata(os.path.join(folder, "supply.txt"), SUPPLIES)
        try:
            with open(os.path.join(folder, "run.log")) as handle:
                log_text = handle.read()
        except OSError as error:
            raise WaveformError(f"cannot read run.log: {error.strerror}") from None
        vdd = float(np.median(waves["vdd"][1]))
        vddc = float(np.median(waves["vddc"][1]))
        stuck = near_metastable(cell_margins(log_text), vddc)
        stuck_latches = near_metastable(latch_margins(log_text), vdd)
        print(f"metastable_cells = {len(stuck)}")
        print(f"metastable_latches = {len(stuck_latches)}")
        if stuck:
            raise WaveformError(f"{len(stuck)} cells near their metastable point, first {stuck[0]}")
        if stuck_latches:
            raise WaveformError(f"sense-amplifier latch {stuck_latches[0]} near its metastable point")
        if argv[1] == "energy":
            figures = read_energy(waves, patterns.energy_sequence())
        else:
            figures = standby_current(waves)
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    except WaveformError as error:
        print(f"lovage.supply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
