"""Phase spectrum, spur and phase-noise tests"""

import math
import pathlib

import numpy
import pytest

from ledtrim import loop, spectrum
from ledtrim.measure import MeasureError

RATE = 5e6
POINTS = 65536
NOISE_RMS = 1e-4
SEED = 7
CASES = pathlib.Path(__file__).parent / "cases"

# Shaped noise: white noise through the modulator's high-pass and the loop's low-pass at tt
SHAPED_SEEDS = range(20)
SHAPED_LOOP = {"r1": 200.08e3, "c1": 20.16e-12, "c2": 1.3255e-12, "gain": 25.51e-6, "n": 490}

# Seeds of shaped noise in which the search reports a tone, with the reason
SHAPED_MISSES = {2: {}, 3: {}}


def record(tones=(), noise=NOISE_RMS, seed=SEED, points=POINTS):
    """Phase in radians of tones, each as (peak, bin), in white noise of a given rms."""
    index = numpy.arange(points)
    phase = numpy.random.default_rng(seed).normal(0.0, noise, points) if noise else numpy.zeros(points)
    for peak, position in tones:
        phase += peak * numpy.sin(2 * math.pi * position * index / points + 0.3)
    return phase


def shaped(seed, order):
    """Unit white noise through (1 - z^-1)^order and the loop's closed-loop gain, both applied over the record."""
    frequency = numpy.fft.rfftfreq(POINTS, 1 / RATE)
    delay = numpy.exp(-2j * math.pi * frequency / RATE)
    gain = numpy.concatenate([[0.0], loop.closed_loop(frequency[1:], **SHAPED_LOOP)])
    response = (1 - delay) ** order * gain
    white = numpy.random.default_rng(seed).normal(0.0, 1.0, POINTS)
    return numpy.fft.irfft(numpy.fft.rfft(white) * response, POINTS)


def write_record(path, phase):
    lines = ["# phase_rad vctrl_v div_offset_s"]
    lines += [f"{value:.12e} 9.0e-01 1.0e-12" for value in phase]
    path.write_text("\n".join(lines) + "\n")
    return path


def clearances(power, bins):
    """Clearance in dB of the lobe at every given bin over its local floor."""
    lobes = sum(power[bins + offset] for offset in range(-spectrum.LOBE, spectrum.LOBE + 1))
    floors, _ = spectrum.local_floors(power, bins)
    return 10 * numpy.log10(lobes / (floors * (2 * spectrum.LOBE + 1)))


# Levels and tones

def test_two_milliradians_read_minus_sixty_dbc():
    level = spectrum.dbc(2e-3 ** 2 / 2)
    print(f"2 mrad: {level:.4f} dBc")
    assert level == pytest.approx(-60.0, abs=1e-9)


@pytest.mark.parametrize("position", [2000.0, 2000.5, 17321.0, 17321.5])
def test_tone_in_noise_found_at_its_frequency_and_level(position):
    peak = 2e-3
    worst = spectrum.worst_spur(record([(peak, position)]), RATE)
    expected = 20 * math.log10(peak / 2)
    print(f"bin {position}: {worst.dbc:.3f} dBc against {expected:.3f}, {worst.clearance_db:.1f} dB clear "
          f"of a {worst.margin_db:.2f} dB margin, at {worst.frequency:.1f} Hz")
    assert worst.dbc == pytest.approx(expected, abs=0.5)
    assert abs(worst.frequency - position * RATE / POINTS) <= RATE / POINTS / 2 + 1e-9
    assert worst.clearance_db > 20


def test_white_noise_holds_no_spur():
    spurs = spectrum.find_spurs(record(), RATE)
    print(f"{len(spurs)} spurs in white noise")
    assert spurs == []


@pytest.mark.parametrize("order", [2, 3])
def test_shaped_noise_holds_no_spur(order):
    reported = {}
    for seed in SHAPED_SEEDS:
        spurs = spectrum.find_spurs(shaped(seed, order), RATE)
        if spurs:
            reported[seed] = spurs
            print(f"order {order}, seed {seed}: " + ", ".join(f"{spur.frequency:.0f} Hz {spur.dbc:.2f} dBc" for spur in spurs))
    print(f"order {order}: {len(reported)} of {len(SHAPED_SEEDS)} seeds report a tone, "
          f"{len(SHAPED_MISSES[order])} listed")
    assert set(reported) == set(SHAPED_MISSES[order])


def test_tone_under_the_noise_is_no_spur_and_lies_under_its_bound():
    peak, position = 1e-6, 3000
    phase = record([(peak, position)])
    bound = spectrum.resolution_bound(phase, RATE, position * RATE / POINTS)
    print(f"tone {20 * math.log10(peak / 2):.2f} dBc, bound {bound.dbc:.2f} dBc")
    assert spectrum.worst_spur(phase, RATE) is None
    assert bound.dbc > 20 * math.log10(peak / 2) + 10


@pytest.mark.parametrize("order", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_larger_of_two_tones_is_the_worst(order):
    positions = (1500, 9000)
    spurs = spectrum.find_spurs(record(list(zip(order, positions))), RATE)
    larger = positions[0] if order[0] > order[1] else positions[1]
    print("spurs: " + ", ".join(f"{spur.frequency:.0f} Hz {spur.dbc:.2f} dBc" for spur in spurs))
    assert len(spurs) == 2
    assert spurs[0].frequency == pytest.approx(larger * RATE / POINTS)
    assert spurs[0].dbc == pytest.approx(20 * math.log10(max(order) / 2), abs=0.5)
    assert spurs[1].dbc == pytest.approx(20 * math.log10(min(order) / 2), abs=0.5)


@pytest.mark.parametrize("half", [0, 1])
def test_tone_in_one_half_only_is_no_spur(half):
    # The burst clears the whole record by far but is absent from the other half
    phase = record()
    burst = record([(3e-5, 6000)], noise=0.0)
    burst[(1 - half) * POINTS // 2:(2 - half) * POINTS // 2] = 0.0
    found = spectrum.clear_lobes(spectrum.phase_spectrum(phase + burst, RATE))
    print(f"burst in half {half}: whole record " + ", ".join(f"{spur.frequency:.0f} Hz {spur.clearance_db:.1f} dB"
                                                          for spur in found))
    assert found and found[0].frequency == pytest.approx(6000 * RATE / POINTS)
    assert spectrum.find_spurs(phase + burst, RATE) == []


def test_bound_splits_found_from_missed_tones():
    position = 6000
    frequency = position * RATE / POINTS
    noise = record()
    bound = spectrum.resolution_bound(noise, RATE, frequency)
    half_margin = spectrum.margin_db(POINTS // 4 - spectrum.LOWEST_BIN - spectrum.LOBE, 2 * spectrum.SPAN - 2 * spectrum.LOBE - 2)
    expected = spectrum.dbc(math.log(2) * 2 * NOISE_RMS ** 2 / (POINTS // 2) * 5 * 10 ** (half_margin / 10))
    above = spectrum.find_spurs(noise + record([(2 * 10 ** ((bound.dbc + 3) / 20), position)], noise=0.0), RATE)
    below = spectrum.find_spurs(noise + record([(2 * 10 ** ((bound.dbc - 3) / 20), position)], noise=0.0), RATE)
    print(f"bound {bound.dbc:.2f} dBc against {expected:.2f} from the density and a {half_margin:.2f} dB margin; "
          f"3 dB over it {len(above)} tones, 3 dB under it {len(below)}")
    assert bound.dbc == pytest.approx(expected, abs=1.5)
    assert [spur.frequency for spur in above] == [pytest.approx(frequency)]
    assert below == []


# Noise statistics

def test_lobe_and_median_weights():
    assert sum(spectrum.lobe_weights()) == pytest.approx(2 * spectrum.LOBE + 1)
    assert min(spectrum.lobe_weights()) > 0
    assert spectrum.floor_inflation() == pytest.approx(35 / 18)
    assert sum(spectrum.median_weights(5)) == pytest.approx(1 / 5 + 1 / 4 + 1 / 3)
    assert sum(spectrum.median_weights(4)) == pytest.approx(1 / 4 + 1 / 3 + 0.5 / 2)
    assert sum(spectrum.median_weights(2001)) == pytest.approx(math.log(2), abs=1e-3)


@pytest.mark.parametrize("clearance_db", [5.0, 7.0])
def test_lobe_false_alarm_against_white_noise(clearance_db):
    count, exceeding = 0, 0
    for seed in range(4):
        power = spectrum.phase_spectrum(record(seed=100 + seed), RATE).power
        bins = numpy.arange(spectrum.SPAN + 1, power.size - spectrum.SPAN - 1)
        found = clearances(power, bins)
        count += found.size
        exceeding += numpy.count_nonzero(found > clearance_db)
    measured = exceeding / count
    predicted = spectrum.lobe_false_alarm(clearance_db, 2 * spectrum.SPAN - 2 * spectrum.LOBE - 2)
    print(f"{clearance_db} dB: {measured:.3e} of {count} lobes, {predicted:.3e} predicted")
    assert 0.7 * predicted < measured < 1.1 * predicted


def test_margin_holds_its_false_alarm():
    lobes, floor = 32761, 122
    margin = spectrum.margin_db(lobes, floor)
    print(f"margin {margin:.3f} dB over {lobes} lobes, {spectrum.margin_db(1, floor):.3f} dB over one")
    assert spectrum.lobe_false_alarm(margin, floor) == pytest.approx(spectrum.FALSE_ALARM / lobes, rel=1e-3)
    assert spectrum.margin_db(1, floor) < spectrum.margin_db(lobes // 2, floor) < margin
    assert spectrum.margin_db(lobes, 61) > margin
    assert 11 < margin < 12.5
    with pytest.raises(MeasureError):
        spectrum.margin_db(0, floor)


# In-band noise

def test_phase_noise_of_white_noise():
    # A slow rate and a long record put 1,600 bins around 1 kHz, so the median is read within 0.2 dB rms
    rate, points = 250e3, 1 << 20
    found = spectrum.phase_spectrum(record(points=points), rate)
    expected = 10 * math.log10(2 * NOISE_RMS ** 2 / rate / 2)
    figures = spectrum.phase_noise(found)
    print("L(f): " + ", ".join(f"{offset / 1e3:g} kHz {value:.2f}" for offset, value in figures.items())
          + f" dBc/Hz against {expected:.2f}")
    assert list(figures) == list(spectrum.NOISE_OFFSETS)
    for value in figures.values():
        assert value == pytest.approx(expected, abs=0.5)


def test_phase_noise_of_few_bins_is_unbiased():
    # Around 1 kHz a record of 65,536 cycles holds 5 bins; the mean of 40 seeds tests the median's scaling
    sums = dict.fromkeys(spectrum.NOISE_OFFSETS, 0.0)
    seeds = range(200, 240)
    for seed in seeds:
        for offset, value in spectrum.phase_noise(spectrum.phase_spectrum(record(seed=seed), RATE)).items():
            sums[offset] += 10 ** (value / 10) / len(seeds)
    expected = 10 * math.log10(2 * NOISE_RMS ** 2 / RATE / 2)
    print("mean L(f): " + ", ".join(f"{offset / 1e3:g} kHz {10 * math.log10(value):.2f}" for offset, value in sums.items())
          + f" dBc/Hz against {expected:.2f}")
    for value in sums.values():
        assert 10 * math.log10(value) == pytest.approx(expected, abs=0.7)


def test_phase_noise_leaves_out_tones():
    # Tones between bins every 10 bins, 25 dB over a bin of the noise, lift 40 % of the bins around 10 kHz
    points = 1 << 21
    resolution = RATE / points
    positions = numpy.arange(3200.5, 5200, 10)
    # Make the comb as whole bins of a record twice as long, which is faster than 200 sines
    comb = numpy.zeros(points + 1, dtype=complex)
    comb[(2 * positions).astype(int)] = 4e-6 * points * numpy.exp(1j * (0.3 - math.pi / 2))
    phase = record(points=points) + numpy.fft.irfft(comb, 2 * points)[:points]
    found = spectrum.phase_spectrum(phase, RATE)
    spurs = [spectrum.Spur(int(position) * resolution, -114.0, 25.0, 12.0) for position in positions]
    clean = spectrum.phase_noise(found, spurs)[10e3]
    whole = spectrum.phase_noise(found)[10e3]
    expected = 10 * math.log10(2 * NOISE_RMS ** 2 / RATE / 2)
    print(f"{len(spurs)} tones, L(10 kHz) {clean:.2f} dBc/Hz without them, {whole:.2f} with them, {expected:.2f} expected")
    assert clean == pytest.approx(expected, abs=1.0)
    assert whole > expected + 3


def test_phase_noise_outside_the_record_fails():
    with pytest.raises(MeasureError):
        spectrum.phase_noise(spectrum.phase_spectrum(record(points=4096), RATE))
    with pytest.raises(MeasureError):
        spectrum.phase_noise(spectrum.phase_spectrum(record(), RATE), offsets=(2.2e6,))
    with pytest.raises(MeasureError):
        spectrum.phase_noise(spectrum.phase_spectrum(record(noise=0.0), RATE))


def test_band_noise_integrates_white_noise():
    found = spectrum.phase_spectrum(record(), RATE)
    low, high = 1e3, 20e3
    expected = NOISE_RMS ** 2 * (high - low) / (RATE / 2)
    noise = spectrum.band_noise(found, low, high)
    print(f"band noise {noise:.4g} rad^2 against {expected:.4g}")
    assert noise == pytest.approx(expected, rel=0.1)


def test_band_noise_leaves_out_spurs():
    phase = record([(1e-3, 131)])
    found = spectrum.phase_spectrum(phase, RATE)
    spurs = spectrum.find_spurs(phase, RATE)
    clean = spectrum.band_noise(found, 1e3, 20e3, spurs)
    whole = spectrum.band_noise(found, 1e3, 20e3)
    print(f"band noise {clean:.4g} rad^2 without the spur, {whole:.4g} with it")
    assert len(spurs) == 1
    assert clean == pytest.approx(NOISE_RMS ** 2 * 19e3 / (RATE / 2), rel=0.1)
    assert whole > 10 * clean


def test_noise_ratio_sign():
    assert spectrum.noise_ratio_db(1e-6, 1e-7) == pytest.approx(10.0)
    assert spectrum.noise_ratio_db(1e-7, 1e-6) == pytest.approx(-10.0)
    with pytest.raises(MeasureError):
        spectrum.noise_ratio_db(0.0, 1e-7)


def test_band_outside_the_spectrum_fails():
    found = spectrum.phase_spectrum(record(), RATE)
    with pytest.raises(MeasureError):
        spectrum.band_noise(found, 1e3, 3e6)


# Records

def test_record_read_back(tmp_path):
    phase = record([(1e-3, 500)])
    read, vctrl, offset = spectrum.read_record(write_record(tmp_path / "phase.txt", phase))
    assert read.size == POINTS
    assert numpy.allclose(read, phase, rtol=1e-10, atol=1e-15)
    assert vctrl[0] == 0.9 and offset[0] == 1e-12


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        spectrum.read_record(tmp_path / "absent.txt")


@pytest.mark.parametrize("case", ["spectrum_garbled.txt", "spectrum_short.txt"])
def test_garbled_record_fails(case):
    with pytest.raises(MeasureError):
        spectrum.read_record(CASES / case)


def test_record_too_short_to_halve_fails():
    phase, _, _ = spectrum.read_record(CASES / "spur_short.txt")
    print(f"{phase.size} cycles")
    with pytest.raises(MeasureError):
        spectrum.find_spurs(phase, RATE)
    with pytest.raises(MeasureError):
        spectrum.resolution_bound(phase, RATE, 100e3)


def test_phase_with_nan_fails():
    phase = record()
    phase[100] = float("nan")
    with pytest.raises(MeasureError):
        spectrum.phase_spectrum(phase, RATE)
    with pytest.raises(MeasureError):
        spectrum.find_spurs(phase, RATE)
