# =============================================================================
# test_model.py : model parameter fits and the Class AB bound
# =============================================================================

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import model
from classab_bound import DESIGN_N, SPEC_K, SPEC_R, cutoff_bound


# -----------------------------------------------------------------------------
# Bound of the dynamic-biasing analysis, worked by hand
# -----------------------------------------------------------------------------

def test_bound_below_the_knee():
    # N = 1 < 2 / (1 + 7/9): (16/9) N I_D2 / 2 with I_TOT = 2 (1 + N + N/9) I_D2
    total = 2 * (1 + 1 + 1 / 9) * 1e-3
    assert cutoff_bound(1 / 9, 7, 1.0, total) == pytest.approx(0.88889e-3, rel=1e-4)


def test_bound_above_the_knee():
    # N = 2.5: ((16/9) 2.5 - 1) I_D2, 45.6% of I_TOT as in the paper's Fig. 6
    total = 2 * (1 + 2.5 + 2.5 / 9) * 1e-3
    assert cutoff_bound(1 / 9, 7, 2.5, total) == pytest.approx(3.44444e-3, rel=1e-4)
    assert cutoff_bound(1 / 9, 7, 2.5, total) / total == pytest.approx(0.456, abs=0.001)


def test_bound_falls_with_k():
    total = 4.4e-3
    assert cutoff_bound(SPEC_R, SPEC_K / 2, DESIGN_N, total) < 0.8 * cutoff_bound(SPEC_R, SPEC_K, DESIGN_N, total)


def test_bound_refuses_a_zero_ratio():
    with pytest.raises(ValueError):
        cutoff_bound(0, 7, 2.5, 4e-3)


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def admittance_rows(resistance, capacitance):
    rows = []
    for exponent in range(60, 91):
        frequency = 10 ** (exponent / 10)
        admittance = 1 / resistance + 2j * math.pi * frequency * capacitance
        rows.append([frequency, admittance.real, admittance.imag])
    return rows


def test_feedback_network_gives_back_r_and_c():
    resistance, capacitance = model.feedback_network(admittance_rows(2750, 200e-15))
    assert resistance == pytest.approx(2750, rel=1e-6)
    assert capacitance == pytest.approx(200e-15, rel=1e-6)


def test_feedback_network_without_resistance_fails():
    rows = admittance_rows(2750, 200e-15)
    rows[0][1] = 0.0
    with pytest.raises(model.ModelError):
        model.feedback_network(rows)


def clamp_rows(resistance, beta, threshold):
    rows = []
    for step in range(0, 31):
        current = step * 50e-6
        low, high = 0.0, 2.0
        for _ in range(80):
            voltage = (low + high) / 2
            clamp = beta * max(voltage - threshold, 0) ** 2
            if voltage / resistance + clamp < current:
                low = voltage
            else:
                high = voltage
        rows.append([current, (low + high) / 2])
    return rows


def test_clamp_law_gives_back_beta_and_threshold():
    beta, threshold = model.clamp_law(clamp_rows(2750, 0.05, 0.33), 2750)
    assert beta == pytest.approx(0.05, rel=1e-3)
    assert threshold == pytest.approx(0.33, abs=1e-3)


def test_clamp_law_without_clamp_current_fails():
    rows = [[step * 50e-6, step * 50e-6 * 2750] for step in range(31)]
    with pytest.raises(model.ModelError):
        model.clamp_law(rows, 2750)


def two_pole(t0, first, second):
    frequencies = [10 ** (exponent / 40) for exponent in range(200, 401)]
    ratios = [t0 / ((1 + 2j * math.pi * f / first) * (1 + 2j * math.pi * f / second)) for f in frequencies]
    return frequencies, ratios


def test_loop_poles_of_a_two_pole_loop():
    t0, first, second = model.loop_poles(*two_pole(10, 2 * math.pi * 40e6, 2 * math.pi * 500e6))
    assert t0 == pytest.approx(10, rel=1e-4)
    assert first == pytest.approx(2 * math.pi * 40e6, rel=0.05)
    assert second == pytest.approx(2 * math.pi * 500e6, rel=0.05)


def test_loop_poles_in_either_order_of_size():
    # the fit must not swap the dominant and the second pole
    _, first, second = model.loop_poles(*two_pole(10, 2 * math.pi * 40e6, 2 * math.pi * 1e9))
    assert first < second
    assert second == pytest.approx(2 * math.pi * 1e9, rel=0.05)


def test_loop_without_gain_fails():
    with pytest.raises(model.ModelError):
        model.loop_poles(*two_pole(0.5, 2 * math.pi * 40e6, 2 * math.pi * 500e6))


def test_garbled_wrdata_file_fails(tmp_path):
    path = tmp_path / "feedback.txt"
    path.write_text("1e6 3.6e-4\n2e6 3.6e-4 1e-9\n")
    with pytest.raises(model.ModelError):
        model.columns(str(path), 2)
    with pytest.raises(model.ModelError):
        model.columns(str(tmp_path / "missing.txt"), 2)


def decisions(trip_mv, delay_ns, tau_ns, skew_ns=0.0):
    near = delay_ns + tau_ns * math.log(10)
    return {"trip_mv": str(trip_mv),
            "decision_rise_ns": str(near - skew_ns), "decision_fall_ns": str(near + skew_ns),
            "decision_1mv_rise_ns": str(delay_ns - skew_ns), "decision_1mv_fall_ns": str(delay_ns + skew_ns)}


def test_comparator_law_gives_back_offset_delay_and_tau():
    # a trip at +0.3 mV is an offset of -0.3 mV in v_out + COMP_OFFSET
    offset, delay, tau = model.comparator_law(decisions(0.3, 3.0, 0.16, skew_ns=0.04))
    assert offset == pytest.approx(-0.3e-3)
    assert delay == pytest.approx(3.0)
    assert tau == pytest.approx(0.16)


def test_comparator_law_refuses_swapped_levels():
    # the 1 mV decision slower than the 0.1 mV one
    figures = decisions(0.0, 3.0, 0.16)
    figures["decision_rise_ns"], figures["decision_1mv_rise_ns"] = figures["decision_1mv_rise_ns"], figures["decision_rise_ns"]
    figures["decision_fall_ns"], figures["decision_1mv_fall_ns"] = figures["decision_1mv_fall_ns"], figures["decision_fall_ns"]
    with pytest.raises(model.ModelError):
        model.comparator_law(figures)


def test_comparator_law_needs_every_figure():
    figures = decisions(0.0, 3.0, 0.16)
    del figures["decision_1mv_fall_ns"]
    with pytest.raises(model.ModelError):
        model.comparator_law(figures)
