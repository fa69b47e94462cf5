#!/usr/bin/env python3
# =============================================================================
# spec_table.py : row verdicts of signoff's table against pending
# =============================================================================
"""Reads the verdict that signoff wrote for every [[spec]] row into
spec/table.md and fails on a missed row that signoff/pending does not list.

signoff 1.6c stops its spec check on the locked out_of_reach records after
it has written the table, so this stands in for the verdict until signoff
reads them (signoff/pending, ltia:spec). It judges nothing itself: a row's
status is taken as signoff printed it.
"""

import argparse
import fnmatch
import os
import sys
import tomllib


class TableError(Exception):
    """The configuration, table or pending list cannot be read as expected."""


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def load_config(path, root):
    """Rows and faults of a configuration and of every file it includes."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}")

    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    rows, faults = [], []
    for include in includes:
        inner_rows, inner_faults = load_config(os.path.join(root, include), root)
        rows += inner_rows
        faults += inner_faults
    rows += config.get("spec", [])
    faults += config.get("fault", [])
    return rows, faults


def config_name(path):
    return os.path.splitext(os.path.basename(path))[0]


# -----------------------------------------------------------------------------
# Table and pending list
# -----------------------------------------------------------------------------

def read_table(path, rows):
    """Status of each row, matched to the rows in order by its label."""
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.startswith("|")]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")

    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise TableError(f"{path} has no table of rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[-1] != "Status":
        raise TableError(f"{path} has no Status column")

    body = lines[2:]
    if len(body) != len(rows):
        raise TableError(f"{path} has {len(body)} rows where the configuration has {len(rows)}")

    verdicts = {}
    for row, line in zip(rows, body):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: cannot read the line of {row['name']}: {line}")
        label = row.get("about", row["name"])
        if cells[0] != label:
            raise TableError(f"{path}: the line for {row['name']} reads '{cells[0]}'")
        status = cells[-1]
        if status.startswith("met"):
            verdicts[row["name"]] = "met"
        elif status.startswith("missed"):
            verdicts[row["name"]] = "missed"
        else:
            raise TableError(f"{path}: {row['name']} has the status '{status}'")
    return verdicts


def read_pending(path):
    """Keys of the pending list, each with its reason."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")

    pending = {}
    for line in lines:
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise TableError(f"{path}: {parts[0]} has no reason")
        pending[parts[0]] = parts[1]
    return pending


def is_pending(pending, name, row):
    return any(fnmatch.fnmatchcase(f"{name}:spec:{row}", key) for key in pending if key.count(":") == 2)


# -----------------------------------------------------------------------------
# Verdict
# -----------------------------------------------------------------------------

def judge(rows, verdicts, pending, name):
    """Lines to print and the rows that fail outside the pending list."""
    lines, failing = [], []
    for row in rows:
        verdict = verdicts[row["name"]]
        listed = is_pending(pending, name, row["name"])
        if row.get("stretch"):
            state = f"{verdict} (stretch)"
        elif verdict == "missed" and listed:
            state = "missed (pending)"
        elif verdict == "missed":
            state = "missed"
            failing.append(row["name"])
        elif listed:
            state = "met, but listed as pending"
            failing.append(row["name"])
        else:
            state = "met"
        lines.append(f"{row['name']:32s} {state}")
    return lines, failing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", required=True)
    parser.add_argument("--table", required=True)
    parser.add_argument("--pending", required=True)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)

    try:
        rows, _ = load_config(args.config, args.root)
        if not rows:
            raise TableError(f"{args.config} has no [[spec]] row")
        verdicts = read_table(args.table, rows)
        pending = read_pending(args.pending)
    except TableError as error:
        print(f"spec_table: {error}")
        return 1

    lines, failing = judge(rows, verdicts, pending, config_name(args.config))
    for line in lines:
        print(line)
    if failing:
        print(f"spec_table: {len(failing)} rows fail outside the pending list: {', '.join(failing)}")
        return 1
    print(f"spec_table: {len(rows)} rows, every miss on the pending list")
    return 0


if __name__ == "__main__":
    sys.exit(main())
