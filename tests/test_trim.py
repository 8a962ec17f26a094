from pathlib import Path

import pytest

from lovage import trim
from lovage.offset import OffsetError, bracket_from_decisions
from lovage.trim import TrimError

VDD = 1.8
STEP = 0.0032
TRANSFER = 640.0
CASES = Path(__file__).parent / "cases"
LIBRARIES = {"shim": Path("/opt/ngspice/lib/ngspice/ivlng.so"), "vpi": Path("/opt/ngspice/lib/ngspice/ivlng.vpi"),
             "runtime": Path("/opt/ngspice/lib/ngspice/libvvp.so")}


class Comparator:
    """Sense amplifier of known offsets at dl - dlb (V): the calibration state by code, and the read state
    a shift above it, with a step that grows along the code like the slice's."""

    def __init__(self, calibration_at_zero, shift=0.0015, step=STEP, bow=0.04, gain=0.55, split_ratio=1.3,
                 pedestal=-0.0002):
        self.calibration_at_zero = calibration_at_zero
        self.shift = shift
        self.step = step
        self.bow = bow
        self.gain = gain
        self.split_ratio = split_ratio
        self.pedestal = pedestal

    def calibration(self, code):
        return self.calibration_at_zero + code * self.step * (1 + self.bow * (code - 7.5) / 7.5)

    def read(self, code):
        return self.calibration(code) + self.shift

    def expected_code(self):
        negative = [code for code in range(16) if self.calibration(code) < 0]
        return max(negative) if negative else 0


def latch(high):
    if high is None:
        return "0.12"
    return f"{0.9 if high else -0.9:.4g}"


def dout(high):
    return f"{VDD if high else 0.0:.4g}"


def bisection(label, offset, lower, upper, gain, resolution, pedestal=0.0, split_ratio=1.0, known=None,
              metastable=0.0):
    """Tests that the deck's bisection makes, on a comparator whose measured difference is gain times the
    commanded one plus a pedestal, and whose latch stays open within metastable of the offset."""
    lines = []
    zero, one = False, known is not None
    above = known if known is not None else 0.0
    below = 0.0
    span = upper - lower
    for _ in range(trim.MOST_TESTS):
        edge = 0
        if (zero and one) or (upper - lower) * gain > resolution:
            middle = (lower + upper) / 2
        elif one:
            middle, edge = lower, -1
        else:
            middle, edge = upper, 1
        difference = gain * middle + pedestal
        high = difference > offset
        if abs(difference - offset) < metastable:
            lines.append(f"{label} {middle:.6g} {difference:.6g} {difference * split_ratio:.6g} {latch(None)}")
            break
        lines.append(f"{label} {middle:.6g} {difference:.6g} {difference * split_ratio:.6g} {latch(high)}")
        if high:
            upper, one, above = middle, True, difference
            if edge < 0:
                lower, span = middle - span, 2 * span
        else:
            lower, zero, below = middle, True, difference
            if edge > 0:
                upper, span = middle + span, 2 * span
        if zero and one and above - below <= resolution:
            break
    return lines


def decisions(comparator, code_shift=0, metastable=0.0):
    """Decisions file that the deck writes for the comparator."""
    chosen, trials = trim.successive_approximation(lambda trial: comparator.calibration(trial) < 0)
    lines = [f"search {trial} {-4e-5 if kept else 7e-5:g} {dout(kept)} {latch(kept)}" for trial, kept in trials]
    lines.append(f"chosen {chosen + code_shift}")
    gain = comparator.gain
    plan = {"read_chosen": chosen, "read_low": 0, "read_high": 15, "read_mid": 8}
    far = "read_low" if chosen >= 8 else "read_high"
    for label, code in plan.items():
        if label != "read_chosen" and code == chosen:
            continue
        offset = comparator.read(code)
        resolution = trim.RESOLUTION["read_chosen" if label == "read_chosen" else
                                     "read_mid" if label == "read_mid" else
                                     "read_far" if label == far else "read_near"]
        # a window a little off the offset, as the deck's predictions are
        center = (offset + 0.0007 - comparator.pedestal) / gain
        lines += bisection(label, offset, center - 0.003 / gain, center + 0.003 / gain, gain, resolution,
                           comparator.pedestal, comparator.split_ratio, metastable=metastable)
    step = comparator.step
    known = -4e-5 if chosen > 0 else None
    upper = 0.0 if chosen > 0 else step / TRANSFER
    lines += bisection("cal_chosen", comparator.calibration(chosen), -step / TRANSFER, upper, TRANSFER,
                       trim.RESOLUTION["cal_chosen"], known=known)
    return lines


def write(tmp_path, lines):
    path = tmp_path / "decisions.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def result_of(tmp_path, lines):
    return trim.figures(trim.parse(write(tmp_path, lines), VDD))


# search

@pytest.mark.parametrize("code", range(16))
@pytest.mark.parametrize("fraction", [0.2, 0.8])
def test_search_finds_the_last_negative_code(code, fraction):
    comparator = Comparator(-(code + fraction) * STEP, bow=0.0)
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


# brackets

@pytest.mark.parametrize("pairs", [
    [(0.002, True), (-0.001, False), (0.0005, True), (0.0001, False)],
    [(0.0001, False), (0.0005, True), (-0.001, False), (0.002, True)],
])
def test_bracket_in_either_order(pairs):
    assert bracket_from_decisions(pairs) == (0.0001, 0.0005)


@pytest.mark.parametrize("pairs", [[], [(0.001, True), (0.002, True)], [(0.001, True), (0.002, False)],
                                   [("x", True)], [(0.001, 2)]])
def test_bracket_refuses_what_brackets_nothing(pairs):
    with pytest.raises(OffsetError):
        bracket_from_decisions(pairs)


# figures from a decisions file

@pytest.mark.parametrize("calibration_at_zero, shift", [
    (-0.0237, 0.0015), (-0.0213, -0.0012), (-0.0013, -0.0021), (-0.0493, 0.004), (-0.0139, 0.0024),
    (0.0021, 0.001), (-0.0262, 0.0006)])
def test_figures_of_a_known_comparator(tmp_path, calibration_at_zero, shift):
    comparator = Comparator(calibration_at_zero, shift)
    code = comparator.expected_code()
    result = result_of(tmp_path, decisions(comparator))
    step = (comparator.read(15) - comparator.read(0)) / 15
    assert result.code == code
    assert result.offset_trimmed == pytest.approx(comparator.read(code), abs=trim.RESOLUTION["read_chosen"] / 2)
    assert result.split_trimmed == pytest.approx(comparator.read(code) * 1.3, abs=0.0002)
    assert result.offset_pretrim == pytest.approx(comparator.read(8), abs=trim.RESOLUTION["read_mid"] / 2)
    assert result.offset_calibration == pytest.approx(comparator.calibration(code),
                                                      abs=trim.RESOLUTION["cal_chosen"] / 2)
    assert result.range_low == pytest.approx(comparator.read(0), abs=0.0005)
    assert result.range_high == pytest.approx(comparator.read(15), abs=0.0005)
    assert result.step == pytest.approx(step, rel=0.03)
    assert result.residue_steps == pytest.approx(comparator.read(code) / step, abs=0.05)
    assert result.shift_steps == pytest.approx(shift / step, abs=0.1)


def test_trimmed_offset_is_the_chosen_codes_not_mid_codes(tmp_path):
    comparator = Comparator(-0.0139, 0.0008)
    result = result_of(tmp_path, decisions(comparator))
    assert comparator.expected_code() == 4
    assert abs(result.offset_trimmed - result.offset_pretrim) > 10 * STEP / 4
    assert abs(result.offset_trimmed) < STEP


def test_mid_code_chosen_measures_mid_code_once(tmp_path):
    comparator = Comparator(-0.0262, 0.0006)
    assert comparator.expected_code() == 8
    lines = decisions(comparator)
    assert not any(line.startswith("read_mid") for line in lines)
    result = result_of(tmp_path, lines)
    assert result.offset_pretrim == result.offset_trimmed
    duplicate = [line.replace("read_chosen", "read_mid") for line in lines if line.startswith("read_chosen")]
    with pytest.raises(TrimError, match="chosen code is 8"):
        result_of(tmp_path, lines + duplicate)


def test_code_zero_has_no_search_point_for_calibration(tmp_path):
    comparator = Comparator(0.0021, 0.001)
    assert comparator.expected_code() == 0
    result = result_of(tmp_path, decisions(comparator))
    assert result.range_low == result.offset_trimmed
    assert result.offset_calibration == pytest.approx(0.0021, abs=trim.RESOLUTION["cal_chosen"] / 2)


def test_search_cycle_at_the_chosen_code_closes_the_calibration_bracket(tmp_path):
    comparator = Comparator(-0.02254, 0.0015)
    lines = decisions(comparator)
    assert comparator.expected_code() == 7
    calibration = [line for line in lines if line.startswith("cal_chosen")]
    assert all(float(line.split()[4]) < 0 for line in calibration)
    result = result_of(tmp_path, lines)
    assert -trim.RESOLUTION["cal_chosen"] < result.offset_calibration < 0
    assert result.offset_calibration == pytest.approx(comparator.calibration(7), abs=trim.RESOLUTION["cal_chosen"])


def test_report_prints_the_trimmed_magnitude_and_signed_figures(tmp_path):
    comparator = Comparator(-0.0213, -0.0012)
    lines = dict(line.split(" = ") for line in trim.report(result_of(tmp_path, decisions(comparator))))
    assert float(lines["offset_trimmed_mv"]) == pytest.approx(abs(float(lines["offset_read_mv"])))
    assert float(lines["offset_read_mv"]) < 0
    assert float(lines["split_trimmed_mv"]) < float(lines["offset_read_mv"])
    assert float(lines["residue_steps"]) < 0
    assert float(lines["residue_magnitude_steps"]) == pytest.approx(-float(lines["residue_steps"]), abs=1e-3)
    assert float(lines["step_mv"]) == pytest.approx(3.2, rel=0.05)


def test_chosen_code_that_the_decisions_do_not_lead_to_fails(tmp_path):
    lines = decisions(Comparator(-0.0237))
    lines = [f"chosen {int(line.split()[1]) + 1}" if line.startswith("chosen") else line for line in lines]
    with pytest.raises(TrimError, match="lead to code"):
        result_of(tmp_path, lines)


def test_offset_outside_its_window_fails(tmp_path):
    lines = decisions(Comparator(-0.0237))
    lines = [line for line in lines if not (line.startswith("read_chosen") and float(line.split()[4]) < 0)]
    with pytest.raises(TrimError, match="outside"):
        result_of(tmp_path, lines)


@pytest.mark.parametrize("label", ["read_chosen", "read_mid", "cal_chosen"])
def test_bracket_wider_than_its_resolution_fails(tmp_path, label):
    lines = decisions(Comparator(-0.0237))
    tests = [number for number, line in enumerate(lines) if line.startswith(label)]
    del lines[tests[-1]]
    with pytest.raises(TrimError, match="wider than"):
        result_of(tmp_path, lines)


def test_far_end_keeps_a_coarser_resolution_than_the_chosen_code(tmp_path):
    comparator = Comparator(-0.0237)
    lines = decisions(comparator)
    far = [line for line in lines if line.startswith("read_high")]
    bracket = bracket_from_decisions([(float(line.split()[2]), float(line.split()[4]) > 0) for line in far])
    assert trim.RESOLUTION["read_chosen"] < bracket[1] - bracket[0] <= trim.RESOLUTION["read_far"]
    result_of(tmp_path, lines)
    swapped = [line.replace("read_high", "read_chosen") if line.startswith("read_high") else
               line.replace("read_chosen", "read_high") if line.startswith("read_chosen") else line
               for line in lines]
    with pytest.raises(TrimError, match="wider than"):
        result_of(tmp_path, swapped)


def test_inverted_trim_polarity_fails(tmp_path):
    lines = decisions(Comparator(-0.0237))
    swapped = {"read_low": "read_high", "read_high": "read_low"}
    lines = [" ".join([swapped.get(line.split()[0], line.split()[0])] + line.split()[1:]) for line in lines]
    with pytest.raises(TrimError):
        result_of(tmp_path, lines)


# decisions at the threshold

def test_open_latch_is_a_point_at_the_threshold(tmp_path):
    comparator = Comparator(-0.0237, 0.0015)
    lines = decisions(comparator, metastable=0.0002)
    open_labels = {line.split()[0] for line in lines if line.split()[-1] == "0.12"}
    assert {"read_chosen", "read_mid"} <= open_labels
    code = comparator.expected_code()
    result = result_of(tmp_path, lines)
    assert result.offset_trimmed == pytest.approx(comparator.read(code), abs=0.0002)
    assert result.offset_pretrim == pytest.approx(comparator.read(8), abs=0.0002)


def test_open_latch_outside_the_decided_bracket_fails(tmp_path):
    lines = decisions(Comparator(-0.0237))
    first = next(number for number, line in enumerate(lines) if line.startswith("read_mid"))
    lines[first] = " ".join(lines[first].split()[:4] + ["0.12"])
    with pytest.raises(TrimError, match="did not resolve"):
        result_of(tmp_path, lines)


def test_two_open_latches_further_apart_than_the_resolution_fail():
    points = [trim.Point(-0.01, -0.002, 0.0, False), trim.Point(-0.001, -0.0003, 0.0, None),
              trim.Point(0.001, 0.0003, 0.0, None), trim.Point(0.01, 0.002, 0.0, True)]
    assert trim.threshold(points, "read_mid", 0.0006).offset == pytest.approx(0.0)
    with pytest.raises(TrimError, match="wider than"):
        trim.threshold(points, "read_mid", trim.RESOLUTION["read_mid"])


def test_search_trial_with_an_open_latch_follows_dout(tmp_path):
    # code 7 sits 1 uV below the threshold, where the unpulled difference of the model is
    comparator = Comparator(0.0)
    comparator = Comparator(-comparator.calibration(7) - 1e-6)
    lines = decisions(comparator)
    assert comparator.expected_code() == 7
    search = [number for number, line in enumerate(lines) if line.startswith("search")]
    assert lines[search[-1]].split()[1] == "7"
    lines[search[-1]] = "search 7 0 1.2 0.12"
    record = trim.parse(write(tmp_path, lines), VDD)
    assert record.trials[-1] == (7, True) and record.at_threshold == {7}
    result = trim.figures(record)
    assert result.code == 7
    assert result.offset_calibration == 0.0


def test_search_trial_with_an_open_latch_and_a_low_dout_drops_the_bit(tmp_path):
    lines = decisions(Comparator(-0.0237))
    search = [number for number, line in enumerate(lines) if line.startswith("search")]
    lines[search[-1]] = " ".join(lines[search[-1]].split()[:3] + ["0.4", "0.12"])
    with pytest.raises(TrimError, match="lead to code 6"):
        result_of(tmp_path, lines)


def test_too_many_tests_fail(tmp_path):
    lines = decisions(Comparator(-0.0237))
    first = next(line for line in lines if line.startswith("read_chosen"))
    lines += [first] * trim.MOST_TESTS
    with pytest.raises(TrimError, match="more than"):
        trim.parse(write(tmp_path, lines), VDD)


# broken input

def test_missing_file_fails(tmp_path):
    with pytest.raises(TrimError, match="cannot read"):
        trim.parse(str(tmp_path / "absent.txt"), VDD)


@pytest.mark.parametrize("damage", ["garble", "undecided", "unresolved", "disagree", "short_search", "no_chosen",
                                    "empty", "code_range", "fields"])
def test_damaged_decisions_fail(tmp_path, damage):
    lines = decisions(Comparator(-0.0237))
    reads = [number for number, line in enumerate(lines) if line.startswith("read_")]
    if damage == "garble":
        lines[reads[1]] = lines[reads[1]].replace(lines[reads[1]].split()[2], "x1")
    elif damage == "undecided":
        lines[1] = " ".join(lines[1].split()[:3] + ["0.9", lines[1].split()[4]])
    elif damage == "unresolved":
        lines[reads[0]] = " ".join(lines[reads[0]].split()[:4] + ["0.12"])
    elif damage == "disagree":
        fields = lines[1].split()
        lines[1] = " ".join(fields[:4] + [f"{-float(fields[4]):g}"])
    elif damage == "short_search":
        lines = lines[1:]
    elif damage == "no_chosen":
        lines = [line for line in lines if not line.startswith("chosen")]
    elif damage == "empty":
        lines = []
    elif damage == "code_range":
        lines = [line.replace("chosen 7", "chosen 17") for line in lines]
    else:
        lines[reads[0]] = " ".join(lines[reads[0]].split()[:4])
    with pytest.raises(TrimError):
        result_of(tmp_path, lines)


def test_measured_difference_against_the_commanded_one_fails(tmp_path):
    lines = decisions(Comparator(-0.0237))
    first, second = [number for number, line in enumerate(lines) if line.startswith("read_low")][:2]
    fields = [lines[first].split(), lines[second].split()]
    fields[0][2], fields[1][2] = fields[1][2], fields[0][2]
    lines[first], lines[second] = " ".join(fields[0]), " ".join(fields[1])
    with pytest.raises(TrimError, match="does not rise"):
        result_of(tmp_path, lines)


# deck

def test_every_offset_is_taken_at_the_amplifier_inputs():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_VDDC": "1.5", "SIGNOFF_DIR": "."}
    lines = trim.search_deck(env, LIBRARIES).splitlines() + trim.deck(env, 7, 0.0016).splitlines()
    assert "meas tran dl_at find v(xslice.dl) at=$&tsae" in lines
    assert "meas tran dlb_at find v(xslice.dlb) at=$&tsae" in lines
    assert "let difference = dl_at - dlb_at" in lines
    echoes = [line for line in lines if line.startswith("echo") and "decisions.txt" in line]
    labels = {line.split()[1] for line in echoes}
    assert labels == {"search", "chosen", *trim.LABELS}
    assert all("$&difference" in line for line in echoes if not line.startswith("echo chosen"))
    measures = {line for line in lines if line.startswith("let difference")} - {"let difference = 0"}
    assert measures == {"let difference = dl_at - dlb_at"}


def test_an_extracted_slice_is_probed_by_its_flat_names():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_VDDC": "1.5", "SIGNOFF_DIR": "."}
    hierarchical = trim.deck(env, 7, 0.0016) + trim.search_deck(env, LIBRARIES)
    flat = trim.deck(env, 7, 0.0016, flat=True) + trim.search_deck(env, LIBRARIES, flat=True)
    assert "v(xslice.xsa.setb)" in hierarchical and "v(xslice.xsa_setb)" not in hierarchical
    assert "v(xslice.xsa_setb)" in flat and "xslice.xsa." not in flat
    assert "v(xslice.dl)" in flat


def test_windows_after_the_chosen_code_use_the_measured_gain():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_VDDC": "1.5", "SIGNOFF_DIR": "."}
    lines = trim.deck(env, 7, 0.0016).splitlines()
    start = lines.index("let gain = (highdifference - lowdifference) / (highest - lowest)")
    assert lines.index("let lowest = 1e3") < start
    windows = [line for line in lines[start:] if line.startswith(("let lower = chosen", "let upper = chosen"))]
    assert len(windows) == 6 and all(line.endswith("/ gain") for line in windows)
    narrow = [line for line in lines[start:] if line.startswith("let narrow")]
    assert all("* gain le" in line for line in narrow if "650" not in line)


def test_open_latch_closes_the_bisection_on_itself():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_VDDC": "1.5", "SIGNOFF_DIR": "."}
    lines = trim.deck(env, 7, 0.0016).splitlines()
    checks = [number for number, line in enumerate(lines) if line == f"if abs(latch) lt {trim.UNDECIDED * 1.8:g}"]
    assert len(checks) == 7
    assert lines[checks[0] + 1:checks[0] + 7] == ["let lower = middle", "let upper = middle", "let zero = 1",
                                                  "let one = 1", "let below = difference", "let above = difference"]


def test_near_window_spans_the_step_ratio():
    # a near-side step from STEP_RATIO to its inverse of the far side's, plus the margin
    assert trim.STEP_RATIO <= 0.55
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_VDDC": "1.5", "SIGNOFF_DIR": "."}
    lines = trim.deck(env, 7, 0.0016).splitlines()
    assert f"let bent = step * {trim.STEP_RATIO:g}" in lines
    assert f"let wide = step / {trim.STEP_RATIO:g}" in lines


def test_flatness_comes_from_the_netlist():
    schematic = ".subckt lovage_slice a b\nxsa a b lovage_senseamp\n.ends\n.subckt lovage_senseamp a b\n.ends\n"
    extracted = "* extracted\n.subckt lovage_slice a b\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    assert not trim.netlist_is_flat(schematic)
    assert trim.netlist_is_flat(extracted)
    with pytest.raises(TrimError, match="no lovage_slice"):
        trim.netlist_is_flat(".subckt something a b\n.ends\n")


def test_calibration_releases_the_precharge_as_a_read_does():
    read = trim.read_state(1.8)
    calibration = trim.calibration_state(1.8)
    assert read[0] == "alter vcal dc = 0" and calibration[0] == "alter vcal dc = 1.8"
    assert read[1:] == calibration[1:]
    assert any(line.startswith("alter @vpre_b[pwl] = [ 0 0 ") and line.endswith(" 1.8 ]") for line in calibration)
    assert not any(line == "alter @vpre_b[pwl] = [ 0 0 1 0 ]" for line in calibration)


def test_slice_drive_keeps_the_alterable_sources():
    ports = ["rdc0", "pre_b0", "sel_b0", "sel_b3", "pre_b", "sae", "cal", "trim3", "dout"]
    lines = trim.slice_by_phases(1.8)
    names = {line.split()[0] for line in lines}
    assert {"vpre_b", "vsae", "vcal", "vtrim0", "vtrim3"} <= names
    instance = " ".join(line.lstrip("+ ") for line in lines if line.startswith(("xslice", "+")))
    for port in ports:
        assert f" {port} " in f" {instance} "
    assert instance.split()[-1] == "lovage_slice"


# search by cosimulation

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8",
       "SIGNOFF_VDDC": "1.5", "SIGNOFF_DIR": "."}


def logic_lines(trials, done, shift=0.0):
    """The logic's own record of (code, dout) decisions, each on the edge that ends its calibration cycle."""
    lines = []
    for cycle, (code, kept) in enumerate(trials):
        time = (trim.edge(trim.CALIBRATION_EDGES[cycle] + 1) + trim.BRIDGE_DELAY + shift) * 1e9
        lines.append(f"decision {time:.4f} {code} {int(kept)}")
    return lines + [f"done {time + 0.001:.4f} {done}"]


def slice_lines(trials, chosen, open_code=None):
    """Search lines of the decisions file for the slice's (code, decision) trials."""
    return [f"search {code} 0.0016 {dout(kept)} {latch(None if code == open_code else kept)}"
            for code, kept in trials] + [f"chosen {chosen}"]


def checked(tmp_path, logic, decisions):
    (tmp_path / "search.txt").write_text("\n".join(logic) + "\n")
    (tmp_path / "decisions.txt").write_text("\n".join(decisions) + "\n")
    record = trim.parse(tmp_path / "decisions.txt", VDD)
    return trim.check_search(record, trim.parse_search_log(tmp_path / "search.txt"))


def searched(threshold):
    """Trials and code of a search on a calibration offset that is negative below the threshold code."""
    code, trials = trim.successive_approximation(lambda trial: trial < threshold)
    return trials, code


def test_logic_record_of_a_run_is_read():
    log = trim.parse_search_log(CASES / "trim_search_log.txt")
    assert [(sampled.code, sampled.dout) for sampled in log.decisions] == [(8, True), (12, False), (10, True),
                                                                         (11, False)]
    assert log.decisions[0].time == pytest.approx(trim.edge(3) + trim.BRIDGE_DELAY, abs=2 * trim.MAX_STEP)
    assert log.done == 10


def test_logic_agrees_with_the_slice_and_the_replay_on_a_run():
    record = trim.parse(CASES / "trim_search_decisions.txt", VDD)
    assert trim.check_search(record, trim.parse_search_log(CASES / "trim_search_log.txt")) == 10


@pytest.mark.parametrize("threshold", [0, 1, 6, 9, 15, 16])
def test_logic_that_searches_as_the_tested_search_passes(tmp_path, threshold):
    trials, code = searched(threshold)
    assert checked(tmp_path, logic_lines(trials, code), slice_lines(trials, code)) == code


@pytest.mark.parametrize("damage, message", [
    ("dout x", "sampled dout = x"), ("dout z", "sampled dout = z"), ("code x", "unreadable"),
    ("no done", "never raised done"), ("two done", "unreadable"), ("garbled", "unreadable"), ("absent", "cannot read")])
def test_damaged_logic_record_fails(tmp_path, damage, message):
    trials, code = searched(6)
    lines = logic_lines(trials, code)
    if damage.startswith("dout"):
        lines[1] = " ".join(lines[1].split()[:3] + [damage[-1]])
    elif damage == "code x":
        fields = lines[2].split()
        lines[2] = " ".join(fields[:2] + ["x"] + fields[3:])
    elif damage == "no done":
        lines = lines[:-1]
    elif damage == "two done":
        lines.append(lines[-1])
    elif damage == "garbled":
        lines[0] = lines[0].replace("decision", "decided")
    path = tmp_path / "search.txt"
    if damage != "absent":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TrimError, match=message):
        trim.parse_search_log(path)


def test_logic_that_keeps_the_wrong_branch_fails_the_replay(tmp_path):
    # the logic of the planted fault keeps a bit where dout = 0, so it tries codes no search from the MSB tries
    code, trials = 0, []
    for bit in reversed(range(trim.BITS)):
        trial = code | (1 << bit)
        kept = trial < 6
        trials.append((trial, kept))
        if not kept:
            code = trial
    with pytest.raises(TrimError, match="a search from the MSB tries"):
        checked(tmp_path, logic_lines(trials, code), slice_lines(trials, code))


def test_code_left_on_trim_that_the_replay_does_not_reach_fails(tmp_path):
    trials, code = searched(6)
    with pytest.raises(TrimError, match="the tested search reaches code 5"):
        checked(tmp_path, logic_lines(trials, code + 1), slice_lines(trials, code + 1))


@pytest.mark.parametrize("missing", ["logic", "slice"])
def test_missing_decision_fails(tmp_path, missing):
    trials, code = searched(6)
    logic, decisions = logic_lines(trials, code), slice_lines(trials, code)
    if missing == "logic":
        del logic[-2]
    else:
        del decisions[-2]
    with pytest.raises(TrimError, match="where the search makes 4"):
        checked(tmp_path, logic, decisions)


def test_undecided_latch_follows_the_dout_that_the_logic_sampled(tmp_path):
    trials, code = searched(6)
    assert trials[-1] == (5, True)
    decisions = slice_lines(trials, code, open_code=5)
    assert checked(tmp_path, logic_lines(trials, code), decisions) == 5
    assert trim.parse(tmp_path / "decisions.txt", VDD).at_threshold == {5}


def test_undecided_latch_with_another_dout_than_the_logics_fails(tmp_path):
    trials, code = searched(6)
    decisions = slice_lines(trials, code, open_code=5)
    decisions[3] = " ".join(decisions[3].split()[:3] + ["0.2", "0.12"])
    with pytest.raises(TrimError, match="sampled dout = 1, but the slice decided 0"):
        checked(tmp_path, logic_lines(trials, code), decisions)


def test_dout_that_disagrees_with_a_decided_latch_fails(tmp_path):
    trials, code = searched(6)
    logic = logic_lines(trials, code)
    logic[1] = " ".join(logic[1].split()[:3] + ["0"])
    with pytest.raises(TrimError, match="cycle 2 at code 4: the logic sampled dout = 0"):
        checked(tmp_path, logic, slice_lines(trials, code))


def test_code_on_the_pins_that_the_logic_did_not_present_fails(tmp_path):
    trials, code = searched(6)
    decisions = slice_lines(trials, code)
    decisions[2] = decisions[2].replace("search 6", "search 7")
    with pytest.raises(TrimError, match="pins held code 7"):
        checked(tmp_path, logic_lines(trials, code), decisions)


def test_decision_off_the_edge_of_its_calibration_cycle_fails(tmp_path):
    trials, code = searched(6)
    with pytest.raises(TrimError, match="not on the edge"):
        checked(tmp_path, logic_lines(trials, code, shift=trim.CLOCK), slice_lines(trials, code))


def test_pins_that_do_not_hold_the_logics_final_code_fail(tmp_path):
    trials, code = searched(6)
    with pytest.raises(TrimError, match="pins held code 4"):
        checked(tmp_path, logic_lines(trials, code), slice_lines(trials, 4))


def test_both_decks_place_the_kit_devices_alike():
    # the runs draw the same mismatch only if their subcircuit instances come in the same order
    def instances(text):
        lines, instance = [], False
        for line in text.splitlines():
            instance = line.startswith("x") or (instance and line.startswith("+"))
            if instance:
                lines.append(line)
        return lines
    search = instances(trim.search_deck(ENV, LIBRARIES))
    assert search == instances(trim.deck(ENV, 7, 0.0016)) and len(search) > 20
    assert "xdtrim3 trim3_src trim3 vdd 0 bench_drive" in search and search[-3].startswith("xslice ")


def test_search_deck_drives_the_trim_pins_from_the_logic():
    lines = trim.search_deck(ENV, LIBRARIES).splitlines()
    assert not any(line.startswith("vtrim") for line in lines)
    assert "atrim [trim0_logic trim1_logic trim2_logic trim3_logic] [trim0_src trim1_src trim2_src trim3_src]" \
           " out_of_logic" in lines
    assert "asearch [clk_logic rst_logic start_logic dout_logic] [trim3_logic trim2_logic trim1_logic trim0_logic]" \
           " search" in lines
    assert "abridge [clk rst start dout] [clk_logic rst_logic start_logic dout_logic] into_logic" in lines
    assert {f"xdtrim{bit} trim{bit}_src trim{bit} vdd 0 bench_drive" for bit in range(4)} <= set(lines)
    model = " ".join(line for line in lines if line.startswith((".model search", "+ lib_args")))
    assert str(LIBRARIES["shim"]) in model and f'sim_args=["{trim.IMAGE}"]' in model
    assert str(LIBRARIES["runtime"]) in model and str(LIBRARIES["vpi"]) in model


def test_every_bridge_has_its_own_delays():
    lines = trim.search_deck(ENV, LIBRARIES).splitlines()
    models = {line.split()[1]: line for line in lines if line.startswith(".model")}
    bridge = trim.seconds(trim.BRIDGE_DELAY)
    assert f"rise_delay={bridge} fall_delay={bridge}" in models["into_logic"]
    assert "in_low=0.9 in_high=0.9" in models["into_logic"]
    edge = trim.seconds(trim.LOGIC_EDGE)
    assert f"t_rise={edge} t_fall={edge}" in models["out_of_logic"]
    assert any(line.endswith(f"delay={trim.seconds(trim.LOGIC_DELAY)}") for line in lines if line.startswith("+"))
    assert all(delay != 1e-9 for delay in (trim.BRIDGE_DELAY, trim.LOGIC_DELAY, trim.LOGIC_EDGE))


def test_search_samples_on_the_edges_that_end_calibration_cycles():
    lines = trim.search_deck(ENV, LIBRARIES).splitlines()
    samples = [line.split("at=")[1] for line in lines if line.startswith("meas tran decision")]
    assert samples == [trim.seconds(trim.edge(first + 1)) for first in trim.CALIBRATION_EDGES]
    sae = next(line for line in lines if line.startswith("vsae")).split("(")[1].rstrip(")").split()
    assert float(sae[2]) == pytest.approx(trim.edge(2) + trim.SAE_READ)
    assert float(sae[2]) + float(sae[3]) + float(sae[5]) == pytest.approx(trim.edge(3) + trim.HOLD)
    assert float(sae[6]) == pytest.approx(2 * trim.CLOCK)
    clock = next(line for line in lines if line.startswith("vclk")).split("(")[1].rstrip(")").split()
    assert float(clock[2]) + float(clock[3]) / 2 == pytest.approx(trim.edge(0))
    assert float(clock[6]) == pytest.approx(trim.CLOCK)
    # the latch has the bisections' time to decide before the logic samples dout
    assert trim.CLOCK - trim.SAE_READ > trim.STOP - trim.SAE_READ


def test_search_deck_keeps_trtol_and_lists_the_mismatch_before_its_run():
    search = trim.search_deck(ENV, LIBRARIES).splitlines()
    offset = trim.deck(ENV, 7, 0.0016).splitlines()
    assert search.index("set xtrtol=7") < search.index(f"show m : delvto > {trim.MISMATCH_FILES[0]}") \
        < next(number for number, line in enumerate(search) if line.startswith("tran "))
    assert f"show m : delvto > {trim.MISMATCH_FILES[1]}" in offset
    assert "let code = 7" in offset and "let unpulled = 0.0016" in offset


def test_final_code_is_read_at_the_last_point_of_the_run():
    lines = trim.search_deck(ENV, LIBRARIES).splitlines()
    final = lines[lines.index("let last = length(time) - 1"):]
    assert [line for line in final if line.startswith("let pin")] == [f"let pin{bit} = v(trim{bit})[last]"
                                                                     for bit in range(4)]
    assert "echo chosen $&trial >> decisions.txt" in final


# tools

def fake_tools(tmp_path, monkeypatch, present):
    for name in ("bin/ngspice", "bin/vvp", "bin/iverilog", *present):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("")
    monkeypatch.setattr(trim.shutil, "which", lambda tool: str(tmp_path / "bin" / tool))


def test_tools_found_in_the_install(tmp_path, monkeypatch):
    fake_tools(tmp_path, monkeypatch, ["lib/ngspice/ivlng.so", "lib/ngspice/ivlng.vpi", "lib/libvvp.so"])
    libraries = trim.cosimulation_libraries()
    assert libraries["shim"] == tmp_path / "lib/ngspice/ivlng.so"
    assert libraries["runtime"] == tmp_path / "lib/libvvp.so"


@pytest.mark.parametrize("tool", ["iverilog", "vvp", "ngspice"])
def test_missing_tool_fails(monkeypatch, tool):
    which = trim.shutil.which
    monkeypatch.setattr(trim.shutil, "which", lambda name: None if name == tool else which(name))
    with pytest.raises(TrimError, match=f"{tool} is not on PATH"):
        trim.cosimulation_libraries()


@pytest.mark.parametrize("absent", ["ivlng.so", "ivlng.vpi", "libvvp.so"])
def test_missing_library_fails(tmp_path, monkeypatch, absent):
    present = [f"lib/ngspice/{name}" for name in ("ivlng.so", "ivlng.vpi", "libvvp.so") if name != absent]
    fake_tools(tmp_path, monkeypatch, present)
    with pytest.raises(TrimError, match=absent):
        trim.cosimulation_libraries()


def test_search_and_its_wrapper_compile(tmp_path):
    trim.compile_search(tmp_path)
    assert (tmp_path / trim.IMAGE).stat().st_size > 0


def test_failed_compile_fails(tmp_path, monkeypatch):
    (tmp_path / "broken.v").write_text("module lovage_trim_cosim (input clk);\n  wire\nendmodule\n")
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    monkeypatch.setattr(trim, "SOURCES", ("broken.v",))
    with pytest.raises(TrimError, match="iverilog failed"):
        trim.compile_search(tmp_path)
    assert (tmp_path / "search.compile.log").read_text()


@pytest.mark.parametrize("output", ["Cannot open shared library /lib/ivlng.so: not found\n",
                                    "Instance: asearch Message: Warning: mismatched XSPICE/co-simulator input counts:"
                                    " 4/0.\n",
                                    "Icarus shim failed to load VVP library\n"])
def test_logic_that_does_not_run_fails(tmp_path, monkeypatch, output):
    monkeypatch.setattr(trim.subprocess, "run", lambda *args, **kwargs: trim.subprocess.CompletedProcess(
        args, 0, stdout="ngspice-45 done\n", stderr=output))
    with pytest.raises(TrimError, match="did not run"):
        trim.simulate(str(tmp_path), "search")


def test_failed_measure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim.subprocess, "run", lambda *args, **kwargs: trim.subprocess.CompletedProcess(
        args, 0, stdout=" meas tran pin0 find v(trim0) at=4.65e-08 failed!\n",
        stderr="Error: measure  pin0  find(AT) : out of interval\n"))
    with pytest.raises(TrimError, match="ngspice failed"):
        trim.simulate(str(tmp_path), "search")


def test_runs_with_different_mismatch_fail(tmp_path):
    listing = " BSIM4v5: Berkeley Short Channel IGFET Model-4\n     delvto   0.055086   -0.00357658\n"
    for name in trim.MISMATCH_FILES:
        (tmp_path / name).write_text(listing)
    trim.same_mismatch(str(tmp_path))
    (tmp_path / trim.MISMATCH_FILES[1]).write_text(listing.replace("0.055086", "0.041377"))
    with pytest.raises(TrimError, match="different mismatch"):
        trim.same_mismatch(str(tmp_path))
    (tmp_path / trim.MISMATCH_FILES[1]).write_text("")
    with pytest.raises(TrimError, match="lists no device"):
        trim.same_mismatch(str(tmp_path))
