import math

BOLTZMANN = 1.380649e-23

# threshold matching of the kit (V um), sw_mm_vth0 of nfet_01v8 and pfet_01v8 in its global model file
NFET_AVT = 3.356e-3
PFET_AVT = 5.856e-3
# relative gate-oxide matching of the kit (um), sw_mm_tox_lv over the nominal oxide
OXIDE_ATOX = 3.443e-3


class ModelError(ValueError):
    pass


def number(name, value, allow_zero=False):
    if isinstance(value, bool):
        raise ModelError(f"{name} must be a number, not {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(result) or result < 0 or (result == 0 and not allow_zero):
        bound = "zero or positive" if allow_zero else "positive"
        raise ModelError(f"{name} must be {bound} and finite, not {value!r}")
    return result


def positive(name, value):
    return number(name, value)


def not_negative(name, value):
    return number(name, value, allow_zero=True)


# bitline split

def integration_time(word_line_rise, sense_enable_rise):
    """Time that the cell pulls the bitline, from the word line to sae, both at half swing (s)."""
    for name, value in (("word_line_rise", word_line_rise), ("sense_enable_rise", sense_enable_rise)):
        not_negative(name, value)
    return positive("integration time", float(sense_enable_rise) - float(word_line_rise))


def total_capacitance(bitline, data_line):
    return positive("bitline capacitance", bitline) + positive("data-line capacitance", data_line)


def split(read_current, time, capacitance):
    """Split = I_read t_int / C_total (V)."""
    return positive("read current", read_current) * positive("integration time", time) / positive(
        "total capacitance", capacitance)


# threshold mismatch

def nfet_vt_sigma(width, length):
    """sigma(Vt) of one nfet_01v8 (V), with the kit's geometry factors; width and length in um."""
    w, l = positive("width", width), positive("length", length)
    geometry = (0.064 / l + 0.992) * (0.245 / w + 0.965) * (0.056 / (w * l) + 0.999)
    return NFET_AVT * geometry / math.sqrt(w * l)


def pfet_vt_sigma(width, length):
    """sigma(Vt) of one pfet_01v8 (V); width and length in um."""
    w, l = positive("width", width), positive("length", length)
    return PFET_AVT / math.sqrt(w * l)


def pair_sigma(device_sigma):
    """sigma of the threshold difference of two matched devices."""
    return math.sqrt(2) * not_negative("device sigma", device_sigma)


# latch offset

def integration_gain(gm_over_id, latch_threshold):
    """dI - dIb gain to the integration nodes when the latch engages: gm/ID times the common-mode drop."""
    return positive("gm/ID", gm_over_id) * positive("latch threshold", latch_threshold)


def load_mismatch(gate_count, gate_width, gate_length):
    """Relative sigma of the difference of two integration nodes, each loaded by gate_count equal gates."""
    count = positive("gate count", gate_count)
    device = OXIDE_ATOX / math.sqrt(positive("gate width", gate_width) * positive("gate length", gate_length))
    return math.sqrt(2) * device / math.sqrt(count)


def load_offset(relative_mismatch, gm_over_id):
    """Input offset from unequal integration capacitance: (dC / C) / (gm / ID)."""
    return not_negative("relative load mismatch", relative_mismatch) / positive("gm/ID", gm_over_id)


def offset_sigma(input_pair, latch_pair, reset_pair, gain, load):
    """Input-referred offset sigma: the input pair directly, latch and resets through the integration gain."""
    for name, value in (("input pair", input_pair), ("latch pair", latch_pair), ("reset pair", reset_pair),
                        ("load term", load)):
        not_negative(name, value)
    gain = positive("integration gain", gain)
    return math.sqrt(input_pair ** 2 + (latch_pair / gain) ** 2 + (reset_pair / gain) ** 2 + load ** 2)


# trim quantization

def trim_step(unit_capacitance, node_capacitance, gm_over_id):
    """Offset moved by one trim unit: (C_unit / C_node) / (gm / ID)."""
    ratio = positive("unit capacitance", unit_capacitance) / positive("node capacitance", node_capacitance)
    return ratio / positive("gm/ID", gm_over_id)


def step_mismatch(step, unit_relative_sigma, units):
    """sigma of the offset at a code of `units` unit steps, from independent unit mismatch."""
    return (positive("step", step) * not_negative("unit mismatch", unit_relative_sigma)
            * math.sqrt(not_negative("units", units)))


def residue_sigma(step, mismatch):
    """Residue after the search: uniform within half a step either way, plus the step mismatch."""
    return math.sqrt(positive("step", step) ** 2 / 12 + not_negative("step mismatch", mismatch) ** 2)


# noise

def integrated_noise(frequencies, density, time):
    """sigma of the input noise that an integration of length `time` passes (V).

    density is the input-referred noise spectral density in V/sqrt(Hz) at `frequencies` (Hz); an
    integration over T weights it by sinc^2(pi f T), whose noise bandwidth is 1 / (2 T).
    """
    time = positive("integration time", time)
    try:
        points = sorted(zip((float(f) for f in frequencies), (float(d) for d in density)))
    except (TypeError, ValueError):
        raise ModelError("the noise spectrum holds a value that is not a number") from None
    if len(points) < 2 or len(points) != len(frequencies) or len(points) != len(density):
        raise ModelError("the noise spectrum needs two or more frequencies, each with a density")
    for frequency, value in points:
        positive("noise frequency", frequency)
        positive("noise density", value)
    variance = 0.0
    for (f0, d0), (f1, d1) in zip(points, points[1:]):
        if f1 <= f0:
            raise ModelError("the noise spectrum repeats a frequency")
        w0 = _sinc(math.pi * f0 * time) ** 2
        w1 = _sinc(math.pi * f1 * time) ** 2
        variance += (d0 ** 2 * w0 + d1 ** 2 * w1) / 2 * (f1 - f0)
    return math.sqrt(variance)


def _sinc(x):
    return 1.0 if x == 0 else math.sin(x) / x


def white_noise(density, time):
    """sigma of white input noise through an integration of length `time`: density / sqrt(2 T)."""
    return positive("noise density", density) / math.sqrt(2 * positive("integration time", time))


# read error rate

def total_sigma(*terms):
    if not terms:
        raise ModelError("no noise or offset term")
    return math.sqrt(sum(not_negative("sigma term", term) ** 2 for term in terms))


def q_factor(split_volts, sigma):
    return positive("split", split_volts) / positive("total sigma", sigma)


def bit_error_rate(q):
    """BER = erfc(Q / sqrt 2) / 2."""
    return 0.5 * math.erfc(not_negative("Q", q) / math.sqrt(2))


def log10_bit_error_rate(q):
    """log10 of the error rate, kept where the rate itself underflows."""
    q = not_negative("Q", q)
    rate = bit_error_rate(q)
    if rate > 1e-300:
        return math.log10(rate)
    # asymptotic erfc(x) = exp(-x^2) / (x sqrt(pi)) (1 - 1 / (2 x^2)), with x = Q / sqrt 2
    x = q / math.sqrt(2)
    return (-x * x / math.log(10) - math.log10(x * math.sqrt(math.pi)) + math.log10(1 - 1 / (2 * x * x))
            + math.log10(0.5))


def error_rate_against_timing(read_current, capacitance, sigma, times):
    """(integration time, split, log10 BER) for each sae timing, the split growing linearly with time."""
    rows = []
    for time in times:
        volts = split(read_current, time, capacitance)
        rows.append((float(time), volts, log10_bit_error_rate(q_factor(volts, sigma))))
    if not rows:
        raise ModelError("no sae timing given")
    return rows


def time_for_error_rate(read_current, capacitance, sigma, log10_target):
    """Integration time at which the error rate falls to 10^log10_target."""
    target = float(log10_target)
    if not math.isfinite(target) or target >= math.log10(0.5):
        raise ModelError(f"a target error rate must lie below 0.5, not 10^{log10_target!r}")
    low, high = 0.0, 1.0
    while log10_bit_error_rate(high) > target:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        if log10_bit_error_rate(middle) > target:
            low = middle
        else:
            high = middle
    q = (low + high) / 2
    return q * positive("total sigma", sigma) * positive("total capacitance", capacitance) / positive(
        "read current", read_current)
