import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from lovage.benchgen import BENCH_DRIVE
from lovage.offset import OffsetError, bracket_from_decisions

BITS = 4
MID_CODE = 8
TOP_CODE = 2 ** BITS - 1

# cycle timing (s): reads and calibration cycles release the precharge at the start, and sae reaches half
# swing at the slice about 0.41 ns later, the word line's time at tt; a read also starts its pull there
SAE_READ = 0.31e-9
EDGE = 50e-12
SAE_EDGE = 80e-12
# a decision near the threshold starts close to the latch's metastable point, so a bisection's test may run on
# to STOP before it is called undecided
STOP = 4.5e-9
MAX_STEP = 50e-12
BITLINE_CAPACITANCE = 43e-15
OPTIONS = [".option reltol=1e-4 bypass=1 klu"]

# bisection plans: every offset is dl - dlb at the rising edge of sae (V); a plan stops on a bracket of
# its resolution, so the tests that it makes depend on the sample
RESOLUTION = {"read_chosen": 0.25e-3, "read_far": 1.0e-3, "read_near": 1.0e-3, "read_mid": 0.5e-3,
              "cal_chosen": 0.5e-3}
CHOSEN_HALF_WIDTH = 2e-3
# the far end's first window only; a threshold beyond it widens the window
STEP_BOUNDS = (1.0e-3, 6.0e-3)
# the step varies along the code, because the bank loads the integration nodes least at mid-code, so the near
# end's window spans every ratio from STEP_RATIO to its inverse of the step measured on the far side
STEP_RATIO = 0.45
PREDICTION_HALF_WIDTH = 0.5e-3
CURVATURE = 0.08
MOST_TESTS = 12

# dl - dlb at sae per unit of the commanded bitline split on the extracted slice at tt; READ_GAIN places only
# the chosen code's window, and the gain measured there places the rest
READ_GAIN = 0.25

UNDECIDED = 0.25
RESOLVED = 0.2
LABELS = ("read_chosen", "read_low", "read_high", "read_mid", "cal_chosen")

# search by cosimulation (s): edge 0 resets the logic, edge 1 starts it, and the calibration cycles start on
# edges 2, 4, 6 and 8; the search samples dout on the edge that ends each of them
CLOCK = 5e-9
FIRST_EDGE = 0.5e-9
CALIBRATION_EDGES = (2, 4, 6, 8)
# the adc bridges stand for the logic's input buffers and d_cosim's delay for its clock to output; the dac
# bridges switch like a standard cell, and the bench's inverter pairs carry their levels to the slice
BRIDGE_DELAY = 50e-12
LOGIC_DELAY = 0.3e-9
LOGIC_EDGE = 0.1e-9
# sae falls and the precharge returns this long after the edge that ends a calibration cycle
HOLD = 0.2e-9
SETTLE = 1e-9
# a trim pin reads as a level within this fraction of the supply from its rail
PIN_MARGIN = 0.1
# the logic's clock edge lags the slice's by the bridge delay and at most a few time steps
EDGE_TOLERANCE = BRIDGE_DELAY + 4 * MAX_STEP

ROOT = Path(__file__).resolve().parent.parent
TOP = "lovage_trim_cosim"
SOURCES = ("rtl/lovage_trim_cosim.v", "rtl/lovage_trim_search.sv")
IMAGE = "search.vvp"
SEARCH_LOG = "search.txt"
DECISIONS = "decisions.txt"
MISMATCH_FILES = ("mismatch_search.txt", "mismatch_offset.txt")


class TrimError(Exception):
    pass


# search

def successive_approximation(decide, bits=BITS):
    """Code that a search from the MSB picks; decide(code) is dout of a calibration cycle at that code."""
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        keep = bool(decide(trial))
        trials.append((trial, keep))
        if keep:
            code = trial
    return code, trials


def replay_search(trials, bits=BITS):
    """Code that the search reaches from recorded (trial, dout) pairs; fails where a trial is not the search's."""
    if len(trials) != bits:
        raise TrimError(f"the search made {len(trials)} of {bits} decisions")
    recorded = dict(trials)
    if len(recorded) != len(trials):
        raise TrimError("the search tried one code twice")

    def decide(code):
        if code not in recorded:
            raise TrimError(f"the search tried {sorted(recorded)}, but a search from the MSB tries code {code}")
        return recorded[code]

    code, _ = successive_approximation(decide, bits)
    return code


# records of the deck

@dataclass
class Point:
    commanded: float
    difference: float
    split: float
    high: object


@dataclass
class Record:
    chosen: int
    trials: list
    search_differences: dict
    points: dict
    far: str
    at_threshold: set = None


def level(text, vdd):
    """dout at the sampling edge as a decision; a level between the rails means that the latch had not resolved."""
    volts = float(text)
    if UNDECIDED * vdd < volts < (1 - UNDECIDED) * vdd:
        raise ValueError
    return volts > vdd / 2


def latch_or_threshold(text, vdd):
    """Decision of a latch, or None where it had not resolved, so that its input sat on the threshold."""
    volts = float(text)
    if abs(volts) < UNDECIDED * vdd:
        return None
    return volts > 0


def split_lines(path):
    """Words of each non-empty line of a file that the bench or the logic wrote."""
    try:
        with open(path) as handle:
            return [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}") from None


def parse(path, vdd):
    """Decisions file of one trim run: search trials, the chosen code and the bisections."""
    rows = split_lines(path)
    chosen, trials, differences, points, at_threshold = None, [], {}, {}, set()
    for row in rows:
        try:
            if row[0] == "chosen" and len(row) == 2:
                chosen = _code(row[1])
            elif row[0] == "search" and len(row) == 5:
                trial, latch = _code(row[1]), latch_or_threshold(row[4], vdd)
                # a latch still open when the logic samples dout leaves dout anywhere, and the logic keeps the bit
                # on dout read at half supply, where its bridge switches
                if latch is None:
                    high = float(row[3]) > vdd / 2
                    at_threshold.add(trial)
                else:
                    high = level(row[3], vdd)
                    if latch != high:
                        raise TrimError(f"{path}: dout disagrees with the latch at search code {trial}")
                trials.append((trial, high))
                differences[trial] = float(row[2])
            elif row[0] in LABELS and len(row) == 5:
                point = Point(float(row[1]), float(row[2]), float(row[3]), latch_or_threshold(row[4], vdd))
                points.setdefault(row[0], []).append(point)
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise TrimError(f"unreadable or undecided line in {path}: {' '.join(row)}") from None
    if chosen is None:
        raise TrimError(f"{path}: the search did not finish ({len(trials)} of {BITS} decisions)")
    far = "read_low" if chosen >= MID_CODE else "read_high"
    for label, tests in points.items():
        if len(tests) > MOST_TESTS:
            raise TrimError(f"{path}: {len(tests)} tests at {label}, more than the {MOST_TESTS} allowed")
    return Record(chosen, trials, differences, points, far, at_threshold)


def _code(text):
    value = float(text)
    if value != int(value) or not 0 <= value <= TOP_CODE:
        raise ValueError
    return int(value)


# decisions that the logic sampled

@dataclass
class Sampled:
    time: float
    code: int
    dout: bool


@dataclass
class SearchLog:
    decisions: list
    done: int


def parse_search_log(path):
    """The logic's own record: each calibration cycle's code and sampled dout, and the code left when done rose."""
    rows = split_lines(path)
    decisions, done = [], None
    for row in rows:
        try:
            if row[0] == "decision" and len(row) == 4:
                if row[3] not in ("0", "1"):
                    raise TrimError(f"{path}: the search sampled dout = {row[3]} at code {row[2]}")
                decisions.append(Sampled(float(row[1]) * 1e-9, _code(row[2]), row[3] == "1"))
            elif row[0] == "done" and len(row) == 3 and done is None:
                float(row[1])
                done = _code(row[2])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise TrimError(f"unreadable line in {path}: {' '.join(row)}") from None
    if done is None:
        raise TrimError(f"{path}: the search never raised done ({len(decisions)} of {BITS} decisions)")
    return SearchLog(decisions, done)


def check_search(record, log):
    """Code that the logic left on trim, which must be the code that the tested search reaches from the
    logic's decisions; each decision must be the slice's, taken on the edge that ends its calibration cycle."""
    if len(log.decisions) != BITS or len(record.trials) != BITS:
        raise TrimError(f"the logic sampled {len(log.decisions)} decisions and the slice made {len(record.trials)},"
                        f" where the search makes {BITS}")
    for cycle, (sampled, (code, high)) in enumerate(zip(log.decisions, record.trials), 1):
        expected = edge(CALIBRATION_EDGES[cycle - 1] + 1)
        if not 0 <= sampled.time - expected <= EDGE_TOLERANCE:
            raise TrimError(f"the logic took decision {cycle} at {sampled.time * 1e9:.3f} ns, not on the edge at"
                            f" {expected * 1e9:.3f} ns that ends calibration cycle {cycle}")
        if sampled.code != code:
            raise TrimError(f"calibration cycle {cycle}: the logic presented code {sampled.code}, but the slice's"
                            f" trim pins held code {code}")
        if sampled.dout != high:
            raise TrimError(f"calibration cycle {cycle} at code {code}: the logic sampled dout = {int(sampled.dout)},"
                            f" but the slice decided {int(high)}")
    try:
        replayed = replay_search([(sampled.code, sampled.dout) for sampled in log.decisions])
    except TrimError as error:
        raise TrimError(f"the logic left code {log.done} on trim, and its decisions do not replay: {error}") from None
    if replayed != log.done:
        raise TrimError(f"the logic left code {log.done} on trim, but the tested search reaches code {replayed}"
                        " from the same decisions")
    if record.chosen != log.done:
        raise TrimError(f"the logic left code {log.done} on trim, but the slice's trim pins held code {record.chosen}")
    return replayed


# figures

@dataclass
class Figures:
    code: int
    offset_trimmed: float
    split_trimmed: float
    offset_pretrim: float
    offset_calibration: float
    step: float
    range_low: float
    range_high: float
    residue_steps: float
    shift_steps: float


@dataclass
class Threshold:
    offset: float
    split: float
    width: float


def threshold(points, label, resolution):
    """Offset from one bisection, on the measured difference, which must rise with the commanded one."""
    ordered = sorted(points, key=lambda point: point.commanded)
    measured = [point.difference for point in ordered]
    if any(later < earlier for earlier, later in zip(measured, measured[1:])):
        raise TrimError(f"{label}: the measured difference does not rise with the commanded one")
    open_points = [point for point in points if point.high is None]
    if open_points:
        return threshold_at(points, open_points, label, resolution)
    try:
        below, above = bracket_from_decisions([(point.difference, point.high) for point in points])
    except OffsetError as error:
        raise TrimError(f"{label}: {error}") from None
    width = above - below
    if width > resolution * (1 + 1e-6):
        raise TrimError(f"{label}: the bisection ended on a {width * 1e3:.3f} mV bracket, "
                        f"wider than its {resolution * 1e3:.3f} mV")
    splits = {point.difference: point.split for point in points}
    return Threshold((below + above) / 2, (splits[below] + splits[above]) / 2, width)


def threshold_at(points, open_points, label, resolution):
    """Offset where the latch did not resolve, which must lie inside the bracket of the decided tests."""
    levels = [point.difference for point in open_points]
    zeros = [point.difference for point in points if point.high is False]
    ones = [point.difference for point in points if point.high is True]
    if (zeros and max(zeros) >= min(levels)) or (ones and min(ones) <= max(levels)):
        raise TrimError(f"{label}: the latch did not resolve at {min(levels) * 1e3:.3f} mV, "
                        "outside the bracket of the decided tests")
    width = max(levels) - min(levels)
    if width > resolution * (1 + 1e-6):
        raise TrimError(f"{label}: the latch did not resolve over {width * 1e3:.3f} mV, "
                        f"wider than its {resolution * 1e3:.3f} mV")
    return Threshold(sum(levels) / len(levels), sum(point.split for point in open_points) / len(open_points),
                     width)


def offsets_by_code(record):
    """Offset of the read state at each measured code, and of the calibration state at the chosen code."""
    code = record.chosen
    plan = {"read_chosen": code, "read_low": 0, "read_high": TOP_CODE, "read_mid": MID_CODE}
    resolution = {"read_chosen": RESOLUTION["read_chosen"], "read_mid": RESOLUTION["read_mid"],
                  record.far: RESOLUTION["read_far"]}
    near = "read_high" if record.far == "read_low" else "read_low"
    resolution[near] = RESOLUTION["read_near"]
    read = {}
    for label, target in plan.items():
        if label != "read_chosen" and target == code:
            if label in record.points:
                raise TrimError(f"{label} was measured although the chosen code is {code}")
            continue
        if label not in record.points:
            raise TrimError(f"no decisions at {label}")
        read[target] = threshold(record.points[label], label, resolution[label])
    read.setdefault(0, read[code])
    read.setdefault(TOP_CODE, read[code])
    read.setdefault(MID_CODE, read[code])

    # the search's own cycle at the chosen code is a calibration point with no pull
    calibration_points = list(record.points.get("cal_chosen", []))
    if not calibration_points:
        raise TrimError("no decisions at cal_chosen")
    if code > 0:
        high = None if code in (record.at_threshold or ()) else True
        calibration_points.append(Point(0.0, record.search_differences[code], 0.0, high))
    calibration = threshold(calibration_points, "cal_chosen", RESOLUTION["cal_chosen"])
    return read, calibration


def figures(record):
    code = replay_search(record.trials)
    if code != record.chosen:
        raise TrimError(f"the deck chose code {record.chosen}, but its own decisions lead to code {code}")
    read, calibration = offsets_by_code(record)
    step = (read[TOP_CODE].offset - read[0].offset) / TOP_CODE
    if step <= 0:
        raise TrimError("the offset falls as the code rises, so the trim polarity is inverted")
    trimmed = read[code].offset
    return Figures(code=code, offset_trimmed=trimmed, split_trimmed=read[code].split,
                   offset_pretrim=read[MID_CODE].offset, offset_calibration=calibration.offset, step=step,
                   range_low=read[0].offset, range_high=read[TOP_CODE].offset, residue_steps=trimmed / step,
                   shift_steps=(trimmed - calibration.offset) / step)


def report(result):
    return [f"code = {result.code}",
            f"offset_trimmed_mv = {abs(result.offset_trimmed) * 1e3:.3f}",
            f"offset_read_mv = {result.offset_trimmed * 1e3:.3f}",
            f"split_trimmed_mv = {result.split_trimmed * 1e3:.3f}",
            f"offset_pretrim_mv = {result.offset_pretrim * 1e3:.3f}",
            f"offset_calibration_mv = {result.offset_calibration * 1e3:.3f}",
            f"step_mv = {result.step * 1e3:.3f}",
            f"range_low_mv = {result.range_low * 1e3:.3f}",
            f"range_high_mv = {result.range_high * 1e3:.3f}",
            f"residue_steps = {result.residue_steps:.3f}",
            f"residue_magnitude_steps = {abs(result.residue_steps):.3f}",
            f"shift_steps = {result.shift_steps:.3f}"]


# deck

def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDC"):
        if not os.environ.get(name):
            raise TrimError(f"{name} is not set; run this through signoff's trim bench")
        values[name] = os.environ[name]
    return values


def drive(name, level):
    # control levels reach the slice through an inverter pair, like the control block's drivers
    return [f"v{name} {name}_src 0 dc {level}", f"xd{name} {name}_src {name} vdd 0 bench_drive"]


def seconds(value):
    return f"{value:.6g}"


def common_drive(vdd, search=False):
    lines = drive("wen", 0) + drive("din", 0) + drive("cal", vdd)
    lines += search_phases(vdd) if search else [
        "vpre_b pre_b_src 0 pwl(0 0 1 0)",
        f"vsae sae_src 0 pulse(0 {vdd} {seconds(SAE_READ)} {seconds(SAE_EDGE)} {seconds(SAE_EDGE)} 10n 20n)"]
    lines += ["xdpre_b pre_b_src pre_b vdd 0 bench_drive", "xdsae sae_src sae vdd 0 bench_drive"]
    for bit in range(BITS):
        if search:
            lines.append(f"xdtrim{bit} trim{bit}_src trim{bit} vdd 0 bench_drive")
        else:
            lines += drive(f"trim{bit}", 0)
    return lines


def slice_by_phases(vdd, search=False):
    """Column 0 released with pre_b through its own phase, its mux on from the release to sae's rise.

    The search's deck repeats the phases in every calibration cycle and leaves the trim pins to the logic.
    Both decks place the kit's devices in the same order, so that both runs draw the same mismatch.
    """
    if search:
        select = (f"vsel_b0 sel_b0_src 0 pulse({vdd} 0 {seconds(edge(CALIBRATION_EDGES[0]))} {seconds(EDGE)}"
                  f" {seconds(SAE_EDGE)} {seconds(SAE_READ - EDGE)} {seconds(2 * CLOCK)})")
    else:
        select = (f"vsel_b0 sel_b0_src 0 pwl(0 {vdd} {seconds(EDGE)} 0 {seconds(SAE_READ)} 0"
                  f" {seconds(SAE_READ + SAE_EDGE)} {vdd})")
    lines = ["xdpre_b0 pre_b_src pre_b0 vdd 0 bench_drive", select, "xdsel_b0 sel_b0_src sel_b0 vdd 0 bench_drive"]
    for column in range(4):
        lines += drive(f"rdc{column}", 0)
    for column in (1, 2, 3):
        lines += drive(f"pre_b{column}", 0) + drive(f"sel_b{column}", vdd)
    lines += common_drive(vdd, search)
    return lines + ["xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vc0 vc1 vc2 vc3",
                    "+ rdc0 rdc1 rdc2 rdc3 pre_b0 pre_b1 pre_b2 pre_b3 sel_b0 sel_b1 sel_b2 sel_b3",
                    "+ pre_b wen sae cal din trim0 trim1 trim2 trim3 dout vdd vddc 0 lovage_slice"]


def set_code(vector, vdd):
    lines = []
    for bit in range(BITS):
        lines += [f"let level = {vdd} * (floor({vector} / {2 ** bit}) - 2 * floor({vector} / {2 ** (bit + 1)}))",
                  f"alter vtrim{bit} dc = $&level"]
    return lines


def fire_until_resolved(vdd):
    # the run stops where a latch output has fallen (see resolve), so the latch is read at its last point
    return [f"tran {seconds(MAX_STEP)} {seconds(STOP)} 0 {seconds(MAX_STEP)}",
            f"meas tran sae_at when v(sae)={vdd / 2:g} rise=1",
            "let tsae = sae_at",
            "let last = length(time) - 1",
            "let latch = v(xslice.xsa.resetb)[last] - v(xslice.xsa.setb)[last]",
            "let high = latch gt 0"]


def resolve(vdd):
    return [f"stop when v(xslice.xsa.setb) < {RESOLVED * vdd:g}",
            f"stop when v(xslice.xsa.resetb) < {RESOLVED * vdd:g}"]


MEASURE = ["meas tran dl_at find v(xslice.dl) at=$&tsae", "meas tran dlb_at find v(xslice.dlb) at=$&tsae",
           "meas tran bl_at find v(bl0) at=$&tsae", "meas tran blb_at find v(blb0) at=$&tsae",
           "let difference = dl_at - dlb_at", "let split = bl_at - blb_at"]


# a level held by a pwl source has its one breakpoint a second away, after every run

def no_pull():
    return ["alter @ibl[pwl] = [ 0 0 1 0 ]", "alter @iblb[pwl] = [ 0 0 1 0 ]"]


def released(vdd):
    return [f"alter @vpre_b[pwl] = [ 0 0 {seconds(EDGE)} {vdd} ]",
            f"alter @vsae[pulse] = [ 0 {vdd} {seconds(SAE_READ)} {seconds(SAE_EDGE)} {seconds(SAE_EDGE)} 10n 20n ]"]


def read_state(vdd):
    return ["alter vcal dc = 0"] + released(vdd)


def calibration_state(vdd):
    # a read without a word line: precharge and equalize release at the read's time, so the data lines float
    # and take the latch's kickback as they do in a read
    return [f"alter vcal dc = {vdd}"] + released(vdd)


def read_pull(vector):
    """A weak cell's read: one bitline falls at a steady slope from the release, ending as sae rises.

    The commanded vector is the split that the pull would make on the bitline's capacitance; a positive one
    pulls blb, which raises dl - dlb. The pull's edges fall on those of pre_b and sae to add no breakpoint.
    """
    rise, fall = seconds(EDGE), seconds(SAE_READ)
    end = seconds(SAE_READ + SAE_EDGE)
    duration = seconds(SAE_READ + SAE_EDGE / 2 - EDGE / 2)
    pulse = f"[ 0 0 {rise} $&amplitude {fall} $&amplitude {end} 0 ]"
    return [f"let amplitude = abs({vector}) * {BITLINE_CAPACITANCE:g} / {duration}",
            f"if {vector} gt 0", f"alter @iblb[pwl] = {pulse}", "alter @ibl[pwl] = [ 0 0 1 0 ]",
            "else", f"alter @ibl[pwl] = {pulse}", "alter @iblb[pwl] = [ 0 0 1 0 ]", "end"]


def bisect(label, pull, gain, resolution, vdd):
    """Bisection on the commanded vector from the window lower..upper that the caller sets.

    zero and one say whether a test has confirmed the lower and the upper end. When the window closes on an
    end that no test confirmed, that end is tested, and a threshold beyond it moves the window out by twice
    its first width, so an offset outside the window widens it. A test whose latch is still open at STOP sat
    on the threshold, so it closes the bracket on itself. The loop ends once the measured bracket is within
    the resolution, or after MOST_TESTS tests, which the parser then refuses. gain is an expression in V of
    dl - dlb per unit of the commanded vector.
    """
    lines = ["let span = upper - lower", "let tests = 0", "let busy = 1", "while busy",
             "let edge = 0",
             f"let narrow = (upper - lower) * {gain} le {resolution:g}",
             "if zero * one + (1 - narrow) gt 0",
             "let middle = (lower + upper) / 2",
             "else", "if one", "let middle = lower", "let edge = -1", "else", "let middle = upper",
             "let edge = 1", "end", "end"]
    lines += pull("middle")
    lines += fire_until_resolved(vdd)
    lines += MEASURE
    lines += [f"echo {label} $&middle $&difference $&split $&latch >> decisions.txt",
              "let tests = tests + 1",
              "if lowest gt middle", "let lowest = middle", "let lowdifference = difference", "end",
              "if highest lt middle", "let highest = middle", "let highdifference = difference", "end",
              f"if abs(latch) lt {UNDECIDED * vdd:g}",
              "let lower = middle", "let upper = middle", "let zero = 1", "let one = 1",
              "let below = difference", "let above = difference",
              "else",
              "if high", "let upper = middle", "let one = 1", "let above = difference",
              "if edge lt 0", "let lower = middle - span", "let span = 2 * span", "end",
              "else", "let lower = middle", "let zero = 1", "let below = difference",
              "if edge gt 0", "let upper = middle + span", "let span = 2 * span", "end",
              "end", "end",
              f"let done = zero * one * ((above - below) le {resolution:g})",
              f"let busy = (1 - done) * (tests lt {MOST_TESTS})",
              "end"]
    return lines


def window(lower, upper, confirmed_upper=None):
    lines = [f"let lower = {lower}", f"let upper = {upper}", "let zero = 0", "let one = 0"]
    if confirmed_upper:
        lines += ["let one = 1", f"let above = {confirmed_upper}"]
    return lines


def netlist_is_flat(text):
    """An extracted slice holds no lovage_senseamp subcircuit: its inner nodes are joined with underscores."""
    if not re.search(r"^\s*\.subckt\s+lovage_slice\b", text, re.IGNORECASE | re.MULTILINE):
        raise TrimError("the netlist holds no lovage_slice")
    return not re.search(r"^\s*\.subckt\s+lovage_senseamp\b", text, re.IGNORECASE | re.MULTILINE)


def edge(number):
    """Time of a rising clock edge at the slice, where the clock crosses half supply."""
    return FIRST_EDGE + number * CLOCK


def search_phases(vdd):
    """pre_b and sae of every calibration cycle: released at its first edge, back after the edge that ends it."""
    first = edge(CALIBRATION_EDGES[0])
    period = seconds(2 * CLOCK)
    release = seconds(CLOCK + HOLD - EDGE)
    sense = seconds(CLOCK + HOLD - SAE_READ - SAE_EDGE)
    return [f"vpre_b pre_b_src 0 pulse(0 {vdd} {seconds(first)} {seconds(EDGE)} {seconds(EDGE)} {release} {period})",
            f"vsae sae_src 0 pulse(0 {vdd} {seconds(first + SAE_READ)} {seconds(SAE_EDGE)} {seconds(SAE_EDGE)}"
            f" {sense} {period})"]


def logic(vdd, libraries):
    """Clock, reset and start, the bridges, and the search in Icarus driving amplifier 0's trim pins."""
    half = vdd / 2
    low = seconds(CLOCK / 2 - EDGE)
    reset_end = edge(0) + CLOCK / 2
    start_end = edge(1) + CLOCK / 2
    return [f"vclk clk 0 pulse(0 {vdd} {seconds(FIRST_EDGE - EDGE / 2)} {seconds(EDGE)} {seconds(EDGE)} {low}"
            f" {seconds(CLOCK)})",
            f"vrst rst 0 pwl(0 {vdd} {seconds(reset_end)} {vdd} {seconds(reset_end + EDGE)} 0)",
            f"vstart start 0 pwl(0 0 {seconds(reset_end)} 0 {seconds(reset_end + EDGE)} {vdd} {seconds(start_end)}"
            f" {vdd} {seconds(start_end + EDGE)} 0)",
            "abridge [clk rst start dout] [clk_logic rst_logic start_logic dout_logic] into_logic",
            f".model into_logic adc_bridge in_low={half:g} in_high={half:g} rise_delay={seconds(BRIDGE_DELAY)}"
            f" fall_delay={seconds(BRIDGE_DELAY)}",
            # d_cosim lists a vector port from its most significant bit
            "asearch [clk_logic rst_logic start_logic dout_logic]"
            " [trim3_logic trim2_logic trim1_logic trim0_logic] search",
            f".model search d_cosim simulation=\"{libraries['shim']}\" sim_args=[\"{IMAGE}\"]",
            f"+ lib_args=[\"{libraries['runtime']}\" \"{libraries['vpi']}\"] delay={seconds(LOGIC_DELAY)}",
            "atrim [trim0_logic trim1_logic trim2_logic trim3_logic] [trim0_src trim1_src trim2_src trim3_src]"
            " out_of_logic",
            f".model out_of_logic dac_bridge out_low=0 out_high={vdd:g} out_undef={half:g}"
            f" t_rise={seconds(LOGIC_EDGE)} t_fall={seconds(LOGIC_EDGE)}"]


def pin_code(vdd, at=None):
    """Code on the slice's trim pins at a time or at the run's last point, or -1 where a pin is between its
    levels."""
    lines = [] if at else ["let last = length(time) - 1"]
    for bit in range(BITS):
        lines.append(f"meas tran pin{bit} find v(trim{bit}) at={at}" if at else f"let pin{bit} = v(trim{bit})[last]")
    lines.append("let trial = " + " + ".join(f"{2 ** bit} * (pin{bit} gt {vdd / 2:g})" for bit in range(BITS)))
    for bit in range(BITS):
        lines += [f"if (pin{bit} gt {PIN_MARGIN * vdd:g}) * (pin{bit} lt {(1 - PIN_MARGIN) * vdd:g})",
                  "let trial = -1", "end"]
    return lines


def search_deck(env, libraries, flat=False):
    """The search in one transient; each calibration cycle's code, dl - dlb at sae, dout and latch go to the
    decisions file, and the logic writes what it sampled to its own file."""
    vdd = float(env["SIGNOFF_VDD"])
    half = vdd / 2
    lines = circuit(env, "trim search of one slice by cosimulation", search=True)
    lines += ["* the search", *logic(vdd, libraries), ""]
    stop = edge(CALIBRATION_EDGES[-1] + 1) + SETTLE

    # ngspice lowers trtol to 1 wherever an XSPICE device is present; xtrtol keeps the default, with which
    # the bisections run
    control = [".control", "set noaskquit", "set xtrtol=7", f"show m : delvto > {MISMATCH_FILES[0]}",
               f"tran {seconds(MAX_STEP)} {seconds(stop)} 0 {seconds(MAX_STEP)}"]
    for cycle, first in enumerate(CALIBRATION_EDGES):
        sample = seconds(edge(first + 1))
        control += ["let sae_at = 0", f"meas tran sae_at when v(sae)={half:g} rise={cycle + 1}", "let tsae = sae_at"]
        control += MEASURE + pin_code(vdd, "$&tsae")
        # a failed meas keeps the last cycle's time
        control += [f"if tsae lt {seconds(edge(first))}", "let trial = -1", "end"]
        control += [f"meas tran decision find v(dout) at={sample}",
                    f"meas tran setb_at find v(xslice.xsa.setb) at={sample}",
                    f"meas tran resetb_at find v(xslice.xsa.resetb) at={sample}",
                    "let latch = resetb_at - setb_at",
                    f"echo search $&trial $&difference $&decision $&latch >> {DECISIONS}"]
    # meas cannot find a value at the run's last point
    control += pin_code(vdd)
    control += [f"echo chosen $&trial >> {DECISIONS}", "quit", ".endc", ".end"]
    return probed("\n".join(lines + control) + "\n", flat)


def circuit(env, title, search=False):
    vdd = float(env["SIGNOFF_VDD"])
    vddc = float(env["SIGNOFF_VDDC"])
    lines = [title,
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             "", *BENCH_DRIVE, "", *OPTIONS, "",
             f"vdd vdd 0 {vdd}",
             f"vddc vddc 0 {vddc}",
             "",
             "* selected pair: bitline load, and the read current of the cell as a pull-down",
             "cbl bl0 0 40f",
             "cblb blb0 0 40f",
             "ibl bl0 0 pwl(0 0 1 0)",
             "iblb blb0 0 pwl(0 0 1 0)"]
    for column in (1, 2, 3):
        lines += [f"rbl{column} bl{column} vdd 1k", f"rblb{column} blb{column} vdd 1k"]
    for column in range(4):
        lines.append(f"cvc{column} vc{column} 0 30f")
    saved = "v(dout) v(sae) v(bl0) v(blb0) v(xslice.dl) v(xslice.dlb) v(xslice.xsa.setb) v(xslice.xsa.resetb)"
    if search:
        saved += " " + " ".join(f"v(trim{bit})" for bit in range(BITS))
    return lines + [""] + slice_by_phases(vdd, search) + ["cdout dout 0 20f", f".save {saved}", ""]


def probed(text, flat):
    # the extracted slice is flat, so the latch outputs are xslice.xsa_setb and xslice.xsa_resetb
    return text.replace("xslice.xsa.", "xslice.xsa_") if flat else text


def deck(env, code, unpulled, flat=False):
    """Bisections from the code that the search chose; unpulled is dl - dlb at sae in its calibration cycle."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = circuit(env, "offset of one slice at its trim code")

    # every vector is made before the first run, in the const plot, because a vector made in a transient's
    # plot is lost when the next transient starts
    control = [".control", "set noaskquit", f"show m : delvto > {MISMATCH_FILES[1]}"]
    names = ("measured", "lower", "upper", "middle", "high", "level", "tsae",
             "amplitude", "difference", "split", "size", "span", "tests", "busy",
             "edge", "narrow", "zero", "one", "above", "below", "done", "chosen", "far", "near",
             "reach", "step", "estimate", "latch", "last", "bent", "wide", "farvalue", "nearvalue", "predicted",
             "gain", "lowest", "highest", "lowdifference", "highdifference", "first", "second")
    control += [f"let code = {code:d}", f"let unpulled = {unpulled:.6g}"]
    control += [f"let {name} = 0" for name in names]
    control += no_pull() + resolve(vdd)

    # read state at the chosen code
    control += read_state(vdd)
    control += ["let measured = code"] + set_code("measured", vdd)
    control += window(f"{-CHOSEN_HALF_WIDTH / READ_GAIN:g}", f"{CHOSEN_HALF_WIDTH / READ_GAIN:g}")
    control += ["let lowest = 1e3", "let highest = -1e3"]
    control += bisect("read_chosen", read_pull, f"{READ_GAIN:g}", RESOLUTION["read_chosen"], vdd)
    control += ["let chosen = (lower + upper) / 2", "let estimate = (above + below) / 2",
                "let gain = (highdifference - lowdifference) / (highest - lowest)"]

    # the far end of the code from the widest step that is plausible, then the step
    low, high = STEP_BOUNDS
    control += ["let far = 15 * (code lt 8)", "let near = 15 - far", "let reach = far - code",
                "let measured = far"] + set_code("measured", vdd)
    control += window(f"chosen + (reach * {low:g} * (reach gt 0) + reach * {high:g} * (reach lt 0)) / gain",
                      f"chosen + (reach * {high:g} * (reach gt 0) + reach * {low:g} * (reach lt 0)) / gain")
    control += ["if far eq 0"]
    control += bisect("read_low", read_pull, "gain", RESOLUTION["read_far"], vdd)
    control += ["else"]
    control += bisect("read_high", read_pull, "gain", RESOLUTION["read_far"], vdd)
    control += ["end", "let step = ((above + below) / 2 - estimate) / reach"]

    # the near end from the step, then mid-code on the parabola through the three measured codes
    control += ["let farvalue = (above + below) / 2", "let nearvalue = estimate + (near - code) * step"]
    control += ["if near ne code", "let measured = near"] + set_code("measured", vdd)
    control += [f"let bent = step * {STEP_RATIO:g}", f"let wide = step / {STEP_RATIO:g}",
                "let first = (near - code) * bent", "let second = (near - code) * wide",
                f"let reach = abs(near - code) * step * {CURVATURE:g} + {PREDICTION_HALF_WIDTH:g}"]
    control += window("chosen + ((first + second - abs(first - second)) / 2 - reach) / gain",
                      "chosen + ((first + second + abs(first - second)) / 2 + reach) / gain")
    control += ["if near eq 0"]
    control += bisect("read_low", read_pull, "gain", RESOLUTION["read_near"], vdd)
    control += ["else"]
    control += bisect("read_high", read_pull, "gain", RESOLUTION["read_near"], vdd)
    control += ["end", "let nearvalue = (above + below) / 2", "end"]
    middle = MID_CODE
    control += [f"if code ne {middle}", f"let measured = {middle}"] + set_code("measured", vdd)
    control += ["if near ne code",
                f"let predicted = estimate * ({middle} - far) * ({middle} - near) / ((code - far) * (code - near))"
                f" + farvalue * ({middle} - code) * ({middle} - near) / ((far - code) * (far - near))"
                f" + nearvalue * ({middle} - code) * ({middle} - far) / ((near - code) * (near - far))",
                "else", f"let predicted = estimate + ({middle} - code) * step", "end",
                f"let reach = abs({middle} - code) * step * {CURVATURE:g} + {PREDICTION_HALF_WIDTH:g}"]
    control += window("chosen + (predicted - estimate - reach) / gain",
                      "chosen + (predicted - estimate + reach) / gain")
    control += bisect("read_mid", read_pull, "gain", RESOLUTION["read_mid"], vdd)
    control += ["end"]

    # calibration state at the chosen code: the search left it negative and the next code positive
    control += calibration_state(vdd) + set_code("code", vdd)
    control += ["if code gt 0"]
    control += window("-step / gain", "0", confirmed_upper="unpulled")
    control += ["else"]
    control += window("-step / gain", "step / gain")
    control += ["end"]
    control += bisect("cal_chosen", read_pull, "gain", RESOLUTION["cal_chosen"], vdd)

    control += ["quit", ".endc", ".end"]
    return probed("\n".join(lines + control) + "\n", flat)


def cosimulation_libraries():
    """Icarus shim, its VPI module and the Icarus runtime that ngspice's d_cosim loads."""
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            raise TrimError(f"{tool} is not on PATH, so the search cannot be cosimulated")
    shim = Path(shutil.which("ngspice")).resolve().parent.parent / "lib" / "ngspice"
    runtime = Path(shutil.which("vvp")).resolve().parent.parent / "lib"
    libraries = {"shim": shim / "ivlng.so", "vpi": shim / "ivlng.vpi"}
    for name, path in libraries.items():
        if not path.is_file():
            raise TrimError(f"{path} is missing, so ngspice cannot run Icarus")
    candidates = [folder / "libvvp.so" for folder in (shim, runtime)]
    libraries["runtime"] = next((path for path in candidates if path.is_file()), None)
    if libraries["runtime"] is None:
        raise TrimError(f"libvvp.so is in neither {shim} nor {runtime}, so ngspice cannot run Icarus")
    return libraries


def compile_search(folder):
    sources = [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", IMAGE, *sources], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "search.compile.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrimError(f"iverilog failed on the search (exit {result.returncode}); see search.compile.log")


# messages of d_cosim and the Icarus shim when the logic cannot run
COSIMULATION_FAILURES = ("d_cosim failed", "icarus shim failed", "cannot open", "mismatched xspice/co-simulator",
                         "time reversal", "no entry function")


def simulate(folder, name):
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    failures = [message for message in COSIMULATION_FAILURES if message in output.lower()]
    if failures:
        raise TrimError(f"the logic did not run in ngspice ({failures[0]}); see {name}.log")
    # ngspice reports a failed meas on stderr, and the vector keeps its last value
    if result.returncode != 0 or "error" in output.lower().replace("reltol", ""):
        raise TrimError(f"ngspice failed (exit {result.returncode}); see {name}.log")


def same_mismatch(folder):
    """Both runs list every device's threshold shift, which must agree, so that they simulated one sample."""
    texts = []
    for name in MISMATCH_FILES:
        try:
            with open(os.path.join(folder, name)) as handle:
                texts.append(handle.read())
        except OSError as error:
            raise TrimError(f"cannot read {name}: {error.strerror}") from None
        if "delvto" not in texts[-1]:
            raise TrimError(f"{name} lists no device's mismatch")
    if texts[0] != texts[1]:
        raise TrimError(f"the search and the bisections drew different mismatch ({' and '.join(MISMATCH_FILES)})")


def main():
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        vdd = float(env["SIGNOFF_VDD"])
        decisions = os.path.join(folder, DECISIONS)
        try:
            with open(env["SIGNOFF_NETLIST"]) as handle:
                flat = netlist_is_flat(handle.read())
        except OSError as error:
            raise TrimError(f"cannot read the netlist: {error.strerror}") from None
        libraries = cosimulation_libraries()
        for name in (DECISIONS, SEARCH_LOG, *MISMATCH_FILES):
            if os.path.exists(os.path.join(folder, name)):
                os.remove(os.path.join(folder, name))

        # the search and the bisections are separate runs, because d_cosim cannot restart Icarus for a
        # second transient in one run
        compile_search(folder)
        with open(os.path.join(folder, "search.sp"), "w") as handle:
            handle.write(search_deck(env, libraries, flat))
        simulate(folder, "search")
        searched = parse(decisions, vdd)
        log = parse_search_log(os.path.join(folder, SEARCH_LOG))
        code = check_search(searched, log)

        with open(os.path.join(folder, "trim.sp"), "w") as handle:
            handle.write(deck(env, code, searched.search_differences.get(code, 0.0), flat))
        simulate(folder, "trim")
        same_mismatch(folder)
        record = parse(decisions, vdd)
        print("\n".join(report(figures(record)) + [f"logic_code = {log.done}", f"replay_code = {code}"]))
    except (TrimError, OffsetError) as error:
        print(f"lovage.trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
