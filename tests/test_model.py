import math
from pathlib import Path

import pytest

from lovage import model, model_bench
from lovage.model_bench import BenchError, cell_current, figures, spectrum, wire_capacitance

CASES = Path(__file__).parent / "cases"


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


# bitline and data line behind the mux

def test_a_shorted_mux_gives_the_charge_over_both_lines():
    expected = 100e-6 * 0.1e-9 / 50e-15
    assert model.data_line_split(100e-6, 0.1e-9, 20e-15, 30e-15, math.inf) == pytest.approx(expected)
    assert model.bitline_split(100e-6, 0.1e-9, 20e-15, 30e-15, math.inf) == pytest.approx(expected)
    assert model.data_line_split(100e-6, 0.1e-9, 20e-15, 30e-15, 1e3) == pytest.approx(expected, rel=1e-6)


def test_an_open_mux_leaves_the_data_line_and_the_bitline_takes_it_all():
    assert model.data_line_split(100e-6, 0.1e-9, 20e-15, 30e-15, 0.0) == 0.0
    assert model.bitline_split(100e-6, 0.1e-9, 20e-15, 30e-15, 0.0) == pytest.approx(0.5)
    assert model.data_line_split(100e-6, 0.1e-9, 20e-15, 30e-15, 1e-12) < 1e-6


def test_two_capacitor_split_by_hand():
    # tau = 12 fF / 200 uS = 60 ps; V_dl = 2e9 V/s (100 ps - 60 ps (1 - e^(-5/3))) = 102.665 mV, and the
    # bitline leads by 100 uA 60 ps / 20 fF (1 - e^(-5/3)) = 243.337 mV
    assert model.mux_time_constant(20e-15, 30e-15, 200e-6) == pytest.approx(60e-12)
    data_line = model.data_line_split(100e-6, 0.1e-9, 20e-15, 30e-15, 200e-6)
    bitline = model.bitline_split(100e-6, 0.1e-9, 20e-15, 30e-15, 200e-6)
    assert data_line == pytest.approx(0.1026651, rel=1e-6)
    assert bitline == pytest.approx(0.3460024, rel=1e-6)
    assert 20e-15 * bitline + 30e-15 * data_line == pytest.approx(100e-6 * 0.1e-9)


def test_data_line_trails_the_shorted_split_by_tau_once_settled():
    tau = model.mux_time_constant(20e-15, 30e-15, 200e-6)
    late = model.data_line_split(100e-6, 2e-9, 20e-15, 30e-15, 200e-6)
    assert late == pytest.approx(100e-6 * (2e-9 - tau) / 50e-15, rel=1e-9)


def test_data_line_starts_as_a_parabola():
    # for t << tau, V_dl = I t^2 / (2 tau C), where the closed form cancels
    tau = model.mux_time_constant(20e-15, 30e-15, 1e-9)
    assert model.data_line_split(100e-6, 1e-12, 20e-15, 30e-15, 1e-9) == pytest.approx(
        100e-6 * 1e-24 / (2 * tau * 50e-15), rel=1e-3)


@pytest.mark.parametrize("conductance", [-1e-4, None, "x", math.nan, True])
def test_garbled_mux_conductance_raises(conductance):
    with pytest.raises(model.ModelError):
        model.data_line_split(100e-6, 0.1e-9, 20e-15, 30e-15, conductance)


def wide_mux(conductance):
    """A mux whose level and gate do not move its conductance: zero threshold, lines at a megavolt."""
    return model.Mux(conductance=conductance, reference_level=1e6, threshold=0.0, channel=0.0, start_level=1e6)


def test_read_at_constant_current_and_conductance_follows_the_equation():
    times = [k * 0.1e-12 for k in range(1001)]
    bitline, data_line = model.read_splits(times, [100e-6] * len(times), [0.0] * len(times), 20e-15, 30e-15,
                                           wide_mux(200e-6))
    assert data_line == pytest.approx(model.data_line_split(100e-6, 0.1e-9, 20e-15, 30e-15, 200e-6), rel=1e-6)
    assert bitline == pytest.approx(model.bitline_split(100e-6, 0.1e-9, 20e-15, 30e-15, 200e-6), rel=1e-6)


def test_mux_conductance_follows_its_overdrive():
    mux = model.Mux(conductance=200e-6, reference_level=1.7, threshold=0.7, channel=0.0, start_level=1.8)
    assert mux.conductance_at(1.7, 0.0) == pytest.approx(200e-6)
    assert mux.conductance_at(1.2, 0.0) == pytest.approx(100e-6)
    assert mux.conductance_at(1.7, 0.5) == pytest.approx(100e-6)
    assert mux.conductance_at(1.7, 1.2) == 0.0


def test_falling_lines_slow_the_mux():
    times = [k * 0.25e-12 for k in range(801)]
    currents, gates = [100e-6] * len(times), [0.0] * len(times)
    near = model.Mux(conductance=200e-6, reference_level=1.8, threshold=1.2, channel=0.0, start_level=1.8)
    _, slowed = model.read_splits(times, currents, gates, 20e-15, 30e-15, near)
    assert slowed < 0.9 * model.data_line_split(100e-6, 0.2e-9, 20e-15, 30e-15, 200e-6)


def test_pulled_side_pinching_off_first_adds_half_the_channel_difference_to_each_line():
    # 15 fC on an isolated 20 fF bitline leaves the pulled side's lines 0.375 V below the other's, so as the
    # gate rises past both cutoffs the other side gives up 1 fF x 0.375 V more, half to each line
    mux = model.Mux(conductance=0.0, reference_level=1.8, threshold=0.5, channel=1e-15, start_level=1.8)
    bitline, data_line = model.read_splits([0, 1e-10, 2e-10, 3e-10], [100e-6, 100e-6, 0, 0], [0, 0, 0, 1.8],
                                           20e-15, 30e-15, mux)
    assert bitline == pytest.approx(0.75 + 0.1875e-15 / 20e-15)
    assert data_line == pytest.approx(0.1875e-15 / 30e-15)


def test_charge_coupled_into_the_bitline_spreads_over_both_lines():
    times = [k * 1e-12 for k in range(1001)]
    coupled = [min(1.0, k / 100) * 1e-15 for k in range(1001)]
    zeros = [0.0] * len(times)
    open_mux = model.Mux(conductance=0.0, reference_level=1.8, threshold=0.5, channel=0.0, start_level=1.8)
    assert model.read_splits(times, zeros, zeros, 20e-15, 30e-15, open_mux, coupled) == pytest.approx((0.05, 0.0))
    bitline, data_line = model.read_splits(times, zeros, zeros, 20e-15, 30e-15, wide_mux(200e-6), coupled)
    assert bitline == pytest.approx(0.02, rel=1e-6) and data_line == pytest.approx(0.02, rel=1e-6)


def test_column_wire_couples_cs_into_the_bitline():
    assert model_bench.wire_between("bl0", "cs0") == pytest.approx(4.92e-15)
    with pytest.raises(BenchError):
        model_bench.wire_between("cs0", "blb0")


def test_no_current_gives_no_split_whatever_the_gate_does():
    mux = model.Mux(conductance=200e-6, reference_level=1.8, threshold=0.5, channel=1e-15, start_level=1.8)
    assert model.read_splits([0, 1e-10, 2e-10], [0, 0, 0], [0, 0.9, 1.8], 20e-15, 30e-15, mux) == (0.0, 0.0)


@pytest.mark.parametrize("times, currents, gates", [
    ([0.0], [1e-4], [0.0]), ([0.0, 1e-10], [1e-4], [0.0, 0.0]), ([0.0, 0.0], [1e-4, 1e-4], [0.0, 0.0]),
    ([0.0, 1e-10], [1e-4, -1e-4], [0.0, 0.0]), ([0.0, 1e-10], [1e-4, "x"], [0.0, 0.0]),
    ([0.0, 1e-10], [1e-4, 1e-4], [0.0, math.nan])])
def test_garbled_read_raises(times, currents, gates):
    with pytest.raises(model.ModelError):
        model.read_splits(times, currents, gates, 20e-15, 30e-15, wide_mux(200e-6))


@pytest.mark.parametrize("coupled", [[0.0], [0.0, math.inf], [0.0, "q"]])
def test_garbled_coupled_charge_raises(coupled):
    with pytest.raises(model.ModelError):
        model.read_splits([0.0, 1e-10], [1e-4, 1e-4], [0.0, 0.0], 20e-15, 30e-15, wide_mux(200e-6), coupled)


def test_mux_below_its_threshold_raises():
    with pytest.raises(model.ModelError):
        model.Mux(conductance=200e-6, reference_level=0.5, threshold=0.7, channel=0.0, start_level=1.8)
    with pytest.raises(model.ModelError):
        model.read_splits([0.0, 1e-10], [1e-4, 1e-4], [0.0, 0.0], 20e-15, 30e-15, 200e-6)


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


def test_equal_integration_nodes_give_no_offset():
    assert model.node_offset(15e-15, 15e-15, 10.0) == 0.0


def test_node_offset_is_the_log_of_the_load_ratio_over_gm_over_id():
    assert model.node_offset(16.5e-15, 15e-15, 10.0) == pytest.approx(math.log(1.1) / 10)
    assert model.node_offset(15e-15, 16.5e-15, 10.0) == pytest.approx(-math.log(1.1) / 10)
    # a small load difference gives (dC / C) / (gm / ID)
    assert model.node_offset(15.015e-15, 15e-15, 10.0) == pytest.approx(1e-3 / 10, rel=1e-3)


def test_range_step_is_the_mean_over_the_codes():
    assert model.range_step(-25e-3, 20e-3, 15) == pytest.approx(3e-3)
    with pytest.raises(model.ModelError):
        model.range_step(20e-3, -25e-3, 15)
    with pytest.raises(model.ModelError):
        model.range_step(-25e-3, 20e-3, 0)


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


def test_error_rate_behind_the_mux_needs_a_later_sae():
    target = math.log10(model.bit_error_rate(6.0))
    time = model.time_for_error_rate(100e-6, 50e-15, 5e-3, target, bitline=20e-15, conductance=200e-6)
    assert model.data_line_split(100e-6, time, 20e-15, 30e-15, 200e-6) == pytest.approx(6.0 * 5e-3, rel=1e-6)
    assert time > model.time_for_error_rate(100e-6, 50e-15, 5e-3, target)
    rows = model.error_rate_against_timing(100e-6, 50e-15, 5e-3, [time], bitline=20e-15, conductance=200e-6)
    assert rows[0][1] == pytest.approx(6.0 * 5e-3, rel=1e-6)
    assert rows[0][2] == pytest.approx(target, abs=1e-4)
    with pytest.raises(model.ModelError):
        model.time_for_error_rate(100e-6, 50e-15, 5e-3, target, bitline=20e-15, conductance=0.0)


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


def test_figures_read_measurements_with_their_window():
    log = ("across_open         =   -2.08949e-11 from=  3.08000e-09 to=  3.90000e-09\n"
           "bl_open_before      =  1.864694e+00\n")
    assert figures(log, ("across_open", "bl_open_before"), "charge.sp") == {"across_open": -2.08949e-11,
                                                                           "bl_open_before": 1.864694}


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


def pull_values(label, before, after):
    names = ("bl", "blb", "dl", "dlb")
    values = {f"{name}_{label}_before": value for name, value in zip(names, before)}
    values.update({f"{name}_{label}_after": value for name, value in zip(names, after)})
    return values


def test_falls_of_a_pull():
    values = pull_values("bitline", (1.85, 1.85, 1.9, 1.9), (1.42, 1.84, 1.89, 1.9))
    assert model_bench.fall(values, "bl", "blb", "bitline") == pytest.approx(0.42)
    assert model_bench.common_fall(values, "bl", "blb", "bitline") == pytest.approx(0.44)


def node_log(capacitances):
    """Log of the node deck for a pair of nodes with capacitances (C_di, C_dib, C_coupling) at every code."""
    omega = 2 * math.pi * model_bench.NODE_FREQUENCY
    lines = []
    for code, (di, dib, coupling) in capacitances.items():
        y = [[1j * omega * (di + coupling), -1j * omega * coupling],
             [-1j * omega * coupling, 1j * omega * (dib + coupling)]]
        determinant = y[0][0] * y[1][1] - y[0][1] * y[1][0]
        z = {("di", "di"): y[1][1] / determinant, ("dib", "dib"): y[0][0] / determinant,
             ("di", "dib"): -y[1][0] / determinant, ("dib", "di"): -y[0][1] / determinant}
        for (source, node), value in z.items():
            name = f"z{code}_{source}_{node}"
            lines += [f"{name}_re = {value.real:.10e}", f"{name}_im = {value.imag:.10e}"]
    return "\n".join(lines) + "\n"


def test_node_capacitance_leaves_out_the_coupling_between_the_nodes():
    log = node_log({code: (15e-15 + code * 0.1e-15, 16e-15, 6e-15) for code in model_bench.TRIM_CODES})
    values = figures(log, model_bench.node_names(), "node.sp")
    for code in model_bench.TRIM_CODES:
        di, dib = model_bench.node_capacitance(values, code)
        assert di == pytest.approx(15e-15 + code * 0.1e-15, rel=1e-6)
        assert dib == pytest.approx(16e-15, rel=1e-6)


def test_node_deck_probes_both_nodes_at_every_code():
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_VDDC": "1.5", "SIGNOFF_HEADER": "header.spice",
           "SIGNOFF_NETLIST": "cells.spice"}
    deck = model_bench.node_deck(env, ".subckt lovage_slice a b\n.ends\n.subckt lovage_bitcell a\n.ends\n")
    assert "ldib xslice.xsa_dib bias 1" in deck and "num_threads=1" in deck
    for name in model_bench.node_names():
        assert f"echo {name} = $&{name}" in deck
    hierarchical = model_bench.node_deck(env, ".subckt lovage_slice a\n.ends\n.subckt lovage_senseamp a\n.ends\n")
    assert "ldi xslice.xsa.di bias 1" in hierarchical


def test_cell_current_rises_with_the_word_line():
    word_line, current = cell_current(str(CASES / "model_cell_current.txt"), 119.6e-6)
    assert word_line[0] == pytest.approx(0.214) and word_line[1] == pytest.approx(0.3)
    assert all(b > a for a, b in zip(word_line, word_line[1:]))
    assert current[-1] == pytest.approx(119.6e-6)


@pytest.mark.parametrize("case, read_current", [("model_cell_current.txt", 130e-6),
                                                ("model_cell_current_stuck.txt", 0.0),
                                                ("waveform_garbled.txt", 119.6e-6), ("absent.txt", 119.6e-6)])
def test_cell_current_that_does_not_reach_the_read_current_fails(case, read_current):
    with pytest.raises(BenchError):
        cell_current(str(CASES / case), read_current)


def test_steps_hold_each_level_between_changes():
    assert model_bench.steps("1.8", 0, [(2.4e-9, 1), (4e-9, 0)]) == (
        f"pwl(0 0 2.4e-09 0 {2.4e-9 + model_bench.EDGE:.6g} 1.8 4e-09 1.8 {4e-9 + model_bench.EDGE:.6g} 0)")


def test_read_mux_is_a_pfet_with_literal_sizes():
    words = model_bench.mux_device()
    assert words[5].endswith("pfet_01v8")
    width, length = model_bench.device_size(words)
    assert width > 0 and length > 0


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
