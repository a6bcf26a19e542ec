"""Waveform measurements"""

import math
import re

import numpy


class MeasureError(Exception):
    """A measurement that could not be made from its input."""


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")

    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    try:
        data = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} has an unreadable number: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of unequal length")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if numpy.any(numpy.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} does not run forward in time")
    return {name: data[:, header.index(name)] for name in names}


def figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def sample(time, value, at):
    """Linear interpolation of a waveform at one instant inside it."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s is outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(numpy.interp(at, time, value))


def integrate(time, value, start, stop):
    """Trapezoidal integral of a waveform between two instants."""
    if not stop > start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([sample(time, value, start)], value[inside], [sample(time, value, stop)]))
    return float(numpy.sum((points[1:] - points[:-1]) * (values[1:] + values[:-1]) / 2))


def average(time, value, start, stop):
    """Mean of a waveform over a window."""
    return integrate(time, value, start, stop) / (stop - start)


def crossing(time, value, level, rising, after=None):
    """Instant of the first crossing of a level in one direction, after a given time."""
    start = 0 if after is None else int(numpy.searchsorted(time, after))
    above = value[start:] > level
    edges = numpy.nonzero(above[1:] != above[:-1])[0]
    for index in edges:
        if above[index + 1] == rising:
            left = start + index
            fraction = (level - value[left]) / (value[left + 1] - value[left])
            return float(time[left] + fraction * (time[left + 1] - time[left]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")


def linearity(phases, charges, offset):
    """Gains of charge against phase error and the worst deviation from the least-squares gain.

    Phases in seconds and charges in coulombs, both of either sign; offset is the
    charge at zero phase error. Returns the least-squares gain, the gains of the
    positive (UP) and negative (DN) points fitted apart, and the largest deviation
    of any point's own gain from the least-squares gain, in percent of that gain.
    """
    phases = numpy.asarray(phases, dtype=float)
    net = numpy.asarray(charges, dtype=float) - offset
    if phases.shape != net.shape or phases.size < 2:
        raise MeasureError("linearity needs two or more phase errors, each with its charge")
    if numpy.any(phases == 0) or not numpy.all(numpy.isfinite(net)):
        raise MeasureError("linearity takes nonzero phase errors and finite charges")
    up, down = phases > 0, phases < 0
    if not up.any() or not down.any():
        raise MeasureError("linearity needs phase errors of both signs")

    def fit(mask):
        return float(numpy.sum(phases[mask] * net[mask]) / numpy.sum(phases[mask] ** 2))

    gain = fit(numpy.ones_like(phases, dtype=bool))
    if gain <= 0:
        raise MeasureError(f"the least-squares gain is {gain:.4g} A, not positive")
    deviation = numpy.abs(net / phases - gain) / gain * 100
    return {"gain": gain, "up_gain": fit(up), "dn_gain": fit(down), "worst_pct": float(deviation.max()),
            "worst_phase": float(phases[int(deviation.argmax())])}


def best_code(mismatches):
    """The trim code whose mismatch is nearest zero; the lower code wins a tie."""
    values = [float(value) for value in mismatches]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("best code needs a finite mismatch for every code")
    return min(range(len(values)), key=lambda code: (abs(values[code]), code))


def filter_charge(v_c1, v_ctrl, c1, c2):
    """Charge held by the loop filter: C1 V(C1) + C2 V(VCTRL)."""
    if c1 <= 0 or c2 <= 0:
        raise MeasureError("filter capacitances must be positive")
    return c1 * v_c1 + c2 * v_ctrl


def function_error_pct(charge_plus, charge_minus, phase, current):
    """Error of (Q(+t) - Q(-t)) / 2 per cycle against the nominal current times t, in percent."""
    if phase <= 0 or current <= 0:
        raise MeasureError("phase error and current must be positive")
    delivered = (charge_plus - charge_minus) / 2
    return abs(delivered / (current * phase) - 1) * 100


def worst(values):
    """Largest magnitude of a set of signed values."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("worst needs finite values")
    return max(abs(value) for value in values)
