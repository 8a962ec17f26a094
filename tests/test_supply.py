import numpy as np
import pytest

from lovage import benchgen, patterns, supply
from lovage.waveform import WaveformError


def waves(time, vdd_current, vddc_current, vdd=1.8, vddc=1.5):
    flat = np.ones_like(time)
    return {"vdd": (time, vdd * flat), "vddc": (time, vddc * flat),
            "i_vdd": (time, vdd_current), "i_vddc": (time, vddc_current)}


def test_energy_of_a_known_pulse():
    # 1 mA for 1 ns from 1.8 V is 1.8 pJ; ngspice gives a delivering source a negative current
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time >= 2e-9) & (time < 3e-9), -1e-3, 0.0)
    energy = supply.window_energy(waves(time, current, np.zeros_like(time)), 0, 10e-9)
    assert energy == pytest.approx(1.8e-12, rel=2e-3)


def test_energy_returned_to_vddc_is_not_credited():
    time = np.linspace(0, 10e-9, 10001)
    taken = np.where(time < 1e-9, -1e-3, 0.0)
    returned = np.where(time > 5e-9, 0.5e-3, 0.0)
    energy = supply.window_energy(waves(time, taken, returned), 0, 10e-9)
    assert energy == pytest.approx(1.8e-12, rel=5e-3)


def sequence_waves(cycles, read_ma, write_ma, idle_ma, vddc_read_ma):
    """Supply currents of a macro whose reads, writes and idle cycles each draw their own current."""
    stop = benchgen.edge_time(len(cycles)) + benchgen.PERIOD
    time = np.arange(0, stop * 1e-9, 20e-12)
    vdd_current = np.zeros_like(time)
    vddc_current = np.zeros_like(time)
    for index, cycle in enumerate(cycles):
        start = benchgen.edge_time(index) * 1e-9
        # a 2 ns pulse at the start of each cycle
        inside = (time >= start) & (time < start + 2e-9)
        if cycle.expect is not None:
            vdd_current[inside] = -read_ma * 1e-3
            vddc_current[inside] = -vddc_read_ma * 1e-3
        elif cycle.we:
            vdd_current[inside] = -write_ma * 1e-3
        elif not cycle.ce:
            vdd_current[inside] = -idle_ma * 1e-3
    return waves(time, vdd_current, vddc_current)


def mixed_sequence():
    """Two writes, two reads, an idle cycle with the clock running, and a write after it."""
    Cycle = patterns.Cycle
    return [Cycle(ce=1, we=1, address=60, data=0xF), Cycle(ce=1, we=1, address=61, data=0x0),
            Cycle(ce=1, address=60, expect=0xF), Cycle(ce=1, address=61, expect=0x0), Cycle(),
            Cycle(ce=1, we=1, address=62, data=0xF)]


def test_read_energy_counts_reads_alone():
    cycles = mixed_sequence()
    figures = supply.read_energy(sequence_waves(cycles, 0.5, 2.0, 0.05, 0.1), cycles)
    # 0.5 mA for 2 ns from 1.8 V, 0.1 mA for 2 ns from 1.5 V
    assert figures["pj_per_read_vdd"] == pytest.approx(1.8, rel=2e-2)
    assert figures["pj_per_read_vddc"] == pytest.approx(0.3, rel=2e-2)
    assert figures["pj_per_read"] == pytest.approx(2.1, rel=2e-2)
    assert figures["pj_per_idle_cycle"] == pytest.approx(0.18, rel=2e-2)


def test_read_energy_needs_an_idle_cycle():
    cycles = [cycle for cycle in mixed_sequence() if cycle.ce]
    with pytest.raises(WaveformError, match="no idle cycle"):
        supply.read_energy(sequence_waves(cycles, 0.5, 2.0, 0.05, 0.1), cycles)


def test_standby_current_ignores_the_writes_and_a_late_spike():
    start, stop = benchgen.leakage_window()
    time = np.arange(0, (stop + 5e-9), 50e-12)
    vdd_current = np.full_like(time, -640e-9)
    vdd_current[time < 2 * benchgen.PERIOD * 1e-9 + 10e-9] = -2e-3
    # a settling spike that ends just before the window opens
    vdd_current[(time > start - 1.0e-9) & (time < start - 0.1e-9)] = -50e-6
    vddc_current = np.full_like(time, 128e-9)
    figures = supply.standby_current(waves(time, vdd_current, vddc_current))
    assert figures["i_vdd_na"] == pytest.approx(640, rel=1e-3)
    assert figures["i_vddc_na"] == pytest.approx(-128, rel=1e-3)
    assert figures["na_per_bit"] == pytest.approx(3.0, rel=1e-3)


def test_mean_current_sign_and_size():
    time = np.linspace(0, 100e-9, 1001)
    data = waves(time, np.full_like(time, -640e-9), np.full_like(time, 20e-9))
    assert supply.mean_current(data, "vdd", 10e-9, 90e-9) == pytest.approx(640e-9)
    assert supply.mean_current(data, "vddc", 10e-9, 90e-9) == pytest.approx(-20e-9)


def test_window_without_samples_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveformError, match="fewer than two"):
        supply.mean_current(waves(time, time, time), "vdd", 5e-9, 6e-9)


def log_of(margins, vddc=1.5):
    lines = []
    for (row, column), value in margins.items():
        q = (vddc + value) / 2
        lines.append(f"cellq_{row}_{column} = {q:.6e}")
        lines.append(f"cellqb_{row}_{column} = {q - value:.6e}")
    return "\n".join(lines)


def test_metastable_cells_are_found_in_either_sign():
    margins = {(row, column): (1.5 if (row + column) & 1 else -1.5) for row in range(16) for column in range(16)}
    margins[(3, 4)] = 0.2
    margins[(7, 9)] = -0.7
    found = supply.near_metastable(supply.cell_margins(log_of(margins)), 1.5)
    assert found == [(3, 4), (7, 9)]


def test_missing_or_garbled_cell_measures_fail():
    margins = {(row, column): 1.5 for row in range(16) for column in range(16)}
    del margins[(0, 0)]
    with pytest.raises(WaveformError, match="255 of 256 q measures"):
        supply.cell_margins(log_of(margins))
    with pytest.raises(WaveformError, match="unreadable"):
        supply.cell_margins(log_of({(0, 0): 1.0}).replace("1.250000e+00", "nan(x") + "\n")


def test_q_and_qb_of_different_cells_fail():
    margins = {(row, column): 1.5 for row in range(16) for column in range(16)}
    text = log_of(margins).replace("cellqb_0_0 =", "cellqb_16_0 =")
    with pytest.raises(WaveformError, match="different cells"):
        supply.cell_margins(text)


def latch_log(margins, vdd=1.8):
    return "\n".join(f"saq_{bit} = {(vdd + value) / 2:.6e}\nsaqb_{bit} = {(vdd - value) / 2:.6e}"
                     for bit, value in margins.items())


def test_metastable_latches_are_found():
    margins = supply.latch_margins(latch_log({0: 1.8, 1: -1.8, 2: 0.3, 3: -1.7}))
    assert supply.near_metastable(margins, 1.8) == [2]


def test_missing_latch_measure_fails():
    with pytest.raises(WaveformError, match="expected 0 to 3"):
        supply.latch_margins(latch_log({0: 1.8, 1: -1.8, 3: -1.7}))
