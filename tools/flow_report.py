#!/usr/bin/env python3
# =============================================================================
# flow_report.py : violations and slack from an OpenROAD run
# =============================================================================

import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Rules that the deck runs only with densityRules set. They are judged on the
# chip after its fill, since no block of 140 um can meet a global density.
DENSITY_RULES = frozenset((
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d", "LBE.i",
))

# OpenSTA gives 1e30 when a corner has no constrained path
UNCONSTRAINED_NS = 1e6


class ReportError(Exception):
    """A report is missing, garbled or incomplete."""


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}")


# -----------------------------------------------------------------------------
# Detailed route
# -----------------------------------------------------------------------------

def route_counts(path):
    """Router and antenna violations from the route step's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})")
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")

    counts = {}
    keys = {
        "route_drc": "detailedroute__route__drc_errors",
        "antenna_nets": "detailedroute__antenna__violating__nets",
        "antenna_pins": "detailedroute__antenna__violating__pins",
    }
    for name, key in keys.items():
        if key not in metrics:
            raise ReportError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        counts[name] = value
    return counts


# -----------------------------------------------------------------------------
# KLayout deck
# -----------------------------------------------------------------------------

def deck_counts(path):
    """Items of the KLayout report, with the density rules apart."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database ({error})")
    if root.tag != "report-database" or root.find("categories") is None:
        raise ReportError(f"{path}: not a report database")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: no items section")

    counts = {"deck_drc": 0, "deck_density": 0}
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise ReportError(f"{path}: an item has no rule")
        if category in DENSITY_RULES:
            counts["deck_density"] += 1
        else:
            counts["deck_drc"] += 1
    return counts


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

def corner_slacks(path):
    """Setup and hold slack of every corner, in ns."""
    slacks = {}
    corner = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "corner" and len(fields) == 2:
            corner = fields[1]
            if corner in slacks:
                raise ReportError(f"{path}:{number}: corner {corner} twice")
            slacks[corner] = {}
            continue
        match = re.fullmatch(r"(setup|hold)_slack", fields[0])
        if not match or len(fields) != 2:
            raise ReportError(f"{path}:{number}: unexpected line {line.strip()!r}")
        if corner is None:
            raise ReportError(f"{path}:{number}: slack before any corner")
        check = match.group(1)
        if check in slacks[corner]:
            raise ReportError(f"{path}:{number}: {check} slack of {corner} twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise ReportError(f"{path}:{number}: {fields[1]!r} is not a number")
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: slack is not finite")
        if abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"{path}:{number}: no constrained {check} path at {corner}")
        slacks[corner][check] = value

    for corner in CORNERS:
        if corner not in slacks:
            raise ReportError(f"{path}: no corner {corner}")
        for check in CHECKS:
            if check not in slacks[corner]:
                raise ReportError(f"{path}: no {check} slack at {corner}")
    return slacks


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(route_path, deck_path, slack_path):
    route = route_counts(route_path)
    deck = deck_counts(deck_path)
    slacks = corner_slacks(slack_path)

    result = {}
    result["violations"] = route["route_drc"] + route["antenna_nets"] + route["antenna_pins"] + deck["deck_drc"]
    for check in CHECKS:
        result[f"{check}_slack_ns"] = min(slacks[corner][check] for corner in CORNERS)
    result.update(route)
    result.update(deck)
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slacks[corner][check]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Violations and slack from an OpenROAD run")
    parser.add_argument("--route", required=True, help="metrics of the route step (5_2_route.json)")
    parser.add_argument("--deck", required=True, help="KLayout report database (6_drc.lyrdb)")
    parser.add_argument("--slack", required=True, help="slack of each corner (6_corner_slack.rpt)")
    args = parser.parse_args(argv)

    try:
        result = figures(args.route, args.deck, args.slack)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
