"""Phase schedule tests"""

import math

import numpy
import pytest

from ledtrim import decks, measure, phase
from ledtrim.measure import MeasureError


def synthetic(phases, gain=25e-6, offset=-20e-15, drift=0.0, carry=0.0, decay=0.1, reach=2):
    """Charge per cycle of a pump with a gain, an offset, a linear drift and a carry-over into the next cycles."""
    charges = [offset + drift * index + gain * value for index, value in enumerate(phases)]
    for index, value in enumerate(phases):
        for cycle in range(1, reach + 1):
            if value and index + cycle < len(phases):
                charges[index + cycle] += carry * value * decay ** (cycle - 1)
    return charges


def figures_log(up=0.51, dn=-0.52, linearity=5.5):
    return (f"phase bench at tt\nbest_code = 7\ncharge_up_20ps_fc = {up}\ncharge_dn_20ps_fc = {dn}\n"
            f"linearity_pct = {linearity}\n")


def write_run(folder, text):
    path = folder / "spec" / "phase" / "tt"
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)
    return folder


# Schedule and edges

def test_schedule_brackets_every_point():
    phases = phase.schedule()
    assert phases[:phase.SETTLE_CYCLES] == [0.0] * phase.SETTLE_CYCLES
    nonzero = [index for index, value in enumerate(phases) if value]
    assert len(nonzero) == 2 * len(phase.MAGNITUDES)
    assert sorted(phases[index] for index in nonzero) == sorted(sign * value for value in phase.MAGNITUDES for sign in (1, -1))
    for index in nonzero:
        trail = phase.TRAILS[phase.MAGNITUDES.index(abs(phases[index]))]
        assert phases[index + 1:index + 1 + trail] == [0.0] * trail
        assert index + 1 + trail == len(phases) or phases[index + 1 + trail]
    assert len(phases) == phase.SETTLE_CYCLES + 2 * (len(phase.MAGNITUDES) + sum(phase.TRAILS))
    print(f"{len(phases)} cycles")


def test_trails_grow_with_the_error():
    phases = phase.schedule()
    after = {value: phases.index(value) for value in (20e-12, -20e-12, 5e-9, -5e-9)}
    clean = phase.clean_cycles(phases)
    for value, index in after.items():
        following = min(cycle for cycle in clean if cycle > index)
        assert following - index == (2 if abs(value) < 1e-9 else 4)
    with pytest.raises(MeasureError):
        phase.schedule(trails=(2, 2))


def test_edges_put_ref_ahead_for_positive_error():
    ref, div = phase.rising_edges([0.0, 2e-9, -2e-9])
    assert div[1] - ref[1] == pytest.approx(2e-9, abs=1e-18)
    assert div[2] - ref[2] == pytest.approx(-2e-9, abs=1e-18)
    assert ref[1] - ref[0] == pytest.approx(phase.PERIOD, abs=1e-18)


# Net charge, carry-over and repeat

def test_analyse_recovers_gain_with_offset_and_drift():
    phases = phase.schedule()
    analysis = phase.analyse(phases, synthetic(phases, drift=0.02e-15))
    assert analysis.repeat == pytest.approx(0, abs=1e-21)
    assert analysis.offset == pytest.approx(-20e-15 + 0.02e-15 * numpy.mean(phase.clean_cycles(phases)), rel=1e-9, abs=0)
    assert len(analysis.points) == 2 * len(phase.MAGNITUDES)
    for value, net in analysis.points:
        assert net == pytest.approx(25e-6 * value, rel=1e-9, abs=1e-22)


def test_analyse_counts_the_carry_over():
    phases = phase.schedule()
    analysis = phase.analyse(phases, synthetic(phases, carry=0.1e-6, reach=min(phase.TRAILS) - 1))
    for value, net in analysis.points:
        assert net == pytest.approx(25.1e-6 * value, rel=1e-9, abs=0)
    phases = phase.schedule(trails=(3,) * len(phase.MAGNITUDES))
    analysis = phase.analyse(phases, synthetic(phases, carry=0.1e-6, decay=0.1, reach=2))
    for value in (5e-9, -5e-9):
        net = dict(analysis.points)[value]
        assert net == pytest.approx(25.11e-6 * value, rel=1e-9, abs=0)
        carry = analysis.carry[value]
        assert carry == pytest.approx([0.1e-6 * value, 0.01e-6 * value], rel=1e-9, abs=0)


def test_repeat_is_blind_to_carry_over_that_dies_before_the_clean_cycle():
    phases = phase.schedule()
    analysis = phase.analyse(phases, synthetic(phases, carry=0.1e-6, decay=0.2, reach=min(phase.TRAILS) - 1))
    assert analysis.repeat == pytest.approx(0, abs=1e-21)


def test_repeat_catches_carry_over_that_reaches_a_clean_cycle():
    phases = phase.schedule()
    analysis = phase.analyse(phases, synthetic(phases, carry=0.1e-6, decay=0.2, reach=min(phase.TRAILS)))
    residue = 0.1e-6 * 200e-12 * 0.2 ** (min(phase.TRAILS) - 1)
    assert analysis.repeat > residue / 2


def test_carry_figures_by_sign_and_cycle():
    phases = phase.schedule()
    charges = synthetic(phases)
    up, dn = phases.index(5e-9), phases.index(-5e-9)
    charges[up + 1] += 0.3e-15
    charges[up + 2] += 0.03e-15
    charges[dn + 1] += 0.2e-15
    charges[dn + 2] += 0.01e-15
    found = phase.carry_figures(phase.analyse(phases, charges))
    assert found == pytest.approx({"carry_up1_fc": 0.3, "carry_up2_fc": 0.03, "carry_dn1_fc": 0.2, "carry_dn2_fc": 0.01},
                                  rel=1e-6)


def test_analyse_reports_scatter_of_clean_cycles():
    phases = phase.schedule()
    charges = synthetic(phases)
    clean = phase.clean_cycles(phases)
    charges[clean[3]] += 0.05e-15
    analysis = phase.analyse(phases, charges)
    assert analysis.repeat == pytest.approx(0.05e-15, rel=1e-6, abs=0)


def test_linearity_of_analysed_points_catches_halved_small_gain():
    phases = phase.schedule()
    charges = synthetic(phases)
    first = phases.index(20e-12)
    charges[first] -= 25e-6 * 20e-12 / 2
    points = phase.analyse(phases, charges).points
    result = measure.linearity([p for p, _ in points], [q for _, q in points], 0.0)
    assert result["worst_pct"] == pytest.approx(50, rel=0.02)
    assert result["worst_phase"] == pytest.approx(20e-12, abs=1e-18)


def test_analyse_rejects_bad_input():
    phases = phase.schedule()
    with pytest.raises(MeasureError):
        phase.analyse(phases, synthetic(phases)[:-1])
    with pytest.raises(MeasureError):
        phase.analyse(phases, synthetic(phases)[:-1] + [math.nan])
    with pytest.raises(MeasureError):
        phase.analyse([0.0] * 10 + [1e-9, 1e-9] + [0.0] * 8, [0.0] * 20)
    with pytest.raises(MeasureError):
        phase.analyse([0.0] * 10 + [1e-9, 0.0, 1e-9, 0.0, 0.0], [0.0] * 15)
    with pytest.raises(MeasureError):
        phase.analyse([0.0] * 10 + [1e-9], [0.0] * 11)
    with pytest.raises(MeasureError):
        phase.analyse([0.0] * 2 + [1e-9] + [0.0] * 8, [0.0] * 11)
    with pytest.raises(MeasureError):
        phase.carry_figures(phase.analyse([0.0] * 6 + [1e-9] + [0.0] * 8 + [-1e-9] + [0.0] * 3, [0.0] * 19))


def test_cycle_charges_of_known_pulses():
    phases = [0.0, 1e-9]
    ref, _ = phase.rising_edges(phases)
    time = numpy.arange(0, ref[-1] + phase.PERIOD / 2 + 2e-12, 1e-12)
    current = numpy.zeros_like(time)
    current[(time >= ref[1]) & (time < ref[1] + 2e-9)] = 25e-6
    charges = phase.cycle_charges(time, current, ref)
    assert charges[0] == pytest.approx(0, abs=1e-20)
    assert charges[1] == pytest.approx(50e-15, rel=2e-3, abs=0)


# Short steps near edges

def test_windows_cover_both_edges_and_merge():
    ref, div = phase.rising_edges([0.0, 20e-12, 5e-9])
    spans = phase.windows(ref, div, 0.1e-9, 0.8e-9)
    assert len(spans) == 4
    assert spans[1][0] == pytest.approx(ref[1] - 0.1e-9, abs=1e-18)
    assert spans[1][1] == pytest.approx(div[1] + 0.8e-9, abs=1e-18)
    assert spans[2] == pytest.approx((ref[2] - 0.1e-9, ref[2] + 0.8e-9), abs=1e-18)
    assert spans[3] == pytest.approx((div[2] - 0.1e-9, div[2] + 0.8e-9), abs=1e-18)


def test_pacer_frequency_follows_the_step():
    spans = [(1e-9, 2e-9)]
    coarse, fine = phase.pacer(spans, 2e-12, 1e-4), phase.pacer(spans, 1e-12, 1e-4)

    def omega(text):
        return float(text.split("sin(")[1].split("*")[0])

    assert omega(coarse) == pytest.approx(2 * math.pi * 0.1142 / 2e-12, rel=1e-3)
    assert omega(fine) == pytest.approx(2 * omega(coarse))
    assert omega(phase.pacer(spans, 5e-12, 1e-5)) == pytest.approx(2 * math.pi * 0.053 / 5e-12)
    assert "pacer_cos" in coarse and "vpacer_gate" in coarse
    with pytest.raises(MeasureError):
        phase.pacer(spans, 0)


def test_largest_step_sees_only_the_spans():
    time = numpy.concatenate((numpy.arange(0, 1e-9, 50e-12), numpy.arange(1e-9, 2e-9, 1e-12), [2.5e-9, 3e-9]))
    assert phase.largest_step(time, [(1.1e-9, 1.9e-9)]) == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert phase.largest_step(time, [(1.1e-9, 1.9e-9), (2.2e-9, 2.4e-9)]) == pytest.approx(0.5e-9, rel=1e-6, abs=0)
    assert phase.largest_step(time, [(2.2e-9, 2.4e-9), (1.1e-9, 1.9e-9)]) == pytest.approx(0.5e-9, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        phase.largest_step(time, [(2.9e-9, 3.5e-9)])
    with pytest.raises(MeasureError):
        phase.largest_step(time[:1], [(0, 1e-9)])


def test_pwl_times_stay_distinct_beyond_ten_microseconds():
    points = [(10.2e-6 + index * 1e-12, 0.0) for index in range(4)]
    text = phase.format_pwl("vgate", "gate", points)
    times = [float(word) for word in text.split("pwl(")[1].replace("+", " ").replace(")", " ").split()[0::2]]
    assert len(set(times)) == 4
    assert numpy.diff(times) == pytest.approx([1e-12] * 3, rel=1e-6, abs=0)


# Halved-step comparison

def test_compare_passes_small_moves_in_both_orders():
    coarse = measure.figures(figures_log(0.51, -0.52, 5.5))
    fine = measure.figures(figures_log(0.519, -0.511, 5.6))
    differences, failures = phase.compare(coarse, fine)
    assert differences["charge_up_20ps_fc"] == pytest.approx(0.009)
    assert differences["charge_dn_20ps_fc"] == pytest.approx(0.009)
    assert differences["linearity_pct"] == pytest.approx(0.1)
    assert failures == []
    _, failures = phase.compare(fine, coarse)
    assert failures == []


def test_compare_fails_either_sign_moving_too_far():
    coarse = measure.figures(figures_log(0.51, -0.52))
    for fine in (figures_log(0.521, -0.52), figures_log(0.51, -0.53), figures_log(0.499, -0.52)):
        _, failures = phase.compare(coarse, measure.figures(fine))
        assert len(failures) == 1
    _, failures = phase.compare(coarse, measure.figures(figures_log(0.51, -0.52, 9.0)))
    assert failures == []


def test_compare_rejects_a_missing_figure():
    coarse = measure.figures(figures_log())
    fine = measure.figures(figures_log().replace("charge_dn_20ps_fc", "charge_dn_50ps_fc"))
    with pytest.raises(MeasureError):
        phase.compare(coarse, fine)


def test_main_reads_two_runs(tmp_path, capsys):
    coarse = write_run(tmp_path / "coarse", figures_log(0.51, -0.52))
    near = write_run(tmp_path / "near", figures_log(0.512, -0.521))
    far = write_run(tmp_path / "far", figures_log(0.53, -0.52))
    assert phase.main([str(coarse), str(near)]) == 0
    assert "+0.00200" in capsys.readouterr().out
    assert phase.main([str(coarse), str(far)]) == 1
    assert phase.main([str(coarse), str(tmp_path / "missing")]) == 1
    empty = write_run(tmp_path / "empty", "ngspice phase.sp ...\n")
    assert phase.main([str(coarse), str(empty)]) == 1
    assert phase.main([str(coarse)]) == 2


def test_clock_drivers_buffer_both_clocks():
    lines = decks.clock_drivers().splitlines()
    assert lines == ["rref_source ref_pwl ref_drive 50",
                     f"xclock_ref ref_drive 0 0 VBENCH VBENCH REF {decks.CLOCK_BUFFER}",
                     "rdiv_source div_pwl div_drive 50",
                     f"xclock_div div_drive 0 0 VBENCH VBENCH DIV {decks.CLOCK_BUFFER}"]
