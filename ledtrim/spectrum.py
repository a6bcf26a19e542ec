"""Phase spectrum, spurs and phase noise"""

import collections
import functools
import math

import numpy
from numpy.lib.stride_tricks import sliding_window_view

from ledtrim.measure import MeasureError

LOBE = 2
SPAN = 64
LOWEST_BIN = 4
MIN_POINTS = 256
FALSE_ALARM = 0.01
NOISE_OFFSETS = (1e3, 10e3, 100e3)
NOISE_SPAN = 0.2

# Covariance of neighbouring Hann bins of white noise at lags 0, 1 and 2
# The periodic Hann window makes each bin Y_k / 2 - (Y_k-1 + Y_k+1) / 4 of the unwindowed bins Y.
HANN_LAGS = (0.375, -0.25, 0.0625)

Spectrum = collections.namedtuple("Spectrum", "frequency power resolution")
Spur = collections.namedtuple("Spur", "frequency dbc clearance_db margin_db")
Bound = collections.namedtuple("Bound", "frequency dbc")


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

    A phase tone of peak beta sums to beta^2 / 2 over its main lobe, and white
    noise of one-sided density S gives S times the resolution in every bin.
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


def floor_bins(index, size):
    """Bins of the local floor around a bin, the tone's own lobe and DC left out."""
    low, high = max(index - SPAN, 1), min(index + SPAN, size - 1)
    bins = numpy.arange(low, high + 1)
    return bins[numpy.abs(bins - index) > LOBE + 1]


def local_floor(spectrum, index):
    """Median power per bin around a bin, the tone's own lobe left out."""
    return float(numpy.median(spectrum.power[floor_bins(index, spectrum.power.size)]))


def local_floors(power, indices):
    """Local median floor and its count of bins at each of the given bins."""
    size = power.size
    floors = numpy.empty(indices.size)
    counts = numpy.empty(indices.size, dtype=int)
    inside = (indices - SPAN >= 1) & (indices + SPAN <= size - 1)

    # Take the full windows at once
    if numpy.any(inside):
        keep = numpy.abs(numpy.arange(-SPAN, SPAN + 1)) > LOBE + 1
        windows = sliding_window_view(power, 2 * SPAN + 1)[indices[inside] - SPAN]
        floors[inside] = numpy.median(windows[:, keep], axis=1)
        counts[inside] = numpy.count_nonzero(keep)

    # Cut the windows near DC and the top of the band
    for position in numpy.flatnonzero(~inside):
        bins = floor_bins(int(indices[position]), size)
        floors[position] = numpy.median(power[bins])
        counts[position] = bins.size
    return floors, counts


@functools.lru_cache(maxsize=None)
def lobe_weights():
    """Means of the independent exponentials whose sum is a lobe of white noise, bins of unit mean.

    These are the eigenvalues of the covariance of the 2 LOBE + 1 Hann bins of a lobe.
    """
    size = 2 * LOBE + 1
    lags = numpy.zeros(size)
    lags[:len(HANN_LAGS)] = HANN_LAGS
    covariance = lags[numpy.abs(numpy.subtract.outer(numpy.arange(size), numpy.arange(size)))] / HANN_LAGS[0]
    return tuple(float(value) for value in numpy.linalg.eigvalsh(covariance))


def floor_inflation():
    """Variance of the mean of correlated Hann bins over that of independent ones, 1.94."""
    return 1 + 2 * sum((lag / HANN_LAGS[0]) ** 2 for lag in HANN_LAGS[1:])


def median_weights(count):
    """Means of the independent exponentials whose sum is the median of count unit exponentials.

    The r-th smallest of count unit exponentials sums E_j / (count - j) for j
    below r, and an even count takes the mean of the two middle ones.
    """
    if count < 1:
        raise MeasureError("a median needs one or more bins")
    middle = (count + 1) // 2
    weights = [1 / (count - j) for j in range(middle)]
    if count % 2 == 0:
        weights.append(0.5 / (count - middle))
    return weights


def independent_bins(count):
    """Count of independent bins that a median over count neighbouring Hann bins behaves like."""
    return max(int(round(count / floor_inflation())), 1)


def lobe_false_alarm(clearance_db, floor_count):
    """Probability that white noise alone puts a lobe clearance_db over its local floor.

    The clearance is the lobe's power L over 2 LOBE + 1 times the median m of
    floor_count bins. With L the sum of exponentials of means lambda_i
    (lobe_weights) and m that of exponentials of means w_j (median_weights),

        P(L > 5 t m) = sum_i A_i prod_j 1 / (1 + 5 t w_j / lambda_i),
        A_i = prod_(k != i) lambda_i / (lambda_i - lambda_k).

    The window correlates the floor bins, so the median is taken over
    independent_bins(floor_count). A simulation of 100 white-noise records gives
    a tail 0.56 to 0.95 times this one from 5 to 11 dB, so margins err high.
    """
    weights = lobe_weights()
    ratio = (2 * LOBE + 1) * 10 ** (clearance_db / 10)
    floor = numpy.array(median_weights(independent_bins(floor_count)))
    total = 0.0
    for index, mean in enumerate(weights):
        share = math.prod(mean / (mean - other) for position, other in enumerate(weights) if position != index)
        total += share * float(numpy.prod(1 / (1 + ratio * floor / mean)))
    return min(max(total, 0.0), 1.0)


@functools.lru_cache(maxsize=None)
def margin_db(lobes, floor_count, false_alarm=FALSE_ALARM):
    """Clearance that noise alone passes in any of the given lobes with probability false_alarm at most."""
    if lobes < 1 or not 0 < false_alarm < 1:
        raise MeasureError("a margin needs one or more lobes and a false-alarm probability between 0 and 1")
    target = false_alarm / lobes
    low, high = 0.0, 60.0
    for _ in range(40):
        middle = (low + high) / 2
        if lobe_false_alarm(middle, floor_count) > target:
            low = middle
        else:
            high = middle
    return high


def searched_bins(spectrum):
    """Bins that the search takes as the top of a lobe."""
    bins = numpy.arange(LOWEST_BIN, spectrum.power.size - 1 - LOBE)
    if bins.size < 2 * SPAN:
        raise MeasureError(f"a spectrum of {spectrum.power.size} bins is too short to search for tones")
    return bins


def clear_lobes(spectrum, false_alarm=FALSE_ALARM):
    """Lobes of one spectrum that clear their margin over the local floor, largest first.

    The margin holds the chance that noise alone clears it anywhere in the
    spectrum to false_alarm, spread over every searched bin.
    """
    power = spectrum.power
    bins = searched_bins(spectrum)

    # Keep each bin that tops its lobe; the lower of two equal bins wins
    peak = numpy.ones(bins.size, dtype=bool)
    for offset in range(1, LOBE + 1):
        peak &= (power[bins] > power[bins - offset]) & (power[bins] >= power[bins + offset])
    tops = bins[peak]

    # Compare each lobe with its floor in the same bins
    lobes = sum(power[tops + offset] for offset in range(-LOBE, LOBE + 1))
    floors, counts = local_floors(power, tops)
    spurs = []
    for index, lobe, floor, count in zip(tops, lobes, floors, counts):
        if floor <= 0 or lobe <= 0:
            continue
        clearance = 10 * math.log10(lobe / (floor * (2 * LOBE + 1)))
        margin = margin_db(bins.size, int(count), false_alarm)
        if clearance > margin:
            spurs.append(Spur(float(spectrum.frequency[index]), dbc(float(lobe)), clearance, margin))
    return sorted(spurs, key=lambda spur: spur.dbc, reverse=True)


def halves(phase):
    """The two disjoint halves of a phase record."""
    phase = numpy.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 2 * MIN_POINTS:
        raise MeasureError(f"a tone search needs {2 * MIN_POINTS} or more samples")
    middle = phase.size // 2
    return phase[:middle], phase[middle:2 * middle]


def find_spurs(phase, rate, false_alarm=FALSE_ALARM):
    """Discrete tones of a phase record, largest first, with level and clearance from the whole record.

    A tone must clear its margin in the whole record and persist. Each of the
    two disjoint halves of the record is searched on its own against its own
    margin and must hold the tone within one bin of the half. Persistence is
    checked on halves because they cost no further loop run, where a record
    four times longer would. Noise passes all three searches only by chance,
    far less often than false_alarm a record. A half has 3 dB more noise a bin,
    so a persistent tone must stand about 3 dB further out of the noise of the
    whole record (resolution_bound).
    """
    parts = [phase_spectrum(half, rate) for half in halves(phase)]
    found = clear_lobes(phase_spectrum(phase, rate), false_alarm)
    if not found:
        return []
    kept = [[spur.frequency for spur in clear_lobes(part, false_alarm)] for part in parts]
    tolerance = parts[0].resolution * (1 + 1e-9)
    return [spur for spur in found
            if all(any(abs(frequency - spur.frequency) <= tolerance for frequency in part) for part in kept)]


def worst_spur(phase, rate, false_alarm=FALSE_ALARM):
    """The largest persistent tone, or None where no tone stands clear of the noise."""
    spurs = find_spurs(phase, rate, false_alarm)
    return spurs[0] if spurs else None


def resolution_bound(phase, rate, frequency, false_alarm=FALSE_ALARM):
    """Lowest level in dBc that a tone at a frequency must have for find_spurs to report it.

    A tone missing from find_spurs lies below this level. It is the largest of
    the margin over the local floor of the lobe in the whole record and in each
    half, since a persistent tone must clear all three.
    """
    levels = []
    for part in [phase_spectrum(phase, rate)] + [phase_spectrum(half, rate) for half in halves(phase)]:
        bins = searched_bins(part)
        index = int(round(frequency / part.resolution))
        if not bins[0] <= index <= bins[-1]:
            raise MeasureError(f"{frequency:g} Hz lies outside the searched band")
        floor = floor_bins(index, part.power.size)
        margin = margin_db(bins.size, floor.size, false_alarm)
        levels.append(float(numpy.median(part.power[floor])) * (2 * LOBE + 1) * 10 ** (margin / 10))
    return Bound(float(frequency), dbc(max(levels)))


def phase_noise(spectrum, spurs=(), offsets=NOISE_OFFSETS, span=NOISE_SPAN):
    """Single-sideband phase noise L(f) = S_phi(f) / 2 in dBc/Hz at each offset, by offset.

    S_phi is a bin's power over the resolution and the window's noise bandwidth
    (1.5 bins for Hann) with the power scaled for a tone's peak. phase_spectrum
    scales for a tone's lobe instead, which divides the noise bandwidth out
    already, so S_phi is a bin's power over the resolution. Each figure is the
    median over offset (1 +/- span) with the lobes of the given tones left out,
    divided by the expected median of independent_bins(count) unit exponentials
    (ln 2 for many bins), since a bin of Gaussian noise is exponential about its
    mean and the window correlates neighbouring bins. Note
    that a 65,536-cycle record holds 5 bins around 1 kHz, where one figure of
    white noise scatters by 3.4 dB rms, 52 around 10 kHz (1.1 dB) and 524
    around 100 kHz (0.3 dB).
    """
    if not 0 < span < 1:
        raise MeasureError("the band around an offset must lie between 0 and the offset's double")
    removed = numpy.zeros(spectrum.power.size, dtype=bool)
    for spur in spurs:
        index = int(round(spur.frequency / spectrum.resolution))
        removed[max(index - LOBE - 1, 0):index + LOBE + 2] = True
    figures = {}
    for offset in offsets:
        low, high = offset * (1 - span), offset * (1 + span)
        if low < spectrum.resolution or high > spectrum.frequency[-1]:
            raise MeasureError(f"the band around {offset:g} Hz lies outside the spectrum")
        inside = (spectrum.frequency >= low) & (spectrum.frequency <= high) & ~removed
        count = numpy.count_nonzero(inside)
        if count < 3:
            raise MeasureError(f"the band around {offset:g} Hz holds {count} bins of noise, fewer than 3")
        median = float(numpy.median(spectrum.power[inside]))
        density = median / sum(median_weights(independent_bins(count))) / spectrum.resolution
        if density <= 0:
            raise MeasureError(f"no noise around {offset:g} Hz")
        figures[offset] = 10 * math.log10(density / 2)
    return figures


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
