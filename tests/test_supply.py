import numpy as np
import pytest

from lovage import supply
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


def test_energy_returned_to_vddc_counts_against_the_total():
    time = np.linspace(0, 10e-9, 10001)
    taken = np.where(time < 1e-9, -1e-3, 0.0)
    returned = np.where(time > 5e-9, 0.5e-3, 0.0)
    energy = supply.window_energy(waves(time, taken, returned), 0, 10e-9)
    assert energy == pytest.approx(1.8e-12 - 0.5e-3 * 1.5 * 5e-9, rel=5e-3)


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
    found = supply.metastable_cells(supply.cell_margins(log_of(margins)), 1.5)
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
