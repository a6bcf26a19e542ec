"""Tests of the datasheet plots' readers"""

import pytest

from ledtrim import plots
from ledtrim.measure import MeasureError

LOG = """phase bench at tt, 1.8 V, 27.0 C, steps of 2.0 ps near edges
model against transistors:
        20 ps     0.5343 fC  model    0.5161 fC  (-3.41 %)
     -5000 ps  -128.4827 fC  model -126.2000 fC  (+1.78 %)
time_points = 337049
"""


def test_charge_points_are_read_with_their_signs(tmp_path):
    print("phase errors and both charges come back in order and sign")
    path = tmp_path / "command.log"
    path.write_text(LOG)
    points = plots.charge_points(path)
    assert points.tolist() == [[20.0, 0.5343, 0.5161], [-5000.0, -128.4827, -126.2]]


def test_charge_points_fail_without_a_comparison(tmp_path):
    print("a log without the model comparison, or no log, fails")
    path = tmp_path / "command.log"
    path.write_text("phase bench at tt\ntime_points = 1\n")
    with pytest.raises(MeasureError):
        plots.charge_points(path)
    with pytest.raises(MeasureError):
        plots.charge_points(tmp_path / "absent.log")
