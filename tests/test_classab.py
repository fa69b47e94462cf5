# =============================================================================
# test_classab.py : mirror devices found by their nets
# =============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import classab


def roles_of(case):
    with open(os.path.join(HERE, "cases", case)) as handle:
        return classab.fill_roles(classab.core_devices(handle.read()))


def test_schematic_gives_one_device_a_role():
    roles = roles_of("core_schematic.spice")
    assert roles["M4p"] == ["xm4p"]
    assert roles["M9p"] == ["xm9p"]
    assert roles["M9n"] == ["xm9n"]
    assert roles["M7p"] == ["xm7p"]


def test_extracted_fingers_are_found_in_either_channel_order():
    roles = roles_of("core_extracted.spice")
    assert roles["M4p"] == ["x0", "x1"]
    assert roles["M4n"] == ["x2", "x3"]
    assert roles["M6n"] == ["x5"]
    assert roles["M9p"] == ["x8", "x9"]
    assert roles["M9n"] == ["x10"]


def test_clamps_dummies_and_other_cells_fill_no_role():
    roles = roles_of("core_schematic.spice")
    every = [name for members in roles.values() for name in members]
    assert "xmclp2" not in every
    assert "xdn3" not in every
    assert "xm4x" not in every


def test_output_sides_are_not_swapped():
    roles = roles_of("core_extracted.spice")
    assert not set(roles["M9p"]) & set(roles["M9n"])
    assert not set(roles["M4p"]) & set(roles["M4n"])


def test_empty_role_fails():
    with open(os.path.join(HERE, "cases", "core_extracted.spice")) as handle:
        text = handle.read().replace("X4 g7p xp vss", "X4 g7p vbn vss")
    with pytest.raises(classab.BenchError, match="M6p"):
        classab.fill_roles(classab.core_devices(text))


def test_missing_core_fails():
    with pytest.raises(classab.BenchError, match="ltia_core"):
        classab.core_devices(".subckt other a b\n.ends\n")


def test_role_lines_sum_every_finger():
    roles = roles_of("core_extracted.spice")
    lines = classab.role_lines("M4p", "id4p", roles)
    assert lines[0] == "let id4p = 0"
    assert len(lines) == 3
    assert "@n.xdut.xblocks.xcore.x1.nsg13_lv_nmos[ids]" in lines[2]


def test_unnamed_mirror_gates_are_found_from_the_outputs():
    roles = roles_of("core_merged.spice")
    assert roles["M9p"] == ["x1"]
    assert roles["M7p"] == ["x2"]
    assert roles["M6p"] == ["x4"]
    assert roles["M9n"] == ["x0"]
    assert roles["M7n"] == ["x3"]
    assert roles["M6n"] == ["x5"]


def test_m5_and_other_diodes_fill_no_mirror_role():
    roles = roles_of("core_merged.spice")
    every = [name for members in roles.values() for name in members]
    assert "x8" not in every and "x9" not in every
    assert "x10" not in every


def test_two_gates_on_one_output_fail():
    with open(os.path.join(HERE, "cases", "core_merged.spice")) as handle:
        text = handle.read().replace("X8 outp vb5 vdd", "X8 outp a_7_7# vdd")
    with pytest.raises(classab.BenchError, match="M9n"):
        classab.fill_roles(classab.core_devices(text))
