import numpy as np
import pytest

from lovage.waveform import WaveformError, crossings, load_wrdata, settle_time, split_at, value_at

CASES = "tests/cases"


def write_pairs(path, time, *vectors):
    with open(path, "w") as handle:
        for k in range(len(time)):
            handle.write(" ".join(f"{time[k]:.6e} {vector[k]:.6e}" for vector in vectors) + "\n")


def test_load_reads_pairs(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_pairs(tmp_path / "w.txt", time, time * 1e9, 2 - time * 1e9)
    waves = load_wrdata(tmp_path / "w.txt", ["up", "down"])
    assert waves["up"][1][-1] == pytest.approx(1.0)
    assert waves["down"][1][-1] == pytest.approx(1.0)
    assert waves["down"][1][0] == pytest.approx(2.0)


def test_load_rejects_missing_garbled_and_short(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        load_wrdata(tmp_path / "absent.txt", ["a"])
    with pytest.raises(WaveformError, match="not numbers"):
        load_wrdata(f"{CASES}/waveform_garbled.txt", ["a", "b"])
    with pytest.raises(WaveformError, match="columns"):
        load_wrdata(f"{CASES}/waveform_short_column.txt", ["a", "b"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(WaveformError, match="no samples"):
        load_wrdata(tmp_path / "empty.txt", ["a"])


def test_crossing_of_a_ramp_and_its_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert crossings(time, value, 0.5, +1) == [pytest.approx(0.5)]
    assert crossings(time, value, 0.5, -1) == [pytest.approx(3.5)]
    assert crossings(time, value, 1.5) == [pytest.approx(1.5), pytest.approx(2.5)]
    assert crossings(time, value, 1.5, 0, start=2.0) == [pytest.approx(2.5)]


def test_settle_time_takes_the_last_crossing_toward_the_final_level():
    time = np.linspace(0, 10, 101)
    value = np.where(time < 2, 0.0, 1.8)
    value = np.where((time > 4) & (time < 5), 0.0, value)
    assert settle_time(time, value, 0.9, True, 0, 10) == pytest.approx(4.95, abs=1e-9)
    assert settle_time(time, value, 0.9, False, 0, 10) == pytest.approx(4.05, abs=1e-9)
    assert settle_time(time, value, 0.9, True, 6, 10) is None


def test_value_outside_the_waveform_fails():
    with pytest.raises(WaveformError):
        value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_split_at_strobe_has_the_right_size_and_sign():
    time = np.linspace(0, 2e-9, 2001)
    strobe = np.where(time > 1e-9, 1.8, 0.0)
    bl = np.full_like(time, 1.8)
    blb = 1.8 - 0.1e9 * time
    when, split = split_at(time, strobe, bl, blb, 0.9, 0, 2e-9)
    assert when == pytest.approx(1e-9, abs=2e-12)
    assert split == pytest.approx(0.1, abs=1e-3)
    _, reverse = split_at(time, strobe, blb, bl, 0.9, 0, 2e-9)
    assert reverse == pytest.approx(-0.1, abs=1e-3)


def test_split_without_a_strobe_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(WaveformError, match="no rising crossing"):
        split_at(time, np.zeros(11), np.ones(11), np.ones(11), 0.9, 0, 1)
