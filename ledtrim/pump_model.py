"""Parameters of the real-number pump model"""

import fcntl
import hashlib
import json
import math
import pathlib
import shutil
import subprocess

import numpy

from ledtrim import decks, measure, phase, spice
from ledtrim.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "ledtrim_pump.sv"
PHASE_BENCH = ROOT / "benches" / "phase_model.sv"
SHARED = ROOT / "build" / "pump_model"
KEY_SOURCES = [ROOT / "ledtrim" / name for name in ("pump_model.py", "decks.py", "phase.py", "spice.py", "measure.py")]
SHARED_FILES = ("model_dc.sp", "model_dc.log", "up_table.txt", "dn_table.txt") + tuple(
    f"model_{name}{suffix}" for name in ("zero", "transfer", "up", "dn") for suffix in (".sp", ".log", ".txt"))

PERIOD = 200e-9
EDGE = 100e-12
WINDOW_MARGIN = 0.4
WINDOW_STEP = 0.02
ZERO_CYCLES = 6
SETTLE_PULSES = 3
TRANSFER_SETTLE = 4
PARAMETER_STEP = 5e-12
# Against reltol 1e-5, at tt: the forced UP run's cycle charges moved by up to 0.04 fC at 1e-4 but by at most
# 0.002 fC at 3e-5, in half the time of 1e-5. The zero-phase and transfer runs read times and take the phase
# bench's reltol, which moved the on-times by at most 0.07 ps.
FORCED_RELTOL = 3e-5
TRANSFER_ERRORS = (30e-12, -30e-12, 300e-12, -300e-12, 3e-9, -3e-9)
TRANSFER_TIME_CONSTANTS = numpy.geomspace(2e-12, 2e-9, 1200)
EXTRA_WIDTHS = (0.1e-9, 0.5e-9, 2e-9, 5e-9, 20e-9)
WINDOW_LEAD = 10e-9
MAX_STEP = 2e-9
TIME_CONSTANTS = numpy.geomspace(0.1e-9, 100e-9, 1200)
OFFSET_RATIOS = ("offset_ratio_1", "offset_ratio_2", "offset_ratio_3")
DOUBLED = ("charge", "gain", "excess", "carry", "level")


def pfd_and_core(code, up_pins=("UP", "UPB"), dn_pins=("DN", "DNB")):
    """pfd driving the core with OUT held at VDD/2; a branch's pins may be cut from the pfd and held off."""
    lines = [decks.supplies()]
    lines.append(f"xpfd REF DIV PFD_EN PUMP {up_pins[0]} {up_pins[1]} {dn_pins[0]} {dn_pins[1]} VDD 0 pfd\n")
    lines.append(decks.core())
    lines.append("vhold OUT 0 dc {vdd/2}\n")
    lines.append(decks.clock_drivers())
    lines.append("vcal CAL 0 dc 0\n")
    for pin, level in (decks.code_levels(code) | decks.offset_levels(0)).items():
        lines.append(f"v{pin.lower()} {pin} 0 dc {level}\n")
    if up_pins != ("UP", "UPB"):
        lines.append("vup_off UP 0 dc 0\nvupb_off UPB 0 dc {vdd}\n")
    if dn_pins != ("DN", "DNB"):
        lines.append("vdn_off DN 0 dc 0\nvdnb_off DNB 0 dc {vdd}\n")
    return "".join(lines)


def clock(name, node, edges, vdd, high=PERIOD / 2):
    """PWL source of a clock with the given rising edges."""
    return phase.format_pwl(name, node, phase.clock_pwl(edges, vdd, high, EDGE))


def varied_clock(starts, highs, vdd):
    """PWL points of a clock whose high time changes from cycle to cycle."""
    points = [(0.0, 0.0)]
    for start, high in zip(starts, highs):
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, vdd), (start + high - EDGE / 2, vdd),
                   (start + high + EDGE / 2, 0.0)]
    return points


def dc_tables(corner, folder, code):
    """I_UP and I_DN against OUT at the code, the DAC step, the half-LSB slice and the offset ratios at VDD/2.

    Currents are positive into OUT for UP and out of OUT for DN, and i(vhold) is the current into OUT. The DAC step is
    signed per code. The slice is part of UP while CAL is low and off while it is high. Each offset ratio is DN's
    current at that setting over DN's current with the offset off, less one.
    """
    low, high = WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN
    lines = [decks.supplies(),
             decks.core(),
             decks.buffered("upb", "UPB", "0"), decks.buffered("up", "UP", "{vdd}"),
             decks.buffered("dn", "DN", "{vdd}"), decks.buffered("dnb", "DNB", "0"),
             decks.buffered("cal", "CAL", "0")]
    lines += [decks.buffered(pin.lower(), pin, level) for pin, level in decks.code_levels(code, corner.vdd).items()]
    lines += [decks.buffered(pin.lower(), pin, level) for pin, level in decks.offset_levels(0, corner.vdd).items()]
    lines.append("vhold OUT 0 dc {vdd/2}\n")

    def branches(up, dn):
        return [f"alter vupb dc = {0 if up else corner.vdd}", f"alter vup dc = {corner.vdd if up else 0}",
                f"alter vdn dc = {corner.vdd if dn else 0}", f"alter vdnb dc = {0 if dn else corner.vdd}"]

    def set_code(value):
        return [f"alter v{pin.lower()} dc = {level}" for pin, level in decks.code_levels(value, corner.vdd).items()]

    control = [".control", "save i(vhold)"]
    for name, up, dn in (("up", 1, 0), ("dn", 0, 1)):
        control += branches(up, dn)
        control += [f"dc vhold {low:.4f} {high + 1e-6:.4f} {WINDOW_STEP}", f"let {name}_current = i(vhold)" if up else
                    f"let {name}_current = -i(vhold)", f"print {name}_current > {name}_table.txt", "destroy all"]
    control += branches(1, 0) + ["op", "let base = i(vhold)", "echo \"up_mid = $&base\""]

    # Step the code either way for the DAC step, staying inside 0 to 15
    neighbour = code + 1 if code < 15 else code - 1
    control += set_code(neighbour) + ["op", "let stepped = i(vhold)", "echo \"up_stepped = $&stepped\""]

    # Turn the half-LSB slice off with CAL
    control += set_code(code) + [f"alter vcal dc = {corner.vdd}", "op", "let sliced = i(vhold)",
                                 "echo \"up_cal = $&sliced\""]

    # DN alone at each offset setting, CAL low
    control += ["alter vcal dc = 0"] + branches(0, 1) + decks.offset_sweep(corner.vdd)
    control += [".endc", ".end"]
    deck = "* pump model DC tables\n" + corner.preamble() + "".join(lines) + "\n".join(control) + "\n"
    found, _ = spice.run(folder, "model_dc", deck)
    for name in ("up_mid", "up_stepped", "up_cal"):
        if name not in found:
            raise MeasureError(f"model DC run printed no {name}")

    tables = {}
    for name in ("up", "dn"):
        volts, amps = read_print(folder / f"{name}_table.txt", f"{name}_current")
        tables[name] = (volts, amps)
    if not numpy.allclose(tables["up"][0], tables["dn"][0]):
        raise MeasureError("the UP and DN sweeps do not share their voltages")
    lsb = (found["up_stepped"] - found["up_mid"]) * (1 if neighbour > code else -1)
    half = found["up_mid"] - found["up_cal"]
    ratios = {f"offset_ratio_{setting}": ratio for setting, ratio in decks.offset_ratios(found).items()}
    return {"volts": tables["up"][0], "up": tables["up"][1], "dn": tables["dn"][1], "lsb": lsb, "half": half} | ratios


def read_print(path, name):
    """Sweep voltages and values of one ngspice print file."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    rows = []
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[0].isdigit():
            rows.append((float(words[1]), float(words[2])))
    if len(rows) < 3:
        raise MeasureError(f"{path} holds no {name} sweep")
    data = numpy.array(rows)
    return data[:, 0], data[:, 1]


def transient(corner, folder, name, circuit, stimulus, stop, saves, edges=(), reltol=phase.RELTOL):
    """One transient of a parameter run, its waveforms returned by name.

    Near every instant in edges the step is held at PARAMETER_STEP, so that charges
    of a few hundredths of a femtocoulomb and on-times of a few tenths of a
    picosecond resolve.
    """
    if edges:
        spans = phase.windows(sorted(edges), [])
        stimulus += phase.pacer(spans, PARAMETER_STEP, reltol)
    control = "\n".join([
        f".options reltol={reltol:g} chgtol=1e-18",
        ".control",
        "save " + " ".join(saves),
        f"tran 10p {stop:.9e} 0 {MAX_STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt " + " ".join(saves),
        ".endc",
        ".end",
    ])
    deck = f"* pump model {name}\n" + corner.preamble() + circuit + stimulus + control + "\n"
    spice.run(folder, name, deck)
    table = measure.read_table(folder / f"{name}.txt", ["time"] + saves)
    return table


def zero_phase(corner, folder, code):
    """Clock-to-output delay, reset pulse and offset from zero-phase cycles of the pfd and core."""
    edges = [PERIOD / 2 + index * PERIOD for index in range(ZERO_CYCLES)]
    stimulus = (clock("vref_pwl", "ref_pwl", edges, corner.vdd) + clock("vdiv_pwl", "div_pwl", edges, corner.vdd)
                + "vpfd_en PFD_EN 0 pwl(0 0 150n 0 150.1n {vdd})\nvpump PUMP 0 dc 0\n")
    stop = edges[-1] + PERIOD / 2
    table = transient(corner, folder, "model_zero", pfd_and_core(code), stimulus, stop,
                      ["v(REF)", "v(UPB)", "v(DN)", "i(vhold)"])
    time, half = table["time"], corner.vdd / 2
    last = edges[-2]
    ref = measure.crossing(time, table["v(REF)"], half, True, last - 1e-9)
    up_on = measure.crossing(time, table["v(UPB)"], half, False, last - 1e-9)
    dn_on = measure.crossing(time, table["v(DN)"], half, True, last - 1e-9)
    up_off = measure.crossing(time, table["v(UPB)"], half, True, up_on)
    dn_off = measure.crossing(time, table["v(DN)"], half, False, dn_on)
    offsets = [measure.integrate(time, table["i(vhold)"], edge - PERIOD / 2, edge + PERIOD / 2) for edge in edges[-3:]]
    return {"t_clk_up": up_on - ref, "t_clk_dn": dn_on - ref,
            "t_reset_up": up_off - up_on, "t_reset_dn": dn_off - dn_on,
            "offset": offsets[-1], "offset_drift": offsets[-1] - offsets[-2]}


def transfer_schedule(errors=TRANSFER_ERRORS):
    """Phase error of every cycle of the pfd run and the REF and DIV rising edges."""
    phases = [0.0] * TRANSFER_SETTLE
    for error in errors:
        phases += [error, 0.0]
    ref = [PERIOD / 2 + index * PERIOD for index in range(len(phases))]
    div = [edge + error for edge, error in zip(ref, phases)]
    return phases, ref, div


def pfd_transfer(corner, folder, code, zero, errors=TRANSFER_ERRORS):
    """On-times of UP and DN at the core's pins against phase error, from the pfd and core in normal use.

    Each error is followed by a zero-phase cycle, whose on-times are the
    reference for the next error. Returns a list of (error, UP on-time
    change, DN on-time change) in seconds.
    """
    phases, ref, div = transfer_schedule(errors)
    stimulus = (clock("vref_pwl", "ref_pwl", ref, corner.vdd) + clock("vdiv_pwl", "div_pwl", div, corner.vdd)
                + "vpfd_en PFD_EN 0 pwl(0 0 150n 0 150.1n {vdd})\nvpump PUMP 0 dc 0\n")
    stop = ref[-1] + PERIOD / 2
    resets = [zero["t_clk_up"] + zero["t_reset_up"], zero["t_clk_dn"] + zero["t_reset_dn"]]
    edges = ref + div + [max(a, b) + reset - 0.3e-9 for a, b in zip(ref, div) for reset in resets]
    table = transient(corner, folder, "model_transfer", pfd_and_core(code), stimulus, stop,
                      ["v(UPB)", "v(DN)", "i(vhold)"], edges)
    return transfer_on_times(table, corner.vdd, errors)


def read_transfer(folder, vdd, errors=TRANSFER_ERRORS):
    """The pfd run's on-time changes, read again from its waveform model_transfer.txt in folder."""
    table = measure.read_table(pathlib.Path(folder) / "model_transfer.txt", ["time", "v(UPB)", "v(DN)"])
    return transfer_on_times(table, vdd, errors)


def transfer_on_times(table, vdd, errors=TRANSFER_ERRORS):
    """(error, UP on-time change, DN on-time change) of every error in the pfd run's waveforms."""
    phases, ref, _ = transfer_schedule(errors)
    time, half = table["time"], vdd / 2

    def on_times(edge):
        up_on = measure.crossing(time, table["v(UPB)"], half, False, edge - 6e-9)
        up_off = measure.crossing(time, table["v(UPB)"], half, True, up_on)
        dn_on = measure.crossing(time, table["v(DN)"], half, True, edge - 6e-9)
        dn_off = measure.crossing(time, table["v(DN)"], half, False, dn_on)
        return up_off - up_on, dn_off - dn_on

    found = []
    for index, error in enumerate(phases):
        if error:
            up_zero, dn_zero = on_times(ref[index - 1])
            up_width, dn_width = on_times(ref[index])
            found.append((error, up_width - up_zero, dn_width - dn_zero))
    return found


def transfer_curves(points):
    """Shift of each branch's on-time beyond the phase error itself against |d|, by branch and role.

    A branch leads when its clock edge comes first. Every curve needs at least
    three distinct errors, and every value must be finite.
    """
    curves = {}
    for branch, column in (("up", 1), ("dn", 2)):
        for role in ("lead", "lag"):
            leads = (lambda error: error > 0) if branch == "up" else (lambda error: error < 0)
            chosen = [(abs(point[0]), point[column] - (abs(point[0]) if role == "lead" else 0.0))
                      for point in points if (leads(point[0]) if role == "lead" else not leads(point[0]))]
            if len(chosen) < 3:
                raise MeasureError(f"the pfd run gives {len(chosen)} on-times for {branch} as {role}, not 3")
            if not all(math.isfinite(value) for pair in chosen for value in pair):
                raise MeasureError(f"an on-time of {branch} as {role} is not finite")
            magnitudes = [value for value, _ in chosen]
            if min(magnitudes) <= 0 or len(set(magnitudes)) != len(magnitudes):
                raise MeasureError(f"the phase errors of {branch} as {role} repeat or include zero")
            curves[(branch, role)] = (numpy.array(magnitudes), numpy.array([value for _, value in chosen]))
    return curves


def shift_basis(error, tau):
    """Columns of s(d) = -S (1 - exp(-|d| / tau)) + k |d| that multiply S and k."""
    return numpy.stack([-(1 - numpy.exp(-error / tau)), error], axis=1)


def fit_shift(error, shift):
    """S, tau and k of one shift curve: tau from a grid, S and k by least squares."""
    best = None
    for tau in TRANSFER_TIME_CONSTANTS:
        basis = shift_basis(error, tau)
        solution, _, _, _ = numpy.linalg.lstsq(basis, shift, rcond=None)
        residual = float(numpy.sum((basis @ solution - shift) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, solution)
    _, tau, (size, slope) = best
    return float(size), float(tau), float(slope)


def fit_transfer(points):
    """Shift of each branch's on-time against phase error, s(d) = -S (1 - exp(-|d| / tau)) + k |d|.

    For each branch and role the three errors of one sign give S, tau and k,
    so the curve passes through its three points as closely as the grid of tau
    allows. Returns the parameters by name, such as shift_up_lead_size.
    """
    found = {}
    for (branch, role), (error, shift) in transfer_curves(points).items():
        size, tau, slope = fit_shift(error, shift)
        found[f"shift_{branch}_{role}_size"] = size
        found[f"shift_{branch}_{role}_tau"] = tau
        found[f"shift_{branch}_{role}_slope"] = slope
    return found


def leave_one_out(points, gains):
    """Each on-time point of the timing fit predicted from the other points of its curve.

    For every branch and role, each error is left out in turn and S and k are
    solved from the points that are left (exactly, when two are left). Two
    points can't fix tau as well. The fit through all three would let the
    left-out point choose tau, and the prediction would then miss by no more
    than the grid of tau allows, so tau is held at the full fit of the other
    branch in the same role, which shares no waveform with the left-out point.
    gains holds each branch's charge per unit on-time by branch ("up", "dn"),
    which turns a timing error into charge. Returns the rows (branch, role,
    left-out error, predicted shift, measured shift, timing error, charge
    error) in seconds and coulombs, each error being predicted minus measured,
    and the largest timing and charge errors in magnitude.
    """
    for branch in ("up", "dn"):
        gain = gains.get(branch)
        if gain is None or not math.isfinite(gain) or gain <= 0:
            raise MeasureError(f"no usable gain of {branch} to turn timing into charge")
    curves = transfer_curves(points)
    taus = {key: fit_shift(error, shift)[1] for key, (error, shift) in curves.items()}
    rows = []
    for (branch, role), (error, shift) in curves.items():
        tau = taus[("dn" if branch == "up" else "up", role)]
        for left in range(error.size):
            kept = numpy.arange(error.size) != left
            solution, _, _, _ = numpy.linalg.lstsq(shift_basis(error[kept], tau), shift[kept], rcond=None)
            predicted = float((shift_basis(error[left:left + 1], tau) @ solution)[0])
            miss = predicted - float(shift[left])
            rows.append((branch, role, float(error[left]), predicted, float(shift[left]), miss, miss * gains[branch]))
    worst_time = max(abs(row[5]) for row in rows)
    worst_charge = max(abs(row[6]) for row in rows)
    return rows, worst_time, worst_charge


def forced_branch(corner, folder, code, branch, width):
    """Charge of one branch against its on-time, from forced pulses of the pfd, the other branch held off at the core's pins.

    PUMP held high turns the branch on for the high half of each REF cycle, as in
    calibration. The REF high times step from the zero-phase on-time W0 upwards,
    with a pulse of W0 after each, whose excess over the settled pulse is the
    carry-over into the next cycle. The on-time is read at the switch pin.
    """
    if branch == "up":
        circuit = pfd_and_core(code, dn_pins=("dn_free", "dnb_free"))
        pin, on_rising = "v(UPB)", False
    else:
        circuit = pfd_and_core(code, up_pins=("up_free", "upb_free"))
        pin, on_rising = "v(DN)", True
    highs = [width] * SETTLE_PULSES
    for extra in EXTRA_WIDTHS:
        highs += [width + extra, width]
    starts = [PERIOD + index * PERIOD for index in range(len(highs))]
    stimulus = (phase.format_pwl("vref_pwl", "ref_pwl", varied_clock(starts, highs, corner.vdd))
                + "vdiv_pwl div_pwl 0 dc 0\nvpfd_en PFD_EN 0 dc 0\nvpump_drive pump_drive 0 dc {vdd}\n"
                + f"xbuffer_pump pump_drive 0 0 VDD VDD PUMP {decks.BUFFER}\n")
    stop = starts[-1] + PERIOD
    edges = starts + [start + high for start, high in zip(starts, highs)]
    table = transient(corner, folder, f"model_{branch}", circuit, stimulus, stop, [pin, "i(vhold)"], edges,
                      FORCED_RELTOL)
    time = table["time"]
    current = (1 if branch == "up" else -1) * table["i(vhold)"]

    # Read each pulse's on-time at the switch pin and its cycle's charge
    widths, charges = [], []
    for start in starts:
        on = measure.crossing(time, table[pin], corner.vdd / 2, on_rising, start - 2e-9)
        off = measure.crossing(time, table[pin], corner.vdd / 2, not on_rising, on + 1e-9)
        widths.append(off - on)
        charges.append(measure.integrate(time, current, start - WINDOW_LEAD, start + PERIOD - WINDOW_LEAD))
    return fit_branch(widths, charges)


def fit_branch(widths, charges):
    """Charge of a branch on for W, F(W) = F0 + I (W - W0) + A tau (1 - exp(-(W - W0) / tau)), and its carry-over.

    The pulses alternate between the settled width W0 and the wider ones, after
    SETTLE_PULSES of W0, the last of which is the reference F0. For each tau of a
    grid, I and A follow by least squares from the wider pulses; the tau with the
    smallest error wins. The carry-over is the excess of each W0 pulse after a
    wider one over the reference, against the extra width, as a least-squares
    slope. A wider pulse comes two cycles after the last, where no carry-over is left.
    """
    if len(widths) != len(charges) or len(widths) < SETTLE_PULSES + 2 * len(EXTRA_WIDTHS):
        raise MeasureError("the forced-pulse run has too few pulses")
    base = widths[SETTLE_PULSES - 1]
    pairs = range(SETTLE_PULSES, len(widths) - 1, 2)
    wide = numpy.array([widths[index] for index in pairs]) - base
    reference = charges[SETTLE_PULSES - 1]
    excess = numpy.array([charges[index] for index in pairs]) - reference
    carry = numpy.array([charges[index + 1] for index in pairs]) - reference
    if numpy.any(wide <= 0):
        raise MeasureError("a forced pulse is not wider than the settled one")

    best = None
    for tau in TIME_CONSTANTS:
        basis = numpy.stack([wide, tau * (1 - numpy.exp(-wide / tau))], axis=1)
        solution, _, _, _ = numpy.linalg.lstsq(basis, excess, rcond=None)
        error = float(numpy.sum((basis @ solution - excess) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, solution)
    error, tau, (gain, extra) = best
    carry_slope = float(numpy.sum(wide * carry) / numpy.sum(wide ** 2))
    return {"width": base, "charge": float(reference), "gain": float(gain), "excess": float(extra), "tau": float(tau),
            "carry": carry_slope, "fit_rms": math.sqrt(error / wide.size),
            "points": list(zip(wide.tolist(), excess.tolist(), carry.tolist()))}


def extract(corner, folder, code):
    """Every parameter of the pump model at the corner, by name."""
    dc = dc_tables(corner, folder, code)
    zero = zero_phase(corner, folder, code)
    spice.log(f"PFD: UP on {zero['t_clk_up'] * 1e9:.3f} ns after REF for {zero['t_reset_up'] * 1e9:.3f} ns, "
              f"DN on {zero['t_clk_dn'] * 1e9:.3f} ns after DIV for {zero['t_reset_dn'] * 1e9:.3f} ns, "
              f"offset {zero['offset'] * 1e15:.3f} fC ({zero['offset_drift'] * 1e15:+.4f} fC from the cycle before)")
    found = {"vdd": corner.vdd, "code": code, "lsb": dc["lsb"], "cal_step": -dc["half"]}
    found.update({key: dc[key] for key in OFFSET_RATIOS if key in dc})
    spice.log("offset ratios of DN at VDD/2: " + ", ".join(f"setting {index} {dc[key]:.4f}"
                                                       for index, key in enumerate(OFFSET_RATIOS, start=1) if key in dc))
    found.update({key: zero[key] for key in ("t_clk_up", "t_clk_dn", "offset")})
    # Shift of the on-times against phase error in normal use
    transfer = pfd_transfer(corner, folder, code, zero)
    for error, up, dn in transfer:
        spice.log(f"  {error * 1e12:+7.0f} ps: UP on-time {up * 1e12:+9.3f} ps, DN {dn * 1e12:+9.3f} ps")
    found.update(fit_transfer(transfer))

    # Charge of each branch against its on-time
    for branch in ("up", "dn"):
        fit = forced_branch(corner, folder, code, branch, zero[f"t_reset_{branch}"])
        level = float(numpy.interp(corner.vdd / 2, dc["volts"], dc[branch]))
        spice.log(f"{branch.upper()} on {fit['width'] * 1e9:.3f} ns: "
                  f"{fit['gain'] * 1e6:.3f} uA {fit['excess'] * 1e6:+.3f} uA decaying in {fit['tau'] * 1e9:.3f} ns, "
                  f"carry-over {fit['carry'] * 1e6:.4f} fC/ns, fit rms {fit['fit_rms'] * 1e15:.4f} fC, DC {level * 1e6:.3f} uA")
        for extra, charge, carry in fit["points"]:
            spice.log(f"  +{extra * 1e9:5.2f} ns  {charge * 1e15:10.4f} fC  ({charge / extra * 1e6:8.4f} uA)  next cycle {carry * 1e15:+.4f} fC")
        found.update({f"{key}_{branch}": fit[key] for key in ("width", "gain", "excess", "tau", "carry")})
        found[f"level_{branch}"] = level

        found[f"charge_{branch}"] = fit["charge"]
    found["dc"] = list(zip(dc["volts"], dc["up"], dc["dn"]))
    return found


def run_key(corner, code):
    """Digest of everything that the parameter runs depend on.

    That is the corner, the code, the model and corner header, the cells with
    their comment lines left out (the first names the bench), and the sources
    that write and read the decks. Equal keys mean equal decks and equal
    results.
    """
    digest = hashlib.sha256()
    try:
        cells = [line for line in corner.netlist.read_text().splitlines() if not line.startswith("*")]
        texts = [corner.header.read_text(), "\n".join(cells)] + [path.read_text() for path in KEY_SOURCES]
    except OSError as error:
        raise MeasureError(f"cannot read an input of the parameter runs: {error}") from error
    for text in [corner.name, f"{corner.vdd:.6f}", f"{corner.temp:.3f}", str(code)] + texts:
        digest.update(text.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:24]


def shared_extract(corner, folder, code, bench):
    """extract() run once for all the benches of a corner that need the same parameters.

    The phase and loop benches both need the model's parameters at the same
    corner and code, from the same decks. The first bench to arrive runs them
    and leaves the parameters and every run's deck, log and waveform under
    build/pump_model/KEY, holding a lock on KEY meanwhile; a bench that arrives
    later waits for the lock and copies them into its own folder. A missing or
    unreadable file there is an error, never a reason to use less.
    """
    folder = pathlib.Path(folder)
    key = run_key(corner, code)
    SHARED.mkdir(parents=True, exist_ok=True)
    place = SHARED / key
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = place / "parameters.json"
        if record.is_file():
            try:
                kept = json.loads(record.read_text())
                for path in place.iterdir():
                    if path.name != record.name:
                        shutil.copy(path, folder / path.name)
            except (OSError, ValueError) as error:
                raise MeasureError(f"cannot read the shared parameter runs in {place}: {error}") from error
            spice.log(f"pump model parameters: the same runs at {corner.name}, code {code}, were made by the "
                      f"{kept['bench']} bench; their decks, logs and waveforms are copied from {place}")
            return kept["found"]
        found = extract(corner, folder, code)
        partial = SHARED / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        try:
            for name in SHARED_FILES:
                shutil.copy(folder / name, partial / name)
        except OSError as error:
            raise MeasureError(f"a parameter run left no file to share: {error}") from error
        (partial / "parameters.json").write_text(json.dumps({"bench": bench, "found": found}))
        shutil.rmtree(place, ignore_errors=True)
        partial.rename(place)
        return found


def write_parameters(path, found, source):
    """The model's parameter file: one name and value a line, DC rows as dc V I_UP I_DN.

    The offset ratios go in when all three are there, and a file with only
    some of them is refused.
    """
    ratios = [key for key in OFFSET_RATIOS if key in found]
    if ratios and len(ratios) != len(OFFSET_RATIOS):
        raise MeasureError(f"the parameters hold {', '.join(ratios)} but not every offset ratio")
    if not all(math.isfinite(found[key]) for key in ratios):
        raise MeasureError("an offset ratio is not finite")
    lines = [f"# ledtrim_pump parameters written by {source}"]
    for key, value in found.items():
        if key != "dc":
            lines.append(f"{key} {value:.9e}")
    lines += [f"dc {volts:.6f} {up:.9e} {dn:.9e}" for volts, up, dn in found["dc"]]
    path.write_text("\n".join(lines) + "\n")


def run_phase_model(folder, phases, vout, code, bench=PHASE_BENCH, arguments=()):
    """Charge per cycle of the model driven through a phase schedule, from the parameter file pump.par in folder.

    bench is the testbench that drives the model, and arguments go to it as
    plusargs after the schedule and the charge file.
    """
    folder = pathlib.Path(folder)
    if not (folder / "pump.par").is_file():
        raise MeasureError(f"no pump.par in {folder}")
    schedule = folder / "model_schedule.txt"
    schedule.write_text(f"{vout:.6f} {code}\n" + "".join(f"{value:.6e}\n" for value in phases))
    program = folder / "phase_model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(MODEL), str(bench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    spice.log("vvp phase_model.vvp ...")
    done = subprocess.run(["vvp", "-n", program.name, f"+schedule={schedule.name}", "+charges=model_charge.txt"]
                          + list(arguments), cwd=folder, capture_output=True, text=True)
    (folder / "phase_model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasureError(f"the model run failed; see {folder / 'phase_model.log'}")
    return read_cycle_charges(folder / "model_charge.txt", len(phases))


def read_cycle_charges(path, count):
    """Charges of a model run, one line per finished cycle as 'cycle charge', checked for count and order."""
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    try:
        rows = [(int(words[0]), float(words[1])) for words in lines if len(words) == 2]
    except ValueError as error:
        raise MeasureError(f"{path} has an unreadable line: {error}") from error
    if len(rows) != len(lines):
        raise MeasureError(f"{path} has a line that is not 'cycle charge'")
    if [cycle for cycle, _ in rows] != list(range(1, len(rows) + 1)):
        raise MeasureError(f"{path} skips or repeats a cycle")
    if len(rows) != count:
        raise MeasureError(f"{path} holds {len(rows)} cycles, not {count}")
    charges = [charge for _, charge in rows]
    if not all(math.isfinite(charge) for charge in charges):
        raise MeasureError(f"{path} holds a charge that is not finite")
    return charges


def parse_parameters(text):
    """Named values and DC rows of a parameter file, each as text, with comments left out."""
    values, rows = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "dc" and len(words) == 4:
            rows.append(words[1:])
        elif words[0] != "dc" and len(words) == 2:
            values[words[0]] = words[1]
        else:
            raise MeasureError(f"bad parameter line: {line}")
    if len(rows) < 2:
        raise MeasureError("the parameter file holds fewer than two dc rows")
    return values, rows


def rewrite_up(text, current):
    """The parameter file with each DC row's UP current replaced by current(volts, up, dn)."""
    parse_parameters(text)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "dc":
            try:
                volts, up, dn = (float(word) for word in words[1:])
            except ValueError as error:
                raise MeasureError(f"bad dc row: {line}") from error
            line = f"dc {words[1]} {current(volts, up, dn):.12e} {words[3]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def double_mismatch(text):
    """The parameter file with the pump's UP-DN mismatch doubled about DN, X_UP' = X_DN + 2 (X_UP - X_DN).

    This applies to the current of every DC row and to UP's charge at W0
    (charge), its charge per unit on-time (gain), the part of that which decays
    (excess), its carry-over (carry) and its DC current at VDD/2 (level).
    level follows the DC rows so that UP's scale stays 1 at VDD/2, where the
    dynamic rows then carry the mismatch alone instead of twice. tau keeps UP's
    value, so the mismatch of the slope is doubled exactly at W0 (gain plus
    excess) and far beyond it (gain), and nearly in between. charge holds the
    small difference of the two W0 as well, and it is doubled with it. The
    offset takes the added charge mismatch, so that the static term, the part
    of the zero-phase charge that the branch charges leave out, stays as it
    was. The PFD's delays, reset widths and on-time shifts, the LSB and the
    CAL step stay: they belong to the PFD and the DAC, not to the mismatch of
    the branch currents, and the loop runs them as measured.
    """
    values, _ = parse_parameters(text)
    try:
        numbers = {f"{name}_{branch}": float(values[f"{name}_{branch}"]) for name in DOUBLED for branch in ("up", "dn")}
        offset = float(values["offset"])
    except KeyError as error:
        raise MeasureError(f"the parameter file lacks {error}") from error
    except ValueError as error:
        raise MeasureError(f"the parameter file has an unreadable number: {error}") from error
    if not all(math.isfinite(value) for value in list(numbers.values()) + [offset]):
        raise MeasureError("the parameter file holds a value that is not finite")

    # Double UP about DN
    changed = {f"{name}_up": numbers[f"{name}_dn"] + 2 * (numbers[f"{name}_up"] - numbers[f"{name}_dn"])
               for name in DOUBLED}
    changed["offset"] = offset + changed["charge_up"] - numbers["charge_up"]
    text = rewrite_up(text, lambda volts, up, dn: dn + 2 * (up - dn))
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in changed:
            line = f"{words[0]} {changed[words[0]]:.12e}"
        lines.append(line)
    return "\n".join(lines) + "\n"
