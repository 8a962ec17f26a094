"""Trim search and offset of one slice's sense amplifier, in one ngspice run (one mismatch sample).

Run by signoff as the trim bench's command. The search fires calibration cycles (precharge on, bitlines
equalized, cal high) and keeps a trial bit when dout is 1. The offset with the chosen code is then found
as a read presents it: the precharge is released, one bitline is left at VDD and the other is pulled down
by a read current at a read's slope until sae fires, and the split at sae is bisected. The same is done at
mid-code and at both ends of the code, and the calibration state's offset at the chosen code is found by
pulling a small current from one precharged bitline.

Every level is changed with alter, never alterparam, because a reset rebuilds the kit's binned models and
costs about 1.7 s where a transient costs a fraction of that.
"""

import os
import subprocess
import sys
from dataclasses import dataclass

from lovage.benchgen import BENCH_DRIVE
from lovage.offset import OffsetError, threshold_from_decisions

BITS = 4
MID_CODE = 8
TOP_CODE = 2 ** BITS - 1

# read waveform: the slope that the first macro's read shows at tt
READ_SLOPE = 2.5e9
PROBE_CURRENT = 50e-6
PROBE_TIME = 0.1e-9

RELEASE = 0.4e-9
SAE_RISE = 0.6e-9
SAE_WIDTH = 1.0e-9
STROBE = 2.0e-9
STOP = 2.05e-9
MAX_STEP = 50e-12
EDGE = 1e-12
SHORTEST = 4e-12

# bisection windows (V) and the number of decisions in each; the trimmed offset ends on a 0.1 mV bracket
WINDOWS = {
    "read_chosen": ((-0.0128, 0.0128), 8),
    "read_mid": ((-0.0256, 0.0256), 7),
    "read_low": ((-0.08, 0.0), 6),
    "read_high": ((0.0, 0.08), 6),
}
# calibration state: current pulled from one precharged bitline (A), about 18 mV at dl and dlb at tt
CAL_WINDOW = ((-30e-6, 30e-6), 8)
UNDECIDED = 0.25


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
class Record:
    chosen: int
    trials: list
    points: dict


def level(text, vdd):
    """dout at the strobe as a decision; a level between the rails means that the latch had not resolved."""
    volts = float(text)
    if UNDECIDED * vdd < volts < (1 - UNDECIDED) * vdd:
        raise ValueError
    return volts > vdd / 2


def parse(path, vdd):
    """Decisions file of one trim run: search trials, the chosen code and the bisections, with dout in volts."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}") from None
    chosen, trials, points = None, [], {}
    labels = set(WINDOWS) | {"cal_chosen"}
    for row in rows:
        try:
            if row[0] == "chosen" and len(row) == 2:
                chosen = _code(row[1])
            elif row[0] == "search" and len(row) == 3:
                trials.append((_code(row[1]), level(row[2], vdd)))
            elif row[0] in labels and len(row) == 4:
                points.setdefault(row[0], []).append((float(row[1]), float(row[2]), level(row[3], vdd)))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise TrimError(f"unreadable or undecided line in {path}: {' '.join(row)}") from None
    if chosen is None:
        raise TrimError(f"{path}: the search did not finish ({len(trials)} of {BITS} decisions)")
    expected = {label: count for label, (_, count) in WINDOWS.items()} | {"cal_chosen": CAL_WINDOW[1]}
    for label, count in expected.items():
        if len(points.get(label, [])) != count:
            raise TrimError(f"{path}: {len(points.get(label, []))} of {count} decisions at {label}")
    return Record(chosen, trials, points)


def _code(text):
    value = float(text)
    if value != int(value) or not 0 <= value <= TOP_CODE:
        raise ValueError
    return int(value)


# figures

@dataclass
class Figures:
    code: int
    offset_trimmed: float
    offset_pretrim: float
    offset_calibration: float
    step: float
    range_low: float
    range_high: float
    residue_steps: float
    shift_steps: float


def threshold(points, label):
    """Offset from one bisection, on the measured difference, which must rise with the commanded one."""
    ordered = sorted(points)
    measured = [value for _, value, _ in ordered]
    if any(later < earlier for earlier, later in zip(measured, measured[1:])):
        raise TrimError(f"{label}: the measured difference does not rise with the commanded one")
    try:
        return threshold_from_decisions([(value, high) for _, value, high in points])
    except OffsetError as error:
        raise TrimError(f"{label}: {error}") from None


def read_slope(points, target=READ_SLOPE):
    """Slope that the pull gave, from the splits measured against those commanded at the far codes."""
    ratios = [measured / commanded for commanded, measured, _ in points if abs(commanded) > 0.01]
    if not ratios:
        raise TrimError("no read split large enough to give the slope")
    return target * sum(ratios) / len(ratios)


def figures(record):
    code = replay_search(record.trials)
    if code != record.chosen:
        raise TrimError(f"the deck chose code {record.chosen}, but its own decisions lead to code {code}")
    offsets = {label: threshold(points, label) for label, points in record.points.items()}
    step = (offsets["read_high"] - offsets["read_low"]) / TOP_CODE
    if step <= 0:
        raise TrimError("the offset falls as the code rises, so the trim polarity is inverted")
    trimmed = offsets["read_chosen"]
    calibration = offsets["cal_chosen"]
    return Figures(code=code, offset_trimmed=trimmed, offset_pretrim=offsets["read_mid"],
                   offset_calibration=calibration, step=step, range_low=offsets["read_low"],
                   range_high=offsets["read_high"], residue_steps=trimmed / step,
                   shift_steps=(trimmed - calibration) / step)


def report(result, slope):
    return [f"code = {result.code}",
            f"offset_trimmed_mv = {abs(result.offset_trimmed) * 1e3:.3f}",
            f"offset_read_mv = {result.offset_trimmed * 1e3:.3f}",
            f"offset_pretrim_mv = {result.offset_pretrim * 1e3:.3f}",
            f"offset_calibration_mv = {result.offset_calibration * 1e3:.3f}",
            f"step_mv = {result.step * 1e3:.3f}",
            f"range_low_mv = {result.range_low * 1e3:.3f}",
            f"range_high_mv = {result.range_high * 1e3:.3f}",
            f"residue_steps = {result.residue_steps:.3f}",
            f"shift_steps = {result.shift_steps:.3f}",
            f"read_slope_v_per_ns = {slope * 1e-9:.3f}"]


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


def set_code(vector, vdd):
    lines = []
    for bit in range(BITS):
        lines += [f"let level = {vdd} * (floor({vector} / {2 ** bit}) - 2 * floor({vector} / {2 ** (bit + 1)}))",
                  f"alter vtrim{bit} dc = $&level"]
    return lines


def fire(half):
    return [f"tran {seconds(MAX_STEP)} {seconds(STOP)} 0 {seconds(MAX_STEP)}",
            f"meas tran decision find v(dout) at={seconds(STROBE)}",
            f"let high = decision gt {half}"]


def no_pull():
    return ["alter @ibl[pwl] = [ 0 0 1e-9 0 ]", "alter @iblb[pwl] = [ 0 0 1e-9 0 ]"]


def read_state(vdd):
    return ["alter vcal dc = 0",
            f"alter @vpre_b[pwl] = [ 0 0 {seconds(RELEASE)} 0 {seconds(RELEASE + 50e-12)} {vdd} ]"]


def calibration_state(vdd):
    return [f"alter vcal dc = {vdd}", "alter @vpre_b[pwl] = [ 0 0 1e-9 0 ]"]


def read_pull(vector):
    """Pull one bitline at the read slope so that the split at sae is vector (V); positive pulls blb."""
    pulse = "[ 0 0 $&start 0 $&rampstart $&amplitude $&finish $&amplitude $&tsae 0 ]"
    # the pull ends at sae, as the word line closes with it; a split too small for a pulse of the shortest
    # length is made with a weaker pull instead, because shorter time steps are lost in the printed times
    return ["let duration = abs(" + vector + ") / slope",
            f"let amplitude = current * (duration / {seconds(SHORTEST)} + (1 - duration / {seconds(SHORTEST)}) * "
            f"(duration gt {seconds(SHORTEST)}))",
            f"let duration = duration + ({seconds(SHORTEST)} - duration) * (duration lt {seconds(SHORTEST)})",
            f"let finish = tsae - {seconds(EDGE)}", "let start = finish - duration",
            "let rampstart = start + " + seconds(EDGE),
            f"if {vector} gt 0", f"alter @iblb[pwl] = {pulse}", "alter @ibl[pwl] = [ 0 0 1e-9 0 ]",
            "else", f"alter @ibl[pwl] = {pulse}", "alter @iblb[pwl] = [ 0 0 1e-9 0 ]", "end"]


def dc_pull(vector):
    """Pull a steady current from one precharged bitline; positive pulls blb, which raises dl - dlb."""
    return ["let size = abs(" + vector + ")",
            f"if {vector} gt 0", "alter @iblb[pwl] = [ 0 $&size 1e-9 $&size ]", "alter @ibl[pwl] = [ 0 0 1e-9 0 ]",
            "else", "alter @ibl[pwl] = [ 0 $&size 1e-9 $&size ]", "alter @iblb[pwl] = [ 0 0 1e-9 0 ]", "end"]


def bisect(label, window, count, pull, measure, half):
    (low, high) = window
    lines = [f"let lower = {low}", f"let upper = {high}", f"repeat {count}",
             "let middle = (lower + upper) / 2"]
    lines += pull("middle")
    lines += fire(half)
    lines += measure
    lines += [f"echo {label} $&middle $&difference $&decision >> decisions.txt",
              "if high", "let upper = middle", "else", "let lower = middle", "end", "end"]
    return lines


def deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    vddc = float(env["SIGNOFF_VDDC"])
    half = vdd / 2
    lines = ["trim search and offset of one slice",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             "", *BENCH_DRIVE, "",
             "* at the default reltol the thresholds moved 0.1 to 0.3 mV with the step ceiling; at 1e-4 and 50 ps",
             "* every figure stayed within 0.1 mV of a 10 ps reference",
             ".option reltol=1e-4",
             "",
             f"vdd vdd 0 {vdd}",
             f"vddc vddc 0 {vddc}",
             "",
             "* selected pair: bitline load, and the read current of the cell as a pull-down",
             "cbl bl0 0 40f",
             "cblb blb0 0 40f",
             "ibl bl0 0 pwl(0 0 1n 0)",
             "iblb blb0 0 pwl(0 0 1n 0)"]
    for column in (1, 2, 3):
        lines += [f"rbl{column} bl{column} vdd 1k", f"rblb{column} blb{column} vdd 1k"]
    for column in range(4):
        lines.append(f"cvc{column} vc{column} 0 30f")
    lines += [""]
    lines += drive("csel0", vdd)
    for column in (1, 2, 3):
        lines += drive(f"csel{column}", 0)
    lines += drive("rd", 0) + drive("wen", 0) + drive("din", 0) + drive("cal", vdd)
    lines += ["vpre_b pre_b_src 0 pwl(0 0 1n 0)", "xdpre_b pre_b_src pre_b vdd 0 bench_drive"]
    lines += [f"vsae sae_src 0 pulse(0 {vdd} {seconds(SAE_RISE)} 80p 80p {seconds(SAE_WIDTH)} 10n)",
              "xdsae sae_src sae vdd 0 bench_drive"]
    for bit in range(BITS):
        lines += drive(f"trim{bit}", 0)
    lines += ["",
              "xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vc0 vc1 vc2 vc3 csel0 csel1 csel2 csel3",
              "+ rd pre_b wen sae cal din trim0 trim1 trim2 trim3 dout vdd vddc 0 lovage_slice",
              "cdout dout 0 20f",
              ".save v(dout) v(sae) v(bl0) v(blb0) v(xslice.dl) v(xslice.dlb)",
              ""]

    # every vector is made before the first run, in the const plot, because a vector made in a transient's
    # plot is lost when the next transient starts
    control = [".control", "set noaskquit"]
    names = ("code", "weight", "trial", "measured", "lower", "upper", "middle", "high", "level", "tsae", "slope",
             "current", "amplitude", "duration", "start", "finish", "rampstart", "difference", "drop")
    control += [f"let {name} = 0" for name in names]

    # search, two cycles a bit: the code settles in a cycle of its own before the calibration cycle fires
    control += calibration_state(vdd) + no_pull()
    control += ["let code = 0", "let weight = 8", "repeat 4", "let trial = code + weight"]
    control += set_code("trial", vdd)
    control += fire(half)
    control += [f"meas tran sae_at when v(sae)={half} rise=1", "let tsae = sae_at",
                "echo search $&trial $&decision >> decisions.txt",
                "if high", "let code = trial", "end", "let weight = weight / 2", "end",
                "echo chosen $&code >> decisions.txt"]

    # read slope: a known current for a known time gives the bitline's capacitance
    control += read_state(vdd)
    control += [f"let start = tsae - {seconds(PROBE_TIME)}",
                f"alter @ibl[pwl] = [ 0 0 $&start 0 $&tsae {PROBE_CURRENT} ]",
                "alter @iblb[pwl] = [ 0 0 1e-9 0 ]"]
    control += fire(half)
    control += ["meas tran bl_start find v(bl0) at=$&start", "meas tran bl_end find v(bl0) at=$&tsae",
                "let drop = bl_start - bl_end",
                f"let current = {READ_SLOPE} * {PROBE_CURRENT} * {seconds(PROBE_TIME / 2)} / drop",
                f"let slope = {READ_SLOPE}"]

    measure_read = ["meas tran bl_at find v(bl0) at=$&tsae", "meas tran blb_at find v(blb0) at=$&tsae",
                    "let difference = bl_at - blb_at"]
    measure_cal = ["meas tran dl_at find v(xslice.dl) at=$&tsae", "meas tran dlb_at find v(xslice.dlb) at=$&tsae",
                   "let difference = dl_at - dlb_at"]

    # read state at the chosen code, at mid-code and at both ends
    for label, code in (("read_chosen", "code"), ("read_mid", str(MID_CODE)), ("read_low", "0"),
                        ("read_high", str(TOP_CODE))):
        control += [f"let measured = {code}"] + set_code("measured", vdd)
        window, count = WINDOWS[label]
        control += bisect(label, window, count, read_pull, measure_read, half)

    # calibration state at the chosen code
    control += calibration_state(vdd) + set_code("code", vdd)
    control += bisect("cal_chosen", CAL_WINDOW[0], CAL_WINDOW[1], dc_pull, measure_cal, half)

    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def main():
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        path = os.path.join(folder, "trim.sp")
        with open(path, "w") as handle:
            handle.write(deck(env))
        result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "trim.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in result.stdout.lower().replace("reltol", ""):
            raise TrimError(f"ngspice failed (exit {result.returncode}); see trim.log")
        record = parse(os.path.join(folder, "decisions.txt"), float(env["SIGNOFF_VDD"]))
        slope = read_slope(record.points["read_low"] + record.points["read_high"])
        print("\n".join(report(figures(record), slope)))
    except (TrimError, OffsetError) as error:
        print(f"lovage.trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
