"""Phase-error schedule and charge per cycle"""

import numpy

from ledtrim.measure import MeasureError, integrate

PERIOD = 200e-9
EDGE = 100e-12
SETTLE_CYCLES = 6
MAGNITUDES = (20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9, 5e-9)
GRID_STEP = 2e-12
GRID_BEFORE = 0.2e-9
GRID_AFTER = 0.8e-9


def schedule(magnitudes=MAGNITUDES):
    """Phase error of every cycle: settling cycles, then each error of either sign followed by two zero cycles.

    The first zero cycle takes the charge that the pump carries over from the
    cycle before (its switched nodes are still discharging), the second is the
    clean zero-phase reference.
    """
    phases = [0.0] * SETTLE_CYCLES
    for magnitude in magnitudes:
        for sign in (1, -1):
            phases += [sign * magnitude, 0.0, 0.0]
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
    """A dummy source whose corners force a time point every step around each REF and DIV edge."""
    windows = sorted((edge - before, edge + after) for edge in list(ref) + list(div))
    merged = [list(windows[0])]
    for start, stop in windows[1:]:
        if start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    times = [0.0]
    for start, stop in merged:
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


def analyse(phases, charges):
    """Net charge of every phase error, the zero-phase offset and how far clean zero cycles repeat.

    A phase error at cycle i is followed by a carry-over cycle i+1 and a clean
    zero cycle i+2, and preceded by the clean zero cycle i-1. Its net charge is
    Q(i) + Q(i+1) - Q(i-1) - Q(i+2), which removes the zero-phase offset and a
    linear drift of the offset. The repeat figure is the largest difference
    between a clean zero cycle and the straight line through its clean
    neighbours, so a slow drift does not count but any cycle-to-cycle scatter does.
    """
    if len(phases) != len(charges):
        raise MeasureError("one charge is needed for every cycle")
    points, clean = [], []
    for index, value in enumerate(phases):
        if value == 0:
            continue
        if index < 1 or index + 2 >= len(phases) or phases[index - 1] or phases[index + 1] or phases[index + 2]:
            raise MeasureError(f"the phase error at cycle {index} is not bracketed by zero cycles")
        net = charges[index] + charges[index + 1] - charges[index - 1] - charges[index + 2]
        points.append((value, net))
        clean += [index - 1, index + 2]
    if len(clean) < 3:
        raise MeasureError("the schedule holds fewer than three clean zero cycles")
    offsets = [charges[index] for index in sorted(set(clean))]
    repeat = max(abs(offsets[k] - (offsets[k - 1] + offsets[k + 1]) / 2) for k in range(1, len(offsets) - 1))
    return float(numpy.mean(offsets)), repeat, points
