"""Comparator offset from decisions, and trim step and range from offsets by code.

The convention is that of the sense amplifier: dout = 1 when the input difference dl - dlb is above
the offset, and a higher trim code raises the offset.

Input file of the command line (python3 -m lovage.offset FILE), one record a line, in mV:

    decision <input difference> <0 or 1>
    code <trim code> <offset>
    mid <offset at the balance point>

Blank lines and text after # are ignored.
"""

import sys
from dataclasses import dataclass


class OffsetError(ValueError):
    pass


def _decision(value):
    if isinstance(value, bool):
        return value
    if value in (0, 1):
        return bool(value)
    raise OffsetError(f"a decision must be 0 or 1, not {value!r}")


def threshold_from_decisions(pairs):
    """Threshold between the highest input that gave 0 and the lowest that gave 1."""
    highest_zero, lowest_one = bracket_from_decisions(pairs)
    return (highest_zero + lowest_one) / 2


def bracket_from_decisions(pairs):
    """Highest input that gave 0 and lowest input that gave 1, which must lie above it."""
    zeros, ones = [], []
    for pair in pairs:
        try:
            difference, decision = pair
            difference = float(difference)
        except (TypeError, ValueError):
            raise OffsetError(f"expected (input difference, decision), got {pair!r}") from None
        (ones if _decision(decision) else zeros).append(difference)
    if not ones or not zeros:
        seen = zeros + ones
        if not seen:
            raise OffsetError("no decisions")
        level = 1 if ones else 0
        raise OffsetError(f"every decision is {level} from {min(seen):g} to {max(seen):g}, "
                          "so the threshold lies outside the searched inputs")
    highest_zero, lowest_one = max(zeros), min(ones)
    if highest_zero < lowest_one:
        return highest_zero, lowest_one
    if max(ones) < min(zeros):
        raise OffsetError("dout is 1 below and 0 above the threshold, so its polarity is inverted")
    raise OffsetError(f"decisions are not monotonic: 0 at {highest_zero:g} but 1 at {lowest_one:g}")


@dataclass
class TrimFigures:
    step: float
    step_min: float
    step_max: float
    range: float
    range_steps: float
    balance: float


def trim_figures(points, balance=None):
    """Mean, smallest and largest step of a code sweep, and the range either side of the balance.

    points holds (code, offset) pairs in any order. The balance is the offset that the trim corrects
    from, by default the offset interpolated at the middle of the swept codes. The range is the
    smaller of the spans from the balance to the offsets at the lowest and the highest code.
    """
    offsets = {}
    for point in points:
        try:
            code, offset = point
            offset = float(offset)
        except (TypeError, ValueError):
            raise OffsetError(f"expected (code, offset), got {point!r}") from None
        if int(code) != code:
            raise OffsetError(f"trim code {code!r} is not an integer")
        code = int(code)
        if code in offsets:
            raise OffsetError(f"trim code {code} appears twice")
        offsets[code] = offset
    if len(offsets) < 2:
        raise OffsetError("at least two trim codes are needed for a step")

    codes = sorted(offsets)
    low, high = codes[0], codes[-1]
    step = (offsets[high] - offsets[low]) / (high - low)
    if step <= 0:
        raise OffsetError(f"the offset falls from {offsets[low]:g} at code {low} to {offsets[high]:g} "
                          f"at code {high}; a higher code must raise it, so the trim polarity is inverted")

    steps = [(offsets[b] - offsets[a]) / (b - a) for a, b in zip(codes, codes[1:])]
    if balance is None:
        balance = _interpolate(offsets, codes, (low + high) / 2)
    span = min(offsets[high] - balance, balance - offsets[low])
    return TrimFigures(step=step, step_min=min(steps), step_max=max(steps), range=span,
                       range_steps=span / step, balance=balance)


def _interpolate(offsets, codes, code):
    for a, b in zip(codes, codes[1:]):
        if a <= code <= b:
            return offsets[a] + (offsets[b] - offsets[a]) * (code - a) / (b - a)
    raise OffsetError(f"code {code} lies outside the sweep")


def read_records(path):
    decisions, points, balance = [], [], None
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise OffsetError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        try:
            kind = fields[0]
            if kind == "decision" and len(fields) == 3:
                decisions.append((float(fields[1]), _decision(int(fields[2]))))
            elif kind == "code" and len(fields) == 3:
                points.append((int(fields[1]), float(fields[2])))
            elif kind == "mid" and len(fields) == 2 and balance is None:
                balance = float(fields[1])
            else:
                raise ValueError
        except (ValueError, OffsetError):
            raise OffsetError(f"{path}:{number}: unreadable record: {line.strip()}") from None
    if not decisions and not points:
        raise OffsetError(f"{path}: no decision or code records")
    return decisions, points, balance


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m lovage.offset FILE", file=sys.stderr)
        return 2
    try:
        decisions, points, balance = read_records(argv[0])
        lines = []
        if decisions:
            lines.append(f"offset_mv = {threshold_from_decisions(decisions):.4f}")
        if points:
            figures = trim_figures(points, balance)
            lines += [f"step_mv = {figures.step:.4f}",
                      f"step_min_mv = {figures.step_min:.4f}",
                      f"step_max_mv = {figures.step_max:.4f}",
                      f"range_mv = {figures.range:.4f}",
                      f"range_steps = {figures.range_steps:.3f}"]
    except OffsetError as error:
        print(f"lovage.offset: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
