# =============================================================================
# test_prbs.py : PRBS7 stimuli and their time base
# =============================================================================

import json
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "prbs.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import prbs


def command(tmp_path, *options):
    arguments = [sys.executable, SCRIPT, "--pwl", str(tmp_path / "out.sp"),
                 "--record", str(tmp_path / "out.json"), *options]
    return subprocess.run(arguments, capture_output=True, text=True)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_prbs7_has_its_period_and_weight():
    bits = prbs.prbs7()
    assert len(bits) == 127
    assert sum(bits) == 64
    assert bits[:7] == [1] * 7


def test_packets_parse_with_units():
    assert prbs.parse_packets("10u,1.5m,2e-3") == pytest.approx([10e-6, 1.5e-3, 2e-3])


def test_packets_follow_each_other_with_the_gap():
    packets, points, end = prbs.build([10e-6, 1e-3], 20e-9, 4e-9, 32e-9)
    assert packets[0]["start"] == pytest.approx(20e-9)
    assert packets[1]["start"] == pytest.approx(20e-9 + 127 * 4e-9 + 32e-9)
    assert end == pytest.approx(20e-9 + 2 * (127 * 4e-9 + 32e-9))
    assert max(value for _, value in points) == pytest.approx(1e-3)


def test_command_writes_the_record(tmp_path):
    result = command(tmp_path, "--packets", "10u,1m", "--start", "20e-9")
    assert result.returncode == 0
    record = json.loads((tmp_path / "out.json").read_text())
    assert [packet["peak"] for packet in record["packets"]] == pytest.approx([10e-6, 1e-3])


# -----------------------------------------------------------------------------
# Bad packet lists and time bases
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("packets", ["10u,abc", "10u,,1m", "-1m", "0", "nan", ""])
def test_bad_packet_list_gives_usage(tmp_path, packets):
    result = command(tmp_path, "--packets", packets, "--start", "20e-9")
    assert result.returncode == 2
    assert "usage:" in result.stderr
    assert not (tmp_path / "out.sp").exists()


@pytest.mark.parametrize("options", [["--start", "0"], ["--start=-5e-9"],
                                     ["--start", "20e-9", "--ui", "0"],
                                     ["--start", "20e-9", "--ui=-4e-9"],
                                     ["--start", "20e-9", "--gap=-100e-9"]])
def test_non_increasing_time_base_is_refused(tmp_path, options):
    result = command(tmp_path, "--packets", "10u,1m", *options)
    assert result.returncode == 2
    assert "time base" in result.stderr
    assert not (tmp_path / "out.sp").exists()
