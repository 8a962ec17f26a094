import pytest

from lovage import trim
from lovage.trim import TrimError

VDD = 1.8
STEP = 0.0032


class Comparator:
    """Sense amplifier of known offsets: calibration offset and read offset by code, in volts."""

    def __init__(self, calibration_at_zero, shift=0.0015, step=STEP, gain=1.07, transfer=650.0):
        self.calibration_at_zero = calibration_at_zero
        self.shift = shift
        self.step = step
        self.gain = gain
        self.transfer = transfer

    def calibration(self, code):
        return self.calibration_at_zero + code * self.step

    def read(self, code):
        return self.calibration(code) + self.shift

    def expected_code(self):
        negative = [code for code in range(16) if self.calibration(code) < 0]
        return max(negative) if negative else 0


def dout(high):
    return f"{VDD if high else 0.0:.4g}"


def bisection_lines(label, window, count, threshold, scale):
    low, high = window
    lines = []
    for _ in range(count):
        middle = (low + high) / 2
        measured = middle * scale
        decision = measured > threshold
        lines.append(f"{label} {middle:.6g} {measured:.6g} {dout(decision)}")
        if decision:
            high = middle
        else:
            low = middle
    return lines


def decisions(comparator, keep_on=True):
    lines = []
    code, trials = trim.successive_approximation(lambda trial: comparator.calibration(trial) < 0)
    for trial, kept in trials:
        lines.append(f"search {trial} {dout(kept)}")
    lines.append(f"chosen {code}")
    for label, read_code in (("read_chosen", code), ("read_mid", 8), ("read_low", 0), ("read_high", 15)):
        window, count = trim.WINDOWS[label]
        lines += bisection_lines(label, window, count, comparator.read(read_code), comparator.gain)
    window, count = trim.CAL_WINDOW
    lines += bisection_lines("cal_chosen", window, count, comparator.calibration(code), comparator.transfer)
    return lines


def write(tmp_path, lines):
    path = tmp_path / "decisions.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# search

@pytest.mark.parametrize("code", range(16))
@pytest.mark.parametrize("fraction", [0.2, 0.8])
def test_search_finds_the_last_negative_code(code, fraction):
    comparator = Comparator(-(code + fraction) * STEP)
    chosen, trials = trim.successive_approximation(lambda trial: comparator.calibration(trial) < 0)
    assert chosen == comparator.expected_code() == code
    assert [trial for trial, _ in trials][0] == 8


@pytest.mark.parametrize("calibration_at_zero, code", [(0.004, 0), (-0.06, 15), (-0.0237, 7), (0.0005, 0)])
def test_search_at_both_ends_and_both_signs(calibration_at_zero, code):
    comparator = Comparator(calibration_at_zero)
    assert trim.successive_approximation(lambda trial: comparator.calibration(trial) < 0)[0] == code


def test_replay_follows_the_recorded_decisions():
    assert trim.replay_search([(8, True), (12, False), (10, True), (11, False)]) == 10
    assert trim.replay_search([(8, False), (4, False), (2, False), (1, False)]) == 0
    assert trim.replay_search([(8, True), (12, True), (14, True), (15, True)]) == 15


@pytest.mark.parametrize("trials", [
    [(8, True), (4, True), (2, False), (1, False)],
    [(8, True), (12, False), (10, True)],
    [(8, True), (12, False), (12, False), (10, True)],
])
def test_replay_refuses_trials_that_no_search_makes(trials):
    with pytest.raises(TrimError):
        trim.replay_search(trials)


# figures from a decisions file

@pytest.mark.parametrize("calibration_at_zero, shift", [
    (-0.0237, 0.0015), (-0.0213, -0.0012), (-0.0013, -0.0021), (-0.0493, 0.004), (-0.0139, 0.0024)])
def test_figures_of_a_known_comparator(tmp_path, calibration_at_zero, shift):
    comparator = Comparator(calibration_at_zero, shift)
    code = comparator.expected_code()
    record = trim.parse(write(tmp_path, decisions(comparator)), VDD)
    result = trim.figures(record)
    resolution = 0.1e-3
    assert result.code == code
    assert result.offset_trimmed == pytest.approx(comparator.read(code), abs=resolution)
    assert result.offset_pretrim == pytest.approx(comparator.read(8), abs=0.5e-3)
    assert result.offset_calibration == pytest.approx(comparator.calibration(code), abs=resolution)
    assert result.step == pytest.approx(STEP, rel=0.05)
    assert result.residue_steps == pytest.approx(comparator.read(code) / STEP, abs=0.05)
    assert result.shift_steps == pytest.approx(shift / STEP, abs=0.05)


def test_trimmed_offset_is_the_chosen_codes_not_mid_codes(tmp_path):
    comparator = Comparator(-0.0139, 0.0008)
    result = trim.figures(trim.parse(write(tmp_path, decisions(comparator)), VDD))
    assert comparator.expected_code() == 4
    assert abs(result.offset_trimmed - result.offset_pretrim) > 10 * STEP / 4
    assert abs(result.offset_trimmed) < STEP


def test_report_prints_the_trimmed_magnitude_and_signed_figures(tmp_path):
    comparator = Comparator(-0.0213, -0.0012)
    record = trim.parse(write(tmp_path, decisions(comparator)), VDD)
    lines = dict(line.split(" = ") for line in trim.report(trim.figures(record), 2.5e9))
    assert float(lines["offset_trimmed_mv"]) == pytest.approx(abs(float(lines["offset_read_mv"])))
    assert float(lines["offset_read_mv"]) < 0
    assert float(lines["residue_steps"]) < 0
    assert float(lines["read_slope_v_per_ns"]) == pytest.approx(2.5)


def test_read_slope_from_splits():
    points = [(0.04, 0.0428, True), (-0.02, -0.0214, False), (0.002, 0.009, True)]
    assert trim.read_slope(points) == pytest.approx(2.5e9 * 1.07)


def test_chosen_code_that_the_decisions_do_not_lead_to_fails(tmp_path):
    lines = decisions(Comparator(-0.0237))
    lines = [f"chosen {int(line.split()[1]) + 1}" if line.startswith("chosen") else line for line in lines]
    with pytest.raises(TrimError, match="lead to code"):
        trim.figures(trim.parse(write(tmp_path, lines), VDD))


def test_offset_outside_its_window_fails(tmp_path):
    comparator = Comparator(-0.0237, shift=0.02)
    with pytest.raises(TrimError, match="outside"):
        trim.figures(trim.parse(write(tmp_path, decisions(comparator)), VDD))


def test_inverted_trim_polarity_fails(tmp_path):
    comparator = Comparator(-0.0237)
    lines = decisions(comparator)
    swapped = {"read_low": "read_high", "read_high": "read_low"}
    lines = [" ".join([swapped.get(line.split()[0], line.split()[0])] + line.split()[1:]) for line in lines]
    with pytest.raises(TrimError):
        trim.figures(trim.parse(write(tmp_path, lines), VDD))


# broken input

def test_missing_file_fails(tmp_path):
    with pytest.raises(TrimError, match="cannot read"):
        trim.parse(str(tmp_path / "absent.txt"), VDD)


@pytest.mark.parametrize("damage", ["garble", "undecided", "short", "no_chosen", "empty", "code_range"])
def test_damaged_decisions_fail(tmp_path, damage):
    lines = decisions(Comparator(-0.0237))
    if damage == "garble":
        lines[7] = lines[7].replace(lines[7].split()[2], "x1")
    elif damage == "undecided":
        lines[6] = " ".join(lines[6].split()[:3] + ["0.9"])
    elif damage == "short":
        lines = lines[:-3]
    elif damage == "no_chosen":
        lines = [line for line in lines if not line.startswith("chosen")]
    elif damage == "empty":
        lines = []
    else:
        lines = [line.replace("chosen 7", "chosen 17") for line in lines]
    with pytest.raises(TrimError):
        trim.parse(write(tmp_path, lines), VDD)


def test_measured_difference_against_the_commanded_one_fails(tmp_path):
    lines = decisions(Comparator(-0.0237))
    first, second = [number for number, line in enumerate(lines) if line.startswith("read_low")][:2]
    fields = [lines[first].split(), lines[second].split()]
    fields[0][2], fields[1][2] = fields[1][2], fields[0][2]
    lines[first], lines[second] = " ".join(fields[0]), " ".join(fields[1])
    with pytest.raises(TrimError, match="does not rise"):
        trim.figures(trim.parse(write(tmp_path, lines), VDD))
