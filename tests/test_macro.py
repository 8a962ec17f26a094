import numpy as np
import pytest

from lovage import benchgen, macro, patterns
from lovage.waveform import WaveformError

VDD = 1.8


def ramped(values, seconds):
    """Steps turned into linear ramps of the given length, starting where each step was."""
    width = max(1, int(round(seconds / 10e-12)))
    padded = np.concatenate([np.full(width - 1, values[0]), values])
    return np.convolve(padded, np.ones(width) / width, mode="valid")


def synthetic(cycles, delays, corrupt=None, dout_edge=0.0, clock_edge=0.0):
    """Waveforms of a macro that answers each read after the given delay (seconds).

    With dout_edge or clock_edge, each step becomes a ramp of that length that starts at the step.
    """
    stop = benchgen.edge_time(len(cycles)) + benchgen.PERIOD
    time = np.arange(0, stop * 1e-9, 10e-12)
    clock = np.zeros_like(time)
    for index in range(len(cycles)):
        edge = benchgen.edge_time(index) * 1e-9
        clock[(time >= edge) & (time < edge + 5e-9)] = VDD
    bits = [np.zeros_like(time) for _ in range(4)]
    for index, cycle in enumerate(cycles):
        if cycle.expect is None:
            continue
        word = cycle.expect if corrupt is None or corrupt[0] != index else cycle.expect ^ corrupt[1]
        change = benchgen.edge_time(index) * 1e-9 + delays.get(index, 2e-9)
        for bit in range(4):
            bits[bit][time >= change] = VDD if (word >> bit) & 1 else 0.0
    waves = {"clk": (time, ramped(clock, clock_edge) if clock_edge else clock)}
    for bit in range(4):
        waves[f"dout{bit}"] = (time, ramped(bits[bit], dout_edge) if dout_edge else bits[bit])
    return waves


def reads(cycles):
    return [index for index, cycle in enumerate(cycles) if cycle.expect is not None]


def test_all_words_right():
    cycles = patterns.write_then_read(patterns.data_of("checkerboard"))
    right, wrong = macro.count_words(synthetic(cycles, {}), cycles)
    assert (right, wrong) == (64, 0)


def test_one_wrong_bit_costs_one_word():
    cycles = patterns.write_then_read(patterns.data_of("address"))
    index = reads(cycles)[10]
    right, wrong = macro.count_words(synthetic(cycles, {}, corrupt=(index, 0b0100)), cycles)
    assert (right, wrong) == (63, 1)


def test_late_answer_is_wrong_at_the_strobe():
    cycles = patterns.write_then_read(patterns.data_of("checkerboard"))
    index = reads(cycles)[5]
    right, _ = macro.count_words(synthetic(cycles, {index: 9.8e-9}), cycles)
    assert right == 63


@pytest.mark.parametrize("slow", [0, 1])
def test_access_time_is_the_worst_read_in_either_order(slow):
    cycles = patterns.access_sequence()
    read_indices = reads(cycles)
    delays = {read_indices[1]: 2.0e-9, read_indices[2]: 2.0e-9, read_indices[3]: 2.0e-9}
    delays[read_indices[1 + slow]] = 3.5e-9
    measured = macro.access_times(synthetic(cycles, delays), cycles)
    assert max(measured) == pytest.approx(3.5e-9, abs=20e-12)
    assert min(measured) == pytest.approx(2.0e-9, abs=20e-12)


def test_access_time_is_taken_at_half_the_supply_on_finite_edges():
    # dout ramps over 400 ps and the clock over 80 ps, so the half-supply crossings are 200 ps and 40 ps
    # after the steps; a threshold at an eighth of the supply would read 150 ps less
    cycles = patterns.access_sequence()
    waves = synthetic(cycles, {}, dout_edge=400e-12, clock_edge=80e-12)
    measured = macro.access_times(waves, cycles)
    assert max(measured) == pytest.approx(2.0e-9 + 200e-12 - 40e-12, abs=15e-12)
    assert min(measured) == pytest.approx(2.0e-9 + 200e-12 - 40e-12, abs=15e-12)


def test_a_wrong_read_has_no_access_time():
    cycles = patterns.access_sequence()
    with pytest.raises(WaveformError, match="expected"):
        macro.access_times(synthetic(cycles, {}, corrupt=(reads(cycles)[1], 0b0001)), cycles)


def test_flat_clock_fails():
    cycles = patterns.access_sequence()
    waves = synthetic(cycles, {})
    time = waves["clk"][0]
    waves["clk"] = (time, np.zeros_like(time))
    with pytest.raises(WaveformError, match="clock never rises"):
        macro.access_times(waves, cycles)


def test_command_line_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert macro.main(["macro", "words", "checkerboard"]) == 1
    assert "cannot read" in capsys.readouterr().err
