#!/usr/bin/env python3
# =============================================================================
# compare.py : product against the plain variant, datasheet table
# =============================================================================
"""Reads the runs of make plain on the product and on the variant without the
transconductor, and writes doc/plain_comparison.md and the starving-M4 plot.

Nothing is written unless every bench printed every figure at every corner.
"""

import argparse
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from classab_bound import cutoff_bound, plain_cutoff_bound
from printed import number, read_printed
from wrdata import read_columns

CORNERS = ["typ", "slow"]
SWEEP_END = 1.5e-3
SWEEP_COLUMNS = 5
TRANSCONDUCTOR_DEVICES = 6

# bench: log in each run folder, figures it must print
BENCHES = {
    "id4sweep": ("command.log", ["transconductor_devices", "id2_ua", "id4_ua", "id5_ua", "id6_ua",
                                 "id7_ua", "id9_ua", "vb5_v", "x_cm_error_mv", "m5_margin_mv",
                                 "vb5_margin_mv"]),
    "eye":      ("post.log", ["pwd_pct", "bit_errors", "packet1_extra_crossings"]),
    "overload": ("post.log", ["pwd_pct", "bit_errors", "packet1_extra_crossings"]),
    "loop":     ("post.log", ["pm_cm_0_deg", "cm_0_crossover_mhz"]),
}


class CompareError(Exception):
    """A run is missing, incomplete or garbled."""


# -----------------------------------------------------------------------------
# Sweep
# -----------------------------------------------------------------------------

def load_sweep(path):
    """Rows of photocurrent, I_D4 of p and n, V_GS - V_th of p and n."""
    rows = read_columns(path, SWEEP_COLUMNS, CompareError, minimum=3, order="rising")
    if abs(rows[0][0]) > 1e-9 or rows[-1][0] < SWEEP_END * (1 - 1e-6):
        raise CompareError(f"{path}: sweep runs from {rows[0][0]:.4g} to {rows[-1][0]:.4g} A, "
                           f"not from 0 to {SWEEP_END:g} A")
    return rows


def starving(rows):
    """(photocurrent, I_D4, V_GS - V_th) of the M4 with the lesser current at each step."""
    return [(photo, p, vgt_p) if p <= n else (photo, n, vgt_n)
            for photo, p, n, vgt_p, vgt_n in rows]


def least_current(points):
    """(I_D4, photocurrent) where the starving current is least."""
    return min((current, photo) for photo, current, _ in points)


def cutoff(points):
    """First photocurrent at which the starving M4 leaves strong inversion
    (V_GS = V_th), interpolated, or None if it never does."""
    if points[0][2] <= 0:
        raise CompareError("the starving M4 is below threshold with no photocurrent")
    for (photo0, _, vgt0), (photo1, _, vgt1) in zip(points, points[1:]):
        if vgt1 <= 0:
            return photo0 + (photo1 - photo0) * vgt0 / (vgt0 - vgt1)
    return None


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------

def read_figures(path, names):
    """Every named 'name = value' figure of a bench log, as numbers."""
    found = read_printed(path, CompareError)
    return {name: number(found, name, path, CompareError) for name in names}


def corner_figures(folder, corner):
    """Figures of every bench at one corner, keyed BENCH.NAME."""
    figures = {}
    for bench, (log, names) in BENCHES.items():
        path = os.path.join(folder, "spec", bench, corner, log)
        for name, value in read_figures(path, names).items():
            figures[f"{bench}.{name}"] = value
    return figures


def summarise(figures, points, transconductor):
    """Quiescent point, bound, starving current and distortion of one corner."""
    id2 = figures["id4sweep.id2_ua"] * 1e-6
    id4 = figures["id4sweep.id4_ua"] * 1e-6
    id6 = figures["id4sweep.id6_ua"] * 1e-6
    try:
        n = id4 / id2
        if transconductor:
            r = id6 / id4
            k = figures["id4sweep.id9_ua"] / figures["id4sweep.id7_ua"]
            total = 2 * (id2 + id4 + id6)
            bound = cutoff_bound(r, k, n, total)
        else:
            r = k = None
            total = 2 * (id2 + id4)
            bound = plain_cutoff_bound(n, total)
    except (ValueError, ZeroDivisionError) as error:
        raise CompareError(f"no bound from the quiescent currents: {error}")
    least, least_at = least_current(points)
    return {
        "id2": id2, "id4": id4, "id5": figures["id4sweep.id5_ua"] * 1e-6, "id6": id6,
        "n": n, "r": r, "k": k, "total": total, "bound": bound,
        "least": least, "least_at": least_at, "cutoff": cutoff(points),
        "vb5": figures["id4sweep.vb5_v"], "x_cm_error": figures["id4sweep.x_cm_error_mv"],
        "m5_margin": figures["id4sweep.m5_margin_mv"], "vb5_margin": figures["id4sweep.vb5_margin_mv"],
        "pm_cm": figures["loop.pm_cm_0_deg"], "cm_crossover": figures["loop.cm_0_crossover_mhz"],
        "eye": eye_cell(figures, "eye"), "overload": eye_cell(figures, "overload"),
        "points": points,
    }


def eye_cell(figures, bench):
    text = f"{figures[f'{bench}.pwd_pct']:.2f}"
    notes = []
    extra = int(figures[f"{bench}.packet1_extra_crossings"])
    errors = int(figures[f"{bench}.bit_errors"])
    if extra:
        notes.append(f"{extra} extra crossings")
    if errors:
        notes.append(f"{errors} wrong bits")
    return text + (f" ({', '.join(notes)})" if notes else "")


def design(folder, transconductor):
    """Summary of one design at every corner from its signoff run folder."""
    result = {}
    for corner in CORNERS:
        figures = corner_figures(folder, corner)
        devices = figures["id4sweep.transconductor_devices"]
        expected = TRANSCONDUCTOR_DEVICES if transconductor else 0
        if devices != expected:
            raise CompareError(f"{folder}: the core at {corner} has {devices:g} transconductor devices, "
                               f"expected {expected}")
        rows = load_sweep(os.path.join(folder, "spec", "id4sweep", corner, "id4_sweep.txt"))
        try:
            result[corner] = summarise(figures, starving(rows), transconductor)
        except CompareError as error:
            raise CompareError(f"{folder} at {corner}: {error}")
    return result


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def side_by_side(product, plain, label, cell):
    """Row with the product and the plain design at each corner."""
    row = [label]
    for corner in CORNERS:
        for summary in (product[corner], plain[corner]):
            row.append(cell(summary))
    return row


def cutoff_text(summary):
    if summary["cutoff"] is None:
        return f"none to {SWEEP_END * 1e3:g} mA"
    return f"{summary['cutoff'] * 1e3:.3f}"


def document(product, plain, provenance):
    header = ["Figure"] + [f"{design} {corner}" for corner in CORNERS for design in ("Class AB", "Plain")]

    def rows(*specs):
        return [side_by_side(product, plain, label, cell) for label, cell in specs]

    def classab(form):
        return lambda s: form(s) if s["r"] is not None else ""

    def plain_only(form):
        return lambda s: form(s) if s["r"] is None else ""

    bias = rows(
        ("I_D4 (mA)", lambda s: f"{s['id4'] * 1e3:.3f}"),
        ("I_D5 (mA)", lambda s: f"{s['id5'] * 1e3:.3f}"),
        ("vb5 (V)", lambda s: f"{s['vb5']:.3f}"),
        ("x common mode less vcmref (mV)", lambda s: f"{s['x_cm_error']:+.2f}"),
        ("margin of M5 (mV)", lambda s: f"{s['m5_margin']:+.0f}"),
        ("margin of Md and Mf at vb5 (mV)", lambda s: f"{s['vb5_margin']:+.0f}"),
        ("CMFB margin at 0 mA (deg)", lambda s: f"{s['pm_cm']:.1f}"),
        ("CMFB crossover at 0 mA (MHz)", lambda s: f"{s['cm_crossover']:.2f}"),
    )
    main = rows(
        ("I_D2 (mA)", lambda s: f"{s['id2'] * 1e3:.3f}"),
        ("I_D6 (mA)", classab(lambda s: f"{s['id6'] * 1e3:.3f}")),
        ("N = I_D4 / I_D2", lambda s: f"{s['n']:.3f}"),
        ("R = I_D6 / I_D4", classab(lambda s: f"{s['r']:.4f}")),
        ("K = I_D9 / I_D7", classab(lambda s: f"{s['k']:.3f}")),
        ("I_TOT (mA)", lambda s: f"{s['total'] * 1e3:.3f}"),
        ("bound of equation 12 (mA)", classab(lambda s: f"{s['bound'] * 1e3:.3f}")),
        ("bound of equation 4 (mA)", plain_only(lambda s: f"{s['bound'] * 1e3:.3f}")),
        ("least starving I_D4 to 1.5 mA (uA)", lambda s: f"{s['least'] * 1e6:.1f}"),
        ("photocurrent at the least I_D4 (mA)", lambda s: f"{s['least_at'] * 1e3:.3f}"),
        ("cut-off photocurrent (mA)", cutoff_text),
        ("distortion at 1 mA (% UI)", lambda s: s["eye"]),
        ("distortion at 1.5 mA (% UI)", lambda s: s["overload"]),
    )
    shift = [(plain[corner]["id4"] / product[corner]["id4"] - 1) * 100 for corner in CORNERS]

    return f"""Generated by `make plain` (benches/plain/compare.py). Do not edit by hand, run it again.

# LTIA Class AB Transconductor against the Plain Design

## 1 Design

The core of LTIA moves second-stage bias from the side that has too much to the side that is starving, with the Class AB transconductor of "CMOS Limiting Optical Preamplifiers Using Dynamic Biasing for Wide Dynamic Range" (section 3.2). It is compared here with the plain limiting design of section 2 of that paper, built as a variant of the same core. The variant serves this comparison only and is not the product.

The variant is the core with benches/plain/no_transconductor.patch applied to a copy of the project. M6, M7 and M9 of both halves are removed with their gate nets g7p and g7n, and M5 is widened from 60u (ng=12) to 240u (ng=48), so that it carries all of I_D4 at about the vb5 of the product. The CMFB holds the M4 gates at vcmref in both designs, so the second stage keeps its quiescent current.

## 2 Bias of the Variant

The quiescent point and the common-mode loop of both designs are given below. A margin is V_DS less the saturation voltage, and the margin at vb5 is the lesser of the two CMFB output devices Md and Mf. The CMFB figures are those of the loop bench with the loop cut at vb5.

{table(header, bias)}

I_D4 of the variant differs from that of the product by {shift[0]:+.1f}% at typ and {shift[1]:+.1f}% at slow.

## 3 Starving Current and Distortion

The starving I_D4 is the lesser of the two M4 currents in a DC sweep of the photocurrent from 0 to {SWEEP_END * 1e3:g} mA in 5 uA steps. In simulation the current never reaches zero, so the starving M4 is taken as cut off at the first photocurrent for which its V_GS falls below V_th (vgt of the PSP model). The bounds are the ideal-mirror cut-off photocurrents of the paper, equation 12 for the Class AB design and equation 4 for the plain design. They are evaluated with the quiescent currents of the same run, with I_TOT = 2 (I_D2 + I_D4 + I_D6) and 2 (I_D2 + I_D4) respectively. Distortion is the pulse-width distortion of a PRBS7 packet at the +25 mV threshold, from the eye bench at 1 mA and the overload bench at 1.5 mA.

{table(header, main)}

The starving I_D4 of both designs at typ is plotted below, with the two bounds marked.

![Starving I_D4 against DC photocurrent at typ](plots/ltia_plain_id4.png)

## 4 Runs

Every figure above is from the schematic of the macro (spice/ltia.sp with the real ltia_bias and ltia_comp), never from the drawn core, which exists for the product only. Both designs were run by the command below at {provenance['commit']}, the product in the project and the plain design in the patched copy.

    {provenance['command']}

FOLDER was one folder for the product and another for the plain design.
"""


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

def plot(product, plain, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for summary, label, colour in ((product, "Class AB", "tab:blue"), (plain, "plain", "tab:orange")):
        points = summary["points"]
        axes.plot([photo * 1e3 for photo, _, _ in points], [current * 1e3 for _, current, _ in points],
                  color=colour, label=label)
        if summary["cutoff"] is not None:
            axes.axvline(summary["cutoff"] * 1e3, color=colour, linewidth=0.6, linestyle=":")
    axes.axvline(plain["bound"] * 1e3, color="tab:orange", linestyle="--", linewidth=0.9,
                 label=f"equation 4, {plain['bound'] * 1e3:.2f} mA")
    axes.axvline(product["bound"] * 1e3, color="tab:blue", linestyle="--", linewidth=0.9,
                 label=f"equation 12, {product['bound'] * 1e3:.2f} mA")
    axes.set_xlim(0, max(SWEEP_END, product["bound"], plain["bound"]) * 1e3 * 1.05)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("DC photocurrent (mA)")
    axes.set_ylabel("starving I_D4 (mA)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def commit():
    """Short commit of the project, marked when a simulated file is uncommitted."""
    head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short=10", "HEAD"],
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise CompareError(f"no commit: {head.stderr.strip()}")
    status = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--",
                             "xschem", "spice", "benches", "tools", "signoff", "Makefile"],
                            capture_output=True, text=True)
    dirty = status.returncode != 0 or status.stdout.strip()
    return f"commit {head.stdout.strip()}" + (" (with uncommitted changes)" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--product", required=True, help="signoff run folder of the product")
    parser.add_argument("--plain", required=True, help="signoff run folder of the plain variant")
    parser.add_argument("--command", required=True, help="the signoff command that made both runs")
    parser.add_argument("--doc", required=True, help="Markdown file to write")
    parser.add_argument("--plot", required=True, help="PNG file to write")
    args = parser.parse_args(argv)
    try:
        product = design(args.product, transconductor=True)
        plain = design(args.plain, transconductor=False)
        provenance = {"commit": commit(), "command": args.command}
        text = document(product, plain, provenance)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        print("compare: nothing written", file=sys.stderr)
        return 1

    # Both files are written under temporary names first, so that a failure
    # leaves the last complete pair in place.
    os.makedirs(os.path.dirname(os.path.abspath(args.plot)), exist_ok=True)
    plot(product["typ"], plain["typ"], args.plot + ".tmp.png")
    with open(args.doc + ".tmp", "w") as handle:
        handle.write(text)
    os.replace(args.plot + ".tmp.png", args.plot)
    os.replace(args.doc + ".tmp", args.doc)
    for corner in CORNERS:
        for name, summary in (("Class AB", product[corner]), ("plain", plain[corner])):
            print(f"{name} {corner}: least {summary['least'] * 1e6:.1f} uA, cut-off {cutoff_text(summary)}, "
                  f"bound {summary['bound'] * 1e3:.3f} mA, 1 mA {summary['eye']}, 1.5 mA {summary['overload']}")
    print(f"compare: wrote {args.doc} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
