# =============================================================================
# test_setup.py : a missing kit is reported, not netlisted silently
# =============================================================================

import os
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def test_missing_kit_is_named(tmp_path):
    result = subprocess.run(["make", "-C", ROOT, "kit", f"PDK_ROOT={tmp_path / 'nokit'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no IHP SG13G2 kit" in result.stdout + result.stderr


def test_netlist_without_kit_stops_before_xschem(tmp_path):
    build = tmp_path / "build"
    result = subprocess.run(["make", "-C", ROOT, "netlists", f"PDK_ROOT={tmp_path / 'nokit'}",
                             f"BUILD={build}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no IHP SG13G2 kit" in result.stdout + result.stderr
    assert not (build / "spice").exists()
