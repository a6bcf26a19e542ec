"""Whole-circuit reduction tests"""

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import top  # noqa: E402
from ledtrim.measure import MeasureError  # noqa: E402

VDD = 1.8
C1 = 20e-12
C2 = 2e-12
MARKS = {1: 8.0e-6, 2: 9.6e-6, 3: 11.2e-6}


def waveforms(leading=30e-15, lagging=-70e-15, start=0.9, code=5, marks=MARKS, supply=-100e-6):
    """A recorded run with known calibration, charge per cycle and supply current."""
    time = numpy.arange(0, 14e-6, 1e-9)
    phase = numpy.mod(time - top.PERIOD / 2, top.PERIOD)
    table = {"time": time, "v(REF)": numpy.where((time >= top.PERIOD / 2) & (phase < top.PERIOD / 2), VDD, 0.0)}
    table["v(done)"] = numpy.where(time > 5.52e-6, VDD, 0.0)

    mark = numpy.zeros_like(time, dtype=int)
    for value, at in marks.items():
        mark[time >= at] = value
    table["v(mark0)"] = numpy.where(mark & 1, VDD, 0.0)
    table["v(mark1)"] = numpy.where(mark & 2, VDD, 0.0)

    # Ramp the settled voltage by the known charge per cycle
    begin, middle, end = (marks.get(value, 99e-6) + top.SAMPLE for value in (1, 2, 3))
    rate_lead = leading / top.PERIOD / (C1 + C2)
    rate_lag = lagging / top.PERIOD / (C1 + C2)
    voltage = start + numpy.where(time < begin, 0, rate_lead * (numpy.minimum(time, middle) - begin))
    voltage += numpy.where(time < middle, 0, rate_lag * (numpy.minimum(time, end) - middle))
    table["v(VCTRL)"] = voltage
    table["v(xana.xlf.vc1)"] = voltage
    table["i(vdd)"] = numpy.full_like(time, supply)
    for bit in range(4):
        table[f"v(TRIM{bit})"] = numpy.full_like(time, VDD if code >> bit & 1 else 0.0)
    return table


def test_known_run():
    figures = top.reduce(waveforms(), VDD, C1, C2)
    assert figures["cal_cycles"] == 27
    assert figures["calibrated_code"] == 5
    assert figures["charge_leading_fc"] == pytest.approx(30, rel=1e-3)
    assert figures["charge_lagging_fc"] == pytest.approx(-70, rel=1e-3)
    assert figures["charge_error_pct"] == pytest.approx(0, abs=0.1)
    assert figures["power_uw"] == pytest.approx(180, rel=1e-6)


def test_half_gain_reads_fifty_percent():
    figures = top.reduce(waveforms(leading=5e-15, lagging=-45e-15), VDD, C1, C2)
    assert figures["charge_error_pct"] == pytest.approx(50, abs=0.2)


def test_swapped_leading_and_lagging():
    figures = top.reduce(waveforms(leading=-70e-15, lagging=30e-15), VDD, C1, C2)
    assert figures["charge_error_pct"] == pytest.approx(200, abs=0.5)


def test_every_code_bit_is_read():
    assert top.reduce(waveforms(code=10), VDD, C1, C2)["calibrated_code"] == 10
    assert top.reduce(waveforms(code=15), VDD, C1, C2)["calibrated_code"] == 15


def test_missing_mark_fails():
    with pytest.raises(MeasureError):
        top.reduce(waveforms(marks={1: 8.0e-6, 2: 9.6e-6}), VDD, C1, C2)


def test_vctrl_far_from_half_supply_fails():
    with pytest.raises(MeasureError):
        top.reduce(waveforms(start=0.8), VDD, C1, C2)


def test_run_that_never_finishes_calibration_fails():
    table = waveforms()
    table["v(done)"] = numpy.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        top.reduce(table, VDD, C1, C2)
