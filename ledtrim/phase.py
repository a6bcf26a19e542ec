"""Phase-error schedule and charge per cycle"""

import math
import pathlib
import sys
from dataclasses import dataclass, field

import numpy

from ledtrim.measure import MeasureError, figures, integrate

# Schedule
# With the clamped branches the zero-phase charge of the extracted core still bends over the first
# eight cycles at fs, which the clean-cycle line can't take out (repeat 0.012 fC), so it settles 14.
PERIOD = 200e-9
EDGE = 100e-12
SETTLE_CYCLES = 14
MAGNITUDES = (20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9, 5e-9)

# Zero cycles after each magnitude
# The carry-over after -5 ns is 0.088 fC in the next cycle and 0.006 fC in the one after at fs, and it
# scales with the error, so one carry cycle serves up to 200 ps, two up to 2 ns and 5 ns gets three.
TRAILS = (2, 2, 2, 2, 3, 3, 3, 4)
QUIET_CYCLES = 1
CARRY_FIGURE = 5e-9

# Time steps
# At reltol 5e-5 and 4 ps the transient at tt takes 8 minutes instead of 19 at 1e-5 and 2 ps, and its
# charges moved by at most 0.001 fC. At 1e-4 they scattered by up to 0.006 fC at 20 ps.
RELTOL = 5e-5
GRID_STEP = 4e-12
GRID_BEFORE = 0.1e-9
GRID_AFTER = 0.8e-9
PACER_TURNS = 0.053
PACER_RELTOL = 1e-5
MAX_STEP = 2e-9
HALVED_LIMIT = 0.01e-15


def schedule(magnitudes=MAGNITUDES, trails=TRAILS, settle=SETTLE_CYCLES):
    """Phase error of every cycle: settling cycles, then each error of either sign followed by zero cycles.

    An error's zero cycles take its carry-over, which grows with the error, so
    larger errors get more of them. The last zero cycle before the next error
    is a clean zero-phase reference.
    """
    if len(trails) != len(magnitudes):
        raise MeasureError("every phase error needs its number of zero cycles")
    phases = [0.0] * settle
    for magnitude, trail in zip(magnitudes, trails):
        for sign in (1, -1):
            phases += [sign * magnitude] + [0.0] * trail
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


def windows(ref, div, before=GRID_BEFORE, after=GRID_AFTER):
    """Merged spans around every REF and DIV edge in which the time step is held short."""
    spans = sorted((edge - before, edge + after) for edge in list(ref) + list(div))
    merged = [list(spans[0])]
    for start, stop in spans[1:]:
        if start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    return [tuple(span) for span in merged]


def pacer(spans, step=GRID_STEP, reltol=RELTOL):
    """Deck lines of a detached pacer that holds the time step near step inside the spans.

    Two capacitors on 1 V +/- 0.5 V sinusoids in quadrature, gated on only
    inside the spans, leave the truncation-error control steps of about 0.65
    to 0.9 step. The turns of the sinusoids in one step that do so are
    PACER_TURNS at PACER_RELTOL and grow with the cube root of reltol, as the
    trapezoidal rule's error grows with the cube of the step (0.114 at 1e-4).
    A grid of PWL corners would force the same limit but costs about five
    time points per grid step, because every breakpoint cuts the
    next step to a tenth of the gap. The gate opens 10 ps early so that the
    step is already short where a span begins. The bench still checks every
    step inside the spans against the limit.
    """
    if step <= 0:
        raise MeasureError("the pacer step must be positive")
    gate = [(0.0, 0.0)]
    for start, stop in spans:
        gate += [(start - 12e-12, 0.0), (start - 10e-12, 1.0), (stop, 1.0), (stop + 2e-12, 0.0)]
    omega = 2 * math.pi * PACER_TURNS * (reltol / PACER_RELTOL) ** (1 / 3) / step
    return (format_pwl("vpacer_gate", "pacer_gate", gate)
            + f"bpacer_sin pacer_sin 0 v = 1 + 0.5 * v(pacer_gate) * sin({omega:.9e} * time)\n"
            + "cpacer_sin pacer_sin 0 1p\n"
            + f"bpacer_cos pacer_cos 0 v = 1 + 0.5 * v(pacer_gate) * cos({omega:.9e} * time)\n"
            + "cpacer_cos pacer_cos 0 1p\n")


def largest_step(time, spans):
    """Longest time step of a waveform that reaches into any of the spans."""
    time = numpy.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError("the waveform holds fewer than two time points")
    steps = numpy.diff(time)
    largest = 0.0
    for start, stop in spans:
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"the span {start:.4g} to {stop:.4g} s is outside the waveform")
        inside = (time[1:] > start) & (time[:-1] < stop)
        largest = max(largest, float(steps[inside].max()))
    return largest


def format_pwl(name, node, points):
    """One PWL voltage source, continued over as many lines as needed.

    Times keep 12 digits, so that 1 ps steps stay distinct beyond 10 us.
    """
    words = [f"{time:.12e} {value:.6g}" for time, value in points]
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


@dataclass
class Analysis:
    offset: float
    repeat: float
    points: list = field(default_factory=list)
    carry: dict = field(default_factory=dict)


def clean_cycles(phases, quiet=QUIET_CYCLES):
    """The zero cycle before every phase error and the last cycle, each after at least quiet zero cycles."""
    errors = [index for index, value in enumerate(phases) if value]
    if not errors:
        raise MeasureError("the schedule holds no phase error")
    clean = [index - 1 for index in errors] + [len(phases) - 1]
    for index in clean:
        if index < quiet or any(phases[index - quiet:index + 1]):
            raise MeasureError(f"cycle {index} does not follow {quiet} zero cycles, so it cannot be a clean reference")
    return clean


def analyse(phases, charges, quiet=QUIET_CYCLES):
    """Net charge of every phase error, its carry-over, the zero-phase offset and how far clean cycles repeat.

    Every error lies between two clean zero cycles, and the zero cycles between
    them hold its carry-over. The net charge sums the error cycle and its
    carry-over cycles against the straight line through the two clean cycles,
    which removes the offset and a linear drift of it. The carry-over of each
    following cycle is read against the same line. The repeat figure is the
    largest difference between a clean cycle and the line through its clean
    neighbours, so a slow drift does not count but any cycle-to-cycle scatter,
    or carry-over that still reaches a clean cycle, does.
    """
    if len(phases) != len(charges):
        raise MeasureError("one charge is needed for every cycle")
    if not all(math.isfinite(charge) for charge in charges):
        raise MeasureError("a cycle charge is not finite")
    clean = clean_cycles(phases, quiet)
    if len(clean) < 3:
        raise MeasureError("the schedule holds fewer than three clean zero cycles")

    result = Analysis(offset=float(numpy.mean([charges[index] for index in clean])), repeat=0.0)
    for start, stop in zip(clean, clean[1:]):
        index = start + 1

        def line(cycle):
            return charges[start] + (charges[stop] - charges[start]) * (cycle - start) / (stop - start)

        excess = [charges[cycle] - line(cycle) for cycle in range(index, stop)]
        result.points.append((phases[index], float(sum(excess))))
        result.carry[phases[index]] = [float(charge) for charge in excess[1:]]

    for left, middle, right in zip(clean, clean[1:], clean[2:]):
        expected = charges[left] + (charges[right] - charges[left]) * (middle - left) / (right - left)
        result.repeat = max(result.repeat, abs(charges[middle] - expected))
    return result


def carry_figures(analysis, magnitude=CARRY_FIGURE, cycles=2):
    """Carry-over into the first cycles after the largest errors, named by sign and cycle, in fC."""
    found = {}
    for sign, name in ((1, "up"), (-1, "dn")):
        carry = analysis.carry.get(sign * magnitude)
        if carry is None or len(carry) < cycles:
            raise MeasureError(f"no carry-over of {cycles} cycles after {sign * magnitude * 1e9:+g} ns")
        for cycle in range(cycles):
            found[f"carry_{name}{cycle + 1}_fc"] = carry[cycle] * 1e15
    return found


def model_error(transistor, model):
    """Largest difference of the model's net charge from the transistors', in percent of the transistors' charge.

    Both are lists of (phase error, net charge) in the same order. Returns the
    percentage and the phase error where it is largest.
    """
    if len(transistor) != len(model) or not transistor:
        raise MeasureError("the model and the transistors need the same phase errors")
    worst, where = -1.0, None
    for (phase, measured), (model_phase, predicted) in zip(transistor, model):
        if phase != model_phase:
            raise MeasureError(f"phase errors differ: {phase:.4g} s against {model_phase:.4g} s")
        if not (math.isfinite(measured) and math.isfinite(predicted)) or measured == 0:
            raise MeasureError(f"no usable charge at {phase * 1e12:.0f} ps")
        error = abs(predicted - measured) / abs(measured) * 100
        if error > worst:
            worst, where = error, phase
    return worst, where


def point_name(value):
    """Figure name of the net charge at one phase error, such as charge_up_20ps_fc."""
    return f"charge_{'up' if value > 0 else 'dn'}_{abs(value) * 1e12:.0f}ps_fc"


def compare(coarse, fine, magnitude=MAGNITUDES[0], limit=HALVED_LIMIT):
    """Differences of two phase runs' figures, fine minus coarse, and whether the smallest errors moved too far.

    Returns the differences of the net charges at +/- magnitude (fC) and of the
    linearity (%), and a list of failures.
    """
    names = [point_name(magnitude), point_name(-magnitude), "linearity_pct"]
    differences, failures = {}, []
    for name in names:
        missing = [label for label, found in (("coarse", coarse), ("fine", fine)) if name not in found]
        if missing:
            raise MeasureError(f"the {' and '.join(missing)} run printed no {name}")
        differences[name] = fine[name] - coarse[name]
    for name in names[:2]:
        if not abs(differences[name]) < limit * 1e15:
            failures.append(f"{name} moved by {differences[name]:+.5f} fC (less than {limit * 1e15:g} fC allowed)")
    return differences, failures


def run_figures(folder, corner="tt"):
    """Figures that one signoff sim run of the phase bench printed."""
    path = pathlib.Path(folder) / "spec" / "phase" / corner / "command.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    found = figures(text)
    if not found:
        raise MeasureError(f"{path} holds no figures")
    return found


def main(arguments):
    """Compare a phase run with its rerun at halved steps; exit non-zero when the 20 ps charges moved too far."""
    if len(arguments) != 2:
        print("usage: python3 -m ledtrim.phase COARSE_RUN FINE_RUN", file=sys.stderr)
        return 2
    try:
        coarse, fine = (run_figures(folder) for folder in arguments)
        differences, failures = compare(coarse, fine)
    except MeasureError as error:
        print(f"phase comparison failed: {error}", file=sys.stderr)
        return 1
    for name, difference in differences.items():
        print(f"{name}: {coarse[name]:.5f} -> {fine[name]:.5f} ({difference:+.5f})")
    for failure in failures:
        print(f"FAIL {failure}")
    print("halved steps: " + ("FAIL" if failures else "pass"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
