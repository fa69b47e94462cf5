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
table of the full run and missed in the copy.
"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

from spec_table import TableError, load_config, read_table

COPIED_BUILD = ("signoff", "faults", "headroom", "venv", "home")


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


def plant(fault, rows, config, root, folder):
    """One line for the fault, and whether it was caught."""
    name = fault.get("name") or os.path.splitext(os.path.basename(fault["patch"]))[0]
    check, _, row_name = fault["fails"].partition(":")
    if check != "spec" or row_name not in rows:
        return f"{name}: fails = '{fault['fails']}' names no row of the spec", False

    copy = os.path.join(folder, name)
    log = os.path.join(folder, f"{name}.log")
    if os.path.exists(log):
        os.remove(log)
    copy_project(root, copy)

    patch = os.path.abspath(os.path.join(root, fault["patch"]))
    if shell(f"patch -p1 --forward --batch -i {patch}", copy, log) != 0:
        return f"{name}: the patch does not apply (see {log})", False
    if fault.get("build") and shell(fault["build"], copy, log) != 0:
        return f"{name}: the build '{fault['build']}' failed (see {log})", False

    command = sim_command(config, rows[row_name], os.path.join(copy, "build", "fault_sim"))
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    with open(log, "a") as handle:
        handle.write(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    # signoff sim exits 1 whenever a row is missed, so only its verdict counts
    try:
        verdict = row_verdict(done.stdout, row_name)
    except TableError as error:
        return f"{name}: {error} (see {log})", False
    if verdict != "missed":
        return f"{name}: not caught, {row_name} is still met with the fault", False
    return f"{name}: caught by spec:{row_name}", True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", required=True)
    parser.add_argument("--table", required=True, help="spec/table.md of the full run without faults")
    parser.add_argument("--folder", default="build/faults")
    parser.add_argument("--root", default=".")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        row_list, faults = load_config(args.config, args.root)
        verdicts = read_table(args.table, row_list)
    except TableError as error:
        print(f"fault_copies: {error}")
        return 1
    if not faults:
        print(f"fault_copies: {args.config} lists no [[fault]]")
        return 1

    rows = {row["name"]: row for row in row_list}
    results = []
    ready = []
    for fault in faults:
        row_name = fault.get("fails", "").partition(":")[2]
        if verdicts.get(row_name) != "met":
            results.append((f"{fault.get('name', fault['patch'])}: {row_name} is not met without the fault", False))
        else:
            ready.append(fault)

    os.makedirs(args.folder, exist_ok=True)
    folder = os.path.abspath(args.folder)
    root = os.path.abspath(args.root)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results += pool.map(lambda fault: plant(fault, rows, args.config, root, folder), ready)

    for line, _ in results:
        print(line)
    caught = sum(1 for _, ok in results if ok)
    print(f"fault_copies: {caught} of {len(faults)} faults caught")
    return 0 if caught == len(faults) else 1


if __name__ == "__main__":
    sys.exit(main())
