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


# KLayout report databases, written here in the deck's own form: the rules of
# each item, whether the items section is there, and whether the file ends
DECKS = {
    "flow_deck.lyrdb": (["M1.j/k", "M2.b", "AFil.g/g1", "M2.b", "TM2.c/d"], True, True),
    "flow_deck_density.lyrdb": (["M1.j/k", "AFil.g/g1", "TM2.c/d"], True, True),
    "flow_deck_no_items.lyrdb": ([], False, True),
    "flow_deck_truncated.lyrdb": (["M2.b"], True, False),
}

ITEM = """  <item>
   <tags/>
   <category>'{rule}'</category>
   <cell>ltia_trim</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>polygon: (0,0;0,140;140,140;140,0)</value>
   </values>
  </item>
"""


def report_database(path, rules, with_items, complete):
    text = ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
            " <description>design rules: sg13g2_minimal | layout cell: ltia_trim</description>\n"
            " <top-cell>ltia_trim</top-cell>\n"
            " <categories>\n"
            + "".join(f"  <category>\n   <name>{rule}</name>\n  </category>\n" for rule in sorted(set(rules)))
            + " </categories>\n"
            " <cells>\n  <cell>\n   <name>ltia_trim</name>\n  </cell>\n </cells>\n")
    if with_items:
        text += " <items>\n" + "".join(ITEM.format(rule=rule) for rule in rules) + " </items>\n"
    text += "</report-database>\n"
    if not complete:
        text = text[:text.index("<multiplicity>") + 20]
    path.write_text(text)


@pytest.fixture(autouse=True)
def decks(tmp_path, monkeypatch):
    for name, (rules, with_items, complete) in DECKS.items():
        report_database(tmp_path / name, rules, with_items, complete)
    monkeypatch.setattr(sys.modules[__name__], "DECK_FOLDER", str(tmp_path))


DECK_FOLDER = CASES


def case(name):
    folder = DECK_FOLDER if name.endswith(".lyrdb") else CASES
    return os.path.join(folder, name)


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
