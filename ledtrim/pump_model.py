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


def pfd_and_core(code, up_pins=("UP", "UPB"), dn_pins=("DN", "DNB")):
    """pfd driving the core with OUT held at VDD/2; a branch's pins may be cut from the pfd and held off."""
    lines = [decks.supplies()]
    lines.append(f"xpfd REF DIV PFD_EN PUMP {up_pins[0]} {up_pins[1]} {dn_pins[0]} {dn_pins[1]} VDD 0 pfd\n")
    lines.append("xcore IREF UPB DN UP DNB CAL TRIM0 TRIM1 TRIM2 TRIM3 OUT VDD 0 ledtrim_core\n")
    lines.append("vhold OUT 0 dc {vdd/2}\n")
    lines.append(decks.clock_drivers())
    lines.append("vcal CAL 0 dc 0\n")
    for pin, level in decks.code_levels(code).items():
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
    """I_UP and I_DN against OUT at the code, and the DAC step and half-LSB slice at VDD/2.

    Currents are positive into OUT for UP and out of OUT for DN, and i(vhold) is the current into OUT. The DAC step is
    signed per code. The slice is part of UP while CAL is low and off while it is high.
    """
    low, high = WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN
    lines = [decks.supplies(),
             "xcore IREF UPB DN UP DNB CAL TRIM0 TRIM1 TRIM2 TRIM3 OUT VDD 0 ledtrim_core\n",
             decks.buffered("upb", "UPB", "0"), decks.buffered("up", "UP", "{vdd}"),
             decks.buffered("dn", "DN", "{vdd}"), decks.buffered("dnb", "DNB", "0"),
             decks.buffered("cal", "CAL", "0")]
    lines += [decks.buffered(pin.lower(), pin, level) for pin, level in decks.code_levels(code, corner.vdd).items()]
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
    return {"volts": tables["up"][0], "up": tables["up"][1], "dn": tables["dn"][1], "lsb": lsb, "half": half}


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


def pfd_transfer(corner, folder, code, zero, errors=TRANSFER_ERRORS):
    """On-times of UP and DN at the core's pins against phase error, from the pfd and core in normal use.

    Each error is followed by a zero-phase cycle, whose on-times are the
    reference for the next error. Returns a list of (error, UP on-time
    change, DN on-time change) in seconds.
    """
    phases = [0.0] * TRANSFER_SETTLE
    for error in errors:
        phases += [error, 0.0]
    ref = [PERIOD / 2 + index * PERIOD for index in range(len(phases))]
    div = [edge + error for edge, error in zip(ref, phases)]
    stimulus = (clock("vref_pwl", "ref_pwl", ref, corner.vdd) + clock("vdiv_pwl", "div_pwl", div, corner.vdd)
                + "vpfd_en PFD_EN 0 pwl(0 0 150n 0 150.1n {vdd})\nvpump PUMP 0 dc 0\n")
    stop = ref[-1] + PERIOD / 2
    resets = [zero["t_clk_up"] + zero["t_reset_up"], zero["t_clk_dn"] + zero["t_reset_dn"]]
    edges = ref + div + [max(a, b) + reset - 0.3e-9 for a, b in zip(ref, div) for reset in resets]
    table = transient(corner, folder, "model_transfer", pfd_and_core(code), stimulus, stop,
                      ["v(UPB)", "v(DN)", "i(vhold)"], edges)
    time, half = table["time"], corner.vdd / 2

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


def fit_transfer(points):
    """Shift of each branch's on-time against phase error, s(d) = -S (1 - exp(-|d| / tau)) + k |d|.

    A branch leads when its clock edge comes first. For each branch and role the
    three errors of one sign give S, tau and k: tau from a grid, S and k by least
    squares. Returns the parameters by name, such as shift_up_lead_size.
    """
    found = {}
    for branch, column in (("up", 1), ("dn", 2)):
        for role in ("lead", "lag"):
            leads = (lambda error: error > 0) if branch == "up" else (lambda error: error < 0)
            chosen = [(abs(point[0]), point[column] - (abs(point[0]) if role == "lead" else 0.0))
                      for point in points if (leads(point[0]) if role == "lead" else not leads(point[0]))]
            if len(chosen) < 3:
                raise MeasureError(f"the pfd run gives {len(chosen)} on-times for {branch} as {role}, not 3")
            error = numpy.array([value for value, _ in chosen])
            shift = numpy.array([value for _, value in chosen])
            best = None
            for tau in TRANSFER_TIME_CONSTANTS:
                basis = numpy.stack([-(1 - numpy.exp(-error / tau)), error], axis=1)
                solution, _, _, _ = numpy.linalg.lstsq(basis, shift, rcond=None)
                residual = float(numpy.sum((basis @ solution - shift) ** 2))
                if best is None or residual < best[0]:
                    best = (residual, tau, solution)
            _, tau, (size, slope) = best
            found[f"shift_{branch}_{role}_size"] = float(size)
            found[f"shift_{branch}_{role}_tau"] = float(tau)
            found[f"shift_{branch}_{role}_slope"] = float(slope)
    return found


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
    """The model's parameter file: one name and value a line, DC rows as dc V I_UP I_DN."""
    lines = [f"# ledtrim_pump parameters written by {source}"]
    for key, value in found.items():
        if key != "dc":
            lines.append(f"{key} {value:.9e}")
    lines += [f"dc {volts:.6f} {up:.9e} {dn:.9e}" for volts, up, dn in found["dc"]]
    path.write_text("\n".join(lines) + "\n")


def run_phase_model(folder, phases, vout, code):
    """Charge per cycle of the model driven through a phase schedule, from the parameter file pump.par in folder."""
    folder = pathlib.Path(folder)
    if not (folder / "pump.par").is_file():
        raise MeasureError(f"no pump.par in {folder}")
    schedule = folder / "model_schedule.txt"
    schedule.write_text(f"{vout:.6f} {code}\n" + "".join(f"{value:.6e}\n" for value in phases))
    program = folder / "phase_model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(MODEL), str(PHASE_BENCH)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    spice.log("vvp phase_model.vvp ...")
    done = subprocess.run(["vvp", "-n", program.name, f"+schedule={schedule.name}", "+charges=model_charge.txt"],
                          cwd=folder, capture_output=True, text=True)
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
