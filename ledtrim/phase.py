"""Phase-error schedule and charge per cycle"""

import numpy

from ledtrim.measure import MeasureError, integrate

PERIOD = 200e-9
EDGE = 100e-12
SETTLE_CYCLES = 4
MAGNITUDES = (20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9, 5e-9)
GRID_STEP = 2e-12
GRID_BEFORE = 0.3e-9
GRID_AFTER = 5e-9


def schedule(magnitudes=MAGNITUDES):
    """Phase error of every cycle: settling cycles, then each error of either sign followed by a zero cycle."""
    phases = [0.0] * SETTLE_CYCLES
    for magnitude in magnitudes:
        for sign in (1, -1):
            phases += [sign * magnitude, 0.0]
    return phases


def rising_edges(phases, start=PERIOD / 2):
    """Instants of the REF and DIV rising edges; a positive phase error has REF leading."""
    ref = [start + index * PERIOD for index in range(len(phases))]
    div = [edge + phase for edge, phase in zip(ref, phases)]
    return ref, div


def clock_pwl(edges, vdd, high=PERIOD / 2, edge=EDGE):
    """PWL points of a clock with the given rising edges and a fixed high time."""
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (rise + high - edge / 2, vdd), (rise + high + edge / 2, 0.0)]
    return points


def grid_pwl(ref, div, step=GRID_STEP, before=GRID_BEFORE, after=GRID_AFTER):
    """A dummy source whose corners force a time point every step around each pair of edges."""
    times = [0.0]
    for first, last in zip(ref, div):
        start, stop = min(first, last) - before, max(first, last) + after
        count = int(round((stop - start) / step))
        times += list(start + step * numpy.arange(count + 1))
    values = [0.0 if index % 2 == 0 else 1e-3 for index in range(len(times))]
    return list(zip(times, values))


def format_pwl(name, node, points):
    """One PWL voltage source, continued over as many lines as needed."""
    words = [f"{time:.6e} {value:.6g}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[index:index + 8]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def cycle_charges(time, current, ref):
    """Charge into the output in each cycle, over windows centred between REF edges."""
    charges = []
    for edge in ref:
        charges.append(integrate(time, current, edge - PERIOD / 2, edge + PERIOD / 2))
    return charges


def analyse(phases, charges, tolerance=0.01e-15):
    """Zero-phase offset, its spread and the signed phase points, from the charge of every cycle."""
    if len(phases) != len(charges):
        raise MeasureError("one charge is needed for every cycle")
    zeros = [charge for index, (phase, charge) in enumerate(zip(phases, charges)) if phase == 0 and index >= SETTLE_CYCLES]
    if len(zeros) < 2:
        raise MeasureError("the schedule holds fewer than two zero-phase cycles")
    spread = max(zeros) - min(zeros)
    if spread > tolerance:
        raise MeasureError(f"zero-phase cycles differ by {spread * 1e15:.4f} fC, more than {tolerance * 1e15:.3f} fC")
    points = [(phase, charge) for phase, charge in zip(phases, charges) if phase != 0]
    return float(numpy.mean(zeros)), spread, points
