#!/usr/bin/env python3
# =============================================================================
# model.py : model bench, block runs then ltia_model in Icarus
# =============================================================================
"""Runs the blocks of the macro at the corner, fits the model's parameters,
runs ltia_model in Icarus and compares it with the transistors.

The transistor bandwidth comes from benches/ac.sp in the same run, and the
Class AB bound from the dynamic-biasing analysis (tools/classab_bound.py).
"""

import cmath
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

import classab
from classab import BenchError, core_devices
from classab_bound import DESIGN_N, SPEC_K, SPEC_R, cutoff_bound
from signoff_deck import ROOT, DeckError, environment, run
from wrdata import read_columns
import loop

# blocks.sp instantiates ltia_blocks, one level above the core
CORE = "xdut.xcore"

# the mirror devices of the Class AB bench, and M2 whatever its gate net
ROLES = {
    **classab.ROLES,
    "M2p": ("sg13_lv_pmos", None, {"xp", "vdd"}),
    "M2n": ("sg13_lv_pmos", None, {"xn", "vdd"}),
}


class ModelError(Exception):
    """A block run or the model run gave no usable result."""


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

def deck(name, roles=None):
    return classab.compose(roles or {}, name, ROLES, CORE)


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{where} printed no {', '.join(missing)}")
    return {name: float(figures[name]) for name in names}


def columns(path, count):
    """Rows of a wrdata file with one scale and count values."""
    return read_columns(path, 1 + count, ModelError, minimum=5)


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def feedback_network(rows):
    """Rf and the capacitance across it from the admittance 1/Rf + j w C."""
    if rows[0][1] <= 0:
        raise ModelError("the feedback network has no resistance at low frequency")
    resistance = 1 / rows[0][1]
    capacitances = sorted(row[2] / (2 * math.pi * row[0]) for row in rows if 50e6 <= row[0] <= 500e6)
    if not capacitances:
        raise ModelError("the AC run has no point from 50 to 500 MHz")
    return resistance, capacitances[len(capacitances) // 2]


def clamp_law(rows, resistance):
    """beta and threshold of the clamp pair, beta (V - Vth)^2, from the clamp
    current at 0.4 mA and at the end of the sweep."""
    strong = [(row[0], row[1]) for row in rows if row[0] >= 0.4e-3]
    if len(strong) < 2:
        raise ModelError("the clamp sweep did not reach 0.4 mA")
    (current_1, voltage_1), (current_2, voltage_2) = strong[0], strong[-1]
    clamp_1 = current_1 - voltage_1 / resistance
    clamp_2 = current_2 - voltage_2 / resistance
    if clamp_1 <= 0 or clamp_2 <= clamp_1 or voltage_2 <= voltage_1:
        raise ModelError("the clamps carry no rising current in the sweep")
    root_beta = (math.sqrt(clamp_2) - math.sqrt(clamp_1)) / (voltage_2 - voltage_1)
    return root_beta ** 2, voltage_1 - math.sqrt(clamp_1) / root_beta


def loop_poles(frequencies, ratios):
    """DC return ratio and two real poles (rad/s) that keep its -3 dB point
    and its phase at the crossover."""
    dc = ratios[0].real
    if dc <= 1:
        raise ModelError(f"TIA return ratio {dc:.3g} at DC, no loop to fit")
    first = crossover = None
    for frequency, ratio in zip(frequencies, ratios):
        if first is None and abs(ratio) < dc / math.sqrt(2):
            first = frequency
        if crossover is None and abs(ratio) < 1:
            crossover = (frequency, cmath.phase(ratio))
    if first is None or crossover is None:
        raise ModelError("the return ratio has no -3 dB point or no crossover")
    frequency, phase = crossover
    rest = -phase - math.atan(frequency / first)
    if not 0 < rest < math.pi / 2:
        raise ModelError("the phase at the crossover fits no second pole")
    second = frequency / math.tan(rest)
    return dc, 2 * math.pi * first, 2 * math.pi * second


def comparator_law(figures):
    """Offset, delay at 1 mV and regeneration time constant (ns) of the
    comparator, delay = COMP_DELAY + COMP_TAU ln(1 mV / v), from decision.sp.
    Rising and falling decisions are averaged."""
    figures = need(figures, ["trip_mv", "decision_rise_ns", "decision_fall_ns",
                             "decision_1mv_rise_ns", "decision_1mv_fall_ns"], "decision.sp")
    near = (figures["decision_rise_ns"] + figures["decision_fall_ns"]) / 2
    far = (figures["decision_1mv_rise_ns"] + figures["decision_1mv_fall_ns"]) / 2
    if far <= 0 or near <= far:
        raise ModelError(f"the comparator decides 0.1 mV in {near:.3g} ns and 1 mV in {far:.3g} ns")
    return -figures["trip_mv"] * 1e-3, far, (near - far) / math.log(10)


def comparator_deck(common_mode):
    """decision.sp at the output common mode of the macro."""
    text, count = re.subn(r"^\.param cm=.*$", f".param cm={common_mode:.6g}", deck("decision.sp"),
                          flags=re.MULTILINE)
    if count != 1:
        raise ModelError("decision.sp has no single common-mode parameter")
    return text


# -----------------------------------------------------------------------------
# Model run
# -----------------------------------------------------------------------------

def run_model(folder, params):
    with open(os.path.join(folder, "model_params.svh"), "w") as handle:
        for name, value in params.items():
            handle.write(f"`define MODEL_{name} {value:.6e}\n")
    binary = os.path.join(folder, "model_tb.vvp")
    sources = [os.path.join(ROOT, "rtl", "ltia_trim.sv"),
               os.path.join(ROOT, "model", "ltia_model.sv"),
               os.path.join(ROOT, "benches", "model", "model_tb.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", folder, "-I", os.path.join(ROOT, "benches", "model"),
                               "-o", binary] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog: {compiled.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model_tb.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        fields = line.split(" = ")
        if len(fields) == 2:
            figures[fields[0].strip()] = fields[1].strip()
    return need(figures, ["zt_model_kohm", "bw_model_mhz", "cutoff_model_ma"], "model_tb")


def main():
    folder = environment("SIGNOFF_DIR")
    try:
        roles = classab.fill_roles(core_devices(open(environment("SIGNOFF_NETLIST")).read()), ROLES)
        bias = need(run("blocks", deck("model/blocks.sp", roles)),
                    ["id2", "id4", "id6", "r", "k", "dac_step", "out_cm"], "blocks.sp")
        comp_offset, comp_delay, comp_tau = comparator_law(run("decision", comparator_deck(bias["out_cm"])))
        transistors = need(run("ac", deck("ac.sp")), ["bw_mhz", "zt_ac_kohm"], "ac.sp")
        noise = need(run("noise", deck("noise.sp")), ["irn_na"], "noise.sp")
        run("loop", deck("loop.sp"))
        frequencies, runs = loop.load(os.path.join(folder, "tia_0_disabled"))
        ratios = [loop.tian(*point) for point in zip(*runs)]
        t0, p1, p2 = loop_poles(frequencies, ratios)
        resistance, capacitance = feedback_network(columns(os.path.join(folder, "feedback.txt"), 2))
        beta, threshold = clamp_law(columns(os.path.join(folder, "clamp.txt"), 1), resistance)
        params = {
            "RF": resistance, "C_FB": capacitance, "CLAMP_BETA": beta, "CLAMP_VTH": threshold,
            "T0": t0, "P1": p1, "P2": p2,
            "I_D2": bias["id2"], "I_D4": bias["id4"], "R": bias["r"], "K": bias["k"],
            "DAC_STEP": bias["dac_step"],
            "NOISE_DENSITY": noise["irn_na"] * 1e-9 / math.sqrt(250e6 - 100e3),
            "COMP_OFFSET": comp_offset, "COMP_DELAY": comp_delay, "COMP_TAU": comp_tau,
        }
        model = run_model(folder, params)
    except (BenchError, DeckError, ModelError, loop.LoopError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    n = bias["id4"] / bias["id2"]
    total = 2 * (bias["id2"] + bias["id4"] + bias["id6"])
    bound = cutoff_bound(SPEC_R, SPEC_K, DESIGN_N, total)
    for name, value in params.items():
        print(f"param_{name.lower()} = {value:.5g}")
    print(f"n = {n:.4f}")
    print(f"bw_mhz = {transistors['bw_mhz']:.3f}")
    print(f"bw_model_mhz = {model['bw_model_mhz']:.3f}")
    print(f"bw_error_pct = {abs(model['bw_model_mhz'] / transistors['bw_mhz'] - 1) * 100:.3f}")
    print(f"zt_model_kohm = {model['zt_model_kohm']:.4f}")
    print(f"cutoff_model_ma = {model['cutoff_model_ma']:.4f}")
    print(f"ab_bound_ma = {bound * 1e3:.4f}")
    print(f"ab_bound_error_pct = {abs(model['cutoff_model_ma'] / (bound * 1e3) - 1) * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
