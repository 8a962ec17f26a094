from pathlib import Path

import numpy as np
import pytest

from lovage import cell

CASES = Path(__file__).parent / "cases"


def clipped(x, threshold, supply, gain):
    return np.clip(supply / 2 - gain * (x - threshold), 0.0, supply)


def clipped_snm(first, second, supply, gain):
    # Both squares of a clipped-linear pair touch the kinks of the curves,
    # which gives this closed form while first + second <= supply.
    lobes = [(supply / 2 + gain * a - b - supply / (2 * gain)) / (1 + gain)
             for a, b in ((first, second), (second, first))]
    return min(lobes)


def steps(x, threshold, supply):
    # a drop over 0.1 mV stands for an ideal step
    return np.interp(x, [0, threshold - 5e-5, threshold + 5e-5, supply], [supply, supply, 0, 0])


def snm_of_steps(first, second, supply=1.2):
    x = np.union1d(np.linspace(0, supply, 1201), [first - 5e-5, first + 5e-5, second - 5e-5, second + 5e-5])
    return cell.butterfly_snm(x, steps(x, first, supply), x, steps(x, second, supply))


# butterfly

def test_ideal_steps_give_half_the_supply():
    assert snm_of_steps(0.6, 0.6) == pytest.approx(0.6, abs=2e-4)


@pytest.mark.parametrize("first, second", [(0.45, 0.6), (0.6, 0.45)])
def test_steps_pick_the_smaller_lobe_in_either_order(first, second):
    # rectangles [0, t1] x [t2, V] and [t1, V] x [0, t2]
    assert snm_of_steps(first, second) == pytest.approx(0.45, abs=2e-4)


def test_clipped_symmetric_pair():
    x = np.linspace(0, 1.2, 1201)
    curve = clipped(x, 0.6, 1.2, 4.0)
    assert cell.butterfly_snm(x, curve, x, curve) == pytest.approx(0.6 * (1 - 1 / 4.0), abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.5, 0.6), (0.6, 0.5), (0.45, 0.55)])
def test_clipped_unequal_lobes(first, second):
    x = np.linspace(0, 1.2, 121)
    snm = cell.butterfly_snm(x, clipped(x, first, 1.2, 4.0), x, clipped(x, second, 1.2, 4.0))
    assert snm == pytest.approx(clipped_snm(first, second, 1.2, 4.0), abs=1e-9)


def test_monostable_cell_has_no_margin():
    x = np.linspace(0, 1.2, 121)
    assert cell.butterfly_snm(x, clipped(x, 0.1, 1.2, 2.0), x, clipped(x, 1.1, 1.2, 2.0)) == 0.0


def test_second_curve_is_mirrored():
    # plotting the second curve as qb against q would cross the first curve once
    x = np.linspace(0, 1.2, 121)
    first, second = clipped(x, 0.5, 1.2, 4.0), clipped(x, 0.6, 1.2, 4.0)
    right = cell.butterfly_snm(x, first, x, second)
    assert right == pytest.approx(0.37, abs=1e-9)
    assert cell.butterfly_snm(x, first, second, x) != pytest.approx(right, abs=0.01)


def test_butterfly_files():
    assert cell.measure_snm(CASES / "cell_butterfly") == pytest.approx(0.37, abs=1e-9)


# write trip

def test_write_trip_file():
    assert cell.measure_wtp(CASES / "cell_write") == pytest.approx(0.7731, abs=1e-9)


def test_write_trip_takes_the_first_fall_of_q():
    bitline = np.linspace(1.98, 0, 199)
    q = np.where(bitline > 0.9, 1.68, 0.0)
    q[(bitline < 0.5) & (bitline > 0.3)] = 1.68
    qb = 1.68 - q
    assert cell.write_trip(bitline, q, qb) == pytest.approx(0.9, abs=0.011)


def test_write_trip_without_a_flip_is_zero():
    bitline = np.linspace(1.98, 0, 199)
    assert cell.write_trip(bitline, np.full(199, 1.6), np.full(199, 0.1)) == 0.0


def test_write_trip_needs_a_stored_one():
    bitline = np.linspace(1.98, 0, 199)
    with pytest.raises(cell.MeasurementError, match="q = 1"):
        cell.write_trip(bitline, np.full(199, 0.1), np.full(199, 1.6))


# command line and bad input

def test_command_prints_millivolts(capsys):
    assert cell.main(["snm", str(CASES / "cell_butterfly")]) == 0
    assert capsys.readouterr().out == "snm_mv = 370.0\n"
    assert cell.main(["wtp", str(CASES / "cell_write")]) == 0
    assert capsys.readouterr().out == "wtp_mv = 773.1\n"


def test_command_uses_the_run_folder(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "cell_write"))
    assert cell.main(["wtp"]) == 0
    assert capsys.readouterr().out == "wtp_mv = 773.1\n"


@pytest.mark.parametrize("figure, message", [("snm", "2 columns"), ("wtp", "not a row of numbers")])
def test_garbled_files_fail(figure, message, capsys):
    assert cell.main([figure, str(CASES / "cell_garbled")]) == 1
    assert message in capsys.readouterr().err
    with pytest.raises(cell.MeasurementError, match=message):
        (cell.measure_snm if figure == "snm" else cell.measure_wtp)(CASES / "cell_garbled")


def test_missing_files_fail(tmp_path, capsys):
    with pytest.raises(cell.MeasurementError, match="not found"):
        cell.measure_snm(tmp_path)
    assert cell.main(["wtp", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_empty_file_fails(tmp_path):
    (tmp_path / "write_sweep.txt").write_text("")
    with pytest.raises(cell.MeasurementError, match="fewer than two rows"):
        cell.measure_wtp(tmp_path)


def test_nan_fails(tmp_path):
    (tmp_path / "write_sweep.txt").write_text(" 1.9 1.9 nan 0.1\n 1.8 1.8 1.6 0.1\n")
    with pytest.raises(cell.MeasurementError, match="nan"):
        cell.measure_wtp(tmp_path)


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cell.main(["snm"]) == 2
