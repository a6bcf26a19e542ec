"""Phase schedule tests"""

import numpy
import pytest

from ledtrim import measure, phase
from ledtrim.measure import MeasureError


def synthetic(phases, gain=25e-6, offset=-20e-15, drift=0.0, carry=0.0):
    """Charge per cycle of a pump with a gain, an offset, a linear drift and a carry-over into the next cycle."""
    charges = []
    for index, value in enumerate(phases):
        charge = offset + drift * index + gain * value
        if index and phases[index - 1]:
            charge += carry * phases[index - 1]
        charges.append(charge)
    return charges


def test_schedule_brackets_every_point():
    phases = phase.schedule()
    assert phases[:phase.SETTLE_CYCLES] == [0.0] * phase.SETTLE_CYCLES
    nonzero = [value for value in phases if value]
    assert len(nonzero) == 2 * len(phase.MAGNITUDES)
    assert sorted(nonzero) == sorted([sign * value for value in phase.MAGNITUDES for sign in (1, -1)])


def test_edges_put_ref_ahead_for_positive_error():
    ref, div = phase.rising_edges([0.0, 2e-9, -2e-9])
    assert div[1] - ref[1] == pytest.approx(2e-9)
    assert div[2] - ref[2] == pytest.approx(-2e-9)
    assert ref[1] - ref[0] == pytest.approx(phase.PERIOD)


def test_analyse_recovers_gain_with_offset_and_drift():
    phases = phase.schedule()
    offset, repeat, points = phase.analyse(phases, synthetic(phases, drift=0.02e-15))
    assert repeat == pytest.approx(0, abs=1e-21)
    for value, net in points:
        assert net == pytest.approx(25e-6 * value, rel=1e-9, abs=1e-22)


def test_analyse_counts_the_carry_over():
    phases = phase.schedule()
    _, _, points = phase.analyse(phases, synthetic(phases, carry=0.1e-6))
    for value, net in points:
        assert net == pytest.approx(25.1e-6 * value, rel=1e-9)


def test_analyse_reports_scatter_of_clean_cycles():
    phases = phase.schedule()
    charges = synthetic(phases)
    clean = [index + 2 for index, value in enumerate(phases) if value]
    charges[clean[3]] += 0.05e-15
    _, repeat, _ = phase.analyse(phases, charges)
    assert repeat == pytest.approx(0.05e-15, rel=1e-6)


def test_linearity_of_analysed_points_catches_halved_small_gain():
    phases = phase.schedule()
    charges = synthetic(phases)
    first = phases.index(20e-12)
    charges[first] -= 25e-6 * 20e-12 / 2
    _, _, points = phase.analyse(phases, charges)
    result = measure.linearity([p for p, _ in points], [q for _, q in points], 0.0)
    assert result["worst_pct"] == pytest.approx(50, rel=0.02)
    assert result["worst_phase"] == pytest.approx(20e-12)


def test_analyse_rejects_bad_input():
    phases = phase.schedule()
    with pytest.raises(MeasureError):
        phase.analyse(phases, synthetic(phases)[:-1])
    with pytest.raises(MeasureError):
        phase.analyse([0.0] * 10 + [1e-9, 1e-9, 0.0, 0.0], [0.0] * 14)
    with pytest.raises(MeasureError):
        phase.analyse([0.0] * 10 + [1e-9, 0.0], [0.0] * 12)


def test_cycle_charges_of_known_pulses():
    phases = [0.0, 1e-9]
    ref, _ = phase.rising_edges(phases)
    time = numpy.arange(0, ref[-1] + phase.PERIOD / 2 + 2e-12, 1e-12)
    current = numpy.zeros_like(time)
    current[(time >= ref[1]) & (time < ref[1] + 2e-9)] = 25e-6
    charges = phase.cycle_charges(time, current, ref)
    assert charges[0] == pytest.approx(0, abs=1e-20)
    assert charges[1] == pytest.approx(50e-15, rel=2e-3)


def test_grid_forces_steps_near_edges():
    ref, div = phase.rising_edges([0.0, 1e-9])
    points = phase.grid_pwl(ref, div, 2e-12)
    times = numpy.array([time for time, _ in points[1:]])
    near = times[(times > ref[1]) & (times < ref[1] + 1e-9)]
    assert numpy.max(numpy.diff(near)) == pytest.approx(2e-12, rel=1e-6)
