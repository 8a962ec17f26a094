import pytest

from lovage import trim_rtl
from lovage.trim_rtl import TrimRtlError

GOOD = """case 1 sweep: pretrim 8.40 5.17 -11.05 -30.20 mV, step 1.20 2.30 3.40 4.00 mV, codes 0 5 10 15, expected 0 5 10 15, pass
case 2 random: pretrim 7.20 2.88 -14.45 29.80 mV, step 1.20 2.30 3.40 4.00 mV, codes 1 6 11 x, expected 1 6 11 0; no done, fail
case 3 reset calibrating: pretrim 6.00 0.57 -17.85 25.80 mV, step 1.20 2.30 3.40 4.00 mV, codes 2 7 12 1, expected 2 7 12 1, pass
failures = 1
cases = 3
unknown_outputs = 0
rtl/tb_lovage_trim_search.sv:259: $finish called at 5270000 (1ps)
"""


def test_parse_good():
    assert trim_rtl.parse(GOOD) == {"failures": 1, "cases": 3, "unknown_outputs": 0}


def test_report_order():
    figures = trim_rtl.parse(GOOD)
    assert trim_rtl.report(figures) == ["failures = 1", "cases = 3", "unknown_outputs = 0"]


@pytest.mark.parametrize("old, new", [
    ("failures = 1", "failures = one"),
    ("unknown_outputs = 0", "unknown_outputs = x"),
    ("cases = 3", "cases = -3"),
    ("cases = 3", "cases = 3.0"),
    ("cases = 3", "cases ="),
    (", pass\ncase 2", ", pa\ncase 2"),
    ("case 2 random", "case two random"),
    ("case 3 reset", "case 4 reset"),
    ("failures = 1", "failures = 0"),
    ("cases = 3", "cases = 4"),
    ("unknown_outputs = 0", "unknown_outputs = 0\nunknown_outputs = 0"),
])
def test_parse_garbled(old, new):
    assert old in GOOD
    with pytest.raises(TrimRtlError):
        trim_rtl.parse(GOOD.replace(old, new))


@pytest.mark.parametrize("lines", [0, 1, 3, 4, 5])
def test_parse_short(lines):
    short = "\n".join(GOOD.splitlines()[:lines])
    with pytest.raises(TrimRtlError):
        trim_rtl.parse(short)


def test_missing_tool(monkeypatch, tmp_path):
    monkeypatch.setattr(trim_rtl.shutil, "which", lambda tool: None)
    with pytest.raises(TrimRtlError):
        trim_rtl.run(str(tmp_path))


def test_icarus_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_rtl.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(trim_rtl.FIGURES)
    figures = {name: int(value) for name, value in (line.split(" = ") for line in lines)}
    assert figures["failures"] == 0
    assert figures["cases"] >= 16
    assert figures["unknown_outputs"] == 0
    assert "cases = " in (tmp_path / "trim_rtl.log").read_text()
