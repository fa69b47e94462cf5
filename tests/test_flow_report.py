# =============================================================================
# test_flow_report.py : known answers for the flow's report reader
# =============================================================================

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "tools", "flow_report.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import flow_report


def case(name):
    return os.path.join(CASES, name)


def run(route="flow_route_clean.json", deck="flow_deck_density.lyrdb", slack="flow_slack.rpt"):
    return subprocess.run(
        [sys.executable, SCRIPT, "--route", case(route), "--deck", case(deck), "--slack", case(slack)],
        capture_output=True, text=True)


def printed(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_clean_run_prints_its_figures():
    result = run()
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["violations"] == 0
    assert values["deck_density"] == 3
    assert values["setup_slack_ns"] == pytest.approx(0.2444)
    assert values["hold_slack_ns"] == pytest.approx(0.1159)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.7156)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.2740)


def test_violations_add_router_antenna_and_deck():
    result = run(route="flow_route.json", deck="flow_deck.lyrdb")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["route_drc"] == 3
    assert values["antenna_nets"] == 1
    assert values["antenna_pins"] == 2
    assert values["deck_drc"] == 2
    assert values["deck_density"] == 3
    assert values["violations"] == 8


@pytest.mark.parametrize("slack", ["flow_slack.rpt", "flow_slack_fast_first.rpt"])
def test_worst_corner_is_picked_in_either_order(slack):
    result = flow_report.figures(case("flow_route_clean.json"), case("flow_deck_density.lyrdb"), case(slack))
    assert result["setup_slack_ns"] == pytest.approx(0.2444)
    assert result["hold_slack_ns"] == pytest.approx(0.1159)


def test_negative_slack_stays_negative():
    result = run(slack="flow_slack_negative.rpt")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["setup_slack_ns"] == pytest.approx(-0.3512)
    assert values["hold_slack_ns"] == pytest.approx(-0.0420)


# -----------------------------------------------------------------------------
# Reports that must fail
# -----------------------------------------------------------------------------

FAULTY = [
    {"route": "flow_route_garbled.json"},
    {"route": "flow_route_no_antenna.json"},
    {"route": "flow_route_text_count.json"},
    {"route": "no_such_route.json"},
    {"deck": "flow_deck_no_items.lyrdb"},
    {"deck": "flow_deck_truncated.lyrdb"},
    {"deck": "no_such_deck.lyrdb"},
    {"slack": "flow_slack_no_fast.rpt"},
    {"slack": "flow_slack_no_hold.rpt"},
    {"slack": "flow_slack_garbled.rpt"},
    {"slack": "flow_slack_unconstrained.rpt"},
    {"slack": "flow_slack_empty.rpt"},
    {"slack": "no_such_slack.rpt"},
]


@pytest.mark.parametrize("files", FAULTY, ids=lambda files: next(iter(files.values())))
def test_faulty_report_fails_without_figures(files):
    result = run(**files)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow_report:" in result.stderr
