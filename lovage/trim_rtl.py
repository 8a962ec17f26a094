import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("failures", "cases", "unknown_outputs")
TOP = "tb_lovage_trim_search"
TIMEOUT = 300

FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")
CASE_LINE = re.compile(r"^case (\d+) .*, (pass|fail)$")


class TrimRtlError(Exception):
    pass


def parse(text):
    """Figures of the bench's output; its case lines must agree with the cases and failures it prints."""
    figures = {}
    numbers = []
    failed = 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if not match:
                raise TrimRtlError(f"cannot read the case line: {line!r}")
            numbers.append(int(match.group(1)))
            failed += match.group(2) == "fail"
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in figures:
            raise TrimRtlError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise TrimRtlError(f"cannot read {name}: {value!r}")
        figures[name] = int(value)

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TrimRtlError(f"the bench printed no {', '.join(missing)}")
    if numbers != list(range(1, len(numbers) + 1)):
        raise TrimRtlError("the case lines are not numbered 1 to N in order")
    if figures["cases"] != len(numbers):
        raise TrimRtlError(f"the bench counts {figures['cases']} cases but printed {len(numbers)}")
    if figures["failures"] != failed:
        raise TrimRtlError(f"the bench counts {figures['failures']} failures but printed {failed}")
    return figures


def report(figures):
    return [f"{name} = {figures[name]}" for name in FIGURES]


def run(folder):
    """Compiles and runs the Icarus bench in folder, and returns what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TrimRtlError(f"{tool} is not on PATH")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise TrimRtlError(f"no SystemVerilog under {ROOT / 'rtl'}")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{TOP}.vvp")

    compiled = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", image, *sources], cwd=ROOT,
                              capture_output=True, text=True)
    with open(os.path.join(folder, "trim_rtl.compile.log"), "w") as handle:
        handle.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise TrimRtlError(f"iverilog failed (exit {compiled.returncode}); see trim_rtl.compile.log")

    try:
        simulated = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True,
                                   timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TrimRtlError(f"vvp ran past {TIMEOUT} s") from None
    with open(os.path.join(folder, "trim_rtl.log"), "w") as handle:
        handle.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise TrimRtlError(f"vvp failed (exit {simulated.returncode}); see trim_rtl.log")
    return simulated.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "trim_rtl")
    try:
        figures = parse(run(folder))
    except (TrimRtlError, OSError) as error:
        print(f"lovage.trim_rtl: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
