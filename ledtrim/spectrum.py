"""Phase spectrum and spurs"""

import collections
import math

import numpy

from ledtrim.measure import MeasureError

LOBE = 2
SPAN = 64
CLEARANCE_DB = 10.0
LOWEST_BIN = 4
MIN_POINTS = 256

Spectrum = collections.namedtuple("Spectrum", "frequency power resolution")
Spur = collections.namedtuple("Spur", "frequency dbc clearance_db")


def read_record(path):
    """Phase in radians, VCTRL and DIV offset of a loop run, one line a REF cycle."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{path} holds {len(rows)} cycles, fewer than {MIN_POINTS}")
    if any(len(row) != 3 for row in rows):
        raise MeasureError(f"{path} has a line without three columns")
    try:
        data = numpy.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has an unreadable number: {error}") from error
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return data[:, 0], data[:, 1], data[:, 2]


def phase_spectrum(phase, rate):
    """One-sided power per bin in rad^2 of a phase record under a Hann window, its mean removed.

    A phase tone of peak beta sums to beta^2 / 2 over its main lobe.
    """
    phase = numpy.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < MIN_POINTS:
        raise MeasureError(f"a phase spectrum needs {MIN_POINTS} or more samples")
    if not numpy.all(numpy.isfinite(phase)) or rate <= 0:
        raise MeasureError("the phase record holds a value that is not finite")
    count = phase.size
    window = numpy.hanning(count + 1)[:count]
    spectrum = numpy.fft.rfft((phase - phase.mean()) * window)
    power = 2 * numpy.abs(spectrum) ** 2 / (count * numpy.sum(window ** 2))
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2
    return Spectrum(numpy.fft.rfftfreq(count, 1 / rate), power, rate / count)


def dbc(power):
    """Carrier-relative level of a phase tone from its power in rad^2: 20 log10(beta / 2)."""
    if power <= 0:
        raise MeasureError("a tone needs a positive power")
    return 10 * math.log10(power / 2)


def tone_power(spectrum, index):
    """Power of a tone summed over the Hann main lobe around a bin."""
    low, high = max(index - LOBE, 0), min(index + LOBE, spectrum.power.size - 1)
    return float(numpy.sum(spectrum.power[low:high + 1]))


def local_floor(spectrum, index):
    """Median power per bin around a bin, the tone's own lobe left out."""
    low, high = max(index - SPAN, 1), min(index + SPAN, spectrum.power.size - 1)
    bins = numpy.arange(low, high + 1)
    keep = numpy.abs(bins - index) > LOBE + 1
    return float(numpy.median(spectrum.power[bins[keep]]))


def find_spurs(spectrum, clearance_db=CLEARANCE_DB):
    """Discrete tones whose lobe stands clearance_db over the local floor in the same bins, largest first."""
    power = spectrum.power
    last = power.size - 1 - LOBE
    spurs = []
    for index in range(LOWEST_BIN, last):
        # Take each bin that tops its lobe; the lower of two equal bins wins
        around = power[index - LOBE:index + LOBE + 1]
        if power[index] < around.max() or numpy.any(power[index - LOBE:index] == power[index]):
            continue
        floor = local_floor(spectrum, index) * (2 * LOBE + 1)
        if floor <= 0:
            continue
        tone = tone_power(spectrum, index)
        clearance = 10 * math.log10(tone / floor)
        if clearance > clearance_db:
            spurs.append(Spur(float(spectrum.frequency[index]), dbc(tone), clearance))
    return sorted(spurs, key=lambda spur: spur.dbc, reverse=True)


def worst_spur(spectrum, clearance_db=CLEARANCE_DB):
    """The largest discrete tone, or None where no tone stands clear of the noise."""
    spurs = find_spurs(spectrum, clearance_db)
    return spurs[0] if spurs else None


def detection_limit(spectrum, clearance_db=CLEARANCE_DB):
    """Highest level in dBc that a tone could have anywhere without standing clear of the noise."""
    power = spectrum.power
    levels = [local_floor(spectrum, index) * (2 * LOBE + 1)
              for index in range(LOWEST_BIN, power.size - 1 - LOBE, SPAN // 4)]
    return dbc(max(levels)) + clearance_db


def band_noise(spectrum, low, high, spurs=()):
    """Phase noise in rad^2 integrated from low to high, with the lobes of the given spurs set to the local floor."""
    if not 0 <= low < high <= spectrum.frequency[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    power = spectrum.power.copy()
    for spur in spurs:
        index = int(round(spur.frequency / spectrum.resolution))
        power[max(index - LOBE, 0):index + LOBE + 1] = local_floor(spectrum, index)
    inside = (spectrum.frequency >= low) & (spectrum.frequency <= high)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError(f"band {low:g} to {high:g} Hz holds fewer than two bins")
    return float(numpy.sum(power[inside]))


def noise_ratio_db(noise, reference):
    """Integrated noise against a reference, in dB."""
    if noise <= 0 or reference <= 0:
        raise MeasureError("integrated noise must be positive")
    return 10 * math.log10(noise / reference)
