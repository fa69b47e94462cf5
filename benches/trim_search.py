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

from signoff_deck import ROOT, DeckError, head, resolve, run as run_deck

# rms of the held Gaussian sequence after the 250 MHz filter, per unit sigma
FILTERED_RMS = 0.63


def run(deck, params):
    try:
        with open(os.path.join(ROOT, "benches", deck)) as handle:
            lines = handle.read().splitlines()
        text = head(lines[0])
        text += [f".param {name} = {value}" for name, value in params.items()]
        text += resolve(lines[1:])
        return run_deck(os.path.splitext(deck)[0], "\n".join(text) + "\n")
    except (DeckError, OSError) as error:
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
