"""Phase spectrum and spur tests"""

import math
import pathlib

import numpy
import pytest

from ledtrim import spectrum
from ledtrim.measure import MeasureError

RATE = 5e6
POINTS = 65536
NOISE_RMS = 1e-4
SEED = 7
CASES = pathlib.Path(__file__).parent / "cases"


def record(tones=(), noise=NOISE_RMS, seed=SEED):
    """Phase in radians of tones, each as (peak, bin), in white noise of a given rms."""
    index = numpy.arange(POINTS)
    phase = numpy.random.default_rng(seed).normal(0.0, noise, POINTS) if noise else numpy.zeros(POINTS)
    for peak, position in tones:
        phase += peak * numpy.sin(2 * math.pi * position * index / POINTS + 0.3)
    return phase


def write_record(path, phase):
    lines = ["# phase_rad vctrl_v div_offset_s"]
    lines += [f"{value:.12e} 9.0e-01 1.0e-12" for value in phase]
    path.write_text("\n".join(lines) + "\n")
    return path


# Levels and tones

def test_two_milliradians_read_minus_sixty_dbc():
    level = spectrum.dbc(2e-3 ** 2 / 2)
    print(f"2 mrad: {level:.4f} dBc")
    assert level == pytest.approx(-60.0, abs=1e-9)


@pytest.mark.parametrize("position", [2000.0, 2000.5, 17321.0, 17321.5])
def test_tone_in_noise_found_at_its_frequency_and_level(position):
    peak = 2e-3
    found = spectrum.phase_spectrum(record([(peak, position)]), RATE)
    worst = spectrum.worst_spur(found)
    expected = 20 * math.log10(peak / 2)
    print(f"bin {position}: {worst.dbc:.3f} dBc against {expected:.3f}, {worst.clearance_db:.1f} dB clear, "
          f"at {worst.frequency:.1f} Hz")
    assert worst.dbc == pytest.approx(expected, abs=0.5)
    assert abs(worst.frequency - position * RATE / POINTS) <= found.resolution / 2 + 1e-9
    assert worst.clearance_db > 20


def test_noise_alone_holds_no_spur():
    found = spectrum.phase_spectrum(record(), RATE)
    spurs = spectrum.find_spurs(found)
    print(f"{len(spurs)} spurs in noise, limit {spectrum.detection_limit(found):.2f} dBc")
    assert spurs == []


def test_tone_under_the_noise_is_no_spur():
    found = spectrum.phase_spectrum(record([(1e-6, 3000)]), RATE)
    assert spectrum.worst_spur(found) is None


@pytest.mark.parametrize("order", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_larger_of_two_tones_is_the_worst(order):
    positions = (1500, 9000)
    found = spectrum.phase_spectrum(record(list(zip(order, positions))), RATE)
    spurs = spectrum.find_spurs(found)
    larger = positions[0] if order[0] > order[1] else positions[1]
    print("spurs: " + ", ".join(f"{spur.frequency:.0f} Hz {spur.dbc:.2f} dBc" for spur in spurs))
    assert len(spurs) == 2
    assert spurs[0].frequency == pytest.approx(larger * RATE / POINTS)
    assert spurs[0].dbc == pytest.approx(20 * math.log10(max(order) / 2), abs=0.5)
    assert spurs[1].dbc == pytest.approx(20 * math.log10(min(order) / 2), abs=0.5)


# In-band noise

def test_band_noise_integrates_white_noise():
    found = spectrum.phase_spectrum(record(), RATE)
    low, high = 1e3, 20e3
    expected = NOISE_RMS ** 2 * (high - low) / (RATE / 2)
    noise = spectrum.band_noise(found, low, high)
    print(f"band noise {noise:.4g} rad^2 against {expected:.4g}")
    assert noise == pytest.approx(expected, rel=0.1)


def test_band_noise_leaves_out_spurs():
    found = spectrum.phase_spectrum(record([(1e-3, 131)]), RATE)
    spurs = spectrum.find_spurs(found)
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


def test_phase_with_nan_fails():
    phase = record()
    phase[100] = float("nan")
    with pytest.raises(MeasureError):
        spectrum.phase_spectrum(phase, RATE)
