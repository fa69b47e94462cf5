#!/usr/bin/env python3
# =============================================================================
# plots.py : datasheet curves from the benches' waveforms
# =============================================================================
"""Draws the transimpedance against frequency at typ, slow and fast and the
1 mA eye at typ from a run of `signoff sim signoff/ltia.toml ac eye`.
"""

import argparse
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["typ", "slow", "fast"]


def columns(path):
    rows = []
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if fields:
                    rows.append([float(field) for field in fields])
    except (OSError, ValueError) as error:
        raise SystemExit(f"plots: cannot read {path}: {error}")
    if len(rows) < 10:
        raise SystemExit(f"plots: {path} holds {len(rows)} points")
    return rows


def transimpedance(run, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        rows = columns(os.path.join(run, "ac", corner, "ac.txt"))
        axes.semilogx([row[0] for row in rows], [row[1] / 1e3 for row in rows], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (kOhm)")
    axes.set_xlim(1e6, 2e9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def eye(run, record, out):
    rows = columns(os.path.join(run, "eye", "typ", "eye.txt"))
    with open(record) as handle:
        packet = json.load(handle)["packets"][0]
    start, unit = packet["start"], packet["unit_interval"]
    span = 2 * unit
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    times = [row[0] for row in rows]
    values = [row[1] for row in rows]
    end = start + len(packet["bits"]) * unit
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
    axes.axhline(25, color="tab:red", linewidth=0.8, label="threshold +25 mV")
    axes.set_xlabel("time in two unit intervals (ns)")
    axes.set_ylabel("differential output (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="spec folder of the signoff sim run")
    parser.add_argument("--record", required=True, help="packet record of the 1 mA stimulus")
    parser.add_argument("--out", required=True, help="folder of the PNG files")
    args = parser.parse_args()
    transimpedance(args.run, os.path.join(args.out, "ltia_transimpedance.png"))
    eye(args.run, args.record, os.path.join(args.out, "ltia_eye_1ma.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
