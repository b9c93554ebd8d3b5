# ---------------------------------------------------------------------------
# test_merge_fingers.py  Merging extracted fingers into devices
# ---------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_fingers  # noqa: E402

NETLIST = """* amp, extracted
.subckt amp out a vsw vdd vss
X1 out a vsw vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=0.725 ps=5.29 w=10 l=0.35
X2 vsw a out vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.29 w=10 l=0.35
X3 out a vsw vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=0.725 ps=5.29 w=10 l=0.35
X4 vsw vsw vsw vsw sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=0.35
X5 out vss vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X6 out a vss vss sky130_fd_pr__res_high_po_1p41 l=3.6
Cw0 out a 1.5f
.ends amp
"""


def merged_devices(text):
    lines = merge_fingers.merge(text.splitlines())
    return lines, [merge_fingers.parse_mos(line) for line in lines if merge_fingers.parse_mos(line)]


def test_three_fingers_become_one_device():
    lines, devices = merged_devices(NETLIST)
    pfets = [device for device in devices if "pfet" in device["model"]]
    assert len(pfets) == 1
    params = pfets[0]["params"]
    assert params["w"] == pytest.approx(30)
    assert params["nf"] == 3
    assert (pfets[0]["d"], pfets[0]["s"]) == ("out", "vsw")


def test_swapped_finger_adds_its_areas_to_the_right_side():
    _, devices = merged_devices(NETLIST)
    params = [device for device in devices if "pfet" in device["model"]][0]["params"]
    assert params["ad"] == pytest.approx(3 * 1.45)
    assert params["as"] == pytest.approx(3 * 0.725)
    assert params["pd"] == pytest.approx(3 * 10.29)


def test_shorted_dummy_is_dropped_and_other_lines_kept():
    lines, devices = merged_devices(NETLIST)
    assert not any(line.startswith("X4 ") for line in lines)
    assert "Cw0 out a 1.5f" in lines
    assert any(line.startswith("X6 ") for line in lines)
    assert len([device for device in devices if "nfet" in device["model"]]) == 1


def test_devices_on_other_gates_stay_apart():
    text = NETLIST.replace("X3 out a vsw", "X3 out b vsw")
    _, devices = merged_devices(text)
    assert len([device for device in devices if "pfet" in device["model"]]) == 2


def test_suffixes_and_garbled_numbers():
    assert merge_fingers.number("1.06754k") == pytest.approx(1067.54)
    assert merge_fingers.number("2.5u") == pytest.approx(2.5e-6)
    assert merge_fingers.number("3meg") == pytest.approx(3e6)
    with pytest.raises(ValueError):
        merge_fingers.number("1.2.3")


def test_device_without_length_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X1 d g s b sky130_fd_pr__nfet_01v8 w=1"])
