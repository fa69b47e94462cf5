# =============================================================================
# test_trim_search.py : figures of the trim bench's script
# =============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import trim_search
from trim_search import SearchError


# -----------------------------------------------------------------------------
# Injected noise
# -----------------------------------------------------------------------------

def test_noise_sigma_is_output_noise_over_transimpedance():
    sigma = trim_search.noise_sigma({"out_noise_mv": "0.25"}, {"zt_dc_kohm": "5"})
    assert sigma == pytest.approx(50e-9, rel=1e-9)
    swapped = trim_search.noise_sigma({"out_noise_mv": "5"}, {"zt_dc_kohm": "0.25"})
    assert swapped != pytest.approx(sigma, rel=0.1)


@pytest.mark.parametrize("noise, gain, message", [
    ({}, {"zt_dc_kohm": "5"}, "printed no out_noise_mv"),
    ({"out_noise_mv": "0.25"}, {}, "printed no zt_dc_kohm"),
    ({"out_noise_mv": "x0.25"}, {"zt_dc_kohm": "5"}, "not a number"),
    ({"out_noise_mv": "nan"}, {"zt_dc_kohm": "5"}, "not finite"),
    ({"out_noise_mv": "0.25"}, {"zt_dc_kohm": "-5"}, "must be positive"),
    ({"out_noise_mv": "0"}, {"zt_dc_kohm": "5"}, "must be positive"),
])
def test_missing_or_garbled_noise_figures_fail(noise, gain, message):
    with pytest.raises(SearchError, match=message):
        trim_search.noise_sigma(noise, gain)


# -----------------------------------------------------------------------------
# Mismatch sample
# -----------------------------------------------------------------------------

def test_sample_header_is_told_from_the_corner_header():
    assert trim_search.mismatch_sample(os.path.join(CASES, "trim_header_sample.spice"))
    assert not trim_search.mismatch_sample(os.path.join(CASES, "trim_header_typ.spice"))


def test_missing_header_fails(tmp_path):
    with pytest.raises(OSError):
        trim_search.mismatch_sample(str(tmp_path / "header.spice"))


# -----------------------------------------------------------------------------
# Residual in steps and the larger of two
# -----------------------------------------------------------------------------

def test_residual_steps_is_a_magnitude_in_steps():
    assert trim_search.residual_steps(-0.5, 1.25) == pytest.approx(0.4)
    assert trim_search.residual_steps(0.5, 1.25) == pytest.approx(0.4)
    assert trim_search.residual_steps(2.0, 1.0) == pytest.approx(2.0)


@pytest.mark.parametrize("step", [0.0, -1.0, float("nan")])
def test_residual_steps_needs_a_positive_step(step):
    with pytest.raises(SearchError, match="not positive"):
        trim_search.residual_steps(0.5, step)


@pytest.mark.parametrize("residuals, worst", [
    ({"plus": 0.3, "minus": -0.9}, "minus"),
    ({"plus": -0.9, "minus": 0.3}, "plus"),
    ({"plus": 0.9, "minus": -0.3}, "plus"),
    ({"plus": -0.3, "minus": 0.9}, "minus"),
])
def test_larger_residual_in_both_orders_and_signs(residuals, worst):
    assert trim_search.larger_residual(residuals) == worst


def test_no_residual_fails():
    with pytest.raises(SearchError):
        trim_search.larger_residual({})
