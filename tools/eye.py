#!/usr/bin/env python3
# =============================================================================
# eye.py : pulse-width distortion and bit errors at a fixed threshold
# =============================================================================
"""Measures PRBS packets in a differential output waveform.

Every packet is sliced at one fixed differential threshold, as the next stage
would slice it. The known pattern is aligned by the delay that gives the
fewest errors at the bit centres (the middle of the best delay range). Each
ideal edge must have exactly one crossing of its own direction within half a
unit interval of its aligned time; a missing edge or an extra crossing counts
as a whole unit interval of distortion. The widths of the runs between matched
edges, the unmatched edges and the extra crossings are printed as well.

Beside the distortion, each packet gives three levels against the threshold,
in mV: the highest zero and the lowest one at the bit centres, and the largest
rebound. A rebound is the highest level that a run of zeros reaches after its
undershoot and before the final rise into the next one. Where the output
settles with no local maximum, the undershoot itself is taken.
"""

import argparse
import json
import math
import sys

from wrdata import read_columns

FULL_UI_PCT = 100.0


class EyeError(Exception):
    """The waveform or the packet record cannot be measured."""


# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------

def load_wave(path):
    rows = read_columns(path, 2, EyeError, minimum=10, order="not falling")
    return [row[0] for row in rows], [row[1] for row in rows]


def load_record(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
        packets = record["packets"]
        for packet in packets:
            bits = packet["bits"]
            if not bits or any(bit not in (0, 1) for bit in bits):
                raise EyeError(f"{path}: packet bits must be 0 or 1")
            if packet["unit_interval"] <= 0:
                raise EyeError(f"{path}: unit interval must be positive")
            float(packet["start"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise EyeError(f"cannot read packet record {path}: {error}")
    if not packets:
        raise EyeError(f"{path}: no packets")
    return packets


# -----------------------------------------------------------------------------
# Waveform helpers
# -----------------------------------------------------------------------------

def sample(times, values, time):
    """Linear interpolation; the time must lie inside the waveform."""
    if time < times[0] or time > times[-1]:
        raise EyeError(f"time {time:.4e} outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    share = (time - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, threshold, begin, end):
    """(time, +1 rising or -1 falling) where the waveform passes the threshold."""
    found = []
    for index in range(1, len(times)):
        if times[index] < begin or times[index - 1] > end:
            continue
        before = values[index - 1] >= threshold
        after = values[index] >= threshold
        if before == after:
            continue
        span = values[index] - values[index - 1]
        share = (threshold - values[index - 1]) / span
        time = times[index - 1] + share * (times[index] - times[index - 1])
        if begin <= time <= end:
            found.append((time, 1 if after else -1))
    return found


# -----------------------------------------------------------------------------
# One packet
# -----------------------------------------------------------------------------

def centre_samples(times, values, packet, delay):
    """(bit, level) at every bit centre, shifted by the delay."""
    start, unit = packet["start"], packet["unit_interval"]
    return [(bit, sample(times, values, start + (index + 0.5) * unit + delay))
            for index, bit in enumerate(packet["bits"])]


def count_errors(times, values, packet, threshold, delay):
    return sum((level >= threshold) != bool(bit)
               for bit, level in centre_samples(times, values, packet, delay))


def near_crossings(found, aligned, direction, unit):
    """Positions in found of the crossings of one direction within half a UI."""
    return [position for position, (time, sense) in enumerate(found)
            if sense == direction and abs(time - aligned) <= 0.5 * unit]


def align(times, values, packet, threshold, max_delay, steps=200):
    """Delay at the middle of the longest run of delays with the fewest errors."""
    first = -0.5 * packet["unit_interval"]
    delays = [first + (max_delay - first) * step / steps for step in range(steps + 1)]
    errors = [count_errors(times, values, packet, threshold, delay) for delay in delays]
    best = min(errors)
    runs, run_start = [], None
    for index, count in enumerate(errors + [None]):
        if count == best and run_start is None:
            run_start = index
        elif count != best and run_start is not None:
            runs.append((index - run_start, run_start, index - 1))
            run_start = None
    length, first, last = max(runs)
    return 0.5 * (delays[first] + delays[last]), best


def ideal_edges(bits):
    """(bit index, direction) of every edge, with idle zeros around the packet."""
    edges = []
    padded = [0] + list(bits) + [0]
    for index in range(1, len(padded)):
        if padded[index] != padded[index - 1]:
            edges.append((index - 1, 1 if padded[index] else -1))
    return edges


def measure_packet(times, values, packet, threshold, max_delay):
    start, unit = packet["start"], packet["unit_interval"]
    count = len(packet["bits"])
    end = start + (count + 1) * unit + max_delay
    if times[0] > start or times[-1] < end:
        raise EyeError(f"waveform does not cover the packet at {start:.4e} s")

    delay, bit_errors = align(times, values, packet, threshold, max_delay)
    found = crossings(times, values, threshold, start + delay - 0.5 * unit, end)

    matched, used = [], set()
    missing = 0
    for index, direction in ideal_edges(packet["bits"]):
        near = near_crossings(found, start + index * unit + delay, direction, unit)
        if len(near) != 1:
            missing += 1
            matched.append(None)
            continue
        used.add(near[0])
        matched.append((index, found[near[0]][0]))
    extra = len(found) - len(used)

    runs = 0.0
    for before, after in zip(matched, matched[1:]):
        if before is None or after is None:
            continue
        ideal = (after[0] - before[0]) * unit
        width = after[1] - before[1]
        runs = max(runs, abs(width - ideal) / unit * 100.0)
    distortion = FULL_UI_PCT if missing or extra else runs
    zero_top, one_bottom = centre_levels(times, values, packet, delay)
    rebound = largest_rebound(times, values, packet, found, delay, end)
    return {"pwd_pct": distortion, "bit_errors": bit_errors, "delay_ns": delay * 1e9,
            "run_pwd_pct": runs, "unmatched_edges": missing, "extra_crossings": extra,
            "zero_top_mv": (zero_top - threshold) * 1e3,
            "one_bottom_mv": (one_bottom - threshold) * 1e3,
            "rebound_mv": None if rebound is None else (rebound - threshold) * 1e3}


def centre_levels(times, values, packet, delay):
    """Highest zero and lowest one at the aligned bit centres (V)."""
    zeros, ones = [], []
    for bit, level in centre_samples(times, values, packet, delay):
        (ones if bit else zeros).append(level)
    if not zeros or not ones:
        raise EyeError("a packet needs both zeros and ones for its levels")
    return max(zeros), min(ones)


def largest_rebound(times, values, packet, found, delay, end):
    """Highest level of any zero run between its undershoot and its final rise (V).

    A run starts at the first falling crossing near its aligned edge and ends
    at the last rising crossing near the next one, so that a rebound over the
    threshold stays inside the run.
    """
    start, unit = packet["start"], packet["unit_interval"]

    def near(index, direction):
        positions = near_crossings(found, start + index * unit + delay, direction, unit)
        return [found[position][0] for position in positions]

    edges = ideal_edges(packet["bits"])
    windows = []
    for position, (index, direction) in enumerate(edges):
        if direction > 0:
            continue
        falls = near(index, -1)
        if not falls:
            continue
        if position + 1 < len(edges):
            rises = near(edges[position + 1][0], 1)
            if not rises:
                continue
            windows.append((falls[0], rises[-1]))
        else:
            windows.append((falls[0], end))

    largest = None
    for fall, rise in windows:
        inside = [value for time, value in zip(times, values) if fall < time < rise]
        if len(inside) < 3:
            continue
        lowest = inside.index(min(inside))
        final = len(inside) - 1
        while final > lowest and inside[final - 1] <= inside[final]:
            final -= 1
        level = max(inside[lowest:final + 1])
        largest = level if largest is None else max(largest, level)
    return largest


def dynamic_range(packets, results, noise, limit):
    """Largest peak whose packet and every weaker one meet the limit, over the noise."""
    if not (noise > 0 and math.isfinite(noise)):
        raise EyeError(f"input noise must be positive, got {noise}")
    largest = None
    for packet, result in sorted(zip(packets, results), key=lambda pair: pair[0]["peak"]):
        if result["pwd_pct"] > limit or result["bit_errors"] > 0:
            break
        largest = packet["peak"]
    if largest is None:
        raise EyeError("no packet meets the distortion limit")
    return 20.0 * math.log10(largest / noise), largest


def load_noise(path):
    """One line 'irn_na = VALUE' written by the deck."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
        if len(fields) != 3 or fields[0] != "irn_na" or fields[1] != "=":
            raise EyeError(f"{path}: expected 'irn_na = VALUE'")
        return float(fields[2]) * 1e-9
    except OSError as error:
        raise EyeError(f"cannot read noise {path}: {error}")
    except ValueError:
        raise EyeError(f"{path}: noise is not a number")


def measure(times, values, packets, threshold, max_delay):
    results = [measure_packet(times, values, packet, threshold, max_delay)
               for packet in packets]
    rebounds = [result["rebound_mv"] for result in results if result["rebound_mv"] is not None]
    return {
        "pwd_pct": max(result["pwd_pct"] for result in results),
        "bit_errors": sum(result["bit_errors"] for result in results),
        "zero_top_mv": max(result["zero_top_mv"] for result in results),
        "one_bottom_mv": min(result["one_bottom_mv"] for result in results),
        "rebound_mv": max(rebounds) if rebounds else None,
        "packets": results,
    }


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", required=True, help="two columns: time, differential output")
    parser.add_argument("--record", required=True, help="packet record from tools/prbs.py")
    parser.add_argument("--threshold", type=float, default=0.025, help="slicing level (V)")
    parser.add_argument("--max-delay", type=float, default=8e-9, help="largest delay searched (s)")
    parser.add_argument("--noise", help="input noise file; adds the dynamic range")
    parser.add_argument("--limit", type=float, default=20.0, help="distortion limit (%% UI)")
    args = parser.parse_args(argv)
    try:
        times, values = load_wave(args.wave)
        packets = load_record(args.record)
        result = measure(times, values, packets, args.threshold, args.max_delay)
        if args.noise:
            noise = load_noise(args.noise)
            range_db, largest = dynamic_range(packets, result["packets"], noise, args.limit)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    for number, packet in enumerate(result["packets"], 1):
        print(f"packet{number}_pwd_pct = {packet['pwd_pct']:.3f}")
        print(f"packet{number}_bit_errors = {packet['bit_errors']}")
        print(f"packet{number}_delay_ns = {packet['delay_ns']:.4f}")
        print(f"packet{number}_run_pwd_pct = {packet['run_pwd_pct']:.3f}")
        print(f"packet{number}_unmatched_edges = {packet['unmatched_edges']}")
        print(f"packet{number}_extra_crossings = {packet['extra_crossings']}")
        print(f"packet{number}_zero_top_mv = {packet['zero_top_mv']:.2f}")
        print(f"packet{number}_one_bottom_mv = {packet['one_bottom_mv']:.2f}")
        if packet["rebound_mv"] is not None:
            print(f"packet{number}_rebound_mv = {packet['rebound_mv']:.2f}")
    print(f"pwd_pct = {result['pwd_pct']:.3f}")
    print(f"bit_errors = {result['bit_errors']}")
    print(f"zero_top_mv = {result['zero_top_mv']:.2f}")
    print(f"one_bottom_mv = {result['one_bottom_mv']:.2f}")
    if result["rebound_mv"] is not None:
        print(f"rebound_mv = {result['rebound_mv']:.2f}")
    if args.noise:
        print(f"largest_ma = {largest * 1e3:.4g}")
        print(f"dr_db = {range_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
