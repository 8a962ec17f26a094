"""Read energy of the macro by net: capacitance from the netlists, swing and toggles from saved node voltages.

The energy breakdown bench runs it on its own run. By hand, `python3 -m lovage.budget --waves nodes.raw
NETLIST...` takes every netlist that the energy deck reads (the breakdown bench leaves top.spice and slice.spice
in its folder beside nodes.raw) and prints the budget by part and the dearest nets.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from lovage import benchgen, patterns
from lovage.waveform import WaveformError

KIT_PREFIX = "sky130_fd_pr__"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# device capacitance at tt, 27 C, averaged over a 1.8 V swing, from single kit devices through signoff's tt
# header: a gate ramped with source, drain and body at the rail that lets the channel invert (w 10 at l 0.15
# and 1), the same with source and drain at the other rail (an off capacitor unit), and a drain ramped with
# the gate off (no diffusion, then 10 um2, then 20 and 40 um of perimeter); overlaps are per um of width
# the kit's models take pd and ps to include the edge under the gate, so the sidewall is the perimeter less w
DEVICE_CAPACITANCE = {
    "nfet": {"gate_area": 6.17e-15, "gate_overlap": 0.347e-15, "off_area": 1.44e-15, "off_overlap": 0.559e-15,
             "junction_area": 0.982e-15, "junction_sidewall": 0.0367e-15, "drain_overlap": 0.396e-15},
    "pfet": {"gate_area": 4.33e-15, "gate_overlap": 0.406e-15, "off_area": 1.49e-15, "off_overlap": 0.335e-15,
             "junction_area": 0.565e-15, "junction_sidewall": 0.080e-15, "drain_overlap": 0.228e-15},
}

# parts of a read with their budgets at tt, by the flattened name of the net under the macro instance; each
# pattern names the nets of the landed slice and of the slice with a read phase for each column group, and a
# net that no pattern names stops the budget
CONTROL_CLOCK = (r"xcontrol\.((clkb|ck|gck|gckb|gckd|web|calb|(rd|wr|rw)nextb?|ceqb?|calqb|(rd|wr|rw)mb?|ca\db?"
                 r"|rdin\db|gckdb|snm|t[a-g](b|bb|wb)?)"
                 r"|x(cb\d|i(we|cal|rd|rdi|wr|wri|rw|rwi)|icg|icgce|f\w+|d(start|supply|sense|select|end|write|release)"
                 r"|wgate|gckb|snm)\.[\w.]+)")
CONTROL_PHASES = (r"xcontrol\.((cselb?\d|csr?b\d?|csr\d|cswb|csen|csb\d|rdb|prrb|prwb|prb\d|wenb|wlrb|wlwb|sae[a-z]+"
                  r"|windowb?|muxen|renb?\d|a\db|csen\d|sae\d|seln?\d|tas)"
                  r"|x(c\d|cd\d|cn\d|cs\d|cr\d|ci\d|cer|cew|cen|rdw|rdd|prr|prw|pre|prn\d|pr\d|pd\d|wen|wed|wlr|wlw|wl"
                  r"|sa[a-z]\d?|mse|sb\d|sn\d|er\d|ei\d|rg\d|ia\d|win)\.[\w.]+)")
SLICE = r"xs\d+\."
AMPLIFIER = SLICE + r"xsa[._]"
PARTS = [
    ("clock", "clock, registers and the delay chain", 0.5,
     rf"^xm\.({CONTROL_CLOCK}|ra\d+b?|calq|rdin\d+)$"),
    ("phases", "decode and the global phases with their wire across the four slices", 0.8,
     rf"^xm\.({CONTROL_PHASES}|csel\d+|cs\d+|rd|pre_b|sae|wlen|wen|wlb\d+|rdc\d+|pre_b\d+|sel_b\d+"
     r"|xrowdec\.[\w.]+|xarray\.xr\d+c\d+\.lwl)$"),
    ("gating", "column gating and headers in the slices, vc", 0.35,
     rf"^xm\.({SLICE}(sae_b|sel\d+|sel_b\d+|rdsel(_b)?\d+|release(_b)?\d+|rdc_b\d+"
     r"|x(sb|pn|rn|r|s|p|saeb)\d*[._][\w.]+|xh\d+[._][\w.]+)|vc\d+|xarray\.xr\d+c\d+\.(q|qb))$"),
    ("bitlines", "bitlines and data lines", 0.1, rf"^xm\.(blb?\d+|{SLICE}(dl|dlb))$"),
    # the extracted slice leaves the tail's two stop nodes (the schematic's foot0 and foot1, which the match
    # cannot tell apart) under Magic's names, which give their drawn place; a redrawn amplifier stops the budget
    ("amplifiers", "four amplifiers with their trim banks and integration nodes", 0.5,
     rf"^xm\.({AMPLIFIER}(di|dib|setb|resetb|tail|armed|armstack|foot\d|dib?_(stack|trim)\d|trim\d_b)"
     rf"|{SLICE}net_(8_05|9_25)_13_065)$"),
    ("output", "output latches, dout drivers and their loads", 0.35,
     rf"^(xm\.{AMPLIFIER}(s|r|q|qb|qstack|qbstack)|dout\d+)$"),
    ("write", "write drivers, which hold still in a read", 0.0, rf"^xm\.{SLICE}xw[._][\w.]+$"),
]


class BudgetError(Exception):
    pass


@dataclass
class Subcircuit:
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Device:
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float


def number(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise BudgetError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BudgetError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(texts):
    """Subcircuits by name, and the top level's elements, from netlist texts read in order."""
    subcircuits = {}
    top = []
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise BudgetError(f"subcircuit {words[1]} opens inside another")
                ports = [word for word in words[2:] if "=" not in word]
                current = Subcircuit(ports)
                subcircuits[words[1]] = current
            elif words[0] == ".ends":
                if current is None:
                    raise BudgetError(".ends without .subckt")
                current = None
            elif words[0][0] in "xc":
                (top if current is None else current.elements).append(words)
        if current is not None:
            raise BudgetError("a subcircuit is not closed")
    return subcircuits, top


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key] = value
    return values


def kit_device(words, nets):
    model = next(word for word in words[1:] if "=" not in word and word.startswith(KIT_PREFIX))
    kind = "nfet" if "nfet" in model else "pfet" if "pfet" in model else None
    if kind is None:
        return None
    values = parameters(words)
    try:
        sizes = {key: number(values[key]) for key in ("w", "l", "ad", "as", "pd", "ps")}
    except KeyError as missing:
        raise BudgetError(f"device {words[0]} has no {missing.args[0]}") from None
    # lengths in the netlists are in microns, without a unit
    return Device(kind, nets[0], nets[1], nets[2], sizes["w"], sizes["l"], sizes["ad"], sizes["as"],
                  sizes["pd"], sizes["ps"])


def flatten(subcircuits, top):
    """Kit devices and capacitors of the whole circuit, with ngspice's hierarchical node names."""
    devices, capacitors = [], []

    def walk(elements, mapping, prefix, depth):
        if depth > 20:
            raise BudgetError("the hierarchy nests more than 20 deep")
        for words in elements:
            name = words[0]
            bare = [word for word in words[1:] if "=" not in word]

            def net(local):
                if local in mapping:
                    return mapping[local]
                return local if local == "0" or not prefix else prefix + local

            if name[0] == "c":
                if len(bare) < 3:
                    raise BudgetError(f"capacitor {name} has no value")
                capacitors.append((net(bare[0]), net(bare[1]), number(bare[2])))
                continue
            model = bare[-1]
            if model.startswith(KIT_PREFIX):
                device = kit_device(words, [net(local) for local in bare[:-1]])
                if device is not None:
                    devices.append(device)
                continue
            if model not in subcircuits:
                raise BudgetError(f"instance {prefix}{name} calls {model}, which no netlist defines")
            child = subcircuits[model]
            nets = bare[:-1]
            if len(nets) != len(child.ports):
                raise BudgetError(f"instance {prefix}{name} gives {len(nets)} nets to {model}'s "
                                  f"{len(child.ports)} ports")
            inner = {port: net(local) for port, local in zip(child.ports, nets)}
            walk(child.elements, inner, f"{prefix}{name}.", depth + 1)

    walk(top, {}, "", 0)
    if not devices:
        raise BudgetError("the netlists hold no kit device")
    return devices, capacitors


RAILS_HIGH = re.compile(r"^(vdd\w*|vbench)$")
RAILS_LOW = re.compile(r"^(0|vss)$")


def capacitor_terminals(devices):
    """Nets that hold both channel ends of a device wired as a capacitor."""
    return sorted({device.drain for device in devices if device.drain == device.source})


def rail_level(net):
    """True for a net at VDD, False for one at ground, None for a signal."""
    if RAILS_HIGH.match(net):
        return True
    if RAILS_LOW.match(net):
        return False
    return None


def gate_capacitance(device, level_of):
    """Gate capacitance (farads): an nfet wired as a capacitor with its channel ends high, or a pfet with
    them low, never inverts, so it counts at its off value."""
    unit = DEVICE_CAPACITANCE[device.kind]
    area, overlap = unit["gate_area"], unit["gate_overlap"]
    if device.drain == device.source:
        high = level_of(device.drain)
        if high is None:
            raise BudgetError(f"no level for {device.drain}, which a capacitor unit's channel sits on")
        if high == (device.kind == "nfet"):
            area, overlap = unit["off_area"], unit["off_overlap"]
    return area * device.width * device.length + overlap * device.width


def junction_capacitance(device, area, perimeter):
    unit = DEVICE_CAPACITANCE[device.kind]
    return (unit["junction_area"] * area + unit["junction_sidewall"] * max(perimeter - device.width, 0.0)
            + unit["drain_overlap"] * device.width)


def net_capacitance(devices, capacitors, level_of=rail_level):
    """Capacitance of every net (farads), split into wire, gate and junction.

    A coupling capacitor counts whole on each of its nets, as if the other held still.
    """
    table = {}

    def add(net, part, value):
        table.setdefault(net, {"wire": 0.0, "gate": 0.0, "junction": 0.0})[part] += value

    for first, second, value in capacitors:
        add(first, "wire", value)
        add(second, "wire", value)
    for device in devices:
        add(device.gate, "gate", gate_capacitance(device, level_of))
        add(device.drain, "junction", junction_capacitance(device, device.drain_area, device.drain_perimeter))
        add(device.source, "junction", junction_capacitance(device, device.source_area, device.source_perimeter))
    return table


def is_switching_net(net):
    """Nets that the macro's own supplies charge: inside the macro instance, and its outputs."""
    if rail_level(net) is not None:
        return False
    return net.startswith("xm.") or re.fullmatch(r"dout\d+", net) is not None


def part_of(net):
    for key, _, _, pattern in PARTS:
        if re.match(pattern, net):
            return key
    raise BudgetError(f"no part of the budget names {net}")


def unnamed(nets):
    """Switching nets that no part names, so that a netlist change stops the budget instead of losing a net."""
    missing = []
    for net in nets:
        try:
            part_of(net)
        except BudgetError:
            missing.append(net)
    return missing


# ngspice rawfile

def load_raw(path):
    """{name: (time, value)} from ngspice's rawfile, binary or ascii, of one real transient."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"{path} ends inside its header")
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith(("Binary:", "Values:")):
            break
        if ":" in line and not line.startswith(("\t", " ")):
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
        elif names is not None and line.strip() and "no. variables" in header:
            fields = line.split()
            if len(fields) >= 3:
                names.append(fields[1].lower())
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path} has no variable or point count") from None
    if "complex" in header.get("flags", ""):
        raise WaveformError(f"{path} is not a real transient")
    if len(names) != count:
        raise WaveformError(f"{path} lists {len(names)} of {count} variables")
    if line.startswith("Binary:"):
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position) \
            if len(data) - position >= 8 * count * points else None
        if values is None:
            raise WaveformError(f"{path} holds fewer than its {points} points")
        table = values.reshape(points, count)
    else:
        try:
            numbers = [float(word.split()[-1]) for word in data[position:].decode("latin-1").split("\n")
                       if word.strip()]
        except ValueError:
            raise WaveformError(f"{path} has a value that is not a number") from None
        if len(numbers) != count * points:
            raise WaveformError(f"{path} holds {len(numbers)} of {count * points} values")
        table = np.array(numbers).reshape(points, count)
    if names[0] != "time":
        raise WaveformError(f"{path} is not a transient (first variable {names[0]})")
    time = table[:, 0].copy()
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path} has time running backwards")
    waves = {}
    for index, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((.+)\)", name)
        waves[match.group(1) if match else name] = (time, table[:, index].copy())
    return waves


# swing, toggles and energy of a net

def legs(time, value, start, stop, dead_band):
    """Upward and downward travel of a node between start and stop (volts), ignoring reversals smaller than
    dead_band, so that ripple coupled in from a neighbour is not counted as charge from the supply."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    window = value[inside]
    rises, falls = [], []
    anchor = extreme = float(window[0])
    direction = 0
    for level in window[1:]:
        level = float(level)
        if direction == 0:
            if abs(level - anchor) > dead_band:
                direction, extreme = (1 if level > anchor else -1), level
        elif (level - extreme) * direction > 0:
            extreme = level
        elif abs(level - extreme) > dead_band:
            (rises if direction > 0 else falls).append(abs(extreme - anchor))
            anchor, extreme, direction = extreme, level, -direction
    if direction:
        (rises if direction > 0 else falls).append(abs(extreme - anchor))
    return rises, falls


@dataclass
class NetEnergy:
    net: str
    part: str
    capacitance: float
    swing: float
    toggles: float
    energy: float


# reversals under this are ripple; a full-swing toggle is about 1.8 V and a bitline's split about 0.1 V
DEAD_BAND = 0.02
# a rise of a fifth of the supply or more counts as a toggle in the table
TOGGLE = 0.2


def net_energies(capacitance, waves, windows, supply):
    """Energy that charging each switching net draws from the supply, averaged over the windows (joules)."""
    if not windows:
        raise BudgetError("no read window")
    nets = sorted(net for net in capacitance if is_switching_net(net))
    missing = unnamed(nets)
    if missing:
        raise BudgetError(f"{len(missing)} nets are named by no part of the budget: {', '.join(missing[:20])}")
    rows = []
    for net in nets:
        if net not in waves:
            raise BudgetError(f"no saved voltage of {net}")
        time, value = waves[net]
        rise = swing = toggles = 0.0
        for start, stop in windows:
            rises, falls = legs(time, value, start, stop, DEAD_BAND)
            rise += sum(rises)
            swing += max(rises + falls + [0.0])
            toggles += sum(1 for leg in rises if leg >= TOGGLE * supply)
        total = sum(capacitance[net].values())
        count = len(windows)
        rows.append(NetEnergy(net, part_of(net), total, swing / count, toggles / count,
                              total * supply * rise / count))
    return rows


def by_part(rows):
    totals = {key: 0.0 for key, _, _, _ in PARTS}
    for row in rows:
        totals[row.part] += row.energy
    return totals


def read_windows():
    cycles = patterns.energy_sequence()
    return [(benchgen.edge_time(index) * 1e-9, (benchgen.edge_time(index) + benchgen.PERIOD) * 1e-9)
            for index, cycle in enumerate(cycles) if cycle.expect is not None]


def simple_table(lines):
    widths = [max(len(line[k]) for line in lines) for k in range(len(lines[0]))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(lines[0], widths)).rstrip(), rule]
    out += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines[1:]]
    out.append(rule)
    return "\n".join(out)


def table_rst(rows, measured=None):
    """The budget by part as a reStructuredText table (picojoules)."""
    totals = by_part(rows)
    lines = [("Part", "Budget (pJ)", "By net (pJ)", "Dearest nets (pJ)")]
    for key, name, budget_pj, _ in PARTS:
        largest = sorted((row for row in rows if row.part == key), key=lambda row: -row.energy)[:3]
        names = ", ".join(f"{row.net} {row.energy * 1e12:.3f}" for row in largest if row.energy > 0)
        lines.append((name, f"{budget_pj:.2f}", f"{totals[key] * 1e12:.3f}", names))
    total = sum(totals.values()) * 1e12
    lines.append(("total", f"{sum(part[2] for part in PARTS):.2f}", f"{total:.3f}", ""))
    if measured is not None:
        lines.append(("energy bench, same run", "", f"{measured:.3f}",
                      f"by net {100 * (total - measured) / measured:+.1f}%"))
    return simple_table(lines)


def nets_rst(rows, count=40):
    lines = [("Net", "Part", "C (fF)", "Swing (V)", "Toggles", "Energy (pJ)")]
    for row in sorted(rows, key=lambda row: -row.energy)[:count]:
        lines.append((row.net, row.part,
                      f"{row.capacitance * 1e15:.1f}", f"{row.swing:.2f}", f"{row.toggles:.2f}",
                      f"{row.energy * 1e12:.4f}"))
    return simple_table(lines)


def read_texts(paths):
    texts = []
    for path in paths:
        try:
            with open(path) as handle:
                texts.append(handle.read())
        except OSError as error:
            raise BudgetError(f"cannot read {path}: {error.strerror}") from None
    return texts


def waveform_level(waves, supply):
    """Level of a net from its saved voltage (its median above half the supply), or of a rail by name."""
    def level_of(net):
        high = rail_level(net)
        if high is None and net in waves:
            high = float(np.median(waves[net][1])) > supply / 2
        return high
    return level_of


def circuit(netlists):
    subcircuits, top = parse(read_texts(netlists))
    return flatten(subcircuits, top)


def saved_nodes(devices, capacitors):
    """Nodes that a run must save for the budget: every switching net and every capacitor unit's channel."""
    nets = {device.gate for device in devices} | {device.drain for device in devices}
    nets |= {device.source for device in devices}
    nets |= {net for first, second, _ in capacitors for net in (first, second)}
    switching = {net for net in nets if is_switching_net(net)}
    terminals = {net for net in capacitor_terminals(devices) if rail_level(net) is None}
    return sorted(switching | terminals)


def budget(netlists, raw, supply):
    devices, capacitors = circuit(netlists)
    waves = load_raw(raw)
    capacitance = net_capacitance(devices, capacitors, waveform_level(waves, supply))
    return net_energies(capacitance, waves, read_windows(), supply)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lovage.budget")
    parser.add_argument("--waves", required=True, help="ngspice rawfile of the node voltages")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--measured", type=float, help="the energy bench's pJ a read, printed beside the sum")
    parser.add_argument("--nets", type=int, default=40, help="how many of the dearest nets to list")
    parser.add_argument("netlists", nargs="+")
    arguments = parser.parse_args(argv[1:])
    try:
        rows = budget(arguments.netlists, arguments.waves, arguments.vdd)
    except (BudgetError, WaveformError) as error:
        print(f"lovage.budget: {error}", file=sys.stderr)
        return 1
    print(table_rst(rows, arguments.measured))
    print()
    print(nets_rst(rows, arguments.nets))
    print()
    print(f"budget_total_pj = {sum(row.energy for row in rows) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
