"""Figures of the macro benches: words read back right, access time and bitline split.

Run from a bench's post script as `python3 -m lovage.macro words PATTERN` or `python3 -m lovage.macro access`;
the run folder is $SIGNOFF_DIR.
"""

import os
import sys

from lovage import benchgen, patterns
from lovage.waveform import WaveformError, crossings, load_wrdata, settle_time, split_at, value_at

DOUT = [f"dout{bit}" for bit in range(4)]


def supply_of(clock):
    time, value = clock
    swing = float(value.max())
    if swing < 0.5:
        raise WaveformError(f"the clock never rises (peak {swing:.3g} V)")
    return swing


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
            names = ["clk"] + DOUT + ["sae", "bl", "blb"]
            waves = load_wrdata(os.path.join(folder, "dout.txt"), names)
            delays = access_times(waves, cycles)
            print(f"t_access_ns = {max(delays) * 1e9:.4f}")
            threshold = supply_of(waves["clk"]) / 2
            splits = []
            for index, cycle in enumerate(cycles):
                if cycle.expect is None or cycle.address != patterns.WORDS - 1:
                    continue
                edge = benchgen.edge_time(index) * 1e-9
                time, _ = waves["sae"]
                _, split = split_at(time, waves["sae"][1], waves["bl"][1], waves["blb"][1], threshold,
                                    edge, edge + benchgen.PERIOD * 0.5e-9)
                splits.append(abs(split))
            if not splits:
                raise WaveformError("no read of the far word, so no split at sae")
            print(f"split_min_mv = {min(splits) * 1e3:.2f}")
            print(f"split_max_mv = {max(splits) * 1e3:.2f}")
    except (WaveformError, ValueError) as error:
        print(f"lovage.macro: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
