"""Read energy and standby leakage of the macro from its supply currents.

Run from a bench's post script as `python3 -m lovage.supply energy` or `python3 -m lovage.supply leakage`.
Both refuse to give a figure while any cell sits near its metastable point at the start of the window,
because such a cell draws far more than the macro's own current.
"""

import os
import re
import sys

import numpy as np

from lovage import benchgen, patterns
from lovage.waveform import WaveformError, load_wrdata

SUPPLIES = ["vdd", "vddc", "i_vdd", "i_vddc"]
CELL_LINE = re.compile(r"^\s*cell(q|qb)_(\d+)_(\d+)\s*=\s*(\S+)")
BITS = 256


def cell_margins(log_text):
    """q - qb of every cell, from the deck's cellq_ROW_COLUMN and cellqb_ROW_COLUMN measures."""
    nodes = {"q": {}, "qb": {}}
    for line in log_text.splitlines():
        match = CELL_LINE.match(line)
        if match:
            try:
                nodes[match.group(1)][(int(match.group(2)), int(match.group(3)))] = float(match.group(4))
            except ValueError:
                raise WaveformError(f"unreadable cell measure: {line.strip()}") from None
    for node, values in nodes.items():
        if len(values) != BITS:
            raise WaveformError(f"found {len(values)} of {BITS} {node} measures in the log")
    if nodes["q"].keys() != nodes["qb"].keys():
        raise WaveformError("the q and qb measures name different cells")
    return {cell: nodes["q"][cell] - nodes["qb"][cell] for cell in nodes["q"]}


def metastable_cells(margins, vddc):
    return sorted(cell for cell, margin in margins.items() if abs(margin) < vddc / 2)


def window_energy(waves, start, stop):
    """Energy delivered by vdd and vddc between start and stop (joules)."""
    time = waves["vdd"][0]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    energy = 0.0
    for supply in ("vdd", "vddc"):
        power = -waves[supply][1] * waves["i_" + supply][1]
        energy += float(np.trapezoid(power[inside], time[inside]))
    return energy


def mean_current(waves, supply, start, stop):
    """Average current drawn from a supply between start and stop (amperes, positive when drawn)."""
    time, current = waves["i_" + supply]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    return -float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def read_windows(cycles):
    return [(benchgen.edge_time(index) * 1e-9, (benchgen.edge_time(index) + benchgen.PERIOD) * 1e-9)
            for index, cycle in enumerate(cycles) if cycle.expect is not None]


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
        vddc = float(np.median(waves["vddc"][1]))
        stuck = metastable_cells(cell_margins(log_text), vddc)
        print(f"metastable_cells = {len(stuck)}")
        if stuck:
            raise WaveformError(f"{len(stuck)} cells near their metastable point, first {stuck[0]}")
        if argv[1] == "energy":
            windows = read_windows(patterns.energy_sequence())
            total = sum(window_energy(waves, start, stop) for start, stop in windows)
            print(f"pj_per_read = {total / len(windows) * 1e12:.4f}")
        else:
            start, stop = benchgen.leakage_window()
            from_vdd = mean_current(waves, "vdd", start, stop)
            from_vddc = mean_current(waves, "vddc", start, stop)
            print(f"i_vdd_na = {from_vdd * 1e9:.3f}")
            print(f"i_vddc_na = {from_vddc * 1e9:.3f}")
            # vddc may sink the header's leakage; counting its magnitude keeps the figure an upper bound
            print(f"na_per_bit = {(abs(from_vdd) + abs(from_vddc)) / BITS * 1e9:.4f}")
    except WaveformError as error:
        print(f"lovage.supply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
