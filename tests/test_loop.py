# =============================================================================
# test_loop.py : known answers for the loop measurement
# =============================================================================

import cmath
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import loop


def frequencies(count=400, low=1e3, high=1e11):
    return [low * (high / low) ** (k / (count - 1)) for k in range(count)]


def runs_for(gain, output_impedance, input_admittance, freqs):
    """Tian's four responses for a driver v = A v_in - Zo i into a load Yin."""
    runs = [[], [], [], []]
    for frequency in freqs:
        s = 2j * math.pi * frequency
        a, zo, yin = gain(s), output_impedance(s), input_admittance(s)
        det = a - zo * yin - 1
        values = (1 / det, yin / det, -zo / det, -(a - 1) / det)
        for run, value in zip(runs, values):
            run.append(value)
    return runs


def two_pole(dc, first, second, sign=-1.0):
    return lambda s: sign * dc / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def expected_margin(dc, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = dc / math.hypot(1, middle / first) / math.hypot(1, middle / second)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


def measure(gain, zo=lambda s: 200.0, yin=lambda s: 1e-4 + s * 1e-12):
    freqs = frequencies()
    v1, i1, v2, i2 = runs_for(gain, zo, yin, freqs)
    ratios = [loop.tian(*values) for values in zip(v1, i1, v2, i2)]
    return freqs, ratios, loop.analyse(freqs, ratios)


# -----------------------------------------------------------------------------
# Known loops
# -----------------------------------------------------------------------------

def test_tian_recovers_the_loaded_return_ratio():
    gain = two_pole(50, 1e6, 300e6)
    zo, yin = (lambda s: 300.0), (lambda s: 2e-4 + s * 0.5e-12)
    freqs = [1e3, 1e6, 1e8, 1e9]
    v1, i1, v2, i2 = runs_for(gain, zo, yin, freqs)
    for k, frequency in enumerate(freqs):
        s = 2j * math.pi * frequency
        truth = -gain(s) / (1 + zo(s) * yin(s))
        assert loop.tian(v1[k], i1[k], v2[k], i2[k]) == pytest.approx(truth, rel=1e-9)


def test_two_pole_margin_matches_the_formula():
    dc, first, second = 100.0, 1e6, 100e6
    _, _, result = measure(two_pole(dc, first, second), zo=lambda s: 0.0, yin=lambda s: 1e-4)
    margin, crossover = expected_margin(dc, first, second)
    assert result["verdict"] == "crossover"
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert result["crossover_hz"] == pytest.approx(crossover, rel=0.02)
    assert result["dc"] == pytest.approx(dc, rel=1e-3)


def test_lower_second_pole_gives_less_margin():
    _, _, wide = measure(two_pole(100, 1e6, 300e6), zo=lambda s: 0.0, yin=lambda s: 1e-4)
    _, _, narrow = measure(two_pole(100, 1e6, 50e6), zo=lambda s: 0.0, yin=lambda s: 1e-4)
    assert narrow["pm_deg"] < wide["pm_deg"] - 20


def test_positive_feedback_fails():
    _, _, result = measure(two_pole(10, 1e6, 100e6, sign=+1.0))
    assert result["verdict"] == "wrong sign"
    assert result["dc"] < 0
    assert result["pm_deg"] == loop.FAILED_DEG


def test_no_loop_fails():
    _, _, result = measure(lambda s: 0.0, zo=lambda s: 0.0)
    assert result["verdict"] == "no loop"
    assert result["pm_deg"] == loop.FAILED_DEG


def test_loop_below_one_is_unbounded():
    _, _, result = measure(two_pole(0.6, 1e6, 100e6), zo=lambda s: 0.0, yin=lambda s: 1e-4)
    assert result["verdict"] == "unbounded"
    assert result["pm_deg"] == loop.UNBOUNDED_DEG
    assert result["peak"] == pytest.approx(0.6, rel=1e-3)


# -----------------------------------------------------------------------------
# Worst of two crossings, in both orders
# -----------------------------------------------------------------------------

def synthetic(first_phase, second_phase):
    """|T| falls through 1 twice; each crossing at its own phase."""
    freqs = frequencies(60, 1e6, 1e10)
    magnitudes = [4.0] * 10 + [0.5] * 10 + [3.0] * 10 + [0.2] * 30
    phases = [0.0] * 5 + [first_phase] * 10 + [first_phase] * 5 + [second_phase] * 40
    return freqs, [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases)]


@pytest.mark.parametrize("phases, worst", [((-100.0, -150.0), 30.0), ((-150.0, -100.0), 30.0)])
def test_smallest_margin_is_reported(phases, worst):
    freqs, ratios = synthetic(*phases)
    assert loop.analyse(freqs, ratios)["pm_deg"] == pytest.approx(worst, abs=1e-6)


def test_no_crossing_at_the_top_frequency_is_an_error():
    freqs = frequencies(20)
    with pytest.raises(loop.LoopError):
        loop.analyse(freqs, [5.0 + 0j] * 20)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def write(tmp_path, rows, name="loop.txt"):
    path = tmp_path / name
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def rows_for(gain):
    freqs = frequencies(100)
    runs = runs_for(gain, lambda s: 100.0, lambda s: 1e-4 + s * 1e-12, freqs)
    rows = []
    for k, frequency in enumerate(freqs):
        row = [frequency]
        for run in runs:
            row += [run[k].real, run[k].imag]
        rows.append(row)
    return rows


def command(*items):
    script = os.path.join(HERE, "..", "tools", "loop.py")
    return subprocess.run([sys.executable, script, *items], capture_output=True, text=True)


def test_command_prints_margin(tmp_path):
    path = write(tmp_path, rows_for(two_pole(20, 1e6, 1e9)))
    result = command(f"tia_0={path}")
    assert result.returncode == 0
    assert "pm_tia_0_deg = " in result.stdout
    assert "tia_0_dc_return_ratio = " in result.stdout


def test_missing_file_fails(tmp_path):
    result = command(f"tia_0={tmp_path / 'absent.txt'}")
    assert result.returncode != 0
    assert "pm_tia_0_deg" not in result.stdout


def test_garbled_file_fails(tmp_path):
    rows = rows_for(two_pole(20, 1e6, 1e9))
    path = write(tmp_path, rows)
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:8])
    path.write_text("\n".join(lines) + "\n")
    assert command(f"tia_0={path}").returncode != 0


def test_unordered_frequencies_fail(tmp_path):
    rows = rows_for(two_pole(20, 1e6, 1e9))
    rows[10], rows[11] = rows[11], rows[10]
    assert command(f"tia_0={write(tmp_path, rows)}").returncode != 0


# -----------------------------------------------------------------------------
# Known values in the printed figures
# -----------------------------------------------------------------------------

def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
        else:
            name, colon, word = line.partition(": ")
            figures[name] = word
    return figures


def test_command_prints_the_known_loop(tmp_path):
    dc, first, second = 20.0, 1e6, 1e9
    path = write(tmp_path, rows_for(two_pole(dc, first, second)))
    figures = printed(command(f"tia_0={path}").stdout)
    margin, crossover = expected_margin(dc, first, second)
    assert figures["tia_0_dc_return_ratio"] == pytest.approx(dc, rel=0.01)
    assert figures["tia_0_crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.03)
    assert figures["pm_tia_0_deg"] == pytest.approx(margin, abs=1.0)


def test_command_prints_the_sign_of_a_positive_loop(tmp_path):
    path = write(tmp_path, rows_for(two_pole(20, 1e6, 1e9, sign=+1.0)))
    figures = printed(command(f"cm_0={path}").stdout)
    assert figures["cm_0_dc_return_ratio"] == pytest.approx(-20.0, rel=0.01)
    assert figures["cm_0_verdict"] == "wrong sign"
    assert figures["pm_cm_0_deg"] == loop.FAILED_DEG


def test_command_names_a_missing_crossover(tmp_path):
    path = write(tmp_path, rows_for(two_pole(0.44, 1e6, 1e9)))
    figures = printed(command(f"tia_500u={path}").stdout)
    assert figures["tia_500u_crossover"] == "none"
    assert figures["tia_500u_dc_return_ratio"] == pytest.approx(0.44, rel=0.02)
    assert figures["pm_tia_500u_deg"] == loop.UNBOUNDED_DEG
    assert "tia_500u_crossover_mhz" not in figures


# -----------------------------------------------------------------------------
# Worst of several states, in both orders
# -----------------------------------------------------------------------------

STATES = {"wide": two_pole(100, 1e6, 1e9), "narrow": two_pole(100, 1e6, 100e6)}


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_worst_state_sets_the_margin(tmp_path, order):
    items = []
    for state in order:
        path = write(tmp_path, rows_for(STATES[state]), f"{state}.txt")
        items.append(f"tia_0.{state}={path}")
    result = command(*items)
    assert result.returncode == 0
    figures = printed(result.stdout)
    narrow, _ = expected_margin(100, 1e6, 100e6)
    assert figures["pm_tia_0_narrow_deg"] == pytest.approx(narrow, abs=3.0)
    assert figures["pm_tia_0_wide_deg"] > narrow + 20
    assert figures["pm_tia_0_deg"] == figures["pm_tia_0_narrow_deg"]
    assert figures["tia_0_worst_state"] == "narrow"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_wrong_sign_in_one_state_fails_the_loop(tmp_path, order):
    gains = [two_pole(20, 1e6, 1e9), two_pole(20, 1e6, 1e9, sign=+1.0)]
    items = []
    for k in order:
        path = write(tmp_path, rows_for(gains[k]), f"state{k}.txt")
        items.append(f"tia_0.s{k}={path}")
    figures = printed(command(*items).stdout)
    assert figures["pm_tia_0_deg"] == loop.FAILED_DEG
    assert figures["tia_0_worst_state"] == "s1"


def test_missing_state_fails_the_loop(tmp_path):
    path = write(tmp_path, rows_for(two_pole(20, 1e6, 1e9)))
    result = command(f"tia_0.disabled={path}", f"tia_0.reset={tmp_path / 'absent.txt'}")
    assert result.returncode != 0
    assert "pm_tia_0_deg" not in result.stdout
    assert "pm_tia_0_disabled_deg" in result.stdout


def test_garbled_state_fails_the_loop(tmp_path):
    good = write(tmp_path, rows_for(two_pole(20, 1e6, 1e9)))
    bad = tmp_path / "bad.txt"
    lines = good.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    bad.write_text("\n".join(lines) + "\n")
    result = command(f"tia_0.reset={bad}", f"tia_0.disabled={good}")
    assert result.returncode != 0
    assert "pm_tia_0_deg" not in result.stdout


@pytest.mark.parametrize("items", [
    ["tia_0"],
    ["=loop.txt"],
    ["tia_0.=loop.txt"],
    ["tia_0=loop.txt", "tia_0.reset=loop.txt"],
    ["tia_0.reset=loop.txt", "tia_0.reset=loop.txt"],
])
def test_malformed_names_fail(tmp_path, items):
    write(tmp_path, rows_for(two_pole(20, 1e6, 1e9)))
    items = [item.replace("loop.txt", str(tmp_path / "loop.txt")) for item in items]
    result = command(*items)
    assert result.returncode != 0
    assert "pm_" not in result.stdout
