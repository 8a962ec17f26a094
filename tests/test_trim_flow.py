import pytest

from lovage import trim_flow
from lovage.trim_flow import TrimFlowError

SETUP = "worst slack max 3.2568\n"
HOLD = "worst slack min 0.2718\n"

CONSTRAINTS = """###############################################################################
# Created by write_sdc
###############################################################################
current_design lovage_trim_search
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_load -pin_load 0.0100 [get_ports {cal}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
"""

SPLIT_CONSTRAINTS = """set_timing_derate -cell_delay -clock -rise -early 0.9500
set_timing_derate -cell_delay -clock -fall -early 0.9500
set_timing_derate -cell_delay -early -data 0.9500
set_timing_derate -net_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -late -clock 1.0500
set_timing_derate -net_delay -late -data 1.0500
set_timing_derate -cell_check -late 1.1000
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
Total wire length = 2212 um.
"""

DRC = """violation type: Short
	srcs: net12 net40
	bbox = ( 21.1, 30.2 ) - ( 21.3, 30.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net7 net9
	bbox = ( 11.1, 40.2 ) - ( 11.3, 40.4 ) on Layer met2
"""


def test_parse_slack_good():
    assert trim_flow.parse_slack(SETUP, "max") == pytest.approx(3.2568)
    assert trim_flow.parse_slack(HOLD, "min") == pytest.approx(0.2718)
    assert trim_flow.parse_slack("worst slack min -0.0312\n", "min") == pytest.approx(-0.0312)


@pytest.mark.parametrize("text, side", [
    ("worst slack max INF\n", "max"),
    ("worst slack max 3.25ns\n", "max"),
    ("worst slack max\n", "max"),
    ("worst slack max 3.2568\n", "min"),
    ("worst slack max 3.2568\nworst slack max 3.1000\n", "max"),
    ("Error: no design linked\n", "max"),
    ("worst slack max 3.2568\nwarning: unannotated nets\n", "max"),
])
def test_parse_slack_garbled(text, side):
    with pytest.raises(TrimFlowError):
        trim_flow.parse_slack(text, side)


@pytest.mark.parametrize("text", ["", "\n", "worst slack", "worst slack ma"])
def test_parse_slack_short(text):
    with pytest.raises(TrimFlowError):
        trim_flow.parse_slack(text, "max")


def test_parse_check_setup():
    trim_flow.parse_check_setup("")
    with pytest.raises(TrimFlowError):
        trim_flow.parse_check_setup("Warning: There are 2 unconstrained endpoints.\n  done\n  cal\n")


def test_parse_derate_good():
    assert trim_flow.parse_derate(CONSTRAINTS) == 5
    assert trim_flow.parse_derate(SPLIT_CONSTRAINTS) == 5


@pytest.mark.parametrize("old, new", [
    ("-early 0.9500", "-early 0.9700"),
    ("-late 1.0500", "-late 1.0500x"),
    ("-late 1.0500", "-late"),
    ("-early 0.9500", "-early -late 0.9500"),
    ("-early 0.9500", "-min 0.9500"),
    ("-early 0.9500", "-early 1.0500"),
])
def test_parse_derate_garbled(old, new):
    assert old in CONSTRAINTS
    with pytest.raises(TrimFlowError):
        trim_flow.parse_derate(CONSTRAINTS.replace(old, new))


@pytest.mark.parametrize("drop", [
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -late 1.0500\n",
])
def test_parse_derate_one_sided(drop):
    with pytest.raises(TrimFlowError):
        trim_flow.parse_derate(CONSTRAINTS.replace(drop, ""))


def test_parse_derate_partial_cover():
    with pytest.raises(TrimFlowError):
        trim_flow.parse_derate(SPLIT_CONSTRAINTS.replace("set_timing_derate -net_delay -late -data 1.0500\n", ""))


@pytest.mark.parametrize("lines", [0, 5, 8])
def test_parse_derate_short(lines):
    with pytest.raises(TrimFlowError):
        trim_flow.parse_derate("\n".join(CONSTRAINTS.splitlines()[:lines]))


def test_parse_route_good():
    assert trim_flow.parse_route(ROUTE_LOG, "") == 0
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
    assert trim_flow.parse_route(log, DRC) == 2


@pytest.mark.parametrize("log, drc", [
    (ROUTE_LOG, DRC),
    (ROUTE_LOG.replace("= 0.", "= none."), ""),
    (ROUTE_LOG.replace("Number of violations = 12.\n", "").replace("= 0.", "= zero."), ""),
    (ROUTE_LOG.replace("= 0.", "= 2."), DRC.replace("violation type: Short", "violation: Short")),
])
def test_parse_route_garbled(log, drc):
    with pytest.raises(TrimFlowError):
        trim_flow.parse_route(log, drc)


@pytest.mark.parametrize("lines", [0, 1, 2, 4])
def test_parse_route_short(lines):
    with pytest.raises(TrimFlowError):
        trim_flow.parse_route("\n".join(ROUTE_LOG.splitlines()[:lines]), "")


def write_reports(folder, setup=None, hold=None):
    setup = setup or {"slow": "worst slack max 3.2568\n", "fast": "worst slack max 6.3699\n"}
    hold = hold or {"slow": "worst slack min 0.8317\n", "fast": "worst slack min 0.2718\n"}
    for corner in trim_flow.CORNERS:
        reports = folder / "timing" / corner
        reports.mkdir(parents=True)
        (reports / "check_setup.rpt").write_text("")
        (reports / "setup.rpt").write_text(setup[corner])
        (reports / "hold.rpt").write_text(hold[corner])
        (reports / "constraints.sdc").write_text(CONSTRAINTS)
    for kind, name, text in (("logs", "5_2_route.log", ROUTE_LOG), ("reports", "5_route_drc.rpt", "")):
        path = folder / "orfs" / kind / trim_flow.STOCK_FOLDER / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_collect(tmp_path):
    write_reports(tmp_path)
    figures = trim_flow.collect(tmp_path)
    assert trim_flow.report(figures) == [
        "setup_slack_ns = 3.2568",
        "hold_slack_ns = 0.2718",
        "route_violations = 0",
        "derate_pct = 5",
    ]


@pytest.mark.parametrize("name", ["check_setup.rpt", "setup.rpt", "hold.rpt", "constraints.sdc"])
def test_collect_missing_report(tmp_path, name):
    write_reports(tmp_path)
    (tmp_path / "timing" / "fast" / name).unlink()
    with pytest.raises(TrimFlowError):
        trim_flow.collect(tmp_path)


def test_collect_missing_route_report(tmp_path):
    write_reports(tmp_path)
    (tmp_path / "orfs" / "reports" / trim_flow.STOCK_FOLDER / "5_route_drc.rpt").unlink()
    with pytest.raises(TrimFlowError):
        trim_flow.collect(tmp_path)


def test_collect_different_derates(tmp_path):
    write_reports(tmp_path)
    sdc = tmp_path / "timing" / "slow" / "constraints.sdc"
    sdc.write_text(CONSTRAINTS.replace("0.9500", "0.9000").replace("1.0500", "1.1000"))
    with pytest.raises(TrimFlowError):
        trim_flow.collect(tmp_path)


def test_missing_tool(monkeypatch, tmp_path):
    monkeypatch.setattr(trim_flow.shutil, "which", lambda tool: None)
    with pytest.raises(TrimFlowError):
        trim_flow.run(str(tmp_path))


def fake_flow(monkeypatch, tmp_path, text):
    """Stands a shell script with text in for the flow, with every tool and folder present."""
    script = tmp_path / "flow.sh"
    script.write_text(text)
    monkeypatch.setattr(trim_flow.shutil, "which", lambda tool: "/usr/bin/" + tool)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(trim_flow, "SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


def test_failing_flow(monkeypatch, tmp_path, capsys):
    fake_flow(monkeypatch, tmp_path, "echo 'trim_flow: the flow failed' >&2\nexit 2\n")
    assert trim_flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "the flow failed" in captured.err


def test_flow_without_reports(monkeypatch, tmp_path, capsys):
    fake_flow(monkeypatch, tmp_path, "exit 0\n")
    assert trim_flow.main() == 1
    assert capsys.readouterr().out == ""
