import itertools
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "trim_flow.sh"
CORNERS = ("slow", "fast")
FIGURES = ("setup_slack_ns", "hold_slack_ns", "route_violations", "derate_pct")
TOOLS = ("make", "yosys", "openroad", "sta", "klayout")
STOCK_FOLDER = Path("sky130hd") / "lovage_trim_search" / "trim"
TIMEOUT = 1800

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DERATE_OPTIONS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-clock", "-data", "-rise", "-fall"}


class TrimFlowError(Exception):
    pass


def parse_slack(text, side):
    """Worst slack in ns from report_worst_slack; side is max for setup, min for hold."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise TrimFlowError(f"cannot read the slack line: {line!r}")
        if match.group(1) != side:
            raise TrimFlowError(f"expected the {side} slack, found: {line!r}")
        values.append(float(match.group(2)))
    if len(values) != 1:
        raise TrimFlowError(f"expected one worst {side} slack, found {len(values)}")
    return values[0]


def parse_check_setup(text):
    """check_setup prints nothing for a fully constrained design."""
    lines = [line for line in text.splitlines() if line.strip()]
    if lines:
        raise TrimFlowError("check_setup found: " + "; ".join(lines[:5]))


def parse_derate(text):
    """Percent derate from the set_timing_derate lines of a written SDC, the same early and late on cells and nets."""
    covered = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        *options, value = words[1:]
        if not options or not set(options) <= DERATE_OPTIONS:
            raise TrimFlowError(f"cannot read the derate line: {line.strip()!r}")
        try:
            factor = float(value)
        except ValueError:
            raise TrimFlowError(f"cannot read the derate line: {line.strip()!r}") from None
        sides = [side for side in ("-early", "-late") if side in options]
        if len(sides) != 1:
            raise TrimFlowError(f"the derate line names no single side: {line.strip()!r}")
        side = sides[0]
        percent = round(100 * ((1 - factor) if side == "-early" else (factor - 1)), 6)
        if "-cell_check" in options:
            continue
        kinds = [kind for kind in ("-cell_delay", "-net_delay") if kind in options] or ["-cell_delay", "-net_delay"]
        paths = [path for path in ("-clock", "-data") if path in options] or ["-clock", "-data"]
        edges = [edge for edge in ("-rise", "-fall") if edge in options] or ["-rise", "-fall"]
        for key in itertools.product([side], kinds, paths, edges):
            covered[key] = percent

    wanted = set(itertools.product(("-early", "-late"), ("-cell_delay", "-net_delay"), ("-clock", "-data"),
                                   ("-rise", "-fall")))
    missing = wanted - set(covered)
    if missing:
        raise TrimFlowError(f"no derate for {' '.join(sorted(missing)[0])}")
    percents = set(covered.values())
    if len(percents) != 1:
        raise TrimFlowError(f"the derates differ: {', '.join(str(percent) for percent in sorted(percents))} %")
    percent = percents.pop()
    if percent <= 0:
        raise TrimFlowError(f"the derate widens nothing: {percent} %")
    return percent


def parse_route(log, drc):
    """Violations after the last detailed-route iteration; the DRC report must list as many."""
    counts = [int(match.group(1)) for match in VIOLATIONS_LINE.finditer(log)]
    if not counts:
        raise TrimFlowError("the detailed-route log counts no violations")
    if "Complete detail routing" not in log:
        raise TrimFlowError("the detailed-route log does not reach the end of routing")
    listed = sum(1 for line in drc.splitlines() if line.startswith("violation type:"))
    if listed != counts[-1]:
        raise TrimFlowError(f"the detailed-route log counts {counts[-1]} violations but its report lists {listed}")
    return counts[-1]


def read(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise TrimFlowError(f"missing report {path}") from None


def collect(folder):
    """Figures from the reports that flow/trim_flow.sh left in folder."""
    folder = Path(folder)
    setup, hold, derates = {}, {}, {}
    for corner in CORNERS:
        reports = folder / "timing" / corner
        parse_check_setup(read(reports / "check_setup.rpt"))
        setup[corner] = parse_slack(read(reports / "setup.rpt"), "max")
        hold[corner] = parse_slack(read(reports / "hold.rpt"), "min")
        derates[corner] = parse_derate(read(reports / "constraints.sdc"))
    if len(set(derates.values())) != 1:
        raise TrimFlowError(f"the corners were timed with different derates: {derates}")

    log = read(folder / "orfs" / "logs" / STOCK_FOLDER / "5_2_route.log")
    drc = read(folder / "orfs" / "reports" / STOCK_FOLDER / "5_route_drc.rpt")
    return {
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
        "route_violations": parse_route(log, drc),
        "derate_pct": derates[CORNERS[0]],
    }


def number(value):
    if isinstance(value, int) or float(value).is_integer():
        return str(int(value))
    return f"{value:g}"


def report(figures):
    return [f"{name} = {number(figures[name])}" for name in FIGURES]


def run(folder):
    """Runs flow/trim_flow.sh into folder."""
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise TrimFlowError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise TrimFlowError(f"{name} is not set")
    os.makedirs(folder, exist_ok=True)

    # the flow runs make, yosys and openroad below the script: end the whole group on a time-out
    process = subprocess.Popen(["bash", str(SCRIPT), str(folder)], cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise TrimFlowError(f"the flow ran past {TIMEOUT} s") from None
    with open(os.path.join(folder, "trim_flow.log"), "w") as handle:
        handle.write(output)
    if process.returncode != 0:
        raise TrimFlowError(f"flow/trim_flow.sh failed (exit {process.returncode}): {output.strip()}")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "trim_flow")
    try:
        run(folder)
        figures = collect(folder)
    except (TrimFlowError, OSError) as error:
        print(f"lovage.trim_flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
