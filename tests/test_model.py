import math

import pytest

from lovage import model, model_bench
from lovage.model_bench import BenchError, figures, spectrum, wire_capacitance


# split

def test_constant_current_gives_linear_split():
    first = model.split(100e-6, 0.1e-9, 50e-15)
    assert first == pytest.approx(0.2)
    assert model.split(100e-6, 0.2e-9, 50e-15) == pytest.approx(2 * first)
    assert model.split(50e-6, 0.1e-9, 50e-15) == pytest.approx(first / 2)


def test_split_divides_by_bitline_and_data_line_together():
    capacitance = model.total_capacitance(20e-15, 30e-15)
    assert capacitance == pytest.approx(50e-15)
    assert model.split(100e-6, 0.1e-9, capacitance) == pytest.approx(0.2)


def test_integration_time_runs_from_word_line_to_sae():
    assert model.integration_time(1.10e-9, 1.30e-9) == pytest.approx(0.2e-9)


@pytest.mark.parametrize("word_line, sense_enable", [(1.3e-9, 1.1e-9), (1.0e-9, 1.0e-9)])
def test_sae_before_word_line_raises(word_line, sense_enable):
    with pytest.raises(model.ModelError):
        model.integration_time(word_line, sense_enable)


@pytest.mark.parametrize("current, time, capacitance", [
    (None, 0.1e-9, 50e-15), ("", 0.1e-9, 50e-15), ("1e-4x", 0.1e-9, 50e-15), (0.0, 0.1e-9, 50e-15),
    (-100e-6, 0.1e-9, 50e-15), (math.nan, 0.1e-9, 50e-15), (100e-6, math.inf, 50e-15),
    (100e-6, 0.1e-9, 0.0), (True, 0.1e-9, 50e-15)])
def test_missing_or_garbled_split_parameters_raise(current, time, capacitance):
    with pytest.raises(model.ModelError):
        model.split(current, time, capacitance)


def test_missing_capacitance_raises():
    with pytest.raises(model.ModelError):
        model.total_capacitance(20e-15, None)


# offset

def test_kit_threshold_sigma_of_known_devices():
    # the kit's expressions: 55 mV for nfet 0.42/0.15, 2.4 mV for the 10/0.3 input device, 5.856 mV for pfet 1/1
    assert model.nfet_vt_sigma(0.42, 0.15) == pytest.approx(55.4e-3, rel=0.01)
    assert model.nfet_vt_sigma(10, 0.3) == pytest.approx(2.35e-3, rel=0.01)
    assert model.pfet_vt_sigma(1, 1) == pytest.approx(5.856e-3)
    assert model.pfet_vt_sigma(4, 1) == pytest.approx(5.856e-3 / 2)


def test_no_mismatch_gives_no_offset():
    assert model.offset_sigma(0.0, 0.0, 0.0, 3.0, 0.0) == 0.0
    assert model.pair_sigma(0.0) == 0.0
    assert model.load_offset(0.0, 5.0) == 0.0


def test_offset_adds_terms_in_quadrature_and_refers_latch_through_gain():
    assert model.offset_sigma(3e-3, 0.0, 0.0, 2.0, 4e-3) == pytest.approx(5e-3)
    assert model.offset_sigma(0.0, 8e-3, 0.0, 2.0, 0.0) == pytest.approx(4e-3)
    assert model.offset_sigma(0.0, 0.0, 8e-3, 4.0, 0.0) == pytest.approx(2e-3)
    assert model.pair_sigma(1e-3) == pytest.approx(math.sqrt(2) * 1e-3)


def test_load_offset_is_relative_mismatch_over_gm_over_id():
    assert model.load_offset(0.01, 5.0) == pytest.approx(2e-3)
    assert model.integration_gain(5.0, 0.6) == pytest.approx(3.0)


@pytest.mark.parametrize("arguments", [(3e-3, 1e-3, 1e-3, 0.0, 0.0), (3e-3, None, 1e-3, 3.0, 0.0),
                                       (-3e-3, 1e-3, 1e-3, 3.0, 0.0), ("x", 1e-3, 1e-3, 3.0, 0.0)])
def test_garbled_offset_parameters_raise(arguments):
    with pytest.raises(model.ModelError):
        model.offset_sigma(*arguments)


def test_garbled_device_size_raises():
    with pytest.raises(model.ModelError):
        model.nfet_vt_sigma(0, 0.15)
    with pytest.raises(model.ModelError):
        model.pfet_vt_sigma(1.0, "l")


# trim

def test_residue_of_an_ideal_step_is_uniform_over_one_step():
    assert model.residue_sigma(3e-3, 0.0) == pytest.approx(3e-3 / math.sqrt(12))


def test_step_mismatch_adds_to_the_residue():
    mismatch = model.step_mismatch(3e-3, 0.01, 9)
    assert mismatch == pytest.approx(3e-3 * 0.01 * 3)
    assert model.residue_sigma(3e-3, mismatch) == pytest.approx(math.sqrt(3e-3 ** 2 / 12 + mismatch ** 2))


def test_trim_step_from_switched_capacitance():
    assert model.trim_step(1e-15, 50e-15, 5.0) == pytest.approx(4e-3)


def test_missing_step_raises():
    with pytest.raises(model.ModelError):
        model.residue_sigma(0.0, 0.0)
    with pytest.raises(model.ModelError):
        model.residue_sigma(None, 0.0)


# noise

def test_white_noise_through_an_integration():
    frequencies = [10 ** (3 + k / 50) for k in range(9 * 50 + 1)]
    density = [10e-9] * len(frequencies)
    time = 0.2e-9
    expected = model.white_noise(10e-9, time)
    assert expected == pytest.approx(10e-9 / math.sqrt(0.4e-9))
    # the sinc^2 weight past 1e12 Hz holds about 0.1% of the noise bandwidth
    assert model.integrated_noise(frequencies, density, time) == pytest.approx(expected, rel=0.02)


def test_longer_integration_passes_less_noise():
    frequencies = [10 ** (3 + k / 50) for k in range(9 * 50 + 1)]
    density = [10e-9] * len(frequencies)
    short = model.integrated_noise(frequencies, density, 0.1e-9)
    long = model.integrated_noise(frequencies, density, 0.4e-9)
    assert short / long == pytest.approx(2, rel=0.03)


@pytest.mark.parametrize("frequencies, density", [([], []), ([1e6], [1e-8]), ([1e6, 1e7], [1e-8]),
                                                  ([1e6, 1e7], [1e-8, math.nan]), ([1e6, 1e6], [1e-8, 1e-8]),
                                                  ([1e6, 1e7], [1e-8, 0.0]), ([1e6, "x"], [1e-8, 1e-8])])
def test_garbled_noise_spectrum_raises(frequencies, density):
    with pytest.raises(model.ModelError):
        model.integrated_noise(frequencies, density, 0.2e-9)


# error rate

@pytest.mark.parametrize("q, rate", [(0.0, 0.5), (1.0, 0.158655), (3.0, 1.349898e-3), (6.0, 9.865876e-10)])
def test_known_q_gives_known_error_rate(q, rate):
    assert model.bit_error_rate(q) == pytest.approx(rate, rel=1e-5)
    assert model.log10_bit_error_rate(q) == pytest.approx(math.log10(rate), abs=1e-5)


def test_error_rate_past_underflow_stays_finite():
    # Q = 40: log10 of erfc(40 / sqrt 2) / 2 is about -349.4
    assert model.bit_error_rate(40.0) == 0.0
    assert model.log10_bit_error_rate(40.0) == pytest.approx(-349.4, abs=0.1)
    assert model.log10_bit_error_rate(37.0) == pytest.approx(math.log10(model.bit_error_rate(37.0)), abs=0.01)


def test_q_is_split_over_total_sigma():
    sigma = model.total_sigma(3e-3, 4e-3)
    assert sigma == pytest.approx(5e-3)
    assert model.q_factor(0.1, sigma) == pytest.approx(20)


def test_error_rate_falls_with_later_sae():
    rows = model.error_rate_against_timing(100e-6, 50e-15, 5e-3, [5e-12, 10e-12, 20e-12])
    assert [row[1] for row in rows] == pytest.approx([0.01, 0.02, 0.04])
    assert rows[0][2] > rows[1][2] > rows[2][2]
    assert rows[0][2] == pytest.approx(math.log10(model.bit_error_rate(2.0)))


def test_time_for_error_rate_inverts_the_rate():
    time = model.time_for_error_rate(100e-6, 50e-15, 5e-3, math.log10(model.bit_error_rate(6.0)))
    assert time == pytest.approx(6.0 * 5e-3 * 50e-15 / 100e-6, rel=1e-6)


@pytest.mark.parametrize("split_volts, sigma", [(0.1, 0.0), (0.1, None), (0.0, 5e-3), ("0.1 V", 5e-3)])
def test_garbled_q_parameters_raise(split_volts, sigma):
    with pytest.raises(model.ModelError):
        model.q_factor(split_volts, sigma)


def test_no_sigma_terms_raise():
    with pytest.raises(model.ModelError):
        model.total_sigma()


# bench parsing

def test_figures_read_named_values():
    log = "read_current       =  1.198e-04\nnoise line\ncell_q = 0.0\n"
    assert figures(log, ("read_current", "cell_q"), "cell.sp") == {"read_current": 1.198e-4, "cell_q": 0.0}


@pytest.mark.parametrize("log", ["read_current = 1.2e-4\n", "read_current = 1.2e-4\ncell_q = failed\n",
                                 "read_current = nan\ncell_q = 0\n"])
def test_missing_or_garbled_figures_fail(log):
    with pytest.raises(BenchError):
        figures(log, ("read_current", "cell_q"), "cell.sp")


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "input_noise.txt"
    path.write_text("1e3 1e-8\n1e4 one\n")
    with pytest.raises(BenchError):
        spectrum(str(path))
    with pytest.raises(BenchError):
        spectrum(str(tmp_path / "missing.txt"))


def test_wire_capacitance_sums_every_capacitor_on_a_net():
    netlist = "Cw1 dl xsa_dib 1.5e-15\nCw2 xsa_dib sae 3e-16\nCw3 dl dlb 3e-15\nX1 a xsa_dib b c nfet\n"
    assert wire_capacitance(netlist, "xsa_dib") == pytest.approx(1.8e-15)
    with pytest.raises(BenchError):
        wire_capacitance("Cw1 dl xsa_dib 1.5f_garbled\n", "xsa_dib")


# amplifier netlist

def test_amplifier_netlist_gives_tail_legs_steered_units_and_half_units():
    lines = model_bench.amplifier_lines()
    devices = model_bench.amplifier_devices(lines)
    assert devices["tail_legs"] and all(stop in devices for _, stop in devices["tail_legs"])
    width, length = model_bench.device_size(devices["xa0_0"])
    steered = model_bench.gate_area(lines, model_bench.STEERED_CHANNEL) / (width * length)
    half = model_bench.gate_area(lines, model_bench.HALF_CHANNEL) / (width * length)
    assert steered == pytest.approx(2 * 7, rel=0.06)
    assert half == pytest.approx(2 * 0.5, rel=0.15)


def test_amplifier_without_a_stop_raises():
    lines = {name: words for name, words in model_bench.amplifier_lines().items() if not name.startswith("xstop")}
    with pytest.raises(BenchError):
        model_bench.amplifier_devices(lines)
