# =============================================================================
# test_spec_table.py : row verdicts read from signoff's table
# =============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "spec_table")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import fault_copies
import spec_table


def run(table, pending="pending"):
    return spec_table.main([
        "--config", os.path.join(CASES, "case.toml"),
        "--table", os.path.join(CASES, table),
        "--pending", os.path.join(CASES, pending),
        "--root", CASES,
    ])


def sim_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# verdicts of the table

def test_rows_follow_the_included_file_first():
    rows, faults = spec_table.load_config(os.path.join(CASES, "case.toml"), CASES)
    assert [row["name"] for row in rows] == ["gain", "swing", "offset", "offset_fast", "offset_mismatch"]
    assert faults[0]["fails"] == "spec:offset_fast"


def test_status_is_taken_from_each_line():
    rows, _ = spec_table.load_config(os.path.join(CASES, "case.toml"), CASES)
    verdicts = spec_table.read_table(os.path.join(CASES, "table_missed.md"), rows)
    assert verdicts == {"gain": "missed", "swing": "missed", "offset": "met",
                        "offset_fast": "met", "offset_mismatch": "missed"}


def test_every_miss_pending_passes(capsys):
    assert run("table_missed.md") == 0
    out = capsys.readouterr().out
    assert "offset_mismatch                  missed (pending)" in out
    assert "swing                            missed (stretch)" in out


def test_miss_outside_pending_fails(capsys):
    assert run("table_missed.md", "pending_stale") == 1
    out = capsys.readouterr().out
    assert "offset_mismatch" in out.splitlines()[-1]


def test_met_row_on_pending_fails(capsys):
    assert run("table_met.md", "pending_stale") == 1
    assert "offset                           met, but listed as pending" in capsys.readouterr().out


def test_wildcard_key_covers_the_row():
    assert run("table_missed.md", "pending_wild") == 0


def test_stretch_miss_gates_nothing():
    assert run("table_met.md", "pending_gain") == 0


# inputs that cannot be read

@pytest.mark.parametrize("table", ["table_label.md", "table_short.md", "table_status.md",
                                   "table_cells.md", "no_table.md"])
def test_garbled_or_missing_table_fails(table, capsys):
    assert run(table) == 1
    assert capsys.readouterr().out.startswith("spec_table: ")


def test_missing_pending_fails():
    assert run("table_met.md", "no_pending") == 1


# verdicts that signoff sim prints

def test_sim_verdict_of_the_named_row_only():
    assert fault_copies.row_verdict(sim_text("sim_missed.txt"), "offset_fast") == "missed"
    assert fault_copies.row_verdict(sim_text("sim_met.txt"), "offset_fast") == "met"
    assert fault_copies.row_verdict(sim_text("sim_met.txt"), "offset") == "missed"


def test_sim_without_the_row_fails():
    with pytest.raises(spec_table.TableError):
        fault_copies.row_verdict(sim_text("sim_none.txt"), "offset_fast")
    with pytest.raises(spec_table.TableError):
        fault_copies.row_verdict(sim_text("sim_missed.txt") * 2, "offset_fast")


def test_sim_runs_the_corners_and_samples_of_the_row():
    rows, _ = spec_table.load_config(os.path.join(CASES, "case.toml"), CASES)
    by_name = {row["name"]: row for row in rows}
    assert fault_copies.sim_command("c.toml", by_name["offset"], "out")[3:] == ["dc", "-j", "1", "--out", "out"]
    assert fault_copies.sim_command("c.toml", by_name["offset_fast"], "out")[-2:] == ["--corner", "typ,fast"]
    assert fault_copies.sim_command("c.toml", by_name["offset_mismatch"], "out")[-4:] == \
        ["--corner", "typ", "--samples", "6"]


# faults judged against the table

def judge_faults(folder, table="table_met.md"):
    return fault_copies.main([
        "--config", os.path.join(CASES, "case.toml"),
        "--root", CASES,
        "--folder", os.path.join(CASES, folder),
        "--table", os.path.join(CASES, table),
        "--judge-only",
    ])


def test_fault_missed_in_the_copy_and_met_without_is_caught(capsys):
    assert judge_faults("planted_caught") == 0
    assert "short: caught by spec:offset_fast" in capsys.readouterr().out


def test_fault_whose_row_stays_met_is_not_caught(capsys):
    assert judge_faults("planted_met") == 1
    assert "not caught" in capsys.readouterr().out


def test_fault_on_a_row_missed_without_it_is_not_caught(capsys, tmp_path):
    table = tmp_path / "table.md"
    with open(os.path.join(CASES, "table_met.md")) as handle:
        text = handle.read()
    table.write_text(text.replace("| 1.2 | mV | fast | 0.3 | 1.2 | met |", "| 4.2 | mV | fast | 0.3 | 4.2 | missed |"))
    assert judge_faults("planted_caught", str(table)) == 1
    assert "offset_fast is not met without the fault" in capsys.readouterr().out


@pytest.mark.parametrize("folder", ["planted_error", "planted_garbled", "planted_none"])
def test_fault_not_planted_fails(folder):
    assert judge_faults(folder) == 1
