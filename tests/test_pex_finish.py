# =============================================================================
# test_pex_finish.py : merged fingers and ports of the extracted core
# =============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import pex_finish

PORTS = ["vss", "outp", "xp"]


def finished(text=None):
    if text is None:
        with open(os.path.join(HERE, "cases", "pex_fingers.spice")) as handle:
            text = handle.read()
    return pex_finish.finish(text.splitlines(keepends=True), "ltia_core", PORTS)


def device(lines, width):
    return [line for line in lines if "sg13_lv_nmos" in line and f"w={width}" in line]


def test_ports_are_written_in_order():
    lines = finished()[0]
    assert ".subckt ltia_core vss outp xp\n" in lines


def test_fingers_of_one_width_merge_with_their_totals():
    lines, _, _, fingers, devices = finished()
    merged = device(lines, "3u")
    assert len(merged) == 1 and devices == 2 and fingers == 4
    values = dict(field.split("=") for field in merged[0].split()[6:])
    assert values["m"] == "3"
    assert values["pre_layout"] == "0"
    # outp side: 1.02 + 0.57 + 0.57 pF over three fingers, vss side 0.57 + 0.57 + 1.02
    drain = merged[0].split()[1]
    outp_area = values["ad"] if drain == "outp" else values["as"]
    assert float(outp_area) == pytest.approx(2.16e-12 / 3)
    assert float(values["pd"]) + float(values["ps"]) == pytest.approx((13.44e-6 + 13.44e-6) / 3)


def test_other_width_is_not_merged():
    lines = finished()[0]
    assert len(device(lines, "6u")) == 1


def test_resistor_body_node_loses_its_capacitors():
    lines, nodes, dropped, _, _ = finished()
    assert nodes == 1
    assert dropped == pytest.approx(2.0e-15)
    assert not any("a_5_5#" in line for line in lines)
    assert any(line.startswith("C2 outp vss 12f") for line in lines)


def test_merged_devices_stay_inside_the_cell():
    lines = finished()[0]
    ends = lines.index(".ends\n")
    assert all(lines.index(line) < ends for line in device(lines, "3u"))


def test_missing_port_fails():
    with pytest.raises(SystemExit, match="xn"):
        pex_finish.finish(open(os.path.join(HERE, "cases", "pex_fingers.spice")).readlines(),
                          "ltia_core", PORTS + ["xn"])


def test_cell_with_ports_already_fails():
    text = open(os.path.join(HERE, "cases", "pex_fingers.spice")).read()
    with pytest.raises(SystemExit, match="subckt"):
        finished(text.replace(".subckt ltia_core\n", ".subckt ltia_core vss outp xp\n"))
