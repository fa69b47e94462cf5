# =============================================================================
# test_model_eye.py : eye measurement on the model's output
# =============================================================================

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import eye
import prbs

SOURCES = [os.path.join(ROOT, "rtl", "ltia_trim.sv"),
           os.path.join(ROOT, "model", "ltia_model.sv"),
           os.path.join(ROOT, "benches", "model", "eye_tb.sv")]

def model_eye(folder, widen=0.0, offset=0.0):
    """One PRBS7 period at 10 uA through the model, measured at +25 mV."""
    packets, points, end = prbs.build([10e-6], 20e-9, 4e-9, 32e-9)
    if widen:
        # both breakpoints of every falling edge moved later by widen UI
        late = set()
        for index in range(len(points) - 1):
            if points[index][1] > points[index + 1][1]:
                late.update((index, index + 1))
        points = [(time + widen * 4e-9 if index in late else time, value)
                  for index, (time, value) in enumerate(points)]
    with open(folder / "points.txt", "w") as handle:
        for time, value in points + [(end + 40e-9, 0.0)]:
            handle.write(f"{time:.6e} {value:.6e}\n")
    with open(os.path.join(HERE, "cases", "model_params.svh")) as handle:
        params = handle.read()
    with open(folder / "model_params.svh", "w") as handle:
        handle.write(params + f"`define MODEL_OFFSET {offset:.6e}\n")
    binary = str(folder / "eye_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-I", os.path.join(ROOT, "benches", "model"),
                    "-o", binary] + SOURCES, check=True)
    subprocess.run(["vvp", "-n", binary], cwd=folder, check=True, stdout=subprocess.DEVNULL)
    times, values = eye.load_wave(str(folder / "wave.txt"))
    return eye.measure(times, values, packets, 0.025, 8e-9)


def test_model_eye_at_10ua_is_clean(tmp_path):
    result = model_eye(tmp_path)
    assert result["bit_errors"] == 0
    assert result["pwd_pct"] < 10.0


def test_shifted_model_eye_fails(tmp_path):
    # 10 uA of input offset moves the eye up by about 50 mV
    result = model_eye(tmp_path, offset=10e-6)
    assert result["bit_errors"] > 0
    assert result["pwd_pct"] == eye.FULL_UI_PCT


def test_asymmetric_model_eye_fails(tmp_path):
    result = model_eye(tmp_path, widen=0.3)
    assert result["pwd_pct"] == pytest.approx(30.0, abs=4.0)
    assert result["pwd_pct"] > 20.0
