import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

from lovage import model
from lovage.benchgen import BENCH_DRIVE
from lovage.waveform import WaveformError, load_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SENSEAMP = os.path.join(ROOT, "spice", "senseamp.spice")
BITCELL = os.path.join(ROOT, "spice", "bitcell.spice")
COLUMN = os.path.join(ROOT, "spice", "column.spice")

# read timing (s): the header first, then cs, then precharge released with the read mux 0.7 ns before the word
# line of row 1, and sae, which closes the mux. The release kicks the bitline and the data line, and cs's rise
# kicks bl through the array wire, so both settle before the word line rises.
HEADER = 0.1e-9
CS = 1.5e-9
RELEASE = 2.4e-9
WORD_LINE = 3.1e-9
SAE_DELAY = 0.2e-9
EDGE = 60e-12
# pulses hold their level past the end of every deck
HOLD = 20e-9

# charge pulls with the word lines off, each about a read's split and each from the precharge level: from
# bl0 with the read mux open, at the word line's time, then with the mux closed, precharge released again and
# sae low, from bl0 and from dl
PULL_TIME = 0.2e-9
PULL_CURRENT = 50e-6
BEFORE = 20e-12
OPEN_PULL = WORD_LINE
OPEN_SETTLED = 3.9e-9
RESTORE = 4.0e-9
MUX_CLOSE = 4.3e-9
SECOND_RELEASE = 4.6e-9
BITLINE_PULL = SECOND_RELEASE + WORD_LINE - RELEASE
BITLINE_SETTLED = BITLINE_PULL + 0.6e-9
DATA_LINE_PULL = BITLINE_SETTLED + 0.1e-9
DATA_LINE_SETTLED = DATA_LINE_PULL + 0.6e-9
PULLS = {"open": (OPEN_PULL, OPEN_SETTLED), "bitline": (BITLINE_PULL, BITLINE_SETTLED),
         "data_line": (DATA_LINE_PULL, DATA_LINE_SETTLED)}

# the latch engages once the integration nodes have fallen about an nfet threshold, so the noise is taken
# half way down
INTEGRATION_DROP = 0.25
NOISE_START = 1e3
NOISE_STOP = 1e12
TARGET_LOG10_BER = -12

# amplifier instances: tail legs and their stops, steered trim channels and the half units at mid-code
TAIL_LEG = re.compile(r"^xtail\d+$")
STEERED_CHANNEL = re.compile(r"^x[ab]\d+_\d+$")
HALF_CHANNEL = re.compile(r"^x[ab]h\d*$")

# array wire of one column (spice/array.spice), and of the three columns that stay precharged
COLUMN_WIRE = ["cbl0 bl0 0 8.2f", "cblb0 blb0 0 8.2f", "ccs0 cs0 0 8.2f", "cvc0 vc0 0 8.2f",
               "ccsbl0 cs0 bl0 4.92f", "cvcblb0 vc0 blb0 4.92f"]
IDLE_COLUMNS = [line for column in (1, 2, 3)
                for line in (f"cbl{column} bl{column} 0 48f", f"cblb{column} blb{column} 0 48f",
                             f"cvc{column} vc{column} 0 30f")]
ROWS = 16
READ_ROW = 1
MAX_STEP = 10e-12

# the cell's current against its local word line, swept through cs; the read mux's threshold is taken
# with MUX_ACROSS over it, as in a read
WORD_LINE_STEP = 5e-3
MUX_ACROSS = 0.1
# the model's own time step through the read
MODEL_STEP = 0.25e-12

# integration nodes: their capacitance from the admittance at one frequency, well above the bias inductors'
# corner and below the mux's, at the codes that set the trim range
NODE_FREQUENCY = 1e8
TRIM_CODES = (0, 8, 15)

# a figure line, with the window or the time that .meas adds after it
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(?:\s+(?:from|to|at)=\s*\S+)*\s*$")


class BenchError(Exception):
    pass


def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDC",
                 "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; run this through signoff's model bench")
        values[name] = os.environ[name]
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDDC"):
        model.positive(name, values[name])
    return values


def netlist_text(env):
    try:
        with open(env["SIGNOFF_NETLIST"]) as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error.strerror}") from None


def has_subcircuit(text, name):
    return re.search(rf"^\s*\.subckt\s+{name}\b", text, re.IGNORECASE | re.MULTILINE) is not None


def head(title, env, netlist, with_bitcell=True):
    lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    if with_bitcell and not has_subcircuit(netlist, "lovage_bitcell"):
        lines.append(f".include {BITCELL}")
    return lines + [".option num_threads=1", ""]


def seconds(value):
    return f"{value:.6g}"


# cell read current and read mux

def mux_device():
    lines = instance_lines(COLUMN)
    if "xmr" not in lines:
        raise BenchError(f"{COLUMN} has no read mux xmr")
    return lines["xmr"]


def cell_deck(env, netlist, mux):
    vdd = env["SIGNOFF_VDD"]
    lines = head("model: read current of one cell against its word line, and the read mux's threshold and channel", env,
                 netlist)
    lines += [f"vdd vdd 0 {vdd}", f"vbl bl 0 {vdd}", f"vblb blb 0 {vdd}", "vwlb wlb 0 0", f"vcs cs 0 {vdd}",
              f"vcell vcell 0 {vdd}",
              "xcell bl blb wlb cs vcell vdd 0 lovage_bitcell",
              f".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}", "",
              "* the read mux on, with its gate at ground, and off, for its threshold and its channel",
              f"vmux_source mux_source 0 {vdd}", f"vmux_drain mux_drain 0 {float(vdd) - MUX_ACROSS:g}",
              f"xmux mux_drain 0 mux_source vdd {' '.join(mux[5:])}",
              f"xmux_off mux_drain vdd mux_source vdd {' '.join(mux[5:])}", "",
              ".control", "op",
              "let read_current = -i(vbl)", "let q = v(xcell.q)", "let qb = v(xcell.qb)",
              f"let mux_vth = abs(@m.xmux.m{mux[5]}[vth])",
              f"let mux_channel = @m.xmux.m{mux[5]}[cgg] - @m.xmux_off.m{mux[5]}[cgg]",
              "echo read_current = $&read_current", "echo cell_q = $&q", "echo cell_qb = $&qb",
              "echo mux_threshold = $&mux_vth", "echo mux_channel = $&mux_channel",
              "* cs supplies the local word line, so the sweep takes the word line through its swing",
              f"dc vcs 0 {vdd} {WORD_LINE_STEP:g}",
              "let swept_q = vecmax(v(xcell.q))",
              "echo swept_q = $&swept_q",
              "let swept_current = -i(vbl)",
              "wrdata cell_current.txt v(xcell.lwl) swept_current",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# column and slice, for the charge measurement and the read

def pulse(vdd, start):
    return f"pulse(0 {vdd} {seconds(start)} {seconds(EDGE)} {seconds(EDGE)} {seconds(HOLD)} {seconds(2 * HOLD)})"


def steps(vdd, start, changes):
    """PWL from level `start` (0 or 1) through each (time, level) change, with bench edges."""
    points, level = [f"0 {vdd if start else 0}"], start
    for time, new in changes:
        points += [f"{seconds(time)} {vdd if level else 0}", f"{seconds(time + EDGE)} {vdd if new else 0}"]
        level = new
    return f"pwl({' '.join(points)})"


def column_and_slice(env, word_line, sae_start, precharge, mux):
    """Column 0 with its cells and the slice; precharge and mux are the (time, level) changes of pre_b and sel_b."""
    vdd = env["SIGNOFF_VDD"]
    lines = [*BENCH_DRIVE, "",
             ".subckt word_line_invert in out vdd vss",
             "xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
             "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62",
             ".ends", "",
             f"vdd vdd 0 {vdd}", f"vddc vddc 0 {env['SIGNOFF_VDDC']}", f"vdrive drive 0 {vdd}", ""]

    # timing sources through inverter pairs
    for name, source in (("rdc0", pulse(vdd, HEADER)), ("cs0", pulse(vdd, CS)), ("pre_b0", steps(vdd, 0, precharge)),
                         ("pre_b", steps(vdd, 0, precharge)), ("sae", pulse(vdd, sae_start)),
                         ("sel_b0", steps(vdd, 1, mux))):
        lines += [f"v{name} {name}_src 0 {source}", f"xd{name} {name}_src {name} drive 0 bench_drive"]
    lines += [f"vwl wl_src 0 {word_line}", "xdwl wl_src wl drive 0 bench_drive",
              "xiwl wl wlb_read vdd 0 word_line_invert",
              "vwlr wlr_src 0 0", "xdwlr wlr_src wlr drive 0 bench_drive",
              "xiwlr wlr wlb_rest vdd 0 word_line_invert", ""]
    lines += ["vwen wen 0 0", "vdin din 0 0", "vcal cal 0 0", "vt0 trim0 0 0", "vt1 trim1 0 0", "vt2 trim2 0 0",
              f"vt3 trim3 0 {vdd}"]
    for column in (1, 2, 3):
        lines += [f"vrdc{column} rdc{column} 0 0", f"vpre_b{column} pre_b{column} 0 0", f"vsel_b{column} sel_b{column} 0 {vdd}"]
    lines.append("")

    # column 0 with its sixteen cells, row 1 holding 0 so that bl0 falls
    for row in range(ROWS):
        wlb = "wlb_read" if row == READ_ROW else "wlb_rest"
        lines.append(f"xr{row} bl0 blb0 {wlb} cs0 vc0 vdd 0 lovage_bitcell")
    lines += COLUMN_WIRE + IDLE_COLUMNS
    lines += ["xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vc0 vc1 vc2 vc3",
              "+ rdc0 rdc1 rdc2 rdc3 pre_b0 pre_b1 pre_b2 pre_b3 sel_b0 sel_b1 sel_b2 sel_b3",
              "+ pre_b wen sae cal din trim0 trim1 trim2 trim3 dout vdd vddc 0 lovage_slice",
              "xln dnext dout 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
              "xlp dnext dout vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3",
              "cdout dout 0 15f", ""]
    vddc = env["SIGNOFF_VDDC"]
    for row in range(ROWS):
        high, low = ("0", vddc) if row % 2 else (vddc, "0")
        lines += [f".ic v(xr{row}.q)={high}", f".ic v(xr{row}.qb)={low}"]
    return lines


# bitline and data-line capacitance

def pull(start):
    end = start + PULL_TIME
    return [f"{seconds(start)} 0", f"{seconds(start + EDGE / 6)} {PULL_CURRENT:g}", f"{seconds(end)} {PULL_CURRENT:g}",
            f"{seconds(end + EDGE / 6)} 0"]


def charge_deck(env, netlist):
    lines = head("model: capacitance of the bitline and the data line, and the read mux's conductance", env, netlist)
    stop = DATA_LINE_SETTLED + 50e-12
    lines += column_and_slice(env, "0", 2 * stop, [(RELEASE, 1), (RESTORE, 0), (SECOND_RELEASE, 1)],
                              [(RELEASE, 0), (MUX_CLOSE, 1)])
    lines += [f"ipull bl0 0 pwl(0 0 {' '.join(pull(OPEN_PULL) + pull(BITLINE_PULL))})",
              f"ipull_dl xslice.dl 0 pwl(0 0 {' '.join(pull(DATA_LINE_PULL))})", ""]
    for label, (start, settled) in PULLS.items():
        for when, time in (("before", start - BEFORE), ("after", settled)):
            for name, node in (("bl", "v(bl0)"), ("blb", "v(blb0)"), ("dl", "v(xslice.dl)"),
                               ("dlb", "v(xslice.dlb)")):
                lines.append(f".meas tran {name}_{label}_{when} find {node} at={seconds(time)}")

    # voltage across the open mux, summed over both sides, so that an equalizer across either pair drops out
    lines += ["bacross across 0 v=v(bl0)+v(blb0)-v(xslice.dl)-v(xslice.dlb)",
              f".meas tran across_open integ v(across) from={seconds(OPEN_PULL - BEFORE)} to={seconds(OPEN_SETTLED)}",
              ".save v(bl0) v(blb0) v(xslice.dl) v(xslice.dlb) v(across)",
              f".tran {seconds(MAX_STEP)} {seconds(stop)} 0 {seconds(MAX_STEP)}", ".end"]
    return "\n".join(lines) + "\n"


# short read on transistors

def read_deck(env, netlist):
    vdd = env["SIGNOFF_VDD"]
    lines = head("model: one read of the slice with its column", env, netlist)
    stop = WORD_LINE + SAE_DELAY + 0.3e-9
    sae = WORD_LINE + SAE_DELAY
    lines += column_and_slice(env, pulse(vdd, WORD_LINE), sae, [(RELEASE, 1)], [(RELEASE, 0), (sae, 1)])
    half = float(vdd) / 2
    lines += [f".meas tran word_line_rise when v(xr{READ_ROW}.lwl)={half:g} rise=1",
              f".meas tran sense_enable_rise when v(sae)={half:g} rise=1"]
    for name, node in (("bl", "v(bl0)"), ("blb", "v(blb0)"), ("dl", "v(xslice.dl)"), ("dlb", "v(xslice.dlb)")):
        lines.append(f".meas tran {name}_at find {node} when v(sae)={half:g} rise=1")
    lines += [f".meas tran vc_at find v(vc0) when v(xr{READ_ROW}.lwl)={half:g} rise=1",
              f".save v(bl0) v(blb0) v(xslice.dl) v(xslice.dlb) v(sae) v(sel_b0) v(cs0) v(vc0) v(xr{READ_ROW}.lwl)",
              f".tran {seconds(MAX_STEP)} {seconds(stop)} 0 {seconds(MAX_STEP)}",
              ".control", "run", f"wrdata read_drive.txt v(xr{READ_ROW}.lwl) v(sel_b0) v(cs0) v(vc0)", "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# amplifier noise at its integration bias

def instance_lines(path):
    """Instance lines of a block by lower-case name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    return {words[0].lower(): words for words in (line.split() for line in text.splitlines())
            if words and words[0][:1].lower() == "x"}


def amplifier_lines():
    return instance_lines(SENSEAMP)


def amplifier_devices(lines):
    """Tail legs with their stops, input pair and one steered trim channel of lovage_senseamp."""
    legs = sorted(name for name in lines if TAIL_LEG.match(name))
    stops = ["xstop" + name[len("xtail"):] for name in legs]
    names = ("xinl", "xinr", "xa0_0")
    if not legs or not all(name in lines for name in (*stops, *names)):
        raise BenchError(f"{SENSEAMP} lacks a tail leg with its stop, the input pair or a trim unit")
    devices = {name: lines[name] for name in (*legs, *stops, *names)}
    devices["tail_legs"] = list(zip(legs, stops))
    return devices


def device_size(words):
    sizes = {}
    for word in words[6:]:
        if "=" in word:
            key, value = word.split("=", 1)
            sizes[key.lower()] = value
    try:
        return float(sizes["w"]), float(sizes["l"])
    except (KeyError, ValueError):
        raise BenchError(f"no literal w and l on {' '.join(words[:6])}") from None


def noise_deck(env, devices):
    try:
        with open(env["SIGNOFF_HEADER"]) as handle:
            if re.search(r"^\s*\.option.*\bklu\b", handle.read(), re.IGNORECASE | re.MULTILINE):
                raise BenchError("the header sets KLU, which breaks .noise")
    except OSError as error:
        raise BenchError(f"cannot read the header: {error.strerror}") from None
    vdd = float(env["SIGNOFF_VDD"])
    left, right = devices["xinl"], devices["xinr"]

    # the stops are on through integration, so their gate goes to sae
    nodes = {"vss": "0", "armed": "sae"}
    tail = []
    for leg, stop in devices["tail_legs"]:
        for name in (leg, stop):
            words = devices[name]
            tail.append(" ".join([name, *(nodes.get(node.lower(), node) for node in words[1:5]), *words[5:]]))
    lines = ["model: input noise of the amplifier at its integration bias",
             f".include {env['SIGNOFF_HEADER']}", ".option num_threads=1", "",
             f"vsae sae 0 {vdd}", f"vdl dl 0 dc {vdd} ac 1", f"vdlb dlb 0 {vdd}",
             f"vbias bias 0 {vdd - INTEGRATION_DROP:g}",
             "* inductors hold the integration nodes at their bias and let them float above a few kHz",
             "lbias di bias 1", "lbiasb dib bias 1", "cdi di 0 30f", "cdib dib 0 30f",
             *tail,
             f"xinl di dl tail 0 {left[5]} {' '.join(left[6:])}",
             f"xinr dib dlb tail 0 {right[5]} {' '.join(right[6:])}",
             ".control", "op",
             f"let gm = @m.xinl.m{left[5]}[gm]",
             f"let id = @m.xinl.m{left[5]}[id]",
             f"let vth = @m.xinl.m{left[5]}[vth]",
             "echo input_gm = $&gm", "echo input_id = $&id", "echo input_vth = $&vth",
             f"noise v(di,dib) vdl dec 20 {NOISE_START:g} {NOISE_STOP:g}",
             "setplot noise1", "wrdata input_noise.txt inoise_spectrum",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# integration nodes of the extracted amplifier

def amplifier_node(netlist, name):
    """Name of an amplifier node inside the slice instance, flat where the slice is extracted."""
    return f"xslice.xsa_{name}" if not has_subcircuit(netlist, "lovage_senseamp") else f"xslice.xsa.{name}"


def code_levels(code, vdd):
    return [vdd if code >> bit & 1 else "0" for bit in range(4)]


def node_deck(env, netlist):
    """Admittance of di and dib at each trim code, in a read's state with sae high and the latch not yet moving."""
    vdd = env["SIGNOFF_VDD"]
    bias = float(vdd) - INTEGRATION_DROP
    di, dib, setb, resetb = (amplifier_node(netlist, name) for name in ("di", "dib", "setb", "resetb"))
    lines = head("model: capacitance of the amplifier's integration nodes at the trim codes", env, netlist,
                 with_bitcell=False)
    lines += [f"vdd vdd 0 {vdd}", f"vddc vddc 0 {env['SIGNOFF_VDDC']}"]
    for column in range(4):
        lines += [f"vbl{column} bl{column} 0 {vdd}", f"vblb{column} blb{column} 0 {vdd}",
                  f"vrdc{column} rdc{column} 0 0", f"vpre_b{column} pre_b{column} 0 {vdd}",
                  f"vsel_b{column} sel_b{column} 0 {0 if column == 0 else vdd}"]
    levels = code_levels(TRIM_CODES[0], vdd)
    lines += [f"vpre_b pre_b 0 {vdd}", "vwen wen 0 0", f"vsae sae 0 {vdd}", "vcal cal 0 0", "vdin din 0 0",
              *(f"vt{bit} trim{bit} 0 {level}" for bit, level in enumerate(levels)),
              "xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vc0 vc1 vc2 vc3",
              "+ rdc0 rdc1 rdc2 rdc3 pre_b0 pre_b1 pre_b2 pre_b3 sel_b0 sel_b1 sel_b2 sel_b3",
              "+ pre_b wen sae cal din trim0 trim1 trim2 trim3 dout vdd vddc 0 lovage_slice", "",
              "* inductors hold the integration nodes half way down and the latch outputs high, as in",
              "* integration, and let them float at the measuring frequency",
              f"vbias bias 0 {bias:g}", f"ldi {di} bias 1", f"ldib {dib} bias 1",
              f"lsetb {setb} vdd 1", f"lresetb {resetb} vdd 1",
              f"idi 0 {di} dc 0 ac 1", f"idib 0 {dib} dc 0 ac 0", "",
              ".control"]
    for code in TRIM_CODES:
        lines += [f"alter vt{bit} dc={level}" for bit, level in enumerate(code_levels(code, vdd))]
        for source, (on, off) in (("di", ("idi", "idib")), ("dib", ("idib", "idi"))):
            lines += [f"alter {on} acmag=1", f"alter {off} acmag=0",
                      f"ac lin 1 {NODE_FREQUENCY:g} {NODE_FREQUENCY:g}"]
            for node, net in (("di", di), ("dib", dib)):
                name = f"z{code}_{source}_{node}"
                lines += [f"let {name}_re = real(v({net}))", f"let {name}_im = imag(v({net}))",
                          f"echo {name}_re = $&{name}_re", f"echo {name}_im = $&{name}_im"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_names():
    return [f"z{code}_{source}_{node}_{part}" for code in TRIM_CODES for source in ("di", "dib")
            for node in ("di", "dib") for part in ("re", "im")]


def node_capacitance(values, code):
    """Capacitance of di and dib as both fall together (F, F), from the inverse of the impedance matrix."""
    z = [[complex(values[f"z{code}_{source}_{node}_re"], values[f"z{code}_{source}_{node}_im"])
          for source in ("di", "dib")] for node in ("di", "dib")]
    determinant = z[0][0] * z[1][1] - z[0][1] * z[1][0]
    if determinant == 0:
        raise BenchError(f"node.sp: the impedance matrix at code {code} is singular")
    admittance = [[z[1][1] / determinant, -z[0][1] / determinant], [-z[1][0] / determinant, z[0][0] / determinant]]
    omega = 2 * math.pi * NODE_FREQUENCY
    return tuple(model.positive(f"node capacitance at code {code}", (row[0] + row[1]).imag / omega)
                 for row in admittance)


# running

def run(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    lowered = log.lower()
    if result.returncode != 0 or re.search(r"\berror\b", lowered) or "failed" in lowered or "no convergence" in lowered:
        raise BenchError(f"ngspice failed on {name}.sp (exit {result.returncode}); see {name}.log")
    return log


def figures(log, names, deck):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{deck}: unreadable figure {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{deck}: no figure for {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{deck}: {name} is {value}")
    return values


def spectrum(path):
    frequencies, density = [], []
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words:
                    continue
                if len(words) != 2:
                    raise BenchError(f"unreadable line in {path}: {line.strip()}")
                try:
                    frequencies.append(float(words[0]))
                    density.append(float(words[1]))
                except ValueError:
                    raise BenchError(f"unreadable line in {path}: {line.strip()}") from None
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    return frequencies, density


def wire_capacitance(netlist, node):
    """Extracted capacitance from a net of the flat slice to every other net (F)."""
    total, found = 0.0, False
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][:1].lower() == "c" and node in (words[1].lower(), words[2].lower()):
            try:
                total += float(words[3])
            except ValueError:
                raise BenchError(f"unreadable capacitor in the netlist: {line.strip()}") from None
            found = True
    if not found:
        raise BenchError(f"the extracted slice has no capacitor on {node}")
    return total


def measure(env, devices):
    folder = env["SIGNOFF_DIR"]
    netlist = netlist_text(env)
    if not has_subcircuit(netlist, "lovage_slice"):
        raise BenchError("the netlist holds no lovage_slice")
    decks = {"read": read_deck(env, netlist), "charge": charge_deck(env, netlist),
             "cell": cell_deck(env, netlist, mux_device()), "noise": noise_deck(env, devices),
             "node": node_deck(env, netlist)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = dict(zip(decks, pool.map(lambda item: run(folder, *item), decks.items())))

    vdd = float(env["SIGNOFF_VDD"])
    cell = figures(logs["cell"], ("read_current", "cell_q", "cell_qb", "mux_threshold", "mux_channel", "swept_q"),
                   "cell.sp")
    if max(cell["cell_q"], cell["swept_q"]) > 0.25 * vdd or cell["cell_qb"] < 0.5 * float(env["SIGNOFF_VDDC"]):
        raise BenchError(f"cell.sp: the cell did not hold 0 (q {cell['cell_q']:.3f} V and {cell['swept_q']:.3f} V "
                         f"in the sweep, qb {cell['cell_qb']:.3f} V)")
    names = [f"{node}_{label}_{when}" for node in ("bl", "blb", "dl", "dlb") for label in PULLS
             for when in ("before", "after")]
    measured = {"cell": cell,
                "charge": figures(logs["charge"], (*names, "across_open"), "charge.sp"),
                "read": figures(logs["read"], ("word_line_rise", "sense_enable_rise", "bl_at", "blb_at", "dl_at",
                                               "dlb_at", "vc_at"), "read.sp"),
                "noise": figures(logs["noise"], ("input_gm", "input_id", "input_vth"), "noise.sp"),
                "node": figures(logs["node"], node_names(), "node.sp")}
    measured["spectrum"] = spectrum(os.path.join(folder, "input_noise.txt"))
    measured["cell_current"] = cell_current(os.path.join(folder, "cell_current.txt"), cell["read_current"])
    measured["drive"] = table(os.path.join(folder, "read_drive.txt"), ("word_line", "mux_gate", "cs", "vc"))
    flat = not has_subcircuit(netlist, "lovage_senseamp")
    measured["wire"] = wire_capacitance(netlist, "xsa_dib") if flat else 0.0
    return measured


def table(path, names):
    try:
        return load_wrdata(path, names)
    except WaveformError as error:
        raise BenchError(str(error)) from None


def cell_current(path, read_current):
    """The cell's current against its word line (V, A); it must end at the read current.

    Below the pfet's threshold the local word line barely follows cs, so points where it has not risen are
    dropped.
    """
    data = table(path, ("word_line", "current"))
    word_line, current = [], []
    for level, value in zip(data["word_line"][1], data["current"][1]):
        if not word_line or level > word_line[-1]:
            word_line.append(float(level))
            current.append(float(value))
    if len(word_line) < 2 or word_line[-1] - word_line[0] < 0.5 * float(data["word_line"][0][-1]):
        raise BenchError(f"{path}: the word line does not rise through the sweep")
    if abs(current[-1] - read_current) > 0.01 * read_current:
        raise BenchError(f"{path}: the sweep ends at {current[-1] * 1e6:.2f} uA, not at the read current")
    return word_line, current


def fall(values, high, low, label):
    """Drop of high - low over a pull (V)."""
    return ((values[f"{high}_{label}_before"] - values[f"{low}_{label}_before"])
            - (values[f"{high}_{label}_after"] - values[f"{low}_{label}_after"]))


def common_fall(values, first, second, label):
    """Drop of first + second over a pull (V)."""
    return ((values[f"{first}_{label}_before"] + values[f"{second}_{label}_before"])
            - (values[f"{first}_{label}_after"] + values[f"{second}_{label}_after"]))


def gate_area(lines, pattern):
    """Gate area of the devices whose names match (um2)."""
    total = 0.0
    for name, words in lines.items():
        if pattern.match(name):
            width, length = device_size(words)
            total += width * length
    return total


def wire_between(first, second):
    """Array wire capacitance between two nets of column 0 (F)."""
    for line in COLUMN_WIRE:
        words = line.split()
        if {words[1], words[2]} == {first, second}:
            return float(words[3].rstrip("f")) * 1e-15
    raise BenchError(f"the column's wire joins no {first} to {second}")


def read_inputs(measured):
    """Times from the word line's start to sae, with the cell's current, the mux's gate and the charge that
    cs and vc couple into the bitlines at each."""
    drive = measured["drive"]
    levels, currents = measured["cell_current"]
    end = measured["read"]["sense_enable_rise"]
    if not WORD_LINE < end <= min(time[-1] for time, _ in drive.values()):
        raise BenchError("read.sp: the written word line, mux gate, cs and vc do not span the read")
    count = int(math.ceil((end - WORD_LINE) / MODEL_STEP))
    times = [WORD_LINE + (end - WORD_LINE) * k / count for k in range(count + 1)]
    at = {name: numpy.interp(times, *drive[name]) for name in drive}
    cell = numpy.interp(at["word_line"], levels, currents)

    # cs falls as the local word line draws on it, and takes charge from bl through the array wire
    coupled = (wire_between("cs0", "bl0") * (at["cs"][0] - at["cs"])
               - wire_between("vc0", "blb0") * (at["vc"][0] - at["vc"]))
    return times, cell, at["mux_gate"], coupled


def main():
    try:
        env = environment()
        lines = amplifier_lines()
        devices = amplifier_devices(lines)
        measured = measure(env, devices)
        cell, charge, read, noise = (measured[name] for name in ("cell", "charge", "read", "noise"))

        # block parameters. The bitline's capacitance comes from the charge left on its pair, which an
        # equalizer cannot move, and the pair couples by under a femtofarad. The data lines couple by several
        # femtofarads, so the data line's comes from the pair's difference.
        charge_taken = PULL_CURRENT * PULL_TIME
        bitline = charge_taken / common_fall(charge, "bl", "blb", "bitline")
        data_line = charge_taken / fall(charge, "dl", "dlb", "data_line")
        data_line_common = charge_taken / common_fall(charge, "dl", "dlb", "data_line")
        capacitance = model.total_capacitance(bitline, data_line)

        # mux: charge that the data lines gave up over the voltage-time across both muxes
        conductance = data_line_common * common_fall(charge, "dl", "dlb", "open") / model.positive(
            "voltage-time across the mux", -charge["across_open"])
        pulled = [charge[f"{line}_open_{when}"] for line in ("bl", "dl") for when in ("before", "after")]
        mux = model.Mux(conductance=conductance, reference_level=sum(pulled) / len(pulled),
                        threshold=cell["mux_threshold"], channel=cell["mux_channel"],
                        start_level=charge["bl_open_before"])
        tau = model.mux_time_constant(bitline, data_line, conductance)
        time = model.integration_time(read["word_line_rise"], read["sense_enable_rise"])
        current = cell["read_current"]

        # split: the cell's current follows its word line, and the mux its gate, which rises with sae, and the
        # lines' level
        times, currents, gates, coupled = read_inputs(measured)
        predicted_bitline, predicted = model.read_splits(times, currents, gates, bitline, data_line, mux, coupled)
        constant = model.data_line_split(current, time, bitline, data_line, conductance)
        transistor = read["dlb_at"] - read["dl_at"]
        transistor_bitline = read["blb_at"] - read["bl_at"]
        model.positive("transistor split", transistor)
        error = 100 * abs(predicted - transistor) / transistor

        # offset before trim
        gm_over_id = noise["input_gm"] / noise["input_id"]
        input_pair = model.pair_sigma(model.nfet_vt_sigma(*device_size(devices["xinl"])))
        latch_pair = model.pair_sigma(model.nfet_vt_sigma(*latch_size(lines, "xnl")))
        reset_pair = model.pair_sigma(model.pfet_vt_sigma(*latch_size(lines, "xrsetb")))
        gain = model.integration_gain(gm_over_id, noise["input_vth"])
        unit_w, unit_l = device_size(devices["xa0_0"])
        node_units = (gate_area(lines, STEERED_CHANNEL) + gate_area(lines, HALF_CHANNEL)) / 2 / (unit_w * unit_l)
        load = model.load_offset(model.load_mismatch(node_units, unit_w, unit_l), gm_over_id)
        offset = model.offset_sigma(input_pair, latch_pair, reset_pair, gain, load)

        # trim step over the range, from the integration nodes of the extracted slice at its ends
        nodes = {code: node_capacitance(measured["node"], code) for code in TRIM_CODES}
        low, high = TRIM_CODES[0], TRIM_CODES[-1]
        step = model.range_step(model.node_offset(*nodes[low], gm_over_id), model.node_offset(*nodes[high], gm_over_id),
                                high - low)

        # residue; at mid-code only a half unit is on, on either node
        half_units = gate_area(lines, HALF_CHANNEL) / 2 / (unit_w * unit_l)
        if not half_units:
            raise BenchError(f"{SENSEAMP} has no half unit")
        unit_sigma = model.load_mismatch(1, unit_w, unit_l) / math.sqrt(2)
        residue = model.residue_sigma(step, model.step_mismatch(step, unit_sigma, half_units))

        # noise and error rate
        frequencies, density = measured["spectrum"]
        noise_sigma = model.integrated_noise(frequencies, density, time)
        trimmed = model.total_sigma(residue, noise_sigma)
        untrimmed = model.total_sigma(offset, noise_sigma)
        q = model.q_factor(predicted, trimmed)
        q_untrimmed = model.q_factor(predicted, untrimmed)
        needed = model.time_for_error_rate(current, capacitance, trimmed, TARGET_LOG10_BER, bitline, conductance)
    except (BenchError, model.ModelError) as error:
        print(f"lovage.model_bench: {error}", file=sys.stderr)
        return 1

    middle = TRIM_CODES[len(TRIM_CODES) // 2]
    rows = [("read_current_ua", current * 1e6, "model input, one cell with its word line at VDD"),
            ("bitline_ff", bitline * 1e15, "model input, pull of bl0 with the mux closed"),
            ("data_line_ff", data_line * 1e15, "model input, pull of dl with the mux closed"),
            ("mux_conductance_us", conductance * 1e6, "model input, pull of bl0 with the mux open"),
            ("mux_threshold_v", cell["mux_threshold"], "model input, the mux pfet with its gate at ground"),
            ("mux_channel_ff", cell["mux_channel"] * 1e15, "model input, the mux pfet on less off"),
            ("line_level_v", mux.start_level, "model input, bl0 at the word line's time in the charge measurement"),
            ("mux_time_constant_ps", tau * 1e12, "model, C_bl C_dl / (G (C_bl + C_dl))"),
            ("integration_ps", time * 1e12, "model input, lwl to sae in the transistor read"),
            ("vc_at_word_line_v", read["vc_at"], "transistors"),
            ("split_constant_mv", constant * 1e3, "model, constant current and mux from lwl to sae"),
            ("split_mv", predicted * 1e3, "model, data line at sae, the current following lwl and the mux sel_b"),
            ("split_transistor_mv", transistor * 1e3, "transistors, dlb - dl at sae"),
            ("split_bitline_mv", predicted_bitline * 1e3, "model, bitline at sae"),
            ("split_bitline_transistor_mv", transistor_bitline * 1e3, "transistors, blb - bl at sae"),
            ("split_error_pct", error, "model against transistors"),
            ("noise_uv", noise_sigma * 1e6, "model, estimate from .noise"),
            ("offset_sigma_mv", offset * 1e3, "model, before trim"),
            ("node_di_ff", nodes[middle][0] * 1e15, f"model input, di at code {middle}, extracted slice"),
            ("node_dib_ff", nodes[middle][1] * 1e15, f"model input, dib at code {middle}, extracted slice"),
            ("node_wire_ff", measured["wire"] * 1e15, "model input, extracted wire on dib"),
            ("trim_step_mv", step * 1e3, f"model, mean step from code {low} to {high}"),
            ("residue_sigma_mv", residue * 1e3, "model, after trim"),
            ("q", q, "model, after trim"),
            ("ber_log10", model.log10_bit_error_rate(q), "model, after trim"),
            ("ber_untrimmed_log10", model.log10_bit_error_rate(q_untrimmed), "model, before trim"),
            ("integration_for_ber_ps", needed * 1e12,
             f"model, constant current and mux, integration for a BER of 1e{TARGET_LOG10_BER}")]
    for name, value, source in rows:
        print(f"{name} = {value:.4g}")
        print(f"# {name}: {source}")
    return 0


def latch_size(lines, name):
    if name not in lines:
        raise BenchError(f"{SENSEAMP} has no {name}")
    return device_size(lines[name])


if __name__ == "__main__":
    sys.exit(main())
