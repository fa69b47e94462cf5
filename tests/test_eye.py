# =============================================================================
# test_eye.py : known answers for the eye measurement
# =============================================================================

import json
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import eye
import prbs

UNIT = 4e-9
THRESHOLD = 0.025


def packet(start, bits=None):
    return {"start": start, "unit_interval": UNIT, "peak": 10e-6,
            "bits": bits if bits is not None else prbs.prbs7()}


def waveform(packets, delay=0.7e-9, widen=0.0, high=0.05, low=0.0, offset=0.0,
             edge=0.2e-9, stretch_run=None):
    """PWL output for the packets: ones widened by widen UI, one run stretched."""
    points = [(0.0, low)]
    for item in packets:
        for index, direction in eye.ideal_edges(item["bits"]):
            time = item["start"] + index * UNIT + delay
            time += -0.5 * widen * UNIT if direction > 0 else 0.5 * widen * UNIT
            if stretch_run is not None and index == stretch_run[0]:
                time += stretch_run[1] * UNIT
            before, after = (low, high) if direction > 0 else (high, low)
            points.append((time - 0.5 * edge, before))
            points.append((time + 0.5 * edge, after))
    last = packets[-1]
    points.append((last["start"] + (len(last["bits"]) + 4) * UNIT + 10e-9, low))
    times, values = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        count = max(2, int((t1 - t0) / 50e-12))
        for step in range(count):
            times.append(t0 + (t1 - t0) * step / count)
            values.append(v0 + (v1 - v0) * step / count + offset)
    times.append(points[-1][0])
    values.append(points[-1][1] + offset)
    return times, values


def run(packets, **shape):
    times, values = waveform(packets, **shape)
    return eye.measure(times, values, packets, THRESHOLD, 8e-9)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_clean_eye_has_no_distortion_or_errors():
    result = run([packet(20e-9)])
    assert result["bit_errors"] == 0
    assert result["pwd_pct"] < 1.0
    assert result["packets"][0]["delay_ns"] == pytest.approx(0.7, abs=0.25)


def test_widened_ones_read_as_their_width():
    result = run([packet(20e-9)], widen=0.10)
    assert result["pwd_pct"] == pytest.approx(10.0, abs=1.0)
    assert result["bit_errors"] == 0


def test_asymmetric_eye_fails_the_limit():
    result = run([packet(20e-9)], widen=0.30)
    assert result["pwd_pct"] == pytest.approx(30.0, abs=1.0)
    assert result["pwd_pct"] > 20.0


def test_shifted_eye_fails():
    result = run([packet(20e-9)], offset=0.1)
    assert result["bit_errors"] == 63
    assert result["pwd_pct"] == eye.FULL_UI_PCT


def test_inverted_eye_counts_every_bit_wrong():
    result = run([packet(20e-9)], high=0.0, low=0.05)
    assert result["bit_errors"] > 60


def test_weak_eye_under_threshold_fails():
    result = run([packet(20e-9)], high=0.02)
    assert result["bit_errors"] == 64
    assert result["pwd_pct"] == eye.FULL_UI_PCT


def test_one_stretched_run_is_the_worst():
    bits = prbs.prbs7()
    edges = eye.ideal_edges(bits)
    result = run([packet(20e-9)], stretch_run=(edges[5][0], 0.15))
    assert result["pwd_pct"] == pytest.approx(15.0, abs=1.0)


# -----------------------------------------------------------------------------
# Worst of several packets, in both orders
# -----------------------------------------------------------------------------

def two_packets_with(first_widen, second_widen):
    first, second = packet(20e-9), packet(20e-9 + 131 * UNIT)
    times_a, values_a = waveform([first], widen=first_widen)
    times_b, values_b = waveform([second], widen=second_widen)
    cut = second["start"] - 2 * UNIT
    times = [t for t in times_a if t < cut] + [t for t in times_b if t >= cut]
    values = ([v for t, v in zip(times_a, values_a) if t < cut]
              + [v for t, v in zip(times_b, values_b) if t >= cut])
    return eye.measure(times, values, [first, second], THRESHOLD, 8e-9)


@pytest.mark.parametrize("widths", [(0.05, 0.12), (0.12, 0.05)])
def test_worst_packet_wins_in_either_order(widths):
    result = two_packets_with(*widths)
    assert result["pwd_pct"] == pytest.approx(12.0, abs=1.0)
    assert len(result["packets"]) == 2


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

def write_case(tmp_path, times, values, packets):
    wave = tmp_path / "wave.txt"
    wave.write_text("".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(times, values)))
    record = tmp_path / "record.json"
    record.write_text(json.dumps({"packets": packets}))
    return wave, record


def command(wave, record):
    script = os.path.join(HERE, "..", "tools", "eye.py")
    return subprocess.run([sys.executable, script, "--wave", str(wave), "--record", str(record)],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    packets = [packet(20e-9)]
    wave, record = write_case(tmp_path, *waveform(packets), packets)
    result = command(wave, record)
    assert result.returncode == 0
    assert "bit_errors = 0" in result.stdout


def test_missing_waveform_fails(tmp_path):
    packets = [packet(20e-9)]
    _, record = write_case(tmp_path, *waveform(packets), packets)
    result = command(tmp_path / "absent.txt", record)
    assert result.returncode != 0
    assert "bit_errors" not in result.stdout


def test_garbled_waveform_fails(tmp_path):
    packets = [packet(20e-9)]
    wave, record = write_case(tmp_path, *waveform(packets), packets)
    lines = wave.read_text().splitlines()
    lines[40] = "1.2e-9 nan?"
    wave.write_text("\n".join(lines) + "\n")
    assert command(wave, record).returncode != 0


def test_short_waveform_fails(tmp_path):
    packets = [packet(20e-9)]
    times, values = waveform(packets)
    wave, record = write_case(tmp_path, times[: len(times) // 2], values[: len(values) // 2], packets)
    assert command(wave, record).returncode != 0


def test_garbled_record_fails(tmp_path):
    packets = [packet(20e-9)]
    wave, record = write_case(tmp_path, *waveform(packets), packets)
    record.write_text('{"packets": [{"start": 0, "unit_interval": 4e-9, "bits": [0, 2]}]}')
    assert command(wave, record).returncode != 0


# -----------------------------------------------------------------------------
# Dynamic range over a ladder of peaks
# -----------------------------------------------------------------------------

def ladder(peaks, distortions):
    packets = [dict(packet(0.0), peak=peak) for peak in peaks]
    results = [{"pwd_pct": value, "bit_errors": 0} for value in distortions]
    return packets, results


def test_dynamic_range_takes_the_largest_passing_peak():
    packets, results = ladder([1e-3, 2e-3, 3e-3], [5.0, 10.0, 30.0])
    range_db, largest = eye.dynamic_range(packets, results, 200e-9, 20.0)
    assert largest == 2e-3
    assert range_db == pytest.approx(80.0, abs=0.01)


def test_dynamic_range_ignores_the_ladder_order():
    packets, results = ladder([3e-3, 1e-3, 2e-3], [30.0, 5.0, 10.0])
    assert eye.dynamic_range(packets, results, 200e-9, 20.0)[1] == 2e-3


def test_dynamic_range_stops_at_the_first_failing_peak():
    packets, results = ladder([1e-3, 2e-3, 3e-3], [5.0, 25.0, 10.0])
    assert eye.dynamic_range(packets, results, 200e-9, 20.0)[1] == 1e-3


def test_dynamic_range_without_a_passing_peak_fails():
    packets, results = ladder([1e-3, 2e-3], [25.0, 30.0])
    with pytest.raises(eye.EyeError):
        eye.dynamic_range(packets, results, 200e-9, 20.0)


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "irn.txt"
    path.write_text("irn_na = lots\n")
    with pytest.raises(eye.EyeError):
        eye.load_noise(str(path))
    with pytest.raises(eye.EyeError):
        eye.load_noise(str(tmp_path / "absent.txt"))


def test_glitch_is_counted_as_an_extra_crossing():
    bits = [1, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    item = packet(20e-9, bits)
    times, values = waveform([item])
    glitch_at = 20e-9 + 4.5 * UNIT + 0.7e-9
    values = [0.04 if abs(t - glitch_at) < 0.2e-9 else v for t, v in zip(times, values)]
    result = eye.measure(times, values, [item], THRESHOLD, 8e-9)["packets"][0]
    assert result["extra_crossings"] == 2
    assert result["unmatched_edges"] == 0
    assert result["pwd_pct"] == eye.FULL_UI_PCT
    assert result["run_pwd_pct"] < 1.0


# -----------------------------------------------------------------------------
# Levels at the bit centres and rebounds
# -----------------------------------------------------------------------------

def ringing(times, values, item, under, bump, delay=0.7e-9, edge=0.2e-9):
    """Adds an undershoot at 0.5 ns and a rebound peak at 1.5 ns after each fall."""
    shape = [(0.0, 0.0), (0.5e-9, under), (1.5e-9, bump), (2.5e-9, 0.0)]
    falls = [item["start"] + index * UNIT + delay + 0.5 * edge
             for index, direction in eye.ideal_edges(item["bits"]) if direction < 0]
    rung = []
    for time, value in zip(times, values):
        for fall in falls:
            since = time - fall
            if 0.0 < since < shape[-1][0]:
                for (t0, v0), (t1, v1) in zip(shape, shape[1:]):
                    if t0 <= since <= t1:
                        value += v0 + (v1 - v0) * (since - t0) / (t1 - t0)
                        break
        rung.append(value)
    return rung


def ringing_packet(under, bump, start=20e-9):
    item = packet(start)
    times, values = waveform([item])
    return item, times, ringing(times, values, item, under, bump)


def test_levels_are_read_against_the_threshold():
    result = run([packet(20e-9)], high=0.08, low=-0.01)["packets"][0]
    assert result["zero_top_mv"] == pytest.approx(-35.0, abs=0.5)
    assert result["one_bottom_mv"] == pytest.approx(55.0, abs=0.5)


def test_offset_moves_both_levels_up():
    result = run([packet(20e-9)], offset=0.01)["packets"][0]
    assert result["zero_top_mv"] == pytest.approx(-15.0, abs=0.5)
    assert result["one_bottom_mv"] == pytest.approx(35.0, abs=0.5)


def test_inverted_eye_has_its_zero_level_above_the_threshold():
    result = run([packet(20e-9)], high=0.0, low=0.05)["packets"][0]
    assert result["zero_top_mv"] > 0
    assert result["one_bottom_mv"] < 0


@pytest.mark.parametrize("bump, expected", [(0.010, -15.0), (0.020, -5.0)])
def test_rebound_peak_is_read_against_the_threshold(bump, expected):
    item, times, values = ringing_packet(-0.1, bump)
    result = eye.measure(times, values, [item], THRESHOLD, 8e-9)
    assert result["rebound_mv"] == pytest.approx(expected, abs=0.5)
    assert result["packets"][0]["extra_crossings"] == 0


def test_rebound_over_the_threshold_is_an_extra_crossing():
    item, times, values = ringing_packet(-0.1, 0.035)
    result = eye.measure(times, values, [item], THRESHOLD, 8e-9)
    assert result["rebound_mv"] == pytest.approx(10.0, abs=0.5)
    assert result["pwd_pct"] == eye.FULL_UI_PCT


def test_settling_without_a_peak_gives_the_undershoot():
    item, times, values = ringing_packet(-0.06, -0.035)
    result = eye.measure(times, values, [item], THRESHOLD, 8e-9)
    assert result["rebound_mv"] == pytest.approx(-60.0 - 25.0, abs=0.5)


def two_ringing_packets(first_bump, second_bump):
    first, second = packet(20e-9), packet(20e-9 + 131 * UNIT)
    times, values = waveform([first, second])
    values = ringing(times, values, first, -0.1, first_bump)
    values = ringing(times, values, second, -0.1, second_bump)
    return eye.measure(times, values, [first, second], THRESHOLD, 8e-9)


@pytest.mark.parametrize("bumps", [(0.004, 0.016), (0.016, 0.004)])
def test_largest_rebound_wins_in_either_order(bumps):
    result = two_ringing_packets(*bumps)
    assert result["rebound_mv"] == pytest.approx(-9.0, abs=0.5)


@pytest.mark.parametrize("highs", [(0.05, 0.09), (0.09, 0.05)])
def test_lowest_one_wins_in_either_order(highs):
    first, second = packet(20e-9), packet(20e-9 + 131 * UNIT)
    times_a, values_a = waveform([first], high=highs[0])
    times_b, values_b = waveform([second], high=highs[1], offset=0.005)
    cut = second["start"] - 2 * UNIT
    times = [t for t in times_a if t < cut] + [t for t in times_b if t >= cut]
    values = ([v for t, v in zip(times_a, values_a) if t < cut]
              + [v for t, v in zip(times_b, values_b) if t >= cut])
    result = eye.measure(times, values, [first, second], THRESHOLD, 8e-9)
    weak = 0 if highs[0] < highs[1] else 1
    assert result["one_bottom_mv"] == pytest.approx(result["packets"][weak]["one_bottom_mv"])
    assert result["one_bottom_mv"] == pytest.approx((min(highs) + (0.005 if weak else 0) - 0.025) * 1e3, abs=0.5)
    assert result["zero_top_mv"] == pytest.approx(-20.0, abs=0.5)


def test_command_prints_levels_and_rebound(tmp_path):
    item, times, values = ringing_packet(-0.1, 0.010)
    wave, record = write_case(tmp_path, times, values, [item])
    result = command(wave, record)
    assert result.returncode == 0
    assert "zero_top_mv = " in result.stdout
    assert "one_bottom_mv = " in result.stdout
    assert "rebound_mv = -15" in result.stdout


def test_help_text_prints():
    script = os.path.join(HERE, "..", "tools", "eye.py")
    result = subprocess.run([sys.executable, script, "--help"], capture_output=True, text=True)
    assert result.returncode == 0
    assert "% UI" in result.stdout
