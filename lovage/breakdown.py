"""Energy breakdown bench: the energy deck on a supply for each function, and the budget of a read by net.

A command bench (`signoff sim signoff/lovage.toml energy_breakdown --corner tt`). Every supply sits at VDD, so
the circuit is the energy bench's, and the parts add up to its figure: the charge that flows back into a supply,
which the energy bench does not credit, is a part of its own. The same run saves every switching node, from
which lovage.budget writes budget.rst into the run folder.
"""

import os
import re
import subprocess
import sys

import numpy as np

from lovage import benchgen, budget, patterns, supply
from lovage.waveform import WaveformError, load_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "spice")
MACRO = "lovage_macro"
SLICE = "lovage_slice"

# macro instances with a supply of their own; the slices are split inside instead
INSTANCE_SUPPLIES = {"xcontrol": "control", "xrowdec": "rowdec", "xarray": "array"}

# classes of the extracted slice's devices by the nets that a device drives (drain or source), first match
# first; a device whose drain and source are one net is a capacitor and goes with the trim bank
SLICE_CLASSES = [
    ("trim_bank", r"^trim\d+$"),
    ("output_latch", r"^(xsa_(s|r|q|qb|qstack|qbstack)|dout)$"),
    ("amplifier_core", r"^xsa_\w+$"),
    ("headers", r"^(vc\d+|xh\d+_\w+)$"),
    ("precharge_mux", r"^(bl|blb)\d+$"),
    ("write_driver", r"^(dl|dlb|xw_\w+)$"),
    ("column_gating", r"^(sae_b|sel(_b)?\d+|rdsel(_b)?\d+|release(_b)?\d+|rdc_b\d+|x(sb|pn|rn|r|s|p)\d+_\w+)$"),
    # the global phases' wire inside the slice, where it couples to vdd
    ("phase_wire", r"^(csel\d+|rdc\d+|pre_b\d*|rd|sae|wen|cal|din)$"),
]
SLICE_OTHER = "slice_other"
CAPACITOR_CLASS = "trim_bank"
SLICE_SUPPLY = "vdd"
RAILS = {"vdd", "vddc", "vss", "0"}

PARTS = (list(INSTANCE_SUPPLIES.values()) + [name for name, _ in SLICE_CLASSES] + [SLICE_OTHER])
# nodes are saved from this long before the first read, which keeps the rawfile to the reads
SAVE_LEAD = 5.0


class BreakdownError(Exception):
    pass


def supply_net(part):
    return f"vdd_{part}"


def source_name(part):
    return f"vsupply_{part}"


def class_of_net(net):
    for name, pattern in SLICE_CLASSES:
        if re.match(pattern, net):
            return name
    return None


def class_of_device(drain, source):
    if drain == source:
        return CAPACITOR_CLASS
    for net in (drain, source):
        if net not in RAILS:
            found = class_of_net(net)
            if found:
                return found
    return SLICE_OTHER


def joined(text):
    """Logical lines with continuations folded in, keeping comments and blank lines as they are."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_span(lines, name):
    start = next((k for k, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise BreakdownError(f"no subcircuit {name}")
    stop = next((k for k in range(start + 1, len(lines)) if lines[k].lower().split()[:1] == [".ends"]), None)
    if stop is None:
        raise BreakdownError(f"subcircuit {name} is not closed")
    return start, stop


def split_macro(text):
    """spice/macro.spice with the control, decoder and array on supplies of their own."""
    lines = joined(text)
    start, stop = subcircuit_span(lines, MACRO)
    found = set()
    for k in range(start + 1, stop):
        words = lines[k].split()
        if not words or words[0].lower() not in INSTANCE_SUPPLIES:
            continue
        part = INSTANCE_SUPPLIES[words[0].lower()]
        nets = [supply_net(part) if word.lower() == "vdd" else word for word in words[1:-1]]
        lines[k] = " ".join([words[0]] + nets + [words[-1]])
        found.add(words[0].lower())
    missing = sorted(set(INSTANCE_SUPPLIES) - found)
    if missing:
        raise BreakdownError(f"the macro has no instance {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def split_slice(text):
    """The extracted slice with each device, and each wire capacitor to vdd, on its class's supply."""
    lines = joined(text)
    start, stop = subcircuit_span(lines, SLICE)
    counts = {part: 0 for part in PARTS}
    for k in range(start + 1, stop):
        words = lines[k].split()
        if not words:
            continue
        kind = words[0][0].lower()
        if kind == "x" and any(word.lower().startswith(budget.KIT_PREFIX) for word in words):
            nets = [word.lower() for word in words[1:5]]
            if "vdd" not in nets:
                continue
            part = class_of_device(nets[0], nets[2])
            words[1:5] = [supply_net(part) if net == "vdd" else original for net, original in zip(nets, words[1:5])]
            counts[part] += 1
        elif kind == "c" and len(words) >= 4:
            first, second = words[1].lower(), words[2].lower()
            if "vdd" not in (first, second):
                continue
            other = second if first == "vdd" else first
            part = class_of_net(other) or SLICE_OTHER
            words[1:3] = [supply_net(part) if net == "vdd" else original
                          for net, original in zip((first, second), words[1:3])]
            counts[part] += 1
        else:
            continue
        lines[k] = " ".join(words)
    if not any(counts.values()):
        raise BreakdownError("no device of the slice draws from vdd")
    return "\n".join(lines) + "\n", counts


def deck(env, slice_path, node_names, with_bitcell):
    """The energy deck, with the split macro and slice, a source for each part, and the node saves."""
    includes = benchgen.includes()
    common = includes[benchgen.COMMON]
    for name in benchgen.INCLUDES:
        target = os.path.join(SPICE, f"{name}.spice")
        if name == "macro":
            target = "macro_split.spice"
        common = common.replace(f".include spice/{name}.spice", f".include {target}")
    energy = benchgen.energy_deck()
    lines = energy.splitlines()
    parts = [part for part in PARTS]
    head = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {slice_path}"]
    if not with_bitcell:
        head.append(f".include {os.path.join(SPICE, 'bitcell.spice')}")
    head += [".option num_threads=1",
            ".global " + " ".join(supply_net(part) for part in parts)]
    head += [f"{source_name(part)} {supply_net(part)} 0 {{vdd}}" for part in parts]
    body = []
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and words[1] in includes:
            body.append(common if words[1] == benchgen.COMMON else includes[words[1]])
        elif line.startswith(".save "):
            currents = [f"i({source_name(part)})" for part in parts]
            body.append(line + " " + " ".join(currents))
            body.append(".save " + " ".join(f"v({name})" for name in node_names))
        elif line.startswith(".tran "):
            step, stop, _, ceiling, *rest = words[1:]
            first_read = min(start for start, _ in supply.read_windows(patterns.energy_sequence())) * 1e9
            body.append(" ".join([".tran", step, stop, f"{first_read - SAVE_LEAD:g}n", ceiling] + rest))
        elif line.startswith("wrdata supply.txt"):
            body.append(line)
            body.append("wrdata parts.txt " + " ".join(f"i({source_name(part)})" for part in parts))
            body.append("set filetype=binary")
            # write takes no long list of vectors, so it writes every saved one
            body.append("write nodes.raw")
        else:
            body.append(line)
    return "\n".join(head + body) + "\n"


def window_charge(current, windows):
    """Charge drawn in the windows (coulombs a window), without clipping."""
    time, value = current
    total = 0.0
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise WaveformError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
        total -= float(np.trapezoid(value[inside], time[inside]))
    return total / len(windows)


def report(waves, currents, cycles):
    """Each part's energy a read (picojoules), and the total as the energy bench counts it."""
    volts = float(np.median(waves["vdd"][1]))
    cell_volts = float(np.median(waves["vddc"][1]))
    windows = supply.read_windows(cycles)
    if not windows:
        raise WaveformError("the energy sequence has no read")
    time = waves["i_vdd"][0]
    # the macro's own vdd port keeps whatever the split left on it
    currents = dict(currents, rest=waves["i_vdd"])
    total = {"vdd": waves["vdd"], "vddc": waves["vddc"], "i_vddc": waves["i_vddc"],
             "i_vdd": (time, sum(current[1] for current in currents.values()))}
    figures = {f"part_{part}_pj": window_charge(current, windows) * volts * 1e12 for part, current in currents.items()}
    figures["part_vddc_pj"] = window_charge(waves["i_vddc"], windows) * cell_volts * 1e12
    clipped = supply.read_energy(total, cycles)
    # the energy bench credits no charge that flows back into a supply, so the credit it refuses is a part
    drawn_vdd = sum(figures[f"part_{part}_pj"] for part in currents)
    figures["part_returned_vdd_pj"] = clipped["pj_per_read_vdd"] - drawn_vdd
    figures["part_returned_vddc_pj"] = clipped["pj_per_read_vddc"] - figures["part_vddc_pj"]
    figures["parts_sum_pj"] = sum(value for name, value in figures.items() if name.startswith("part_"))
    figures["pj_per_read"] = clipped["pj_per_read"]
    figures["pj_per_idle_cycle"] = clipped["pj_per_idle_cycle"]
    return figures


def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise BreakdownError(f"{name} is not set; run this through signoff as a command bench")
        values[name] = os.environ[name]
    return values


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BreakdownError(f"cannot read {path}: {error.strerror}") from None


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def has_subcircuit(text, name):
    return re.search(rf"^\s*\.subckt\s+{name}\b", text, re.IGNORECASE | re.MULTILINE) is not None


def original_netlists(folder, slice_text):
    """The files of the unsplit macro as the energy bench simulates it, for lovage.budget."""
    paths = [write(folder, "top.spice", benchgen.includes()[benchgen.COMMON])]
    paths += [os.path.join(SPICE, f"{name}.spice") for name in benchgen.INCLUDES]
    if not has_subcircuit(slice_text, "lovage_bitcell"):
        paths.append(os.path.join(SPICE, "bitcell.spice"))
    paths.append(write(folder, "slice.spice", slice_text))
    return paths


def main():
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        slice_text = read(env["SIGNOFF_NETLIST"])
        split, counts = split_slice(slice_text)
        slice_path = write(folder, "slice_split.spice", split)
        write(folder, "macro_split.spice", split_macro(read(os.path.join(SPICE, "macro.spice"))))
        devices, capacitors = budget.circuit(original_netlists(folder, slice_text))
        nodes = budget.saved_nodes(devices, capacitors)
        missing = budget.unnamed([node for node in nodes if budget.is_switching_net(node)])
        if missing:
            raise BreakdownError(f"{len(missing)} nets are named by no part of the budget: {', '.join(missing[:20])}")
        write(folder, "breakdown.sp", deck(env, slice_path, nodes, has_subcircuit(slice_text, "lovage_bitcell")))
        result = subprocess.run(["ngspice", "-b", "breakdown.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        write(folder, "breakdown.log", log)
        if result.returncode != 0 or re.search(r"\berror\b", log.lower()) or "no convergence" in log.lower():
            raise BreakdownError(f"ngspice failed (exit {result.returncode}); see breakdown.log")

        waves = load_wrdata(os.path.join(folder, "supply.txt"), supply.SUPPLIES)
        currents = load_wrdata(os.path.join(folder, "parts.txt"), PARTS)
        vdd = float(np.median(waves["vdd"][1]))
        stuck = supply.near_metastable(supply.cell_margins(log), float(np.median(waves["vddc"][1])))
        stuck_latches = supply.near_metastable(supply.latch_margins(log), vdd)
        if stuck or stuck_latches:
            raise BreakdownError(f"{len(stuck)} cells and {len(stuck_latches)} output latches near their "
                                 "metastable point at the start of the reads")
        for part, count in counts.items():
            print(f"devices_{part} = {count}")
        figures = report(waves, currents, patterns.energy_sequence())
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")

        node_waves = budget.load_raw(os.path.join(folder, "nodes.raw"))
        capacitance = budget.net_capacitance(devices, capacitors, budget.waveform_level(node_waves, vdd))
        rows = budget.net_energies(capacitance, node_waves, budget.read_windows(), vdd)
        measured = figures["pj_per_read"]
        write(folder, "budget.rst", budget.table_rst(rows, measured) + "\n\n" + budget.nets_rst(rows, 80) + "\n")
        for key, value in budget.by_part(rows).items():
            print(f"budget_{key}_pj = {value * 1e12:.4f}")
        total = sum(row.energy for row in rows) * 1e12
        print(f"budget_total_pj = {total:.4f}")
        print(f"budget_error_pct = {100 * (total - measured) / measured:.2f}")
    except (BreakdownError, budget.BudgetError, WaveformError) as error:
        print(f"lovage.breakdown: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
