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


def read_state(cycles, droops=None, bitline_splits=None, amplifier_splits=None, swings=None, set_delays=None):
    """Waveforms of the nodes that the access bench watches, with known values in each read.

    In every read the local word line rises 1.6 ns after the edge, sae is high from 2.0 to 3.0 ns, and the
    watched latch flips at the given delay; the other arguments are keyed by the read's index.
    """
    waves = synthetic(cycles, {})
    time = waves["clk"][0]
    level = {name: np.full_like(time, VDD) for name in ("bl", "blb", "dl", "dlb", "vc", "vdd")}
    level.update({name: np.zeros_like(time) for name in ("sae", "lwl", "q", "qb")})
    level["qb"][:] = VDD
    for index, cycle in enumerate(cycles):
        if cycle.expect is None:
            continue
        edge = benchgen.edge_time(index) * 1e-9
        inside = (time >= edge) & (time < edge + 10e-9)
        level["sae"][(time >= edge + 2.0e-9) & (time < edge + 3.0e-9)] = VDD
        level["lwl"][(time >= edge + 1.6e-9) & (time < edge + 2.1e-9)] = VDD
        level["vc"][inside] = VDD - (droops or {}).get(index, 0.0)
        # the low side falls by the split before sae and by the swing after it
        low = "blb" if cycle.expect & 0b1000 else "bl"
        low_data = "dlb" if cycle.expect & 0b1000 else "dl"
        before = (time >= edge + 1.7e-9) & (time < edge + 2.5e-9)
        after = (time >= edge + 2.5e-9) & (time < edge + 4.0e-9)
        level[low][before] = VDD - (bitline_splits or {}).get(index, 0.2)
        level[low][after] = VDD - (swings or {}).get(index, 0.5)
        level[low_data][before] = VDD - (amplifier_splits or {}).get(index, 0.1)
        flip = time >= edge + (set_delays or {}).get(index, 2.5e-9)
        high = bool(cycle.expect & 0b1000)
        level["q"][flip] = VDD if high else 0.0
        level["qb"][flip] = 0.0 if high else VDD
    for name, value in level.items():
        waves[name] = (time, ramped(value, 20e-12))
    return waves


def far(cycles):
    return macro.far_reads(cycles)


def far_values(cycles, common, which, other):
    """common in each read of the far word, other in the read at position which among them."""
    values = {index: common for index in far(cycles)}
    values[far(cycles)[which]] = other
    return values


@pytest.mark.parametrize("worse", [0, 1])
def test_cell_supply_shortfall_is_the_worst_far_read_in_either_order(worse):
    cycles = patterns.access_sequence()
    droops = far_values(cycles, 0.015, worse, 0.040)
    figures = macro.access_figures(read_state(cycles, droops=droops), cycles)
    assert figures["vc_below_vdd_at_word_line_mv"] == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("smaller", [0, 1])
def test_amplifier_split_is_a_magnitude_beside_the_bitline_split(smaller):
    cycles = patterns.access_sequence()
    amplifier = far_values(cycles, 0.090, smaller, 0.060)
    bitline = far_values(cycles, 0.300, 1 - smaller, 0.250)
    figures = macro.access_figures(read_state(cycles, bitline_splits=bitline, amplifier_splits=amplifier), cycles)
    assert figures["split_amplifier_min_mv"] == pytest.approx(60.0, abs=0.5)
    assert figures["split_amplifier_max_mv"] == pytest.approx(90.0, abs=0.5)
    assert figures["split_min_mv"] == pytest.approx(250.0, abs=0.5)
    assert figures["split_max_mv"] == pytest.approx(300.0, abs=0.5)


@pytest.mark.parametrize("larger", [0, 1])
def test_bitline_swing_is_the_fall_below_the_precharged_level(larger):
    cycles = patterns.access_sequence()
    swings = far_values(cycles, 0.4, larger, 0.85)
    figures = macro.access_figures(read_state(cycles, swings=swings), cycles)
    assert figures["bitline_swing_max_mv"] == pytest.approx(850.0, abs=0.5)
    assert figures["bitline_swing_min_mv"] == pytest.approx(400.0, abs=0.5)


@pytest.mark.parametrize("late", [0, 1, 2, 3])
def test_latch_margin_is_the_worst_read_and_negative_when_sae_falls_first(late):
    # sae falls 3.0 ns after the edge: a set at 2.85 ns leaves 150 ps, one at 3.1 ns is 100 ps late; the
    # steps land on a 10 ps grid, so either edge may sit one sample off
    cycles = patterns.access_sequence()
    delays = {index: 2.85e-9 for index in reads(cycles)}
    delays[reads(cycles)[late]] = 3.1e-9
    figures = macro.access_figures(read_state(cycles, set_delays=delays), cycles)
    assert figures["latch_set_to_sae_fall_min_ps"] == pytest.approx(-100.0, abs=11.0)
    margins = macro.latch_margins(read_state(cycles, set_delays=delays), cycles, VDD)
    assert max(margins) == pytest.approx(150e-12, abs=11e-12)


def test_a_latch_that_never_sets_fails():
    cycles = patterns.access_sequence()
    waves = read_state(cycles)
    time = waves["q"][0]
    waves["q"] = (time, np.zeros_like(time))
    with pytest.raises(WaveformError, match="crossing"):
        macro.access_figures(waves, cycles)


def test_a_word_line_that_never_rises_fails():
    cycles = patterns.access_sequence()
    waves = read_state(cycles)
    time = waves["lwl"][0]
    waves["lwl"] = (time, np.zeros_like(time))
    with pytest.raises(WaveformError, match="rising crossing"):
        macro.access_figures(waves, cycles)


def test_access_command_fails_on_a_file_without_the_new_nodes(tmp_path, monkeypatch, capsys):
    # a dout.txt from before the amplifier's nodes were saved: clk, four dout, sae, bl and blb
    rows = ["\t".join(["1e-9", "0"] * 8)] * 3
    (tmp_path / "dout.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert macro.main(["macro", "access"]) == 1
    assert "columns" in capsys.readouterr().err


def test_access_command_prints_every_figure(tmp_path, monkeypatch, capsys):
    cycles = patterns.access_sequence()
    waves = read_state(cycles)
    names = ["clk"] + macro.DOUT + list(benchgen.access_nodes())
    time = waves["clk"][0]
    table = np.column_stack([column for name in names for column in (time, waves[name][1])])
    np.savetxt(tmp_path / "dout.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert macro.main(["macro", "access"]) == 0
    printed = capsys.readouterr().out
    for name in ("t_access_ns", "split_min_mv", "split_amplifier_min_mv", "bitline_swing_max_mv",
                 "vc_below_vdd_at_word_line_mv", "latch_set_to_sae_fall_min_ps"):
        assert f"{name} = " in printed


def test_cell_supply_shortfall_is_taken_against_the_supply_node_not_the_clock():
    # the clock overshoots its rail; vc sits 15 mV under a supply node at 1.75 V
    cycles = patterns.access_sequence()
    waves = read_state(cycles)
    time, clock = waves["clk"]
    waves["clk"] = (time, clock * 1.07)
    waves["vdd"] = (time, np.full_like(time, 1.75))
    waves["vc"] = (time, np.full_like(time, 1.735))
    assert macro.cell_supply_shortfall(waves, cycles, VDD) == pytest.approx([0.015, 0.015], abs=1e-6)


def test_splits_are_taken_as_sae_crosses_half_the_supply_node():
    # sae ramps over 1 ns from 2.0 ns and the low bitline falls 0.1 V a nanosecond from 1.5 ns, so sae
    # crosses 0.9 V at 2.5 ns with a 100 mV split; half the overshooting clock's peak would give 106 mV
    cycles = patterns.access_sequence()
    waves = read_state(cycles)
    time, clock = waves["clk"]
    waves["clk"] = (time, clock * 1.07)
    sae = np.zeros_like(time)
    bitline = np.full_like(time, VDD)
    for index in reads(cycles):
        since = time - benchgen.edge_time(index) * 1e-9
        inside = (since >= 0) & (since < 5e-9)
        sae[inside] = np.clip((since[inside] - 2e-9) / 1e-9, 0, 1) * VDD * (since[inside] < 3.5e-9)
        bitline[inside] = VDD - np.clip(since[inside] - 1.5e-9, 0, None) * 1e8
    waves["sae"] = (time, sae)
    waves["bl"] = (time, bitline)
    waves["blb"] = (time, np.full_like(time, VDD))
    figures = macro.access_figures(waves, cycles)
    assert figures["split_min_mv"] == pytest.approx(100.0, abs=1.0)
    assert figures["split_max_mv"] == pytest.approx(100.0, abs=1.0)


def test_supply_is_the_clock_high_level_not_its_overshoot():
    time = np.arange(0, 40e-9, 10e-12)
    clock = np.where((time % 10e-9) < 5e-9, VDD, 0.0)
    kick = (time % 10e-9 >= 5e-9 - 20e-12) & (time % 10e-9 < 5e-9)
    clock[kick] = VDD + 0.125
    assert macro.supply_of((time, clock)) == pytest.approx(VDD)
