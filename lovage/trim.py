"""Trim search and offset of one slice's sense amplifier, in one ngspice run (one mismatch sample).

Run by signoff as the trim bench's command. The search fires calibration cycles (precharge on, bitlines
equalized, cal high) and keeps a trial bit when dout is 1. The offset is then found in the read state
(cal low, precharge released, a small difference on the bitlines) with the chosen code and at mid-code,
and the step from codes 0 and 15.
"""

import os
import subprocess
import sys

from lovage.benchgen import BENCH_DRIVE
from lovage.offset import OffsetError, threshold_from_decisions

MID_CODE = 8
SEARCH_RANGE = {"chosen": 0.04, "mid": 0.04, "low": 0.08, "high_end": 0.08}
BISECTIONS = {"chosen": 8, "mid": 8, "low": 7, "high_end": 7}
COMMON_MODE_DROP = 0.05
SAE_RISE = 0.5
SAE_WIDTH = 1.5
STROBE = 2.0
STOP = 2.2


class TrimError(Exception):
    pass


def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDC"):
        if not os.environ.get(name):
            raise TrimError(f"{name} is not set; run this through signoff's trim bench")
        values[name] = os.environ[name]
    return values


def drive(name, level):
    # static control levels reach the slice through an inverter pair, like the control block's drivers
    return [f"v{name} {name}_src 0 {level}", f"xd{name} {name}_src {name} vdd 0 bench_drive"]


def deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    vddc = float(env["SIGNOFF_VDDC"])
    lines = ["trim search and offset of one slice",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += [
        "", *BENCH_DRIVE, "",
        f".param t0=0 t1=0 t2=0 t3=1 calmode=1 precharge=1 diff=0",
        f"vdd vdd 0 {vdd}",
        f"vddc vddc 0 {vddc}",
        "",
        "* column inputs: the selected pair through the bitline's source resistance, the rest precharged",
        f"vbl bl_src 0 {{{vdd} - {COMMON_MODE_DROP} * (1 - precharge) + diff / 2}}",
        f"vblb blb_src 0 {{{vdd} - {COMMON_MODE_DROP} * (1 - precharge) - diff / 2}}",
        "rbl bl_src bl0 1k",
        "rblb blb_src blb0 1k",
        "cbl bl0 0 40f",
        "cblb blb0 0 40f",
    ]
    for column in (1, 2, 3):
        lines += [f"rbl{column} bl{column} vdd 1k", f"rblb{column} blb{column} vdd 1k"]
    for column in range(4):
        lines.append(f"cvc{column} vc{column} 0 30f")
    lines += [""]
    lines += drive("csel0", vdd)
    for column in (1, 2, 3):
        lines += drive(f"csel{column}", 0)
    lines += drive("rd", 0) + drive("wen", 0) + drive("din", 0)
    lines += drive("pre_b", f"{{{vdd} * (1 - precharge)}}")
    lines += drive("cal", f"{{{vdd} * calmode}}")
    lines += [f"vsae sae_src 0 pulse(0 {vdd} {SAE_RISE}n 80p 80p {SAE_WIDTH}n 10n)",
              "xdsae sae_src sae vdd 0 bench_drive"]
    for bit in range(4):
        lines += drive(f"trim{bit}", f"{{{vdd} * t{bit}}}")
    lines += ["",
              "xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vc0 vc1 vc2 vc3 csel0 csel1 csel2 csel3",
              "+ rd pre_b wen sae cal din trim0 trim1 trim2 trim3 dout vdd vddc 0 lovage_slice",
              "cdout dout 0 20f",
              ".save v(dout)",
              ""]
    half = vdd / 2
    # every vector is made before the first run, in the const plot, because a vector made in a transient's
    # plot is lost when the next transient starts
    control = [".control", "set noaskquit"]
    control += [f"let {name} = 0" for name in ("code", "weight", "trial", "measured", "lower", "upper", "middle",
                                                 "high", "b0", "b1", "b2", "b3")]

    def set_code(code_vector):
        steps = []
        for bit in range(4):
            steps.append(f"let b{bit} = floor({code_vector} / {2 ** bit}) - 2 * floor({code_vector} / {2 ** (bit + 1)})")
            steps.append(f"alterparam t{bit} = $&b{bit}")
        return steps

    def fire(record):
        return ["reset", f"tran 40p {STOP}n", f"meas tran decision find v(dout) at={STROBE}n",
                f"let high = decision gt {half}", record]

    # search, two cycles a bit: the code settles in a cycle of its own before the calibration cycle fires
    control += ["alterparam calmode = 1", "alterparam precharge = 1", "let code = 0", "let weight = 8",
                "repeat 4", "let trial = code + weight"]
    control += set_code("trial")
    control += fire("echo search $&trial $&high >> decisions.txt")
    control += ["if high", "let code = trial", "end", "let weight = weight / 2", "end",
                "echo chosen $&code >> decisions.txt"]

    # offset in the read state at the chosen code, at mid-code and at both ends
    control += ["alterparam calmode = 0", "alterparam precharge = 0"]
    for label, code in (("chosen", "code"), ("mid", str(MID_CODE)), ("low", "0"), ("high_end", "15")):
        control += [f"let measured = {code}"] + set_code("measured")
        control += [f"let lower = {-SEARCH_RANGE[label]}", f"let upper = {SEARCH_RANGE[label]}",
                    f"repeat {BISECTIONS[label]}",
                    "let middle = (lower + upper) / 2", "alterparam diff = $&middle"]
        control += fire(f"echo {label} $&middle $&high >> decisions.txt")
        control += ["if high", "let upper = middle", "else", "let lower = middle", "end", "end"]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def parse(path):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}") from None
    chosen, search, points = None, [], {}
    for row in rows:
        try:
            if row[0] == "chosen" and len(row) == 2:
                chosen = int(round(float(row[1])))
            elif row[0] == "search" and len(row) == 3:
                search.append((int(round(float(row[1]))), float(row[2]) > 0.5))
            elif row[0] in ("chosen", "mid", "low", "high_end") and len(row) == 3:
                points.setdefault(row[0], []).append((float(row[1]), float(row[2]) > 0.5))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise TrimError(f"unreadable line in {path}: {' '.join(row)}") from None
    if chosen is None or len(search) != 4:
        raise TrimError(f"{path}: the search did not finish ({len(search)} of 4 decisions)")
    for label in ("chosen", "mid", "low", "high_end"):
        if len(points.get(label, [])) != BISECTIONS[label]:
            raise TrimError(f"{path}: {len(points.get(label, []))} of {BISECTIONS[label]} decisions at {label}")
    return chosen, search, points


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
        chosen, _, points = parse(os.path.join(folder, "decisions.txt"))
        offsets = {label: threshold_from_decisions(pairs) for label, pairs in points.items()}
        for label, value in offsets.items():
            if abs(value) > SEARCH_RANGE[label] * 0.99:
                raise TrimError(f"offset at {label} lies outside the +/-{SEARCH_RANGE[label] * 1e3:.0f} mV search range")
        step = (offsets["high_end"] - offsets["low"]) / 15
        print(f"code = {chosen}")
        print(f"offset_trimmed_mv = {abs(offsets['chosen']) * 1e3:.3f}")
        print(f"offset_pretrim_mv = {offsets['mid'] * 1e3:.3f}")
        print(f"step_mv = {step * 1e3:.3f}")
        print(f"range_low_mv = {offsets['low'] * 1e3:.3f}")
        print(f"range_high_mv = {offsets['high_end'] * 1e3:.3f}")
    except (TrimError, OffsetError) as error:
        print(f"lovage.trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
