# =============================================================================
# test_signoff_deck.py : path resolution of the command benches' decks
# =============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import signoff_deck


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    folder = tmp_path / "Run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    return folder


def test_cosim_module_under_capitals_gets_a_lower_case_link(tmp_path, run_folder):
    module = tmp_path / "Clone" / "Logic.vvp"
    module.parent.mkdir()
    module.write_text("module")
    line = f'.model trim d_cosim simulation="ivlng" sim_args=["{module}"] delay=20p'
    resolved = signoff_deck.resolve([line])[0]
    assert 'sim_args=["cosim_logic.vvp"]' in resolved
    assert resolved == resolved.lower()
    assert os.path.realpath(run_folder / "cosim_logic.vvp") == str(module)


def test_other_lines_keep_their_text(run_folder):
    lines = ["* Comment With Capitals", ".param noise_gain = 1e-7", "$PDK_ROOT/ihp-sg13g2"]
    assert signoff_deck.resolve(lines) == lines[:2] + ["/opt/pdk/ihp-sg13g2"]


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    with pytest.raises(signoff_deck.DeckError):
        signoff_deck.resolve(['.model a d_cosim sim_args=["/X/y.vvp"]'])
