import os
import subprocess
import sys

import pytest

from lovage.offset import OffsetError, main, threshold_from_decisions, trim_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def comparator(threshold):
    return lambda difference: difference > threshold


def bisect(decide, low, high, steps):
    pairs = []
    for _ in range(steps):
        middle = (low + high) / 2
        decision = decide(middle)
        pairs.append((middle, decision))
        if decision:
            high = middle
        else:
            low = middle
    return pairs


# threshold from decisions

@pytest.mark.parametrize("threshold", [0.0037, -0.0025, 0.0412])
def test_bisection_finds_known_threshold(threshold):
    pairs = bisect(comparator(threshold), -0.06, 0.06, 12)
    assert threshold_from_decisions(pairs) == pytest.approx(threshold, abs=0.06 / 2 ** 12)


def test_threshold_is_midpoint_of_last_zero_and_first_one():
    pairs = [(-0.010, 0), (0.004, 1), (0.002, 0), (0.020, 1)]
    assert threshold_from_decisions(pairs) == pytest.approx(0.003)


def test_order_of_pairs_does_not_matter():
    pairs = bisect(comparator(-0.0061), -0.06, 0.06, 10)
    assert threshold_from_decisions(pairs) == threshold_from_decisions(pairs[::-1])


def test_inverted_polarity_is_caught():
    pairs = [(difference, not decision) for difference, decision in bisect(comparator(0.002), -0.06, 0.06, 8)]
    with pytest.raises(OffsetError, match="polarity is inverted"):
        threshold_from_decisions(pairs)


def test_non_monotonic_decisions_fail():
    with pytest.raises(OffsetError, match="not monotonic"):
        threshold_from_decisions([(-0.01, 0), (-0.005, 1), (0.0, 0), (0.01, 1)])


@pytest.mark.parametrize("level", [0, 1])
def test_threshold_outside_search_fails(level):
    with pytest.raises(OffsetError, match="outside the searched inputs"):
        threshold_from_decisions([(-0.02, level), (0.02, level)])


@pytest.mark.parametrize("pairs", [[], [(0.01,)], [("x", 1), (0.0, 0)], [(0.01, 2), (0.0, 0)]])
def test_garbled_decisions_fail(pairs):
    with pytest.raises(OffsetError):
        threshold_from_decisions(pairs)


# step and range

def sweep(step, offset_at_balance, codes=range(16)):
    return [(code, offset_at_balance + (code - 7.5) * step) for code in codes]


def test_known_step_and_range():
    figures = trim_figures(sweep(3.0, 1.2))
    assert figures.step == pytest.approx(3.0)
    assert figures.balance == pytest.approx(1.2)
    assert figures.range == pytest.approx(22.5)
    assert figures.range_steps == pytest.approx(7.5)


def test_range_takes_the_narrower_side():
    points = [(0, -20.0), (15, 30.0)]
    assert trim_figures(points, balance=4.0).range == pytest.approx(24.0)
    assert trim_figures(points, balance=6.0).range == pytest.approx(24.0)


@pytest.mark.parametrize("large_at_low_end", [True, False])
def test_worst_steps_in_both_orders(large_at_low_end):
    steps = [4.0] + [3.0] * 14 if large_at_low_end else [3.0] * 14 + [4.0]
    offsets = [0.0]
    for value in steps:
        offsets.append(offsets[-1] + value)
    points = list(enumerate(offsets))
    for ordered in (points, points[::-1]):
        figures = trim_figures(ordered)
        assert figures.step_max == pytest.approx(4.0)
        assert figures.step_min == pytest.approx(3.0)
        assert figures.step == pytest.approx(46.0 / 15)


def test_falling_offset_is_a_sign_error():
    with pytest.raises(OffsetError, match="polarity is inverted"):
        trim_figures(sweep(-3.0, 0.0))


@pytest.mark.parametrize("points", [[(3, 1.0)], [(3, 1.0), (3, 2.0)], [(1.5, 1.0), (4, 2.0)], [(0, "x"), (1, 2.0)]])
def test_garbled_sweeps_fail(points):
    with pytest.raises(OffsetError):
        trim_figures(points)


# command line

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "lovage.offset", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_line_reads_a_search_and_a_sweep():
    result = run(os.path.join(CASES, "offset_search.txt"))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["offset_mv"]) == pytest.approx(-2.35, abs=0.04)
    assert float(figures["step_mv"]) == pytest.approx(3.0)
    assert float(figures["range_mv"]) == pytest.approx(22.5)


@pytest.mark.parametrize("name, message", [("offset_garbled.txt", "unreadable record"),
                                           ("offset_inverted.txt", "polarity is inverted"),
                                           ("offset_missing.txt", "cannot read")])
def test_command_line_fails_clearly(name, message):
    result = run(os.path.join(CASES, name))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# nothing here\n\n")
    assert main([str(path)]) == 1
