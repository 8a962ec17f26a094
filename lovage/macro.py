"""Figures of the macro benches: words read back right, access time, and the state of a read at sae.

Run from a bench's post script as `python3 -m lovage.macro words PATTERN` or `python3 -m lovage.macro access`;
the run folder is $SIGNOFF_DIR.
"""

import os
import sys

import numpy as np

from lovage import benchgen, patterns
from lovage.waveform import WaveformError, crossings, first_crossing, load_wrdata, settle_time, split_at, value_at

DOUT = [f"dout{bit}" for bit in range(4)]


def supply_of(clock):
    """The clock's high level, which is VDD.

    The bench's clock driver kicks the pin about 0.1 V over its rail for 20 ps at each falling edge, so the
    level is the median of the samples above half the peak rather than the peak.
    """
    time, value = clock
    peak = float(value.max())
    if peak < 0.5:
        raise WaveformError(f"the clock never rises (peak {peak:.3g} V)")
    return float(np.median(value[value > peak / 2]))


def read_word(waves, when, threshold):
    word = 0
    for bit, name in enumerate(DOUT):
        time, value = waves[name]
        if value_at(time, value, when) > threshold:
            word |= 1 << bit
    return word


def count_words(waves, cycles):
    """Reads that return the expected word at the end of their cycle, and the wrong bits."""
    threshold = supply_of(waves["clk"]) / 2
    right, wrong_bits, reads = 0, 0, 0
    for index, cycle in enumerate(cycles):
        if cycle.expect is None:
            continue
        reads += 1
        word = read_word(waves, benchgen.strobe_time(index) * 1e-9, threshold)
        if word == cycle.expect:
            right += 1
        wrong_bits += bin(word ^ cycle.expect).count("1")
    if reads == 0:
        raise WaveformError("the sequence has no read")
    return right, wrong_bits


def clock_edge(waves, index, threshold):
    time, value = waves["clk"]
    nominal = benchgen.edge_time(index) * 1e-9
    found = crossings(time, value, threshold, +1, nominal - 1e-9, nominal + 1e-9)
    if not found:
        raise WaveformError(f"no rising clock edge near {nominal:.4g} s")
    return found[0]


def access_times(waves, cycles):
    """Clock edge to the last crossing of vdd/2 by each dout bit that changes in a read."""
    threshold = supply_of(waves["clk"]) / 2
    delays = []
    for index, cycle in enumerate(cycles):
        if cycle.expect is None:
            continue
        strobe = benchgen.strobe_time(index) * 1e-9
        word = read_word(waves, strobe, threshold)
        if word != cycle.expect:
            raise WaveformError(f"read {index} of address {cycle.address} gave {word:x}, expected {cycle.expect:x}, "
                                "so there is no access time")
        edge = clock_edge(waves, index, threshold)
        before = read_word(waves, edge, threshold)
        for bit, name in enumerate(DOUT):
            expected_high = bool((cycle.expect >> bit) & 1)
            if bool((before >> bit) & 1) == expected_high:
                continue
            time, value = waves[name]
            settled = settle_time(time, value, threshold, expected_high, edge, strobe)
            if settled is None:
                raise WaveformError(f"dout{bit} never crossed in read {index} although it had to change")
            delays.append(settled - edge)
    if not delays:
        raise WaveformError("no read moved dout, so no access time was measured")
    return delays


def far_reads(cycles):
    return [index for index, cycle in enumerate(cycles)
            if cycle.expect is not None and cycle.address == patterns.WORDS - 1]


def cycle_span(index):
    edge = benchgen.edge_time(index) * 1e-9
    return edge, edge + benchgen.PERIOD * 1e-9


def sae_rise(waves, index, threshold):
    start, _ = cycle_span(index)
    time, value = waves["sae"]
    return first_crossing(time, value, threshold, +1, start, start + benchgen.PERIOD * 0.5e-9)


def splits_at_sae(waves, cycles, first, second, threshold):
    """first - second at the rising edge of sae in each read of the far word (volts)."""
    splits = []
    time, sae = waves["sae"]
    for index in far_reads(cycles):
        start, _ = cycle_span(index)
        _, split = split_at(time, sae, waves[first][1], waves[second][1], threshold, start,
                            start + benchgen.PERIOD * 0.5e-9)
        splits.append(split)
    if not splits:
        raise WaveformError("no read of the far word, so no split at sae")
    return splits


def cell_supply_shortfall(waves, cycles, supply):
    """VDD - vc of the read column as its local word line rises through VDD/2, each far read (volts)."""
    shortfalls = []
    for index in far_reads(cycles):
        start, stop = cycle_span(index)
        when = first_crossing(*waves["lwl"], supply / 2, +1, start, stop)
        shortfalls.append(value_at(*waves["vdd"], when) - value_at(*waves["vc"], when))
    if not shortfalls:
        raise WaveformError("no read of the far word, so no cell supply at the word line")
    return shortfalls


def bitline_swings(waves, cycles):
    """Largest fall of bl or blb below its level at the clock edge within each far read (volts)."""
    swings = []
    for index in far_reads(cycles):
        start, stop = cycle_span(index)
        fall = 0.0
        for name in ("bl", "blb"):
            time, value = waves[name]
            inside = (time >= start) & (time <= stop)
            if np.count_nonzero(inside) < 2:
                raise WaveformError(f"fewer than two samples of {name} in read {index}")
            fall = max(fall, value_at(time, value, start) - float(value[inside].min()))
        swings.append(fall)
    if not swings:
        raise WaveformError("no read of the far word, so no bitline swing")
    return swings


def latch_margins(waves, cycles, supply):
    """sae's fall less the output latch's set, in each read that flips the watched bit (seconds).

    The latch counts as set once q has crossed VDD/2 toward the read's value and qb toward its complement.
    """
    _, _, bit = benchgen.far_column()
    threshold = supply / 2
    margins = []
    previous = int(waves["q"][1][0] > threshold)
    for index, cycle in enumerate(cycles):
        if cycle.expect is None:
            continue
        bit_value = (cycle.expect >> bit) & 1
        if bit_value == previous:
            continue
        previous = bit_value
        start, stop = cycle_span(index)
        rise = sae_rise(waves, index, threshold)
        fall = first_crossing(*waves["sae"], threshold, -1, rise, stop)
        direction = +1 if bit_value else -1
        q_set = first_crossing(*waves["q"], threshold, direction, start, stop)
        qb_set = first_crossing(*waves["qb"], threshold, -direction, start, stop)
        margins.append(fall - max(q_set, qb_set))
    if not margins:
        raise WaveformError("no read flips the watched output latch, so no margin to sae's fall")
    return margins


def access_figures(waves, cycles):
    figures = {"t_access_ns": max(access_times(waves, cycles)) * 1e9}
    supply = float(np.median(waves["vdd"][1]))
    threshold = supply / 2
    bitline = [abs(split) for split in splits_at_sae(waves, cycles, "bl", "blb", threshold)]
    amplifier = [abs(split) for split in splits_at_sae(waves, cycles, "dl", "dlb", threshold)]
    swings = bitline_swings(waves, cycles)
    figures["split_min_mv"] = min(bitline) * 1e3
    figures["split_max_mv"] = max(bitline) * 1e3
    figures["split_amplifier_min_mv"] = min(amplifier) * 1e3
    figures["split_amplifier_max_mv"] = max(amplifier) * 1e3
    figures["bitline_swing_min_mv"] = min(swings) * 1e3
    figures["bitline_swing_max_mv"] = max(swings) * 1e3
    figures["vc_below_vdd_at_word_line_mv"] = max(cell_supply_shortfall(waves, cycles, supply)) * 1e3
    figures["latch_set_to_sae_fall_min_ps"] = min(latch_margins(waves, cycles, supply)) * 1e12
    return figures


def main(argv):
    if len(argv) < 2 or argv[1] not in ("words", "access"):
        print("usage: python3 -m lovage.macro words PATTERN | access", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] == "words":
            if len(argv) != 3:
                raise WaveformError("words needs the pattern's name")
            cycles = patterns.write_then_read(patterns.data_of(argv[2]))
            waves = load_wrdata(os.path.join(folder, "dout.txt"), ["clk"] + DOUT)
            right, wrong_bits = count_words(waves, cycles)
            print(f"words_ok = {right}")
            print(f"bits_wrong = {wrong_bits}")
        else:
            cycles = patterns.access_sequence()
            names = ["clk"] + DOUT + list(benchgen.access_nodes())
            waves = load_wrdata(os.path.join(folder, "dout.txt"), names)
            for name, value in access_figures(waves, cycles).items():
                print(f"{name} = {value:.4f}" if name == "t_access_ns" else f"{name} = {value:.2f}")
    except (WaveformError, ValueError) as error:
        print(f"lovage.macro: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
