import math
from dataclasses import dataclass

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


# bitline and data line

def integration_time(word_line_rise, sense_enable_rise):
    """Time that the cell pulls the bitline, from the word line to sae, both at half swing (s)."""
    for name, value in (("word_line_rise", word_line_rise), ("sense_enable_rise", sense_enable_rise)):
        not_negative(name, value)
    return positive("integration time", float(sense_enable_rise) - float(word_line_rise))


def total_capacitance(bitline, data_line):
    return positive("bitline capacitance", bitline) + positive("data-line capacitance", data_line)


def split(read_current, time, capacitance):
    """Split = I_read t_int / C_total (V), the data line's split where the mux is a short."""
    return positive("read current", read_current) * positive("integration time", time) / positive(
        "total capacitance", capacitance)


def mux_time_constant(bitline, data_line, conductance):
    """tau = C_bl C_dl / (G (C_bl + C_dl)), in which the mux equalizes the two lines (s)."""
    bitline, data_line = positive("bitline capacitance", bitline), positive("data-line capacitance", data_line)
    conductance = mux_conductance(conductance)
    if conductance == 0:
        return math.inf
    return bitline * data_line / (conductance * (bitline + data_line))


def mux_conductance(value):
    """G of the read mux (S); infinity stands for a short and zero for an open mux."""
    if not isinstance(value, bool) and isinstance(value, (int, float)) and value == math.inf:
        return math.inf
    return not_negative("mux conductance", value)


def data_line_split(read_current, time, bitline, data_line, conductance):
    """Split on the data line at time t after the word line (V).

    The cell pulls I out of C_bl, and the mux's G carries charge from C_dl to C_bl:

        C_bl dV_bl/dt = -I - G (V_bl - V_dl)
        C_dl dV_dl/dt = G (V_bl - V_dl)

    From both lines at the precharge level at t = 0,

        V_dl(t) = I / (C_bl + C_dl) (t - tau (1 - exp(-t / tau))),    tau = C_bl C_dl / (G (C_bl + C_dl))
    """
    current, time = positive("read current", read_current), positive("integration time", time)
    tau = mux_time_constant(bitline, data_line, conductance)
    total = bitline + data_line
    if tau == 0:
        return current * time / total
    if tau == math.inf:
        return 0.0
    x = time / tau
    # t - tau (1 - e^-x) = tau (x + expm1(-x)), which cancels below x = 1e-3, so its series is taken there
    lag = x * x / 2 - x ** 3 / 6 + x ** 4 / 24 if x < 1e-3 else x + math.expm1(-x)
    return current / total * tau * lag


def bitline_split(read_current, time, bitline, data_line, conductance):
    """Split on the bitline at time t (V): the data line's and the I tau / C_bl (1 - exp(-t / tau)) across the mux."""
    current, time = positive("read current", read_current), positive("integration time", time)
    tau = mux_time_constant(bitline, data_line, conductance)
    if tau == 0:
        across = 0.0
    elif tau == math.inf:
        across = current * time / bitline
    else:
        across = -current * tau / bitline * math.expm1(-time / tau)
    return data_line_split(current, time, bitline, data_line, conductance) + across


@dataclass(frozen=True)
class Mux:
    """The pfet read mux in a read.

    conductance is G measured with its gate at ground and its channel at reference_level (S, V), threshold
    the magnitude of its threshold (V), channel the capacitance of its channel (F), and start_level the
    level of both lines when the word line rises (V).
    """
    conductance: float
    reference_level: float
    threshold: float
    channel: float
    start_level: float

    def __post_init__(self):
        not_negative("mux conductance", self.conductance)
        not_negative("mux threshold", self.threshold)
        not_negative("mux channel capacitance", self.channel)
        positive("mux overdrive", number("reference level", self.reference_level, allow_zero=True) - self.threshold)
        number("start level", self.start_level, allow_zero=True)

    def conductance_at(self, level, gate):
        """Triode conductance, which follows the overdrive level - gate - |Vt| (S)."""
        overdrive = max(0.0, level - gate - self.threshold)
        return self.conductance * overdrive / (self.reference_level - self.threshold)

    def released(self, level, gate, next_gate):
        """Charge that the channel gives up while the gate rises from gate to next_gate (C).

        The channel holds C_ch times the overdrive and gives it up as the gate rises, until it pinches off at
        level - |Vt|.
        """
        cutoff = level - self.threshold
        return self.channel * (min(next_gate, cutoff) - min(gate, cutoff))


def line_drops(common, across, bitline, data_line):
    """Drops of the bitline and the data line (V, V) from their common drop and the difference across the mux."""
    total = bitline + data_line
    return common + data_line * across / total, common - bitline * across / total


def two_capacitor_interval(common, across, current, conductance, step, bitline, data_line):
    """Common drop of both lines and the difference across the mux after `step` at constant I and G (V, V)."""
    total = bitline + data_line
    common += current * step / total
    if conductance == 0:
        return common, across + current * step / bitline
    tau = bitline * data_line / (conductance * total)
    settled = current * tau / bitline
    return common, settled + (across - settled) * math.exp(-step / tau)


def read_splits(times, currents, gates, bitline, data_line, mux, coupled=None):
    """Splits on the bitline and the data line at the last of `times` (V, V).

    The cell current and the mux's gate are given at each time and held at the mean of their ends over each
    interval, which the two-capacitor equation solves, so a constant current and conductance give
    data_line_split. The mux's conductance falls as the pulled lines fall and as its gate rises. The
    pulled side's channel pinches off first as the gate rises, so the other side's keeps releasing charge
    into its bitline and data line, half to each, and that adds to both splits. coupled is the charge that
    the wire has taken from the pulled bitline by each time, less the unpulled one's (C).
    """
    bitline, data_line = positive("bitline capacitance", bitline), positive("data-line capacitance", data_line)
    if not isinstance(mux, Mux):
        raise ModelError(f"the mux must be a Mux, not {mux!r}")
    if coupled is None:
        coupled = [0.0] * len(times)
    try:
        points = [(float(t), float(i), float(g), float(q)) for t, i, g, q in zip(times, currents, gates, coupled)]
    except (TypeError, ValueError):
        raise ModelError("a time, current, gate level or coupled charge is not a number") from None
    if len(points) < 2 or not len(points) == len(times) == len(currents) == len(gates) == len(coupled):
        raise ModelError("the read needs two or more times, each with a current, a gate level and a coupled charge")
    for time, current, gate, charge in points:
        not_negative("time", time)
        not_negative("cell current", current)
        if not math.isfinite(gate) or not math.isfinite(charge):
            raise ModelError(f"the mux gate is {gate} and the coupled charge {charge}")

    common, across = 0.0, 0.0
    for (t0, i0, g0, q0), (t1, i1, g1, q1) in zip(points, points[1:]):
        step = t1 - t0
        if not step > 0:
            raise ModelError("the read's times must rise")
        level = mux.start_level - sum(line_drops(common, across, bitline, data_line)) / 2
        conductance = mux.conductance_at(level, (g0 + g1) / 2)
        common, across = two_capacitor_interval(common, across, (i0 + i1) / 2, conductance, step, bitline, data_line)

        # the unpulled side's channel gives up more charge, half to each of its lines
        level = mux.start_level - sum(line_drops(common, across, bitline, data_line)) / 2
        extra = mux.released(mux.start_level, g0, g1) - mux.released(level, g0, g1)
        common += (extra + q1 - q0) / (bitline + data_line)
        across += extra / 2 * (1 / bitline - 1 / data_line) + (q1 - q0) / bitline
    return line_drops(common, across, bitline, data_line)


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

def node_offset(capacitance_di, capacitance_dib, gm_over_id):
    """Offset from unequal integration nodes: ln(C_di / C_dib) / (gm / ID) (V).

    Both nodes fall from the same level to the latch's threshold together, so their currents stand in the
    ratio of their capacitances, and the input pair cancels that ratio with ln(C_di / C_dib) / (gm / ID).
    """
    ratio = positive("capacitance of di", capacitance_di) / positive("capacitance of dib", capacitance_dib)
    return math.log(ratio) / positive("gm/ID", gm_over_id)


def range_step(low_offset, high_offset, codes):
    """Mean step over a range of codes, from the offsets at its ends (V)."""
    try:
        low, high = float(low_offset), float(high_offset)
    except (TypeError, ValueError):
        raise ModelError("an offset at the ends of the trim range is not a number") from None
    step = (high - low) / positive("codes", codes)
    if not math.isfinite(step) or step <= 0:
        raise ModelError(f"the trim range runs from {low_offset!r} to {high_offset!r}, not upward")
    return step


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


def split_at(read_current, time, capacitance, bitline=None, conductance=math.inf):
    """Data line's split at time t: I t / C where the mux is a short, otherwise the two-capacitor equation."""
    if bitline is None or mux_conductance(conductance) == math.inf:
        return split(read_current, time, capacitance)
    data_line = positive("total capacitance", capacitance) - positive("bitline capacitance", bitline)
    return data_line_split(read_current, time, bitline, data_line, conductance)


def error_rate_against_timing(read_current, capacitance, sigma, times, bitline=None, conductance=math.inf):
    """(integration time, split, log10 BER) for each sae timing."""
    rows = []
    for time in times:
        volts = split_at(read_current, time, capacitance, bitline, conductance)
        rows.append((float(time), volts, log10_bit_error_rate(q_factor(volts, sigma))))
    if not rows:
        raise ModelError("no sae timing given")
    return rows


def time_for_error_rate(read_current, capacitance, sigma, log10_target, bitline=None, conductance=math.inf):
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
    needed = (low + high) / 2 * positive("total sigma", sigma)
    current, capacitance = positive("read current", read_current), positive("total capacitance", capacitance)
    if bitline is None or mux_conductance(conductance) == math.inf:
        return needed * capacitance / current

    # the data line trails I t / C by at most tau, so the time lies below that sum
    if mux_conductance(conductance) == 0:
        raise ModelError("an open mux never splits the data line")
    data_line = capacitance - positive("bitline capacitance", bitline)
    low, high = 0.0, needed * capacitance / current + mux_time_constant(bitline, data_line, conductance)
    for _ in range(100):
        middle = (low + high) / 2
        if middle > 0 and data_line_split(current, middle, bitline, data_line, conductance) >= needed:
            high = middle
        else:
            low = middle
    return (low + high) / 2
