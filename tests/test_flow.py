# Flow figure reader tests

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO_ROOT = Path(__file__).resolve().parent.parent
SCRIPT = REPO_ROOT / "flow" / "run_flow.py"
CASES = REPO_ROOT / "tests" / "cases" / "flow"

specification = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(run_flow)


def case(name):
    return CASES / name


def run_script(tmp_path, environment):
    result = subprocess.run([sys.executable, str(SCRIPT), "--work", str(tmp_path / "work")],
                            capture_output=True, text=True, env=environment, check=False)
    print(result.stdout + result.stderr)
    return result


# known answers
def test_corner_slack_known_answer():
    slack = run_flow.read_corner_slack(case("corner_slack.rpt"))
    assert slack == {("slow", "setup"): 0.1086, ("slow", "hold"): 0.4591,
                     ("fast", "setup"): 0.6480, ("fast", "hold"): 0.1887}


def test_figures_known_answer():
    figures = run_flow.read_figures(case("corner_slack.rpt"), case("final_metrics.json"),
                                    case("route_metrics.json"))
    print(figures)
    assert figures == {"setup_slack_ns": 0.1086, "hold_slack_ns": 0.1887, "route_violations": 0}


def test_route_violations_take_the_last_count():
    assert run_flow.read_route_violations(case("route_metrics.json")) == 0
    assert run_flow.read_route_violations(case("route_metrics_violations.json")) == 3


# worst of two corners, each order
def test_worst_corner_in_both_orders():
    first = run_flow.read_corner_slack(case("corner_slack.rpt"))
    assert run_flow.worst_slack(first, "setup") == 0.1086
    assert run_flow.worst_slack(first, "hold") == 0.1887

    second = run_flow.read_corner_slack(case("corner_slack_swapped.rpt"))
    assert run_flow.worst_slack(second, "setup") == -0.2150
    assert run_flow.worst_slack(second, "hold") == -0.0420


def test_negative_slack_keeps_its_sign():
    figures = run_flow.read_figures(case("corner_slack_swapped.rpt"),
                                    case("final_metrics_swapped.json"),
                                    case("route_metrics_violations.json"))
    print(figures)
    assert figures == {"setup_slack_ns": -0.2150, "hold_slack_ns": -0.0420, "route_violations": 3}


# disagreement with the flow's own worst slack
def test_metrics_in_another_unit_fail():
    with pytest.raises(run_flow.FlowError, match="differs"):
        run_flow.read_figures(case("corner_slack.rpt"), case("final_metrics_ps.json"),
                              case("route_metrics.json"))


def test_metrics_of_another_run_fail():
    with pytest.raises(run_flow.FlowError, match="differs"):
        run_flow.read_figures(case("corner_slack.rpt"), case("final_metrics_swapped.json"),
                              case("route_metrics.json"))


# missing or garbled input
@pytest.mark.parametrize("name, message", [
    ("corner_slack_no_fast_hold.rpt", "no slack for fast hold"),
    ("corner_slack_garbled.rpt", "not a number"),
    ("corner_slack_untimed.rpt", "no timed path"),
    ("corner_slack_twice.rpt", "given twice"),
    ("corner_slack_other_corner.rpt", "cannot read"),
    ("absent.rpt", "missing"),
])
def test_bad_corner_report_fails(name, message):
    with pytest.raises(run_flow.FlowError, match=message):
        run_flow.read_corner_slack(case(name))


@pytest.mark.parametrize("name, message", [
    ("route_metrics_no_count.json", "no metric"),
    ("route_metrics_text_count.json", "not a number"),
    ("route_metrics_truncated.json", "not JSON"),
    ("absent.json", "missing"),
])
def test_bad_route_metrics_fail(name, message):
    with pytest.raises(run_flow.FlowError, match=message):
        run_flow.read_route_violations(case(name))


def test_final_metrics_without_hold_fail():
    with pytest.raises(run_flow.FlowError, match="finish__timing__hold__ws"):
        run_flow.read_figures(case("corner_slack.rpt"), case("final_metrics_no_hold.json"),
                              case("route_metrics.json"))


# the script as a whole, on stand-in flows that finish at once
def test_script_fails_without_flow_home(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = run_script(tmp_path, environment)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert "slack_ns" not in result.stdout


def test_script_fails_when_a_step_fails(tmp_path):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("synth floorplan place cts route finish:\n\texit 3\n")
    result = run_script(tmp_path, dict(os.environ, FLOW_HOME=str(flow_home)))
    assert result.returncode != 0
    assert "synth failed" in result.stderr
    assert "slack_ns" not in result.stdout


def test_script_fails_when_the_flow_leaves_no_report(tmp_path):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("synth floorplan place cts route finish:\n\ttrue\n")
    result = run_script(tmp_path, dict(os.environ, FLOW_HOME=str(flow_home)))
    assert result.returncode != 0
    assert "6_corner_slack.rpt: missing" in result.stderr
    assert "slack_ns" not in result.stdout


def test_script_leaves_a_foreign_folder_alone(tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    (work / "notes.txt").write_text("not a flow run\n")
    result = run_script(tmp_path, os.environ)
    assert result.returncode != 0
    assert (work / "notes.txt").is_file()
