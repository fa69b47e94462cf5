# =============================================================================
# test_printed.py : figures printed by the benches
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

from printed import number, read_printed


class ReadError(Exception):
    pass


def test_figures_read_and_other_lines_left_out(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: ltia\nirn_na = 52.7\n  pwd_pct = -1.5e1  \nnote: a = b c\n")
    found = read_printed(str(path), ReadError)
    assert found == {"irn_na": "52.7", "pwd_pct": "-1.5e1"}
    assert number(found, "pwd_pct", str(path), ReadError) == -15.0


@pytest.mark.parametrize("text, message", [
    ("pwd_pct = 17.4\n", "prints no irn_na"),
    ("irn_na = x52\n", "not a number"),
    ("irn_na = inf\n", "not finite"),
])
def test_missing_or_garbled_figure_fails(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(ReadError, match=message):
        number(read_printed(str(path), ReadError), "irn_na", str(path), ReadError)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ReadError, match="cannot read"):
        read_printed(str(tmp_path / "missing.log"), ReadError)
