"""Fractional-N loop tests"""

import math
import pathlib

import numpy
import pytest

from ledtrim import loop, pump_model, spectrum
from ledtrim.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
FILTER = {"r1": 180e3, "c1": 20e-12, "c2": 1.54e-12}
SHORT = {"cycles": 2048, "settle": 2048, "vdd": 1.8, **FILTER}


# Loop figures

def test_crossover_of_a_known_loop():
    # With C2 negligible the crossover sits on the zero, at 45 degrees, for this gain
    r1, c1, n = 100e3, 10e-12, 490
    gain = 1e12 / math.sqrt(2) * n * c1 / loop.KVCO
    bandwidth, margin = loop.crossover(r1, c1, 1e-20, gain, n)
    print(f"crossover {bandwidth / 1e3:.3f} kHz, margin {margin:.3f} deg")
    assert bandwidth == pytest.approx(1e6 / (2 * math.pi), rel=1e-4)
    assert margin == pytest.approx(45.0, abs=0.01)


def test_crossover_rises_with_gain_and_c2_takes_margin():
    low, _ = loop.crossover(n=490, gain=12.75e-6, **FILTER)
    high, margin = loop.crossover(n=490, gain=25.5e-6, **FILTER)
    _, smaller = loop.crossover(180e3, 20e-12, 3e-12, 25.5e-6, 490)
    print(f"crossover {low / 1e3:.1f} and {high / 1e3:.1f} kHz, margin {margin:.1f} and {smaller:.1f} deg")
    assert high > 1.5 * low
    assert smaller < margin


def test_filter_impedance_limits():
    assert abs(loop.filter_impedance(1e9, **FILTER)) == pytest.approx(1 / (2 * math.pi * 1e9 * 1.54e-12), rel=1e-3)
    assert abs(loop.filter_impedance(10.0, **FILTER)) == pytest.approx(1 / (2 * math.pi * 10 * 21.54e-12), rel=1e-3)


def test_band_and_settled_offset():
    assert loop.band(490, 0) == 3
    assert loop.settled_offset(490, 0) == pytest.approx(-0.1)
    assert loop.band(480, 1984) == 0
    assert loop.settled_offset(480, 1984) == pytest.approx(1984 / 2 ** 20 * 5e6 / 100e6)
    for n_int in range(480, 501):
        assert abs(loop.settled_offset(n_int, 0)) <= 0.1 + 1e-12


def test_fractional_harmonics_fold_about_half_the_reference():
    assert loop.fractional_frequencies(1984) == pytest.approx([1984 / 2 ** 20 * 5e6 * h for h in (1, 2, 3)])
    folded = loop.fractional_frequencies(734000)
    print("harmonics of 0.7: " + ", ".join(f"{value / 1e3:.1f} kHz" for value in folded))
    assert folded[0] == pytest.approx((1 - 734000 / 2 ** 20) * 5e6)
    assert all(0 <= value <= 2.5e6 for value in folded)


# Reference spur

def zero_waveform(path, amplitude, offset=-5e-9):
    """A zero-phase file whose current into OUT holds a 5 MHz tone of a known amplitude."""
    stop = pump_model.PERIOD / 2 + pump_model.ZERO_CYCLES * pump_model.PERIOD
    time = numpy.linspace(0.0, stop, 40001)
    current = offset + amplitude * numpy.cos(2 * math.pi * loop.F_REF * time + 0.4)
    lines = [" time v(REF) v(UPB) v(DN) i(vhold)"]
    lines += [f"{t:.10e} 0 1.8 0 {i:.10e}" for t, i in zip(time, current)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("amplitude", [1e-7, 4e-7])
def test_reference_spur_of_a_known_current(tmp_path, amplitude):
    level, current, ripple = loop.reference_spur(zero_waveform(tmp_path / "model_zero.txt", amplitude), **FILTER)
    expected_ripple = amplitude * abs(loop.filter_impedance(5e6, **FILTER))
    expected = 20 * math.log10(loop.KVCO * expected_ripple / 5e6 / 2)
    print(f"{amplitude * 1e9:.0f} nA: {current * 1e9:.3f} nA read, {level:.3f} dBc against {expected:.3f}")
    assert current == pytest.approx(amplitude, rel=1e-3)
    assert ripple == pytest.approx(expected_ripple, rel=1e-3)
    assert level == pytest.approx(expected, abs=0.01)


def test_reference_spur_without_its_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop.reference_spur(tmp_path / "model_zero.txt", **FILTER)
    (tmp_path / "model_zero.txt").write_text(" time i(vhold)\n0 1e-9\n1e-9 nan\n2e-9 1e-9\n")
    with pytest.raises(MeasureError):
        loop.reference_spur(tmp_path / "model_zero.txt", **FILTER)


def test_parameter_file_needs_code_and_gains(tmp_path):
    values = loop.read_parameters(CASES / "loop_pump.par")
    assert values["code"] == 7
    assert loop.pump_gain(values) == pytest.approx((values["gain_up"] + values["gain_dn"]) / 2)
    (tmp_path / "pump.par").write_text("gain_up 2.5e-05\ngain_dn 2.5e-05\n")
    with pytest.raises(MeasureError):
        loop.read_parameters(tmp_path / "pump.par")


# Linear loop

def test_mash_noise_against_the_textbook_loop():
    # G(s) = I KVCO (1 + s R1 C1) / (N s^2 (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))) for R1 + C1 with C2 across
    r1, c1, c2, gain, n = 200.08e3, 20.16e-12, 1.3255e-12, 25.51e-6, 490
    frequency = 100e3
    s = 2j * math.pi * frequency
    open_gain = gain * loop.KVCO * (1 + s * r1 * c1) / (n * s ** 2 * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    closed = abs(open_gain / (1 + open_gain)) ** 2
    shaping = (2 * math.sin(math.pi * frequency / loop.F_REF)) ** 4
    expected = 10 * math.log10((2 * math.pi) ** 2 * shaping / (12 * loop.F_REF) * closed)
    level = loop.mash_noise(frequency, r1, c1, c2, gain, n)
    print(f"100 kHz: {level:.3f} dBc/Hz against {expected:.3f}, closed loop {10 * math.log10(closed):+.3f} dB")
    assert level == pytest.approx(expected, abs=0.01)
    assert closed > 1.2


def test_mash_noise_in_band_is_the_modulator_alone():
    # Far inside the loop the VCO follows the divider, so L(f) = (2 pi)^2 (2 pi f / F_REF)^4 / (12 F_REF)
    values = {"r1": 200.08e3, "c1": 20.16e-12, "c2": 1.3255e-12, "gain": 25.51e-6, "n": 490}
    low, high = (loop.mash_noise(frequency, **values) for frequency in (1e3, 10e3))
    expected = 10 * math.log10((2 * math.pi) ** 2 * (2 * math.pi * 1e3 / loop.F_REF) ** 4 / (12 * loop.F_REF))
    print(f"L(1 kHz) {low:.3f}, L(10 kHz) {high:.3f} dBc/Hz, modulator alone at 1 kHz {expected:.3f}")
    assert low == pytest.approx(expected, abs=0.01)
    assert high - low == pytest.approx(40.0, abs=0.3)


def test_mash_noise_of_bad_values_fails():
    values = {"r1": 200.08e3, "c1": 20.16e-12, "c2": 1.3255e-12, "gain": 25.51e-6, "n": 490}
    with pytest.raises(MeasureError):
        loop.mash_noise(3e6, **values)
    with pytest.raises(MeasureError):
        loop.mash_noise(0.0, **values)
    with pytest.raises(MeasureError):
        loop.mash_noise(10e3, **dict(values, gain=-25.51e-6))


# Record analysis

def write_phase(path, phase, offset=2.0e-12):
    path.write_text("\n".join(f"{value:.12e} 9.0e-01 {offset:.3e}" for value in phase) + "\n")
    return path


def harmonic_record(levels, seed=11, count=65536, noise=1e-4):
    """White noise with a tone of each given peak on the first harmonics of the word 16 * 300."""
    index = numpy.arange(count)
    phase = numpy.random.default_rng(seed).normal(0.0, noise, count)
    for harmonic, peak in enumerate(levels, start=1):
        phase += peak * numpy.sin(2 * math.pi * 300 * harmonic * index / count + 0.2 * harmonic)
    return phase


def test_analysis_bounds_a_harmonic_under_the_noise(tmp_path):
    fraction, count, noise = 16 * 300, 65536, 1e-4
    result = loop.analyse(write_phase(tmp_path / "phase.txt", harmonic_record([5e-7])), fraction)
    # A half's lobe of five bins holds 5 ln 2 times the median bin, and the bound stands a margin over it
    margin = spectrum.margin_db(count // 4 - spectrum.LOWEST_BIN - spectrum.LOBE, 2 * spectrum.SPAN - 2 * spectrum.LOBE - 2)
    expected = spectrum.dbc(5 * math.log(2) * 2 * noise ** 2 / (count // 2) * 10 ** (margin / 10))
    print(f"worst {result['worst_dbc']:.2f} dBc at {result['worst_hz']:.1f} Hz, clear {result['worst_clear']}, "
          f"expected bound {expected:.2f} dBc, tone {20 * math.log10(5e-7 / 2):.2f} dBc")
    assert any(abs(result["worst_hz"] - value) < 1.0 for value in loop.fractional_frequencies(fraction))
    assert not result["worst_clear"]
    assert result["spurs"] == []
    assert len(result["bounds"]) == 3
    assert result["worst_dbc"] == result["bound_dbc"]
    assert result["worst_dbc"] == pytest.approx(expected, abs=1.5)
    assert result["lock_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("levels", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_analysis_reports_the_larger_tone(tmp_path, levels):
    fraction = 16 * 300
    result = loop.analyse(write_phase(tmp_path / "phase.txt", harmonic_record(levels)), fraction)
    harmonics = loop.fractional_frequencies(fraction)
    larger = harmonics[0] if levels[0] > levels[1] else harmonics[1]
    print(f"worst {result['worst_dbc']:.2f} dBc at {result['worst_hz']:.1f} Hz, {len(result['spurs'])} tones, "
          f"bound {result['bound_dbc']:.2f} dBc at {result['bound_hz']:.1f} Hz")
    assert result["worst_clear"]
    assert result["worst_hz"] == pytest.approx(larger, abs=1.0)
    assert result["worst_dbc"] == pytest.approx(20 * math.log10(max(levels) / 2), abs=0.5)
    assert len(result["spurs"]) == 2
    assert result["bound_hz"] == pytest.approx(harmonics[2], abs=1.0)


def test_analysis_reads_the_phase_noise(tmp_path):
    noise = 1e-4
    result = loop.analyse(write_phase(tmp_path / "phase.txt", harmonic_record([1e-3], noise=noise)), 16 * 300)
    expected = 10 * math.log10(2 * noise ** 2 / loop.F_REF / 2)
    print("L(f): " + ", ".join(f"{offset / 1e3:g} kHz {value:.2f}" for offset, value in result["noise"].items())
          + f" dBc/Hz against {expected:.2f}")
    assert list(result["noise"]) == list(spectrum.NOISE_OFFSETS)
    assert result["noise"][100e3] == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("case", ["spectrum_garbled.txt", "spur_short.txt"])
def test_analysis_of_a_garbled_or_short_record_fails(case):
    with pytest.raises(MeasureError):
        loop.analyse(CASES / case, 16 * 300)


def test_analysis_fails_on_a_drifting_record(tmp_path):
    count = 32768
    path = tmp_path / "phase.txt"
    path.write_text("\n".join(f"0.0 {0.9 + 1e-3 * k / count:.9e} 0.0" for k in range(count)) + "\n")
    with pytest.raises(MeasureError):
        loop.analyse(path, 1984)


# Loop model runs

def run_model(folder, name, n_int, fraction, **extra):
    program = loop.compile_loop(folder)
    settings = dict(SHORT, n_int=n_int, fraction=fraction, **extra)
    run = loop.Run(folder, name, (CASES / "loop_pump.par").read_text(), settings)
    run.start(program)
    return spectrum.read_record(run.finish())


def test_integer_channel_locks_with_the_phase_on_the_div_edge(tmp_path):
    # The third accumulator of the MASH first overflows after 1448 cycles, even for a zero word
    phase, vctrl, offset = run_model(tmp_path, "integer", 490, 0, variant="ideal", settle=0, cycles=1024)
    locked = slice(-256, None)
    print(f"VCTRL {vctrl[locked].mean():.5f} V, phase {phase[locked].mean():.3e} rad, DIV {offset[locked].mean() * 1e12:.4f} ps")
    # Integer N leaves no divider error, so the phase at REF is the VCO's lag at the DIV edge
    assert numpy.allclose(phase, -2 * math.pi * 2.45e9 * offset, rtol=1e-2, atol=1e-9)
    assert vctrl[locked].mean() == pytest.approx(0.9 + loop.settled_offset(490, 0), abs=1e-4)
    assert abs(offset[locked]).max() < 1e-13
    assert abs(phase[0]) > 1e-3


def test_fractional_channel_settles_where_its_word_sets(tmp_path):
    fraction = 314576
    phase, vctrl, offset = run_model(tmp_path, "fractional", 484, fraction, variant="ideal")
    expected = 0.9 + loop.settled_offset(484, fraction)
    print(f"VCTRL {vctrl.mean():.5f} V against {expected:.5f} V, lock {offset.mean() * 1e12:.3f} ps, "
          f"phase rms {phase.std():.4f} rad")
    assert vctrl.mean() == pytest.approx(expected, abs=1e-3)
    assert abs(offset.mean()) < 5e-12
    assert 1e-3 < phase.std() < 1.0


def test_band_shift_moves_vctrl(tmp_path):
    _, vctrl, _ = run_model(tmp_path, "shifted", 490, 0, band_shift=0.25)
    print(f"VCTRL {vctrl.mean():.5f} V")
    assert vctrl.mean() == pytest.approx(0.9 - 0.1 + 0.25, abs=2e-3)


def test_model_pump_locks_on_its_offset(tmp_path):
    values = loop.read_parameters(CASES / "loop_pump.par")
    _, _, offset = run_model(tmp_path, "model", 490, 0)
    expected = -values["offset"] / loop.pump_gain(values)
    print(f"lock {offset[-512:].mean() * 1e12:.2f} ps, offset over gain {expected * 1e12:.2f} ps")
    assert offset[-512:].mean() == pytest.approx(expected, rel=0.2)


def test_unknown_variant_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_model(tmp_path, "unknown", 490, 0, variant="perfect")


# Worst word of a set of runs

def run_result(level, clear):
    return {"worst_dbc": level, "worst_clear": clear}


def test_worst_word_takes_the_largest_tone_in_either_order():
    for first, second in ((-45.0, -40.0), (-40.0, -45.0)):
        results = {(2, 480, 16): run_result(first, True), (2, 495, 32): run_result(second, True)}
        expected = (480, 16) if first > second else (495, 32)
        assert loop.worst_word(results, 2) == expected


def test_worst_word_prefers_a_tone_to_a_higher_bound():
    results = {(2, 480, 16): run_result(-50.0, True), (2, 484, 48): run_result(-38.0, False),
               (0, 499, 64): run_result(-30.0, True)}
    assert loop.worst_word(results, 2) == (480, 16)
    assert loop.worst_word(results, 0) == (499, 64)


def test_worst_word_falls_back_to_the_largest_bound():
    results = {(2, 480, 16): run_result(-42.0, False), (2, 484, 48): run_result(-38.0, False)}
    assert loop.worst_word(results, 2) == (484, 48)


def test_worst_word_without_runs_at_the_setting_fails():
    with pytest.raises(MeasureError):
        loop.worst_word({(0, 480, 16): run_result(-42.0, True)}, 2)
