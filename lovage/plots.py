import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lovage import model

CORNERS = ("tt", "ss", "ff", "sf", "fs")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SIZE = (4.0, 3.0)
DPI = 90


class PlotError(Exception):
    pass


def figures(path):
    """name = value lines of one log, as numbers."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"cannot read {line.strip()!r} in {path}") from None
    return values


def needed(values, name, path):
    if name not in values:
        raise PlotError(f"{path} holds no {name}")
    return values[name]


def columns(path):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] < 3:
        raise PlotError(f"{path} does not hold a sweep with q and qb")
    return data


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# butterfly curves

def butterfly(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(2 * SIZE[0], SIZE[1]), sharey=True)
    for axis, bench, title in zip(axes, ("snm_half", "snm_read"), ("half-selected", "read")):
        folder = run / bench / next(iter(sorted(p.name for p in (run / bench).glob("tt_*sample_1"))), "none")
        forward = columns(folder / "butterfly_q.txt")
        backward = columns(folder / "butterfly_qb.txt")
        axis.plot(forward[:, 1], forward[:, 2], color="tab:blue")
        axis.plot(backward[:, 1], backward[:, 2], color="tab:red")
        snm = needed(figures(folder / "post.log"), "snm_mv", folder / "post.log")
        axis.set_title(f"{title}, tt, SNM {snm:.0f} mV", fontsize=9)
        axis.set_xlabel("q (V)")
        axis.set_aspect("equal")
    axes[0].set_ylabel("qb (V)")
    save(figure, out / "butterfly.png")


# access time against corner

def access(run, out):
    times = []
    for corner in CORNERS:
        log = run / "access" / corner / "post.log"
        times.append(needed(figures(log), "t_access_ns", log))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.bar(CORNERS, times, color="tab:blue")
    axis.axhline(5.0, color="tab:red", linestyle="--", label="limit")
    axis.set_ylabel("access (ns)")
    axis.legend(fontsize=8)
    save(figure, out / "access.png")


# offset before and after trim

def offset(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        logs = sorted((run / "trim").glob(f"{corner}_sample_*/command.log"))
        if not logs:
            raise PlotError(f"no trim samples at {corner} under {run / 'trim'}")
        pretrim = [needed(figures(log), "offset_pretrim_mv", log) for log in logs]
        trimmed = [needed(figures(log), "offset_read_mv", log) for log in logs]
        x = np.full(len(logs), index, dtype=float)
        axis.scatter(x - 0.15, pretrim, s=8, color="tab:gray", label="before trim" if index == 0 else None)
        axis.scatter(x + 0.15, trimmed, s=8, color="tab:blue", label="after trim" if index == 0 else None)
    for limit in (-5.0, 5.0):
        axis.axhline(limit, color="tab:red", linestyle="--")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("offset (mV)")
    axis.legend(fontsize=8)
    save(figure, out / "offset_trim.png")


# error rate against sense-enable timing, from the model

def error_rate(run, out):
    log = run / "model" / "tt" / "command.log"
    values = figures(log)
    current = needed(values, "read_current_ua", log) * 1e-6
    bitline = needed(values, "bitline_ff", log) * 1e-15
    capacitance = model.total_capacitance(bitline, needed(values, "data_line_ff", log) * 1e-15)
    conductance = needed(values, "mux_conductance_us", log) * 1e-6
    noise = needed(values, "noise_uv", log) * 1e-6
    trimmed = model.total_sigma(needed(values, "residue_sigma_mv", log) * 1e-3, noise)
    untrimmed = model.total_sigma(needed(values, "offset_sigma_mv", log) * 1e-3, noise)
    times = np.linspace(1e-12, 80e-12, 160)
    figure, axis = plt.subplots(figsize=SIZE)
    for sigma, label in ((untrimmed, "before trim"), (trimmed, "after trim")):
        rows = model.error_rate_against_timing(current, capacitance, sigma, times, bitline, conductance)
        axis.plot([row[0] * 1e12 for row in rows], [row[2] for row in rows], label=label)
    axis.set_ylim(-20, 0)
    axis.set_xlabel("integration before sae (ps)")
    axis.set_ylabel("log10 bit-error rate")
    axis.legend(fontsize=8)
    save(figure, out / "ber_sae.png")


# waveforms of the timing bench

TIMING_TRACES = [("clk", "clk"), ("wlb15", "xm.wlb15"), ("cs3", "xm.cs3"), ("vc15", "xm.vc15"),
                 ("bl15, blb15", ("xm.bl15", "xm.blb15")), ("sae", "xm.sae"), ("dout3", "dout3")]
TIMING_ORDER = ["clk", "dout0", "dout1", "dout2", "dout3", "xm.wlb15", "xm.cs3", "xm.vc15", "xm.bl15", "xm.blb15",
                "xm.sae"]
# cycles 2 to 4 of the access sequence, whose edges are at 30, 40 and 50 ns: read address 63 (F), read
# address 0, write 0 to address 63
TIMING_WINDOW = (28.0, 60.0)


def timing(path, out):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * len(TIMING_ORDER):
        raise PlotError(f"{path} does not hold the {len(TIMING_ORDER)} waveforms of the timing bench")
    time = data[:, 0] * 1e9
    shown = (time >= TIMING_WINDOW[0]) & (time <= TIMING_WINDOW[1])
    figure, axes = plt.subplots(len(TIMING_TRACES), 1, figsize=(6.0, 6.0), sharex=True)
    for axis, (label, nodes) in zip(axes, TIMING_TRACES):
        for name in (nodes,) if isinstance(nodes, str) else nodes:
            axis.plot(time[shown], data[shown, 2 * TIMING_ORDER.index(name) + 1], linewidth=1)
        axis.set_ylabel(label, rotation=0, ha="right", fontsize=8)
        axis.set_ylim(-0.2, 2.0)
        axis.set_yticks([])
    axes[-1].set_xlabel("time (ns)")
    save(figure, out / "timing.png")


def main(argv):
    if len(argv) == 3 and argv[0] == "timing":
        try:
            timing(Path(argv[1]), Path(argv[2]))
        except PlotError as error:
            print(f"lovage.plots: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 2:
        print("usage: python3 -m lovage.plots RUN_SPEC_FOLDER OUTPUT_FOLDER\n"
              "       python3 -m lovage.plots timing TIMING_TXT OUTPUT_FOLDER", file=sys.stderr)
        return 2
    run, out = Path(argv[0]), Path(argv[1])
    try:
        for plot in (butterfly, access, offset, error_rate):
            plot(run, out)
    except (PlotError, model.ModelError) as error:
        print(f"lovage.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
