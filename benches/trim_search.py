#!/usr/bin/env python3
# =============================================================================
# trim_search.py : trim bench, noise run then search run
# =============================================================================
"""Runs noise.sp, then trim.sp with the noise gain that it gives.

d_cosim cannot start a second analysis in one ngspice session, so the two
analyses run as two decks. Both take the corner, seed and cells from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and run in $SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
# rms of the held Gaussian sequence after the 250 MHz filter, per unit sigma
FILTERED_RMS = 0.63


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"trim_search: {name} is not set")
    return value


def resolve(lines):
    """Paths made absolute, and the project's own parts inlined."""
    pdk_root = environment("PDK_ROOT")
    resolved = []
    for line in lines:
        line = line.replace("$ROOT", ROOT).replace("$PDK_ROOT", pdk_root)
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith(ROOT):
            resolved += resolve(open(fields[1]).read().splitlines())
        else:
            resolved.append(line)
    return resolved


def compose(deck, params):
    """The deck with its paths resolved, the corner header and the cells."""
    lines = open(os.path.join(ROOT, "benches", deck)).read().splitlines()
    body = resolve(lines[1:])
    head = [lines[0],
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}"]
    head += [f".param {name} = {value}" for name, value in params.items()]
    return "\n".join(head + body) + "\n"


def run(deck, params):
    folder = environment("SIGNOFF_DIR")
    stem = os.path.splitext(deck)[0]
    path = os.path.join(folder, f"{stem}.run.sp")
    with open(path, "w") as handle:
        handle.write(compose(deck, params))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, f"{stem}.run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise SystemExit(f"trim_search: {deck} failed: {errors[:3] or result.returncode}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def main():
    noise = run("noise.sp", {})
    if "irn_na" not in noise:
        raise SystemExit("trim_search: noise.sp printed no irn_na")
    irn = float(noise["irn_na"]) * 1e-9
    figures = run("trim.sp", {"noise_gain": f"{irn / FILTERED_RMS:.6e}"})
    if "offset_mv" not in figures:
        raise SystemExit("trim_search: trim.sp printed no offset_mv")
    print(f"trim_noise_na = {noise['irn_na']}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
