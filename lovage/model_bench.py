import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from lovage import model
from lovage.benchgen import BENCH_DRIVE

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SENSEAMP = os.path.join(ROOT, "spice", "senseamp.spice")
BITCELL = os.path.join(ROOT, "spice", "bitcell.spice")

# read timing (s): the header first, precharge released with the read mux, then the word line of row 1 and sae,
# which closes the mux. The header turns well before the word line, where the cell supply must be at VDD.
HEADER = 0.1e-9
CS = 2.6e-9
RELEASE = 3.0e-9
WORD_LINE = 3.1e-9
SAE_DELAY = 0.2e-9
EDGE = 60e-12
STOP = 5.0e-9

# charge taken from bl0 with the word lines off, about a read's split: first with the read mux open, then
# with the mux closed at sae, which leaves the bitline alone
PULL_START = 3.1e-9
PULL_TIME = 0.2e-9
PULL_CURRENT = 50e-6
SETTLED = 3.9e-9
SAE_CLOSE = 4.0e-9
SECOND_PULL = 4.6e-9
SECOND_SETTLED = 5.2e-9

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

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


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


# cell read current

def cell_deck(env, netlist):
    vdd = env["SIGNOFF_VDD"]
    lines = head("model: read current of one cell", env, netlist)
    lines += [f"vdd vdd 0 {vdd}", f"vbl bl 0 {vdd}", f"vblb blb 0 {vdd}", "vwlb wlb 0 0", f"vcs cs 0 {vdd}",
              f"vcell vcell 0 {vdd}",
              "xcell bl blb wlb cs vcell vdd 0 lovage_bitcell",
              f".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
              ".control", "op",
              "let read_current = -i(vbl)", "let q = v(xcell.q)", "let qb = v(xcell.qb)",
              "echo read_current = $&read_current", "echo cell_q = $&q", "echo cell_qb = $&qb",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# column and slice, for the charge measurement and the read

def pulse(vdd, start):
    return f"pulse(0 {vdd} {seconds(start)} {seconds(EDGE)} {seconds(EDGE)} {seconds(2 * STOP)} {seconds(4 * STOP)})"


def column_and_slice(env, word_line, sae_start):
    vdd = env["SIGNOFF_VDD"]
    lines = [*BENCH_DRIVE, "",
             ".subckt word_line_invert in out vdd vss",
             "xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
             "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62",
             ".ends", "",
             f"vdd vdd 0 {vdd}", f"vddc vddc 0 {env['SIGNOFF_VDDC']}", f"vdrive drive 0 {vdd}", ""]

    # timing sources through inverter pairs
    for name, start in (("rdc0", HEADER), ("cs0", CS), ("pre_b0", RELEASE), ("pre_b", RELEASE),
                        ("sae", sae_start)):
        lines += [f"v{name} {name}_src 0 {pulse(vdd, start)}", f"xd{name} {name}_src {name} drive 0 bench_drive"]
    select = [f"0 {vdd}", f"{seconds(RELEASE)} {vdd}", f"{seconds(RELEASE + EDGE)} 0", f"{seconds(sae_start)} 0",
              f"{seconds(sae_start + EDGE)} {vdd}"]
    lines += [f"vsel_b0 sel_b0_src 0 pwl({' '.join(select)})", "xdsel_b0 sel_b0_src sel_b0 drive 0 bench_drive",
              f"vwl wl_src 0 {word_line}", "xdwl wl_src wl drive 0 bench_drive",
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

def charge_deck(env, netlist):
    vdd = env["SIGNOFF_VDD"]
    lines = head("model: capacitance of the bitline and the data line", env, netlist)
    lines += column_and_slice(env, "0", SAE_CLOSE)
    pulls = []
    for start in (PULL_START, SECOND_PULL):
        end = start + PULL_TIME
        pulls += [f"{seconds(start)} 0", f"{seconds(start + EDGE / 6)} {PULL_CURRENT:g}",
                  f"{seconds(end)} {PULL_CURRENT:g}", f"{seconds(end + EDGE / 6)} 0"]
    lines += [f"ipull bl0 0 pwl(0 0 {' '.join(pulls)})", ""]
    for label, when in (("open_before", PULL_START - 20e-12), ("open_after", SETTLED),
                        ("closed_before", SECOND_PULL - 20e-12), ("closed_after", SECOND_SETTLED)):
        for name, node in (("bl", "v(bl0)"), ("blb", "v(blb0)"), ("dl", "v(xslice.dl)"), ("dlb", "v(xslice.dlb)")):
            lines.append(f".meas tran {name}_{label} find {node} at={seconds(when)}")
    lines += [".save v(bl0) v(blb0) v(xslice.dl) v(xslice.dlb)",
              f".tran {seconds(MAX_STEP)} {seconds(SECOND_SETTLED + 50e-12)} 0 {seconds(MAX_STEP)}", ".end"]
    return "\n".join(lines) + "\n"


# short read on transistors

def read_deck(env, netlist):
    vdd = env["SIGNOFF_VDD"]
    lines = head("model: one read of the slice with its column", env, netlist)
    stop = WORD_LINE + SAE_DELAY + 0.3e-9
    lines += column_and_slice(env, pulse(vdd, WORD_LINE), WORD_LINE + SAE_DELAY)
    half = float(vdd) / 2
    lines += [f".meas tran word_line_rise when v(xr{READ_ROW}.lwl)={half:g} rise=1",
              f".meas tran sense_enable_rise when v(sae)={half:g} rise=1"]
    for name, node in (("bl", "v(bl0)"), ("blb", "v(blb0)"), ("dl", "v(xslice.dl)"), ("dlb", "v(xslice.dlb)")):
        lines.append(f".meas tran {name}_at find {node} when v(sae)={half:g} rise=1")
    lines += [f".meas tran vc_at find v(vc0) when v(xr{READ_ROW}.lwl)={half:g} rise=1",
              f".save v(bl0) v(blb0) v(xslice.dl) v(xslice.dlb) v(sae) v(vc0) v(xr{READ_ROW}.lwl)",
              f".tran {seconds(MAX_STEP)} {seconds(stop)} 0 {seconds(MAX_STEP)}", ".end"]
    return "\n".join(lines) + "\n"


# amplifier noise at its integration bias

def amplifier_lines():
    """Instance lines of lovage_senseamp by lower-case name, read once."""
    try:
        with open(SENSEAMP) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {SENSEAMP}: {error.strerror}") from None
    return {words[0].lower(): words for words in (line.split() for line in text.splitlines())
            if words and words[0][:1].lower() == "x"}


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
    left, right, unit = (devices[name] for name in ("xinl", "xinr", "xa0_0"))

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
             "* one trim channel with its drive low and one with it high, for the switched capacitance",
             "vzero zero 0 0", f"vgate gate_on 0 {vdd - INTEGRATION_DROP:g}", f"vhigh high 0 {vdd}",
             f"xon zero gate_on zero 0 {unit[5]} {' '.join(unit[6:])}",
             f"xoff high gate_on high 0 {unit[5]} {' '.join(unit[6:])}",
             ".control", "op",
             "let gm = @m.xinl.msky130_fd_pr__nfet_01v8[gm]",
             "let id = @m.xinl.msky130_fd_pr__nfet_01v8[id]",
             "let vth = @m.xinl.msky130_fd_pr__nfet_01v8[vth]",
             "let con = @m.xon.msky130_fd_pr__nfet_01v8[cgg]",
             "let coff = @m.xoff.msky130_fd_pr__nfet_01v8[cgg]",
             "echo input_gm = $&gm", "echo input_id = $&id", "echo input_vth = $&vth",
             "echo channel_on_c = $&con", "echo channel_off_c = $&coff",
             f"noise v(di,dib) vdl dec 20 {NOISE_START:g} {NOISE_STOP:g}",
             "setplot noise1", "wrdata input_noise.txt inoise_spectrum",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
             "cell": cell_deck(env, netlist), "noise": noise_deck(env, devices)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = dict(zip(decks, pool.map(lambda item: run(folder, *item), decks.items())))

    vdd = float(env["SIGNOFF_VDD"])
    cell = figures(logs["cell"], ("read_current", "cell_q", "cell_qb"), "cell.sp")
    if cell["cell_q"] > 0.25 * vdd or cell["cell_qb"] < 0.5 * float(env["SIGNOFF_VDDC"]):
        raise BenchError(f"cell.sp: the cell did not hold 0 (q {cell['cell_q']:.3f} V, qb {cell['cell_qb']:.3f} V)")
    names = [f"{node}_{state}_{when}" for node in ("bl", "blb", "dl", "dlb") for state in ("open", "closed")
             for when in ("before", "after")]
    measured = {"cell": cell,
                "charge": figures(logs["charge"], names, "charge.sp"),
                "read": figures(logs["read"], ("word_line_rise", "sense_enable_rise", "bl_at", "blb_at", "dl_at",
                                               "dlb_at", "vc_at"), "read.sp"),
                "noise": figures(logs["noise"], ("input_gm", "input_id", "input_vth", "channel_on_c",
                                                 "channel_off_c"), "noise.sp")}
    measured["spectrum"] = spectrum(os.path.join(folder, "input_noise.txt"))
    flat = not has_subcircuit(netlist, "lovage_senseamp")
    measured["wire"] = wire_capacitance(netlist, "xsa_dib") if flat else 0.0
    return measured


def fall(values, high, low, state):
    """Drop of high - low over a pull (V)."""
    return ((values[f"{high}_{state}_before"] - values[f"{low}_{state}_before"])
            - (values[f"{high}_{state}_after"] - values[f"{low}_{state}_after"]))


def gate_area(lines, pattern):
    """Gate area of the devices whose names match (um2)."""
    total = 0.0
    for name, words in lines.items():
        if pattern.match(name):
            width, length = device_size(words)
            total += width * length
    return total


def main():
    try:
        env = environment()
        lines = amplifier_lines()
        devices = amplifier_devices(lines)
        measured = measure(env, devices)
        cell, charge, read, noise = (measured[name] for name in ("cell", "charge", "read", "noise"))

        # block parameters
        charge_taken = PULL_CURRENT * PULL_TIME
        total = charge_taken / fall(charge, "dl", "dlb", "open")
        bitline = charge_taken / fall(charge, "bl", "blb", "closed")
        data_line = total - bitline
        capacitance = model.total_capacitance(bitline, data_line)
        time = model.integration_time(read["word_line_rise"], read["sense_enable_rise"])
        current = cell["read_current"]

        # split, model and transistors
        predicted = model.split(current, time, capacitance)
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

        # trim residue; the channels scale with their gate area, and at mid-code only a half unit is on, on
        # either node
        half_units = gate_area(lines, HALF_CHANNEL) / 2 / (unit_w * unit_l)
        if not half_units:
            raise BenchError(f"{SENSEAMP} has no half unit")
        channel_on, channel_off = noise["channel_on_c"], noise["channel_off_c"]
        unit = channel_on - channel_off
        node = measured["wire"] + node_units * channel_off + half_units * unit
        step = model.trim_step(unit, node, gm_over_id)
        unit_sigma = model.load_mismatch(1, unit_w, unit_l) / math.sqrt(2)
        mid_code_units = half_units
        residue = model.residue_sigma(step, model.step_mismatch(step, unit_sigma, mid_code_units))

        # noise and error rate
        frequencies, density = measured["spectrum"]
        noise_sigma = model.integrated_noise(frequencies, density, time)
        trimmed = model.total_sigma(residue, noise_sigma)
        untrimmed = model.total_sigma(offset, noise_sigma)
        q = model.q_factor(predicted, trimmed)
        q_untrimmed = model.q_factor(predicted, untrimmed)
        needed = model.time_for_error_rate(current, capacitance, trimmed, TARGET_LOG10_BER)
    except (BenchError, model.ModelError) as error:
        print(f"lovage.model_bench: {error}", file=sys.stderr)
        return 1

    rows = [("read_current_ua", current * 1e6, "model input, one cell at the precharge level"),
            ("bitline_ff", bitline * 1e15, "model input, charge measurement with the mux closed"),
            ("data_line_ff", data_line * 1e15, "model input, charge measurement with the mux open"),
            ("integration_ps", time * 1e12, "model input, lwl to sae in the transistor read"),
            ("vc_at_word_line_v", read["vc_at"], "transistors"),
            ("split_mv", predicted * 1e3, "model, I t / C"),
            ("split_transistor_mv", transistor * 1e3, "transistors, dlb - dl at sae"),
            ("split_bitline_transistor_mv", transistor_bitline * 1e3, "transistors, blb - bl at sae"),
            ("split_error_pct", error, "model against transistors"),
            ("noise_uv", noise_sigma * 1e6, "model, estimate from .noise"),
            ("offset_sigma_mv", offset * 1e3, "model, before trim"),
            ("trim_step_mv", step * 1e3, "model"),
            ("residue_sigma_mv", residue * 1e3, "model, after trim"),
            ("q", q, "model, after trim"),
            ("ber_log10", model.log10_bit_error_rate(q), "model, after trim"),
            ("ber_untrimmed_log10", model.log10_bit_error_rate(q_untrimmed), "model, before trim"),
            ("integration_for_ber_ps", needed * 1e12, f"model, integration for a BER of 1e{TARGET_LOG10_BER}")]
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
