"""Measurement tests"""

import pathlib

import numpy
import pytest

from ledtrim import measure
from ledtrim.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


# Charge of a known pulse

def pulse(start, width, amplitude, step=1e-12, stop=200e-9):
    time = numpy.arange(0, stop, step)
    current = numpy.where((time >= start) & (time < start + width), amplitude, 0.0)
    return time, current


def test_integrate_known_pulse():
    time, current = pulse(10e-9, 2e-9, 25e-6)
    assert measure.integrate(time, current, 0, 100e-9) == pytest.approx(50e-15, rel=2e-3)


def test_integrate_window_cuts_pulse():
    time, current = pulse(10e-9, 2e-9, 25e-6)
    assert measure.integrate(time, current, 11e-9, 100e-9) == pytest.approx(25e-15, rel=2e-3)


def test_integrate_sign_follows_current():
    time, current = pulse(10e-9, 2e-9, -25e-6)
    assert measure.integrate(time, current, 0, 100e-9) == pytest.approx(-50e-15, rel=2e-3)


def test_integrate_outside_waveform_fails():
    time, current = pulse(10e-9, 2e-9, 25e-6)
    with pytest.raises(MeasureError):
        measure.integrate(time, current, 0, 300e-9)
    with pytest.raises(MeasureError):
        measure.integrate(time, current, 50e-9, 50e-9)


def test_average_power():
    time = numpy.linspace(0, 1e-6, 1001)
    current = numpy.full_like(time, 100e-6)
    assert 1.8 * measure.average(time, current, 0.2e-6, 0.8e-6) == pytest.approx(180e-6)


# Edges

def test_crossing_rising_and_falling():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = numpy.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert measure.crossing(time, value, 0.9, rising=True) == pytest.approx(1.5)
    assert measure.crossing(time, value, 0.9, rising=False) == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        measure.crossing(time, value, 0.9, rising=True, after=2.5)


# Linearity

def ideal_charges(phases, gain, offset):
    return [offset + gain * phase for phase in phases]


PHASES = [sign * value for value in (20e-12, 50e-12, 100e-12, 1e-9, 5e-9) for sign in (1, -1)]


def test_linearity_of_ideal_pump():
    result = measure.linearity(PHASES, ideal_charges(PHASES, 25e-6, 30e-15), 30e-15)
    assert result["gain"] == pytest.approx(25e-6)
    assert result["worst_pct"] == pytest.approx(0, abs=1e-9)


def test_linearity_catches_doubled_small_phase_gain():
    charges = ideal_charges(PHASES, 25e-6, 0)
    charges[0] = 2 * 25e-6 * PHASES[0]
    result = measure.linearity(PHASES, charges, 0)
    assert result["worst_pct"] > 90
    assert result["worst_phase"] == PHASES[0]


def test_linearity_separates_up_and_dn_gains():
    charges = [25e-6 * phase if phase > 0 else 20e-6 * phase for phase in PHASES]
    result = measure.linearity(PHASES, charges, 0)
    assert result["up_gain"] == pytest.approx(25e-6)
    assert result["dn_gain"] == pytest.approx(20e-6)


def test_linearity_with_offset_left_in_fails_the_small_points():
    charges = ideal_charges(PHASES, 25e-6, 30e-15)
    assert measure.linearity(PHASES, charges, 0)["worst_pct"] > 10


def test_linearity_rejects_swapped_sign():
    charges = ideal_charges(PHASES, -25e-6, 0)
    with pytest.raises(MeasureError):
        measure.linearity(PHASES, charges, 0)


def test_linearity_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.linearity([1e-9], [25e-15], 0)
    with pytest.raises(MeasureError):
        measure.linearity([1e-9, 2e-9], [25e-15, 50e-15], 0)
    with pytest.raises(MeasureError):
        measure.linearity([0, 1e-9, -1e-9], [0, 25e-15, -25e-15], 0)
    with pytest.raises(MeasureError):
        measure.linearity([1e-9, -1e-9], [float("nan"), -25e-15], 0)


# Best code

def test_best_code_picks_nearest_zero_in_both_orders():
    mismatch = [0.3 * code - 2.4 for code in range(16)]
    assert measure.best_code(mismatch) == 8
    assert measure.best_code(list(reversed(mismatch))) == 7


def test_best_code_negative_side_wins_by_magnitude():
    assert measure.best_code([-0.05, 0.2]) == 0
    assert measure.best_code([0.2, -0.05]) == 1


def test_best_code_tie_takes_lower_code():
    assert measure.best_code([0.1, -0.1]) == 0


def test_best_code_rejects_missing():
    with pytest.raises(MeasureError):
        measure.best_code([])
    with pytest.raises(MeasureError):
        measure.best_code([0.1, float("nan")])


def test_worst_in_both_orders():
    assert measure.worst([0.2, -0.7, 0.5]) == pytest.approx(0.7)
    assert measure.worst([0.5, -0.7, 0.2][::-1]) == pytest.approx(0.7)
    with pytest.raises(MeasureError):
        measure.worst([])


# Loop-filter charge

def test_filter_charge_reads_both_capacitors():
    assert measure.filter_charge(0.5, 0.6, 20e-12, 1.5e-12) == pytest.approx(10.9e-12)
    with pytest.raises(MeasureError):
        measure.filter_charge(0.5, 0.6, 0, 1.5e-12)


def test_function_error_known_answer():
    assert measure.function_error_pct(80e-15, -20e-15, 2e-9, 25e-6) == pytest.approx(0)
    assert measure.function_error_pct(100e-15, 0, 2e-9, 25e-6) == pytest.approx(0)
    assert measure.function_error_pct(50e-15, 0, 2e-9, 25e-6) == pytest.approx(50)
    assert measure.function_error_pct(-20e-15, 80e-15, 2e-9, 25e-6) == pytest.approx(200)
    with pytest.raises(MeasureError):
        measure.function_error_pct(1e-15, 0, 0, 25e-6)


# Files

def test_read_table_known_file():
    table = measure.read_table(CASES / "wrdata_pulse.txt", ["time", "i(vhold)"])
    assert measure.integrate(table["time"], table["i(vhold)"], 0, 10e-9) == pytest.approx(50e-15, rel=1e-6)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short.txt", "wrdata_backwards.txt", "absent.txt"])
def test_read_table_rejects_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_table(CASES / name, ["time", "i(vhold)"])


def test_read_table_rejects_missing_column():
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "wrdata_pulse.txt", ["time", "v(out)"])


def test_figures_reads_last_value_and_skips_prose():
    text = "x = 1\nnot a figure = 3 volts\ny=-2.5e-6\nx = 4\n"
    assert measure.figures(text) == {"x": 4.0, "y": -2.5e-6}
