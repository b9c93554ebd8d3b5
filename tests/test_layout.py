# ---------------------------------------------------------------------------
# test_layout.py  Tests of the amplifier layout script
# ---------------------------------------------------------------------------

import importlib.util
from collections import Counter
from pathlib import Path

import pytest

gdstk = pytest.importorskip("gdstk")

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "amplifier.py"
spec = importlib.util.spec_from_file_location("amplifier_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def test_device_alternates_source_and_drain():
    fingers, strips, width = layout.device("d", "g", "s", 300000, 350, 30)
    assert len(fingers) == 30 and width == 10000
    assert strips[0] == strips[-1] == "s"
    assert strips.count("d") == 15


def test_trim_rows_hold_every_unit_once():
    units = Counter()
    for fingers, strips, _ in layout.trim_rows():
        for index, (gate, length) in enumerate(fingers):
            ends = {strips[index], strips[index + 1]}
            if ends == {gate}:
                continue
            assert gate == "ibtrim" and "vdd" in ends
            units[(ends - {"vdd"}).pop(), length] += 1
    assert units == {("ibtrim", 4000): 13, ("s0", 4000): 1, ("s1", 4000): 2,
                     ("s2", 4000): 4, ("s3", 4000): 8, ("sh", 8000): 1}


def test_every_port_is_labelled_on_met3():
    cell = layout.amplifier()
    labels = {label.text for label in cell.get_labels() if (label.layer, label.texttype) == layout.LABEL["met3"]}
    assert labels == set(layout.PORTS)


def test_coordinates_on_the_5_nm_grid():
    cell = layout.amplifier()
    for polygon in cell.polygons[:5000]:
        for x, y in polygon.points:
            assert abs(x * 200 - round(x * 200)) < 1e-6 and abs(y * 200 - round(y * 200)) < 1e-6
