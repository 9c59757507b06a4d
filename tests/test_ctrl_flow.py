# ------------------------------------------------------------------------------
# test_ctrl_flow.py  report readers of the control-logic flow
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from swale import ctrl_flow

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def reversed_lines(name):
    return "\n".join(reversed(text(name).splitlines())) + "\n"


# ==============================================================================
# Slack
# ==============================================================================

@pytest.mark.parametrize("report", [text("ctrl_flow_slack.rpt"), reversed_lines("ctrl_flow_slack.rpt")],
                         ids=["in_order", "reversed"])
def test_worst_group_of_each_corner(report):
    slacks = ctrl_flow.read_slacks(report)
    assert slacks["slow", "setup"] == (-0.123, "output_setup", "fstrim[3]")
    assert slacks["slow", "hold"][0] == 0.3738
    assert slacks["fast", "setup"][0] == 2.5457
    assert slacks["fast", "hold"] == (-0.0951, "hold", "code[3]$_DFFE_NN1P_/D")


def test_corners_are_not_mixed():
    report = "fast setup 1.5 output_setup a\nslow setup 0.5 output_setup b\nfast hold 0.2 hold c\nslow hold 0.1 hold d\n"
    slacks = ctrl_flow.read_slacks(report)
    assert slacks["slow", "setup"][0] == 0.5
    assert slacks["fast", "setup"][0] == 1.5
    assert slacks["slow", "hold"][0] == 0.1
    assert slacks["fast", "hold"][0] == 0.2


@pytest.mark.parametrize("name", ["ctrl_flow_no_fast_hold.rpt", "ctrl_flow_garbled.rpt"])
def test_missing_or_garbled_slack_fails(name):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_slacks(text(name))


@pytest.mark.parametrize("report", ["", "slow setup 1.0\n", "slow setup INF output_setup a\n"])
def test_empty_or_short_report_fails(report):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_slacks(report)


# ==============================================================================
# Routing
# ==============================================================================

def test_last_iteration_counts():
    assert ctrl_flow.read_violations(text("ctrl_flow_route.log")) == 2


def test_unfinished_routing_fails():
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_violations(text("ctrl_flow_route_cut.log"))


@pytest.mark.parametrize("line", ["[INFO DRT-0199]   Number of violations = many.", "[INFO DRT-0199]   Violations counted."])
def test_garbled_or_missing_count_fails(line):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_violations(f"{line}\n[INFO DRT-0198] Complete detail routing.\n")


def test_missing_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(SystemExit) as stop:
        ctrl_flow.main()
    assert stop.value.code not in (0, None)
    assert "=" not in capsys.readouterr().out
