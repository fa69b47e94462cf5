#!/usr/bin/env python3
# =============================================================================
# plots.py : datasheet curves from the benches' waveforms
# =============================================================================
"""Draws the datasheet's curves from runs of `signoff sim signoff/ltia.toml`.

Every input is read and checked for its full span before any plot is drawn,
so a run that stopped early fails here instead of giving a short curve.
"""

import argparse
import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from classab_bound import DESIGN_N, SPEC_K, SPEC_R, cutoff_bound
from eye import EyeError, load_record
from printed import number, read_printed
from wrdata import read_columns

CORNERS = ["typ", "slow", "fast"]
COLOURS = {"typ": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SIZE    = (5.5, 3.4)
DPI     = 100

THRESHOLD_MV     = 25.0
PWD_LIMIT_PCT    = 20.0
TRIMMED_LIMIT_MV = 4.0
TRIM_SAMPLES     = 24
STRONG_PEAK      = 1e-3
WEAK_PEAK        = 10e-6
SWEEP_END        = 3e-3
CURRENTS         = ["id2p", "id2n", "id4p", "id4n", "id6p", "id6n"]

# .noise at 50 points a decade stops at its last point below 250 MHz
NOISE_BAND      = (100e3, 250e6 / 10 ** (1 / 50))
NOISE_TOLERANCE = 0.03

SAMPLE = re.compile(r"^typ sample (\d+)$")


class PlotError(Exception):
    """An input is missing, garbled or covers less than its plot needs."""


# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------

def columns(path, count, skip=0, minimum=10):
    """Numeric rows of a wrdata file, count values a row."""
    return read_columns(path, count, PlotError, skip=skip, minimum=minimum)


def named_columns(path, names, minimum=10):
    """Sweep and named vectors of a file written with wr_vecnames and
    wr_singlescale, as a scale list and a dict of lists."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    if header[1:] != names:
        raise PlotError(f"{path}: expected the columns {' '.join(names)} after the sweep, got {' '.join(header[1:])}")
    rows = columns(path, len(names) + 1, skip=1, minimum=minimum)
    scale = [row[0] for row in rows]
    return scale, {name: [row[index + 1] for row in rows] for index, name in enumerate(names)}


def check_span(path, scale, low, high):
    """The scale must rise and reach from low to high."""
    if any(after < before for before, after in zip(scale, scale[1:])):
        raise PlotError(f"{path}: the scale goes backwards")
    if scale[0] > low or scale[-1] < high:
        raise PlotError(f"{path} covers {scale[0]:.4g} to {scale[-1]:.4g}, "
                        f"not {low:.4g} to {high:.4g}; the run stopped early or is another run's")


def load_packets(path):
    try:
        packets = load_record(path)
    except EyeError as error:
        raise PlotError(str(error))
    for packet in packets:
        peak = packet.get("peak")
        if not isinstance(peak, (int, float)) or peak <= 0:
            raise PlotError(f"cannot read packet record {path}: a packet has no peak current")
    return packets


def packet_at(packets, peak, path):
    """The one packet of the record at this peak current."""
    found = [packet for packet in packets if math.isclose(packet["peak"], peak, rel_tol=0.01)]
    if len(found) != 1:
        raise PlotError(f"{path}: expected one packet of {peak * 1e6:g} uA, found {len(found)}")
    return found[0]


def corner_file(run, bench, corner, name):
    return os.path.join(run, bench, corner, name)


# -----------------------------------------------------------------------------
# Figures read or computed from the runs
# -----------------------------------------------------------------------------

def packet_wave(path, packet):
    """Times and values of the waveform, which must cover the packet."""
    rows = columns(path, 2)
    times = [row[0] for row in rows]
    end = packet["start"] + len(packet["bits"]) * packet["unit_interval"]
    check_span(path, times, packet["start"], end)
    return times, [row[1] for row in rows]


def ladder_distortion(path, count):
    """Distortion of each rung as the range bench's post script printed it."""
    found = read_printed(path, PlotError)
    if f"packet{count + 1}_pwd_pct" in found:
        raise PlotError(f"{path} holds more packets than the ladder's {count}")
    return [number(found, f"packet{rung}_pwd_pct", path, PlotError) for rung in range(1, count + 1)]


def integrated(frequencies, density):
    """rms of a noise density over its points, by the trapezoid rule on the
    power density."""
    total = 0.0
    for index in range(1, len(frequencies)):
        step = frequencies[index] - frequencies[index - 1]
        total += step * (density[index] ** 2 + density[index - 1] ** 2) / 2
    return math.sqrt(total)


def noise_density(folder):
    """Frequencies and input noise density (A/sqrt(Hz)) of one noise run,
    checked against the integrated noise that the deck printed."""
    path = os.path.join(folder, "noise.txt")
    rows = columns(path, 2)
    frequencies = [row[0] for row in rows]
    density = [row[1] for row in rows]
    check_span(path, frequencies, *NOISE_BAND)
    if min(density) <= 0:
        raise PlotError(f"{path}: the density must be positive")

    log = os.path.join(folder, "run.log")
    deck = number(read_printed(log, PlotError), "irn_na", log, PlotError) * 1e-9
    own = integrated(frequencies, density)
    if abs(own / deck - 1) > NOISE_TOLERANCE:
        raise PlotError(f"{path} integrates to {own * 1e9:.2f} nA rms, "
                        f"but the deck printed {deck * 1e9:.2f} nA rms")
    return frequencies, density, deck


def least_side(first, second):
    """Smaller of the two halves' currents at every point."""
    if len(first) != len(second):
        raise PlotError("the two halves hold different numbers of points")
    return [min(one, other) for one, other in zip(first, second)]


def quiescent_total(sweep, currents):
    """2 (I_D2 + I_D4 + I_D6) at zero photocurrent, both halves summed."""
    if sweep[0] != 0:
        raise PlotError(f"the sweep starts at {sweep[0]:.4g} A, not at zero photocurrent")
    total = sum(currents[name][0] for name in CURRENTS)
    if total <= 0:
        raise PlotError("the quiescent current is not positive")
    return total


def level_at(scale, values, point):
    """Linear interpolation of values at point, inside the scale."""
    if not scale[0] <= point <= scale[-1]:
        raise PlotError(f"{point:.4g} lies outside the sweep from {scale[0]:.4g} to {scale[-1]:.4g}")
    for index in range(1, len(scale)):
        if scale[index] >= point:
            low, high = scale[index - 1], scale[index]
            share = 0.0 if high == low else (point - low) / (high - low)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def starving_sweep(folder):
    """Photocurrent, least I_D4 of the two halves, ideal-mirror bound and the
    least I_D4 of the 1 mA burst, from one headroom run."""
    path = os.path.join(folder, "currents.txt")
    sweep, currents = named_columns(path, CURRENTS)
    check_span(path, sweep, 0.0, SWEEP_END)
    least = least_side(currents["id4p"], currents["id4n"])
    bound = cutoff_bound(SPEC_R, SPEC_K, DESIGN_N, quiescent_total(sweep, currents))
    log = os.path.join(folder, "run.log")
    burst = number(read_printed(log, PlotError), "id4_min_ua", log, PlotError) * 1e-6
    return sweep, least, bound, burst


def trim_offsets(spec, samples=TRIM_SAMPLES):
    """Output offset before and after the search of each mismatch sample (mV).

    values.csv is written when the run ends, so its absence marks a run that
    is still going or stopped. The signed offsets come from each sample's log
    and must agree with the magnitudes in values.csv.
    """
    table = os.path.join(spec, "values.csv")
    magnitudes = {}
    try:
        with open(table, newline="") as handle:
            for row in csv.DictReader(handle):
                match = SAMPLE.match(row.get("where") or "")
                if row.get("row") == "offset_trimmed" and match:
                    magnitudes[int(match.group(1))] = float(row["value"])
    except OSError as error:
        raise PlotError(f"cannot read {table}: {error.strerror}; the trim run has not finished")
    except (ValueError, KeyError, csv.Error) as error:
        raise PlotError(f"{table} is garbled: {error}")
    if sorted(magnitudes) != list(range(1, samples + 1)):
        raise PlotError(f"{table} holds offset_trimmed for {len(magnitudes)} samples, not samples 1 to {samples}")

    offsets = []
    for sample in range(1, samples + 1):
        log = os.path.join(spec, "trim", f"typ_sample_{sample}", "command.log")
        found = read_printed(log, PlotError)
        before = number(found, "offset_untrimmed_mv", log, PlotError)
        after = number(found, "residual_mv", log, PlotError)
        if not math.isclose(abs(after), magnitudes[sample], rel_tol=1e-4, abs_tol=1e-6):
            raise PlotError(f"{log}: residual_mv {after} disagrees with {magnitudes[sample]} in {table}")
        offsets.append((before, after))
    return offsets


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def new_figure():
    return plt.subplots(figsize=SIZE)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {out}")


def draw_transimpedance(curves, out):
    figure, axes = new_figure()
    for corner, (frequencies, values) in curves.items():
        axes.semilogx(frequencies, [value / 1e3 for value in values], label=corner, color=COLOURS[corner])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (kOhm)")
    axes.set_xlim(1e6, 2e9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, out)


def draw_eye(times, values, packet, out):
    start, unit = packet["start"], packet["unit_interval"]
    span = 2 * unit
    end = start + len(packet["bits"]) * unit
    figure, axes = new_figure()
    trace_t, trace_v = [], []
    for time, value in zip(times, values):
        if not start <= time <= end:
            continue
        phase = (time - start) % span
        if trace_t and phase * 1e9 < trace_t[-1]:
            axes.plot(trace_t, trace_v, color="tab:blue", linewidth=0.5, alpha=0.5)
            trace_t, trace_v = [], []
        trace_t.append(phase * 1e9)
        trace_v.append(value * 1e3)
    if trace_t:
        axes.plot(trace_t, trace_v, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.axhline(THRESHOLD_MV, color="tab:red", linewidth=0.8, label=f"threshold +{THRESHOLD_MV:g} mV")
    axes.set_xlabel("time in two unit intervals (ns)")
    axes.set_ylabel("differential output (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center right")
    save(figure, out)


def draw_distortion(peaks, ladders, out):
    figure, axes = new_figure()
    for corner, distortion in ladders.items():
        axes.semilogx([peak * 1e6 for peak in peaks], distortion, marker="o", markersize=3,
                      label=corner, color=COLOURS[corner])
    axes.axhline(PWD_LIMIT_PCT, color="tab:red", linewidth=0.8, linestyle="--",
                 label=f"limit {PWD_LIMIT_PCT:g}%")
    axes.set_xlabel("peak photocurrent (uA)")
    axes.set_ylabel("pulse-width distortion (% UI)")
    axes.set_ylim(0, 105)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left")
    save(figure, out)


def draw_noise(densities, out):
    figure, axes = new_figure()
    for corner, (frequencies, density, total) in densities.items():
        axes.semilogx(frequencies, [value * 1e12 for value in density], color=COLOURS[corner],
                      label=f"{corner} ({total * 1e9:.1f} nA rms)")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/sqrt(Hz))")
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right")
    save(figure, out)


def draw_starving(sweeps, out):
    figure, axes = new_figure()
    for corner, (sweep, least, bound, burst) in sweeps.items():
        colour = COLOURS[corner]
        axes.plot([value * 1e3 for value in sweep], [value * 1e3 for value in least],
                  color=colour, label=f"{corner}, bound {bound * 1e3:.2f} mA")
        axes.axvline(bound * 1e3, color=colour, linewidth=0.8, linestyle="--")
        axes.plot([1.0], [burst * 1e3], color=colour, marker="x", linestyle="none")
    axes.plot([], [], color="grey", linewidth=0.8, linestyle="--", label="ideal-mirror bound")
    axes.plot([], [], color="grey", marker="x", linestyle="none", label="1 mA burst, least")
    axes.set_xlabel("DC photocurrent (mA)")
    axes.set_ylabel("least I_D4 of the two halves (mA)")
    axes.set_xlim(0, SWEEP_END * 1e3)
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize="small")
    save(figure, out)


def draw_offsets(offsets, out):
    figure, axes = new_figure()
    samples = list(range(1, len(offsets) + 1))
    axes.plot(samples, [before for before, _ in offsets], marker="o", markerfacecolor="none",
              linestyle="none", color="tab:grey", label="before trim")
    axes.plot(samples, [after for _, after in offsets], marker="o", markersize=4,
              linestyle="none", color="tab:blue", label="after trim")
    for sign in (1, -1):
        axes.axhline(sign * TRIMMED_LIMIT_MV, color="tab:red", linewidth=0.8, linestyle="--",
                     label=f"limit after trim, +-{TRIMMED_LIMIT_MV:g} mV" if sign > 0 else None)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("mismatch sample at typ")
    axes.set_ylabel("output offset (mV)")
    axes.set_xlim(0, len(offsets) + 1)
    reach = max(1.5 * TRIMMED_LIMIT_MV, 1.2 * max(abs(value) for pair in offsets for value in pair))
    axes.set_ylim(-reach, reach)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower center", ncol=3, fontsize="small")
    save(figure, out)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True,
                        help="spec folder of the ac, eye, noise and range run at typ, slow and fast")
    parser.add_argument("--schematic-run", required=True,
                        help="spec folder of the headroom run on the schematic at typ, slow and fast")
    parser.add_argument("--trim-run",
                        help="spec folder of the trim run at typ with its mismatch samples")
    parser.add_argument("--record", required=True, help="packet record of the 1 mA stimulus")
    parser.add_argument("--ladder", required=True, help="packet record of the range ladder")
    parser.add_argument("--out", required=True, help="folder of the PNG files")
    args = parser.parse_args(argv)

    # every input is read before the first plot is drawn
    try:
        curves = {}
        for corner in CORNERS:
            path = corner_file(args.run, "ac", corner, "ac.txt")
            rows = columns(path, 2)
            check_span(path, [row[0] for row in rows], 1e6, 2e9)
            curves[corner] = ([row[0] for row in rows], [row[1] for row in rows])

        strong = packet_at(load_packets(args.record), STRONG_PEAK, args.record)
        strong_wave = packet_wave(corner_file(args.run, "eye", "typ", "eye.txt"), strong)

        ladder = load_packets(args.ladder)
        weak = packet_at(ladder, WEAK_PEAK, args.ladder)
        weak_wave = packet_wave(corner_file(args.run, "range", "typ", "range.txt"), weak)
        ladders = {corner: ladder_distortion(corner_file(args.run, "range", corner, "post.log"), len(ladder))
                   for corner in CORNERS}

        densities = {corner: noise_density(os.path.join(args.run, "noise", corner)) for corner in CORNERS}
        sweeps = {corner: starving_sweep(os.path.join(args.schematic_run, "headroom", corner))
                  for corner in CORNERS}
        offsets = trim_offsets(args.trim_run) if args.trim_run else None
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for corner, (sweep, least, bound, burst) in sweeps.items():
        there = level_at(sweep, least, bound) if bound <= sweep[-1] else None
        where = "beyond the sweep" if there is None else f"least I_D4 {there * 1e6:.1f} uA there"
        print(f"plots: {corner}: ideal-mirror bound {bound * 1e3:.3f} mA, {where}, "
              f"1 mA burst {burst * 1e6:.1f} uA")

    draw_transimpedance(curves, os.path.join(args.out, "ltia_transimpedance.png"))
    draw_eye(*strong_wave, strong, os.path.join(args.out, "ltia_eye_1ma.png"))
    draw_eye(*weak_wave, weak, os.path.join(args.out, "ltia_eye_10ua.png"))
    draw_distortion([packet["peak"] for packet in ladder], ladders,
                    os.path.join(args.out, "ltia_distortion.png"))
    draw_noise(densities, os.path.join(args.out, "ltia_noise_density.png"))
    draw_starving(sweeps, os.path.join(args.out, "ltia_classab_id4.png"))
    if offsets is None:
        print("plots: no --trim-run given, so ltia_trim_offset.png is left as it was", file=sys.stderr)
    else:
        draw_offsets(offsets, os.path.join(args.out, "ltia_trim_offset.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
