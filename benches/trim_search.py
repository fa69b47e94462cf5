#!/usr/bin/env python3
# =============================================================================
# trim_search.py : trim bench, noise run then search run
# =============================================================================
"""Runs noise.sp, then trim.sp with the noise gain that it gives.

d_cosim cannot start a second analysis in one ngspice session, so the two
analyses run as two decks. Both take the corner, seed and cells from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and run in $SIGNOFF_DIR.

With --shift AMPS, trim.sp runs with +AMPS and then -AMPS at the input, and
the figures of the two runs are printed with the prefix plus_ or minus_.
"""

import argparse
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


# figures of a run with a known input offset
SHIFTED = ("trimmed_code", "search_done_ns", "dac_step_mv", "offset_untrimmed_mv",
           "residual_mv", "residual_steps")


def search(params):
    figures = run("trim.sp", params)
    if "offset_mv" not in figures:
        raise SystemExit("trim_search: trim.sp printed no offset_mv")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--shift", type=float, metavar="AMPS",
                        help="input current of the runs with a known offset")
    options = parser.parse_args()

    noise = run("noise.sp", {})
    if "irn_na" not in noise:
        raise SystemExit("trim_search: noise.sp printed no irn_na")
    irn = float(noise["irn_na"]) * 1e-9
    gain = {"noise_gain": f"{irn / FILTERED_RMS:.6e}", "shift_current": "0"}
    print(f"trim_noise_na = {noise['irn_na']}")

    if not options.shift:
        for name, value in search(gain).items():
            print(f"{name} = {value}")
        return 0

    if options.shift <= 0:
        raise SystemExit("trim_search: --shift takes a positive current")
    for prefix, current in (("plus", options.shift), ("minus", -options.shift)):
        figures = search({**gain, "shift_current": f"{current:.6e}"})
        for name in SHIFTED:
            print(f"{prefix}_{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
