"""Lock bench measurement tests"""

import math
import pathlib

import numpy
import pytest

from ledtrim import lock
from ledtrim.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


# Ripple at the reference

def ripple(amplitude, drift=0.0, step=0.05e-9, cycles=6):
    time = numpy.arange(0, cycles * lock.PERIOD + step / 2, step)
    value = 0.9 + drift * time + amplitude * numpy.sin(2 * math.pi * lock.F_REF * time + 0.3)
    return time, value


def test_fundamental_reads_a_known_tone_through_a_drift():
    time, value = ripple(1e-3, drift=2e3)
    assert lock.fundamental(time, value, lock.PERIOD, 4) == pytest.approx(1e-3, rel=2e-3)


def test_fundamental_scales_with_the_tone():
    time, value = ripple(2e-3)
    assert lock.fundamental(time, value, 0.0, 4) == pytest.approx(2e-3, rel=2e-3)


def test_fundamental_outside_the_waveform_fails():
    time, value = ripple(1e-3, cycles=3)
    with pytest.raises(MeasureError):
        lock.fundamental(time, value, lock.PERIOD, 4)


def test_spur_of_a_known_ripple():
    # 1 mV at 100 MHz/V and 5 MHz is a peak phase of 20 mrad, -40 dBc
    assert lock.spur_dbc(1e-3) == pytest.approx(-40.0, abs=1e-9)
    assert lock.spur_dbc(2e-3) == pytest.approx(-40.0 + 20 * math.log10(2), abs=1e-9)


def test_spur_without_ripple_fails():
    with pytest.raises(MeasureError):
        lock.spur_dbc(0.0)


# Lock point search

def test_secant_finds_the_zero_of_a_line():
    def charge(delay):
        return 25e-6 * (delay - 0.47e-9)
    delays = [0.0, 0.5e-9]
    assert lock.next_delay(delays, [charge(d) for d in delays]) == pytest.approx(0.47e-9, rel=1e-9)


def test_secant_uses_the_last_two_runs_in_order():
    delays = [0.0, 1e-9, 0.4e-9]
    charges = [99e-15, 25e-6 * (1e-9 - 0.45e-9), 25e-6 * (0.4e-9 - 0.45e-9)]
    assert lock.next_delay(delays, charges) == pytest.approx(0.45e-9, rel=1e-6)


def test_secant_with_a_falling_charge_fails():
    with pytest.raises(MeasureError):
        lock.next_delay([0.0, 0.5e-9], [1e-15, -1e-15])


def test_secant_with_equal_charges_fails():
    with pytest.raises(MeasureError):
        lock.next_delay([0.0, 0.5e-9], [1e-15, 1e-15])


# On-times

def pulses(width, high_active, step=10e-12, cycles=3):
    time = numpy.arange(0, cycles * lock.PERIOD, step)
    phase = numpy.mod(time, lock.PERIOD)
    on = (phase >= 10e-9) & (phase < 10e-9 + width)
    value = numpy.where(on == high_active, 1.8, 0.0)
    return time, value


def test_on_time_of_an_active_high_pin():
    time, value = pulses(4e-9, True)
    assert lock.on_times(time, value, 0.9, True, [0.0, lock.PERIOD]) == pytest.approx([4e-9, 4e-9], rel=1e-2)


def test_on_time_of_an_active_low_pin():
    time, value = pulses(5e-9, False)
    assert lock.on_times(time, value, 0.9, False, [lock.PERIOD]) == pytest.approx([5e-9], rel=1e-2)


def test_on_time_with_the_wrong_polarity_reads_the_rest_of_the_period():
    time, value = pulses(5e-9, False)
    assert lock.on_times(time, value, 0.9, True, [lock.PERIOD])[0] == pytest.approx(195e-9, rel=1e-3)


def test_on_time_outside_the_waveform_fails():
    time, value = pulses(5e-9, True, cycles=1)
    with pytest.raises(MeasureError):
        lock.on_times(time, value, 0.9, True, [lock.PERIOD])


# In-band noise

def test_inband_noise_of_white_noise():
    # 10 pA/rtHz over a conducting fraction of 0.02
    white = (10e-12) ** 2
    expected = 10 * math.log10((2 * math.pi * 490) ** 2 * 0.02 * white / (2 * 25e-6 ** 2))
    assert lock.inband_noise_dbc(white, 0.0, 0.02) == pytest.approx(expected, abs=1e-9)


def test_white_noise_scales_with_the_fraction_and_flicker_with_its_square():
    white = lock.inband_noise_dbc(1e-22, 0.0, 0.04) - lock.inband_noise_dbc(1e-22, 0.0, 0.02)
    flicker = lock.inband_noise_dbc(0.0, 1e-22, 0.04) - lock.inband_noise_dbc(0.0, 1e-22, 0.02)
    assert white == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert flicker == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_inband_noise_with_a_fraction_out_of_range_fails():
    with pytest.raises(MeasureError):
        lock.inband_noise_dbc(1e-22, 1e-22, 1.5)


# Noise plot

def test_noise_parts_sum_the_parts_and_skip_device_totals():
    vectors = lock.read_raw(CASES / "noise_small.txt")
    assert vectors["frequency"] == pytest.approx([1e4, 1e5])
    flicker, other = lock.noise_parts(vectors, 1)
    assert flicker == pytest.approx((3e-12) ** 2, rel=1e-9)
    assert other == pytest.approx((4e-12) ** 2, rel=1e-9)
    flicker, other = lock.noise_parts(vectors, 0)
    assert flicker == pytest.approx((4e-12) ** 2, rel=1e-9)
    assert other == pytest.approx((3e-12) ** 2, rel=1e-9)


def test_noise_plot_without_parts_fails():
    with pytest.raises(MeasureError):
        lock.noise_parts({"frequency": numpy.array([1e5])}, 0)


def test_garbled_raw_file_fails():
    with pytest.raises(MeasureError):
        lock.read_raw(CASES / "noise_garbled.txt")


def test_missing_raw_file_fails():
    with pytest.raises(MeasureError):
        lock.read_raw(CASES / "no_such_file.txt")


# Offset settings

def test_slope_of_two_runs():
    # 25 uA: 12.5 fC more a cycle for 0.5 ns more lag
    assert lock.slope([0.0, 0.5e-9], [-1e-15, 11.5e-15]) == pytest.approx(25e-6)
    assert lock.slope([0.5e-9, 0.0], [11.5e-15, -1e-15]) == pytest.approx(25e-6)


def test_slope_of_a_falling_charge_fails():
    with pytest.raises(MeasureError):
        lock.slope([0.0, 0.5e-9], [11.5e-15, -1e-15])


def test_slope_needs_two_runs_at_two_delays():
    with pytest.raises(MeasureError):
        lock.slope([0.0], [1e-15])
    with pytest.raises(MeasureError):
        lock.slope([1e-9, 1e-9], [1e-15, 2e-15])


def test_step_along_a_slope():
    # 5 fC too much at 2 ns with 25 uA: lock 0.2 ns earlier
    assert lock.step_along(2e-9, 5e-15, 25e-6) == pytest.approx(1.8e-9)
    assert lock.step_along(2e-9, -5e-15, 25e-6) == pytest.approx(2.2e-9)
    with pytest.raises(MeasureError):
        lock.step_along(2e-9, 5e-15, -25e-6)


def test_step_across_an_edge():
    time = numpy.linspace(0, 100e-9, 1001)
    value = 0.9 + 2e-3 * (time > 50e-9)
    assert lock.step_across(time, value, 50e-9, 10e-9) == pytest.approx(2e-3)
    assert lock.step_across(time, -value, 50e-9, 10e-9) == pytest.approx(-2e-3)
    with pytest.raises(MeasureError):
        lock.step_across(time, value, 95e-9, 10e-9)


def test_offset_levels():
    from ledtrim import decks
    assert decks.offset_levels(2, "1.8") == {"OFFSET0": "0", "OFFSET1": "1.8"}
    assert decks.offset_levels(1, "1.8") == {"OFFSET0": "1.8", "OFFSET1": "0"}
    assert decks.offset_levels(0) == {"OFFSET0": "0", "OFFSET1": "0"}
    with pytest.raises(MeasureError):
        decks.offset_levels(4)


def test_scaled_lead():
    # 1.7 ns added by a ratio of 0.4 becomes 2.55 ns at 0.6
    assert lock.scaled_lead(0.1e-9, 1.8e-9, 0.4, 0.6) == pytest.approx(2.65e-9)
    assert lock.scaled_lead(0.1e-9, 1.8e-9, 0.6, 0.4) == pytest.approx(0.1e-9 + 1.7e-9 * 0.4 / 0.6)
    with pytest.raises(MeasureError):
        lock.scaled_lead(0.1e-9, 1.8e-9, 0.0, 0.6)


def test_offset_ratios_of_a_sweep():
    from ledtrim import decks
    found = {"dn_setting0": 25e-6, "dn_setting1": 35e-6, "dn_setting2": 40e-6, "dn_setting3": 50e-6}
    assert decks.offset_ratios(found) == pytest.approx({1: 0.4, 2: 0.6, 3: 1.0})
    lines = decks.offset_sweep("1.8")
    assert lines.count("op") == 4
    assert "alter voffset1 dc = 1.8" in lines and "echo \"dn_setting3 = $&dn_setting\"" in lines


def test_offset_ratios_of_a_missing_or_dead_sweep_fail():
    from ledtrim import decks
    with pytest.raises(MeasureError):
        decks.offset_ratios({"dn_setting0": 25e-6, "dn_setting1": 35e-6, "dn_setting2": 40e-6})
    with pytest.raises(MeasureError):
        decks.offset_ratios({"dn_setting0": 0.0, "dn_setting1": 1e-6, "dn_setting2": 1e-6, "dn_setting3": 1e-6})
