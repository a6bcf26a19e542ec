"""Lock point, reference ripple and in-band pump noise"""

import math

import numpy

from ledtrim import measure
from ledtrim.measure import MeasureError

F_REF = 5e6
PERIOD = 1 / F_REF
KVCO = 100e6
N_INBAND = 490
CURRENT = 25e-6
NOISE_OFFSET = 100e3
LOCK_TOLERANCE = 1e-15


def fundamental(time, value, start, cycles, period=PERIOD):
    """Amplitude of the component at 1/period over whole cycles, fitted together with a straight line.

    The line takes the drift of a residual net charge, which would otherwise
    leak into the fundamental; fitting both at once keeps the line from taking
    part of the tone.
    """
    if cycles < 1:
        raise MeasureError("the ripple needs at least one whole cycle")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is outside the waveform")
    grid = numpy.linspace(start, stop, 400 * cycles + 1)
    samples = numpy.interp(grid, time, value)
    omega = 2 * math.pi / period
    basis = numpy.stack([numpy.ones_like(grid), (grid - start) / period,
                         numpy.cos(omega * grid), numpy.sin(omega * grid)], axis=1)
    solution, _, _, _ = numpy.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(solution[2], solution[3]))


def spur_dbc(ripple, kvco=KVCO, reference=F_REF):
    """Reference spur of a VCO whose control carries a ripple of the given amplitude at the reference."""
    if not ripple > 0:
        raise MeasureError(f"a ripple of {ripple:.4g} V has no spur level")
    return 20 * math.log10(kvco * ripple / (2 * reference))


def next_delay(delays, charges):
    """Secant step of the DIV delay toward zero net charge per cycle, from the last two runs."""
    return step_along(delays[-1], charges[-1], slope(delays, charges))


def on_times(time, pin, level, on_high, starts, period=PERIOD):
    """Time a pin spends on its active side in each cycle starting at the given instants."""
    active = pin > level if on_high else pin < level
    result = []
    for start in starts:
        if start < time[0] or start + period > time[-1]:
            raise MeasureError(f"the cycle at {start:.4g} s is outside the waveform")
        result.append(measure.integrate(time, active.astype(float), start, start + period))
    return result


def inband_noise_dbc(white, flicker, fraction, n=N_INBAND, current=CURRENT):
    """The pump's share of in-band phase noise in dBc/Hz.

    white and flicker are the output current noise powers (A^2/Hz) of the pump
    with both branches on. White noise reaches the loop for the conducting
    fraction of each period, and noise far below the reference is sampled for
    that fraction, so its power scales with the square of it.
    """
    if not 0 < fraction < 1:
        raise MeasureError(f"a conducting fraction of {fraction:.4g} is not between 0 and 1")
    if white < 0 or flicker < 0:
        raise MeasureError("a noise power is negative")
    power = fraction * white + fraction ** 2 * flicker
    if not power > 0:
        raise MeasureError("the pump makes no noise")
    return 10 * math.log10((2 * math.pi * n) ** 2 * power / (2 * current ** 2))


def read_raw(path):
    """Vectors of an ngspice ASCII raw file's last plot, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    plots = [index for index, line in enumerate(lines) if line.startswith("Plotname:")]
    if not plots:
        raise MeasureError(f"{path} holds no plot")
    header = lines[plots[-1]:]
    header = header[:next((index for index, line in enumerate(header) if line.startswith("Title:")), len(header))]
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        first = header.index("Variables:") + 1
        names = [header[first + index].split()[1] for index in range(count)]
        start = header.index("Values:") + 1
        words = " ".join(header[start:]).split()
        numbers = []
        for word in words:
            if "," in word:
                word = word.split(",")[0]
            numbers.append(float(word))
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path} is not an ASCII raw file: {error}") from error
    # each point starts with its index
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"{path} holds {len(numbers)} numbers, not {points * (count + 1)}")
    table = numpy.array(numbers).reshape(points, count + 1)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


def noise_parts(vectors, index):
    """Flicker and other output noise power (V^2/Hz) of the whole circuit at one frequency point.

    ngspice's noise1 plot holds each device's density as onoise.DEVICE and its
    parts as onoise.DEVICE.PART, with 1overf for flicker noise, so only the
    parts of a device with parts are summed.
    """
    names = [name for name in vectors if name.startswith("onoise.")]
    if not names:
        raise MeasureError("the noise plot holds no device parts")
    devices = {name.rsplit(".", 1)[0] for name in names} & set(names)
    flicker = other = 0.0
    for name in names:
        if name in devices:
            continue
        power = float(vectors[name][index]) ** 2
        if name.endswith(".1overf"):
            flicker += power
        else:
            other += power
    return flicker, other


def slope(delays, charges):
    """Net charge per cycle against DIV's delay in C/s, from the last two runs of a search."""
    if len(delays) < 2 or len(delays) != len(charges):
        raise MeasureError("a slope needs two runs, each with its charge")
    (d0, d1), (q0, q1) = delays[-2:], charges[-2:]
    if d1 == d0:
        raise MeasureError("two runs at the same delay give no slope")
    gain = (q1 - q0) / (d1 - d0)
    if not gain > 0:
        raise MeasureError(f"the charge falls as DIV lags ({gain * 1e6:.3f} uA), so the pump's sign is wrong")
    return gain


def step_along(delay, charge, gain):
    """DIV delay of zero net charge, one step from a run along a known slope in C/s."""
    if not gain > 0:
        raise MeasureError(f"a slope of {gain * 1e6:.3f} uA can't take a step toward lock")
    return delay - charge / gain


def step_across(time, value, edge, guard):
    """Change of a waveform from guard before an edge to guard after it."""
    if edge - guard < time[0] or edge + guard > time[-1]:
        raise MeasureError(f"the edge at {edge:.4g} s and its guard lie outside the waveform")
    return measure.sample(time, value, edge + guard) - measure.sample(time, value, edge - guard)


def scaled_lead(lead_off, lead, ratio, other):
    """Lock point of another offset setting, the lead that an offset of ratio adds scaled to the other ratio."""
    if not ratio > 0 or not other > 0:
        raise MeasureError(f"offset ratios of {ratio:.4g} and {other:.4g} can't scale a lead")
    return lead_off + (lead - lead_off) * other / ratio
