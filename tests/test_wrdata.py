# =============================================================================
# test_wrdata.py : wrdata column reader
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

from wrdata import read_columns


class ReadError(Exception):
    pass


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return str(path)


def test_rows_read_with_header_skipped(tmp_path):
    path = write(tmp_path, "time value\n1e-9 0.5\n\n2e-9 -0.25\n")
    assert read_columns(path, 2, ReadError, skip=1) == [[1e-9, 0.5], [2e-9, -0.25]]


@pytest.mark.parametrize("text, message", [
    ("1 2\n3\n", "expected 2 columns"),
    ("1 2\n3 x\n", "not a number"),
    ("1 2\n3 nan\n", "not finite"),
    ("1 2\n", "fewer than 2"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(ReadError, match=message):
        read_columns(write(tmp_path, text), 2, ReadError, minimum=2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ReadError, match="cannot read"):
        read_columns(str(tmp_path / "missing.txt"), 2, ReadError)


def test_order_of_the_first_column(tmp_path):
    # a repeated time passes "not falling" and fails "rising"; a step back fails both
    repeated = write(tmp_path, "1 0\n2 0\n2 1\n")
    assert len(read_columns(repeated, 2, ReadError, order="not falling")) == 3
    with pytest.raises(ReadError, match="does not rise"):
        read_columns(repeated, 2, ReadError, order="rising")
    path = tmp_path / "back.txt"
    path.write_text("1 0\n3 0\n2 1\n")
    with pytest.raises(ReadError, match="does not rise"):
        read_columns(str(path), 2, ReadError, order="not falling")
    assert len(read_columns(str(path), 2, ReadError)) == 3
