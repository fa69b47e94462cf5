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
import sys

from signoff_deck import ROOT, DeckError, environment, head, run as run_deck

# rms of the held Gaussian sequence after the 250 MHz filter, per unit sigma
FILTERED_RMS = 0.63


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


def run(deck, params):
    lines = open(os.path.join(ROOT, "benches", deck)).read().splitlines()
    text = head(lines[0])
    text += [f".param {name} = {value}" for name, value in params.items()]
    text += resolve(lines[1:])
    try:
        return run_deck(os.path.splitext(deck)[0], "\n".join(text) + "\n")
    except DeckError as error:
        raise SystemExit(f"trim_search: {error}")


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
