#!/usr/bin/env python3
# =============================================================================
# loop.py : return ratio and phase margin by Tian's method
# =============================================================================
"""Return ratio of a loop broken at one point by Tian's two AC runs.

At the break, a voltage source runs from the driving side (+) to the loaded
side (-), and a current source pushes current into the loaded side. Run 1
excites the voltage source alone, run 2 the current source alone. v is the
loaded-side voltage and i the current through the voltage source from the
driving side. Then

    T = (2 (i1 v2 - v1 i2) - v1 - i2) / (2 (v1 i2 - i1 v2) + v1 + i2 + 1)

T is positive at DC for negative feedback. The phase margin is 180 degrees
plus the phase of T, unwrapped from DC, at each downward unity crossing, and
the smallest is reported. A loop whose return ratio never reaches 1 with the
negative-feedback sign has an unbounded margin and is reported as 180 degrees
with its peak return ratio. A wrong sign, or no loop at all, reports -180.

A loop measured in several states (NAME.STATE=FILE) reports each state and
takes the worst margin as its own.
"""

import argparse
import cmath
import math
import sys

from wrdata import read_columns

UNBOUNDED_DEG = 180.0
FAILED_DEG = -180.0
NO_LOOP = 1e-3


class LoopError(Exception):
    """The AC data cannot be measured."""


def load(path):
    """Columns: frequency, then real and imaginary parts of v1, i1, v2, i2."""
    rows = read_columns(path, 9, LoopError, minimum=10, order="rising")
    frequencies = [row[0] for row in rows]
    runs = [[complex(row[1 + 2 * k], row[2 + 2 * k]) for row in rows] for k in range(4)]
    return frequencies, runs


def tian(v1, i1, v2, i2):
    cross = i1 * v2 - v1 * i2
    return (2 * cross - v1 - i2) / (-2 * cross + v1 + i2 + 1)


def analyse(frequencies, ratios):
    """DC return ratio, phase margin, crossover and peak of T."""
    dc = ratios[0]
    peak = max(abs(ratio) for ratio in ratios)
    result = {"dc": dc.real, "peak": peak, "crossover_hz": None}

    if abs(dc) < NO_LOOP:
        result.update(pm_deg=FAILED_DEG, verdict="no loop")
        return result
    if dc.real <= 0:
        result.update(pm_deg=FAILED_DEG, verdict="wrong sign")
        return result

    phases, previous = [], 0.0
    for ratio in ratios:
        phase = math.degrees(cmath.phase(ratio))
        while phase - previous > 180.0:
            phase -= 360.0
        while phase - previous < -180.0:
            phase += 360.0
        phases.append(phase)
        previous = phase

    if abs(ratios[-1]) >= 1.0:
        raise LoopError("return ratio still at or above 1 at the highest frequency")

    margins = []
    for index in range(1, len(ratios)):
        above, below = abs(ratios[index - 1]), abs(ratios[index])
        if above >= 1.0 > below:
            share = math.log(above) / (math.log(above) - math.log(below))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            frequency = frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share
            margins.append((180.0 + phase, frequency))

    if not margins:
        result.update(pm_deg=UNBOUNDED_DEG, verdict="unbounded")
        return result
    margin, frequency = min(margins)
    result.update(pm_deg=margin, crossover_hz=frequency, verdict="crossover")
    return result


def measure(path):
    frequencies, (v1, i1, v2, i2) = load(path)
    ratios = [tian(*values) for values in zip(v1, i1, v2, i2)]
    return analyse(frequencies, ratios)


def report(name, result):
    print(f"{name}_dc_return_ratio = {result['dc']:.4g}")
    print(f"{name}_peak_return_ratio = {result['peak']:.4g}")
    if result["crossover_hz"] is None:
        print(f"{name}_crossover: none")
    else:
        print(f"{name}_crossover_mhz = {result['crossover_hz'] / 1e6:.4g}")
    print(f"{name}_verdict: {result['verdict']}")
    print(f"pm_{name}_deg = {result['pm_deg']:.2f}")


def worst(results):
    """The state of least margin, the first of equals."""
    return min(results, key=lambda state: results[state]["pm_deg"])


def loops(items):
    """NAME=FILE, or NAME.STATE=FILE for each state of one loop, in order."""
    grouped = {}
    for item in items:
        label, _, path = item.partition("=")
        name, dot, state = label.partition(".")
        if not name or not path or (dot and not state):
            raise LoopError(f"expected NAME=FILE or NAME.STATE=FILE, got {item!r}")
        states = grouped.setdefault(name, {})
        if state in states or (state and "" in states) or (not state and states):
            raise LoopError(f"{label} given twice or both with and without states")
        states[state] = path
    return grouped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("data", nargs="+",
                        help="NAME=FILE for each broken loop, or NAME.STATE=FILE for each state of one, "
                             "whose margin is then the worst of its states")
    args = parser.parse_args(argv)
    try:
        grouped = loops(args.data)
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    failed = False
    for name, states in grouped.items():
        results = {}
        for state, path in states.items():
            label = f"{name}_{state}" if state else name
            try:
                results[state] = measure(path)
            except LoopError as error:
                print(f"loop: {label}: {error}", file=sys.stderr)
                failed = True
                continue
            report(label, results[state])
        if len(results) < len(states):
            continue
        if "" not in states:
            state = worst(results)
            print(f"{name}_worst_state: {state}")
            print(f"pm_{name}_deg = {results[state]['pm_deg']:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
