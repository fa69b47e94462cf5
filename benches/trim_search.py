#!/usr/bin/env python3
# =============================================================================
# trim_search.py : trim bench, noise and gain runs then search runs
# =============================================================================
"""Runs noise.sp and trim_gain.sp, then trim.sp with the input noise that
they give.

d_cosim cannot start a second analysis in one ngspice session, so each
analysis runs as a deck of its own. Every deck takes the corner, seed and
cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs in $SIGNOFF_DIR.

A mismatch sample runs the search without the code overrides and the hold
check, whose figures only the rows at the corners judge. With --shift AMPS,
trim.sp runs with +AMPS and then -AMPS at the input, and the figures of the
two runs are printed with the prefix plus_ or minus_. Only the first of them
runs the overrides, and the DAC step that it measures serves both.
"""

import argparse
import math
import os
import sys

from signoff_deck import ROOT, DeckError, environment, head, resolve, run as run_deck


class SearchError(Exception):
    """A run printed too little to give the bench's figures."""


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


def number(figures, name, deck):
    try:
        value = float(figures[name])
    except KeyError:
        raise SearchError(f"{deck} printed no {name}")
    except ValueError:
        raise SearchError(f"{deck} printed {name} = {figures[name]}, not a number")
    if not math.isfinite(value):
        raise SearchError(f"{deck} printed {name} = {figures[name]}, not finite")
    return value


def noise_sigma(noise, gain):
    """Input current (A) whose held value gives the integrated output noise."""
    out_noise = number(noise, "out_noise_mv", "noise.sp") * 1e-3
    zt = number(gain, "zt_dc_kohm", "trim_gain.sp") * 1e3
    if not (out_noise > 0 and zt > 0):
        raise SearchError(f"output noise {out_noise} V and transimpedance {zt} Ohm must be positive")
    return out_noise / zt


def mismatch_sample(header):
    """True when the corner header loads the kit's mismatch model sections."""
    with open(header) as handle:
        return any(line.lower().startswith(".lib") and "_mismatch" in line.lower()
                   for line in handle)


def residual_steps(residual_mv, step_mv):
    """Magnitude of the residual in DAC steps."""
    if not step_mv > 0:
        raise SearchError(f"DAC step {step_mv} mV is not positive")
    return abs(residual_mv) / step_mv


def larger_residual(residuals):
    """Name of the run whose residual has the larger magnitude."""
    if not residuals:
        raise SearchError("no residual to compare")
    return max(residuals, key=lambda name: abs(residuals[name]))


# figures of a run with a known input offset
SHIFTED = ("trimmed_code", "search_ns", "offset_untrimmed_mv", "residual_mv")


def search(sigma, shift, override):
    figures = run("trim.sp", {"noise_sigma": f"{sigma:.6e}", "shift_current": f"{shift:.6e}",
                              "override": int(override)})
    for name in ("offset_mv", "residual_mv", "offset_untrimmed_mv") + (("dac_step_mv",) if override else ()):
        number(figures, name, "trim.sp")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--shift", type=float, metavar="AMPS",
                        help="input current of the runs with a known offset")
    options = parser.parse_args()
    if options.shift is not None and options.shift <= 0:
        raise SystemExit("trim_search: --shift takes a positive current")

    try:
        noise = run("noise.sp", {})
        sigma = noise_sigma(noise, run("trim_gain.sp", {}))
        print(f"out_noise_mv = {noise['out_noise_mv']}")
        print(f"noise_sigma_na = {sigma * 1e9:.4f}")
        sample = mismatch_sample(environment("SIGNOFF_HEADER"))

        if not options.shift:
            figures = search(sigma, 0.0, override=not sample)
            for name, value in figures.items():
                print(f"{name} = {value}")
            if not sample:
                steps = residual_steps(float(figures["residual_mv"]), float(figures["dac_step_mv"]))
                print(f"residual_steps = {steps:.6g}")
            return 0

        plus = search(sigma, options.shift, override=True)
        minus = search(sigma, -options.shift, override=False)
        step = float(plus["dac_step_mv"])
        print(f"dac_step_mv = {plus['dac_step_mv']}")
        residuals = {}
        for prefix, figures in (("plus", plus), ("minus", minus)):
            for name in SHIFTED:
                print(f"{prefix}_{name} = {figures[name]}")
            residuals[prefix] = float(figures["residual_mv"])
            print(f"{prefix}_residual_steps = {residual_steps(residuals[prefix], step):.6g}")
        worst = larger_residual(residuals)
        print(f"residual_mv = {residuals[worst]}")
        print(f"residual_steps = {residual_steps(residuals[worst], step):.6g}")
        return 0
    except (SearchError, DeckError, OSError) as error:
        raise SystemExit(f"trim_search: {error}")


if __name__ == "__main__":
    sys.exit(main())
