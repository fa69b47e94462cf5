#!/usr/bin/env python3
# =============================================================================
# fault_copies.py : planted faults run in copies by signoff sim
# =============================================================================
"""Plants each [[fault]] of a configuration in a copy of the project, runs
its build and `signoff sim` on the bench of the row it names, and takes the
row's verdict as signoff prints it.

signoff's faults check needs a spec check that runs to its end, which the
locked out_of_reach records stop in signoff 1.6c (signoff/pending,
ltia:faults). A fault counts as caught only where its row is met in the
table of the full run and missed in the copy. The copies can be planted
while the full run goes on, and judged against its table afterwards
(--judge-only).
"""

import argparse
import concurrent.futures
import json
import os
import re
import shutil
import subprocess
import sys

from spec_table import TableError, load_config, read_table

COPIED_BUILD = ("signoff", "faults", "headroom", "venv", "home", "ci")


# -----------------------------------------------------------------------------
# Copy, patch and build
# -----------------------------------------------------------------------------

def copy_project(root, folder):
    """Sources and built files of root in folder, the Python packages linked."""
    if os.path.exists(folder):
        shutil.rmtree(folder)

    def skipped(directory, names):
        if os.path.abspath(directory) == os.path.abspath(root):
            return [name for name in names if name == ".git"]
        if os.path.abspath(directory) == os.path.abspath(os.path.join(root, "build")):
            return [name for name in names if name in COPIED_BUILD]
        return []

    shutil.copytree(root, folder, symlinks=True, ignore=skipped)
    venv = os.path.abspath(os.path.join(root, "build", "venv"))
    if os.path.isdir(venv):
        os.symlink(venv, os.path.join(folder, "build", "venv"))


def shell(command, folder, log):
    with open(log, "a") as handle:
        handle.write(f"$ {command}\n")
        handle.flush()
        done = subprocess.run(command, shell=True, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return done.returncode


# -----------------------------------------------------------------------------
# Verdict of the row in the copy
# -----------------------------------------------------------------------------

def row_verdict(output, row):
    """'met' or 'missed' from the lines that signoff sim prints."""
    pattern = re.compile(rf"^row {re.escape(row)}, (met|missed)\b")
    found = [match.group(1) for match in map(pattern.match, output.splitlines()) if match]
    if len(found) != 1:
        raise TableError(f"signoff sim printed {len(found)} verdicts of the row {row}")
    return found[0]


def sim_command(config, row, out):
    bench = row["figure"].split(".", 1)[0]
    command = ["signoff", "sim", config, bench, "-j", "1", "--out", out]
    if row.get("samples"):
        command += ["--corner", ",".join(row.get("corners", ["typ"])), "--samples", str(row["samples"])]
    elif row.get("corners"):
        command += ["--corner", ",".join(row["corners"])]
    return command


def fault_name(fault):
    return fault.get("name") or os.path.splitext(os.path.basename(fault["patch"]))[0]


def plant(fault, rows, config, root, folder):
    """The verdict of the fault's row in a patched copy, or what went wrong."""
    name = fault_name(fault)
    check, _, row_name = fault.get("fails", "").partition(":")
    if check != "spec" or row_name not in rows:
        return {"row": row_name, "error": f"fails = '{fault.get('fails')}' names no row of the spec"}

    copy = os.path.join(folder, name)
    log = os.path.join(folder, f"{name}.log")
    if os.path.exists(log):
        os.remove(log)
    copy_project(root, copy)

    patch = os.path.abspath(os.path.join(root, fault["patch"]))
    if shell(f"patch -p1 --forward --batch -i {patch}", copy, log) != 0:
        return {"row": row_name, "error": f"the patch does not apply (see {log})"}
    if fault.get("build") and shell(fault["build"], copy, log) != 0:
        return {"row": row_name, "error": f"the build '{fault['build']}' failed (see {log})"}

    command = sim_command(config, rows[row_name], os.path.join(copy, "build", "fault_sim"))
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    with open(log, "a") as handle:
        handle.write(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")

    # signoff sim exits 1 whenever a row is missed, so only its verdict counts
    try:
        return {"row": row_name, "verdict": row_verdict(done.stdout, row_name)}
    except TableError as error:
        return {"row": row_name, "error": f"{error} (see {log})"}


# -----------------------------------------------------------------------------
# Faults caught
# -----------------------------------------------------------------------------

def judge(faults, planted, verdicts):
    """One line a fault, and how many were caught."""
    lines, caught = [], 0
    for fault in faults:
        name = fault_name(fault)
        result = planted.get(name)
        if result is None:
            lines.append(f"{name}: was not planted")
        elif "error" in result:
            lines.append(f"{name}: {result['error']}")
        elif verdicts.get(result["row"]) != "met":
            lines.append(f"{name}: {result['row']} is not met without the fault")
        elif result["verdict"] != "missed":
            lines.append(f"{name}: not caught, {result['row']} is still met with the fault")
        else:
            lines.append(f"{name}: caught by spec:{result['row']}")
            caught += 1
    return lines, caught


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", required=True)
    parser.add_argument("--table", help="spec/table.md of the full run without faults; judges the faults")
    parser.add_argument("--judge-only", action="store_true", help="judge the faults planted by an earlier call")
    parser.add_argument("--folder", default="build/faults")
    parser.add_argument("--root", default=".")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        row_list, faults = load_config(args.config, args.root)
    except TableError as error:
        print(f"fault_copies: {error}")
        return 1
    if not faults:
        print(f"fault_copies: {args.config} lists no [[fault]]")
        return 1
    rows = {row["name"]: row for row in row_list}
    record = os.path.join(args.folder, "planted.json")

    # planting
    if args.judge_only:
        try:
            with open(record) as handle:
                planted = json.load(handle)
        except (OSError, ValueError) as error:
            print(f"fault_copies: cannot read {record}: {error}")
            return 1
    else:
        # a record left by an earlier run must never be judged
        os.makedirs(args.folder, exist_ok=True)
        if os.path.exists(record):
            os.remove(record)
        folder = os.path.abspath(args.folder)
        root = os.path.abspath(args.root)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = pool.map(lambda fault: plant(fault, rows, args.config, root, folder), faults)
            planted = dict(zip((fault_name(fault) for fault in faults), results))
        with open(record, "w") as handle:
            json.dump(planted, handle, indent=1)
        for name, result in planted.items():
            print(f"{name}: {result.get('verdict', result.get('error'))} in the copy")

    if not args.table:
        return 0 if all("verdict" in result for result in planted.values()) else 1

    # judging
    try:
        verdicts = read_table(args.table, row_list)
    except TableError as error:
        print(f"fault_copies: {error}")
        return 1
    lines, caught = judge(faults, planted, verdicts)
    for line in lines:
        print(line)
    print(f"fault_copies: {caught} of {len(faults)} faults caught")
    return 0 if caught == len(faults) else 1


if __name__ == "__main__":
    sys.exit(main())
