"""Fractional-N loop runs on the pump model"""

import cmath
import math
import pathlib
import subprocess
import time

import numpy

from ledtrim import lock, measure, pump_model, spectrum, spice
from ledtrim.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOOP_MODEL = ROOT / "model" / "ledtrim_loop.sv"
PUMP_MODEL = ROOT / "model" / "ledtrim_pump.sv"

F_REF = 5e6
PERIOD = 1 / F_REF
KVCO = 100e6
BAND_LOW = 2.40e9
BAND_STEP = 20e6
BANDS = 6
FRACTION_BITS = 20
MODULUS = 1 << FRACTION_BITS
PROBE_FREQUENCY = 1e6
HARMONICS = 3
SETTLE_DRIFT = 0.2e-3
DRIFT_SPAN = 8192


def band(n_int, fraction):
    """Index of the coarse band nearest N times F_REF."""
    target = (n_int + fraction / MODULUS) * F_REF
    return min(max(int(math.floor((target - BAND_LOW) / BAND_STEP + 0.5)), 0), BANDS - 1)


def settled_offset(n_int, fraction):
    """VCTRL minus VDD/2 in lock on the nearest band."""
    target = (n_int + fraction / MODULUS) * F_REF
    return (target - BAND_LOW - band(n_int, fraction) * BAND_STEP) / KVCO


def filter_impedance(frequency, r1, c1, c2):
    """Impedance at VCTRL of R1 in series with C1, C2 across."""
    s = 2j * math.pi * frequency
    return 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)))


def open_loop(frequency, r1, c1, c2, gain, n):
    """Open-loop gain of the type-2 loop with the pump's gain in A, KVCO and divide ratio n."""
    s = 2j * math.pi * frequency
    return gain * KVCO * filter_impedance(frequency, r1, c1, c2) / (s * n)


def closed_loop(frequency, r1, c1, c2, gain, n):
    """Closed-loop gain G / (1 + G) from the divider's phase to the VCO's phase over N."""
    loop_gain = open_loop(frequency, r1, c1, c2, gain, n)
    return loop_gain / (1 + loop_gain)


def mash_noise(frequency, r1, c1, c2, gain, n):
    """Phase noise L(f) in dBc/Hz of the linear loop driven by the MASH 1-1-1's quantization alone.

    The modulator divides by N_int + K / 2^20 + (1 - z^-1)^3 e3, with e3 the
    third stage's error, uniform over one count (variance 1/12) and white at
    F_REF. The DIV edge is late by the running sum of the excess counts,
    (1 - z^-1)^2 e3 VCO cycles, a phase of 2 pi / N times that at the PFD. The
    loop takes PFD phase to VCO phase as N G / (1 + G), so the VCO's phase is
    2 pi (1 - z^-1)^2 e3 G / (1 + G) and, single-sideband,

        L(f) = S_phi(f) / 2 = (2 pi)^2 (2 sin(pi f / F_REF))^4 |G / (1 + G)|^2 / (12 F_REF)

    with G from open_loop. The PFD samples once a REF cycle and G is taken in
    continuous time, which holds well below F_REF (100 kHz is 2 % of it).
    """
    if not 0 < frequency < F_REF / 2:
        raise MeasureError(f"an offset of {frequency:g} Hz lies outside 0 to F_REF / 2")
    if min(r1, c1, c2, gain, n) <= 0:
        raise MeasureError("the linear loop needs a positive R1, C1, C2, pump gain and divide ratio")
    shaping = (2 * math.sin(math.pi * frequency / F_REF)) ** 4
    density = (2 * math.pi) ** 2 * shaping * abs(closed_loop(frequency, r1, c1, c2, gain, n)) ** 2 / (12 * F_REF)
    return 10 * math.log10(density)


def crossover(r1, c1, c2, gain, n):
    """Unity-gain frequency in Hz of the open loop and its phase margin in degrees."""
    low, high = 1e2, 1e9
    if not abs(open_loop(low, r1, c1, c2, gain, n)) > 1 > abs(open_loop(high, r1, c1, c2, gain, n)):
        raise MeasureError("the open loop does not cross unity between 100 Hz and 1 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, r1, c1, c2, gain, n)) > 1:
            low = middle
        else:
            high = middle
    frequency = math.sqrt(low * high)
    margin = 180 + math.degrees(cmath.phase(open_loop(frequency, r1, c1, c2, gain, n)))
    return frequency, margin


def filter_resistance(corner, folder, c2):
    """R1 of loop_filter at the corner from its admittance at 1 MHz with C2 taken off.

    Once jwC2 is removed, what is left is R1 in series with C1, whose real part is R1.
    """
    deck = "\n".join([
        "* loop filter resistance",
        corner.preamble(),
        "xlf VCTRL 0 loop_filter",
        "vprobe VCTRL 0 dc {vdd/2} ac 1",
        ".control",
        f"ac lin 1 {PROBE_FREQUENCY:.6e} {PROBE_FREQUENCY:.6e}",
        "let admittance_real = real(-i(vprobe))",
        "let admittance_imag = imag(-i(vprobe))",
        "echo \"admittance_real = $&admittance_real\"",
        "echo \"admittance_imag = $&admittance_imag\"",
        ".endc",
        ".end",
    ]) + "\n"
    found, _ = spice.run(folder, "filter_resistance", deck)
    if "admittance_real" not in found or "admittance_imag" not in found:
        raise MeasureError("filter resistance run printed no admittance")
    omega = 2 * math.pi * PROBE_FREQUENCY
    series = 1 / complex(found["admittance_real"], found["admittance_imag"] - omega * c2)
    r1, c1 = series.real, -1 / (omega * series.imag) if series.imag < 0 else float("nan")
    if not 10e3 < r1 < 10e6:
        raise MeasureError(f"filter resistance out of range: {r1:.4g} ohm")
    return r1, c1


def read_parameters(path):
    """Named values of a pump parameter file, DC rows left out."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    named, _ = pump_model.parse_parameters(text)
    try:
        values = {name: float(value) for name, value in named.items()}
    except ValueError as error:
        raise MeasureError(f"bad value in {path}: {error}") from error
    for name in ("code", "gain_up", "gain_dn"):
        if name not in values:
            raise MeasureError(f"{path} has no {name}")
    return values


def pump_gain(values):
    """Small-signal gain of the model pump in A, the mean of the branch gains."""
    return (values["gain_up"] + values["gain_dn"]) / 2


def reference_spur(path, r1, c1, c2):
    """Reference spur in dBc from one zero-phase cycle of the current into OUT.

    The 5 MHz component of the current through the filter impedance gives the
    VCTRL ripple V1, which frequency-modulates the VCO to a peak phase of
    KVCO V1 / F_REF, each sideband half of that (the lock bench's spur_dbc).
    """
    table = measure.read_table(path, ["time", "i(vhold)"])
    time_points, current = table["time"], table["i(vhold)"]
    last = pump_model.PERIOD / 2 + (pump_model.ZERO_CYCLES - 2) * pump_model.PERIOD
    start = last - pump_model.WINDOW_LEAD
    stop = start + PERIOD
    omega = 2 * math.pi * F_REF
    cosine = measure.integrate(time_points, current * numpy.cos(omega * time_points), start, stop)
    sine = measure.integrate(time_points, current * numpy.sin(omega * time_points), start, stop)
    amplitude = 2 / PERIOD * math.hypot(cosine, sine)
    ripple = amplitude * abs(filter_impedance(F_REF, r1, c1, c2))
    return lock.spur_dbc(ripple, KVCO, F_REF), amplitude, ripple


def fractional_frequencies(fraction, count=HARMONICS):
    """Offsets of the first fractional harmonics, folded into 0 to F_REF/2."""
    offsets = []
    for harmonic in range(1, count + 1):
        offset = (harmonic * fraction % MODULUS) / MODULUS * F_REF
        offsets.append(min(offset, F_REF - offset))
    return offsets


def compile_loop(folder):
    """Compile the loop and the pump model into the run folder."""
    program = pathlib.Path(folder) / "ledtrim_loop.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(LOOP_MODEL), str(PUMP_MODEL)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"ledtrim_loop did not compile: {done.stderr.strip()}")
    return program


class Run:
    """One loop run in its own folder, since the pump model reads pump.par where it runs."""

    def __init__(self, folder, name, parameters, settings):
        self.name = name
        self.folder = pathlib.Path(folder) / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "pump.par").write_text(parameters)
        self.arguments = [f"+{key}={value}" for key, value in settings.items()] + ["+out=phase.txt"]
        self.process = None
        self.started = None
        self.seconds = None

    def start(self, program):
        self.started = time.monotonic()
        self.log = open(self.folder / "loop.log", "w")
        self.process = subprocess.Popen(["vvp", "-n", str(program)] + self.arguments, cwd=self.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)

    def finish(self):
        code = self.process.wait()
        self.log.close()
        self.seconds = time.monotonic() - self.started
        text = (self.folder / "loop.log").read_text()
        if code != 0 or "FATAL" in text or "$finish called" not in text:
            raise MeasureError(f"loop run {self.name} failed; see {self.folder / 'loop.log'}")
        spice.log(f"loop run {self.name}: {self.seconds:.1f} s")
        return self.folder / "phase.txt"


def run_all(program, runs, workers):
    """Run the loop runs, at most workers at a time, and return their records by name."""
    records, waiting, active = {}, list(runs), []
    try:
        while waiting or active:
            while waiting and len(active) < workers:
                run = waiting.pop(0)
                run.start(program)
                active.append(run)
            run = active.pop(0)
            records[run.name] = run.finish()
    finally:
        for run in active:
            run.process.kill()
            run.process.wait()
    return records


def analyse(path, fraction, rate=F_REF):
    """Spectrum, worst spur, phase noise and lock figures of one loop record.

    The worst spur is the largest tone that find_spurs reports. Where none
    passes, it is the largest resolution bound at the first fractional
    harmonics, where a fractional spur must fall, flagged by worst_clear False:
    no tone at those harmonics stands above that level. Harmonics within the
    lowest searched bins of a half record (DC for an integer word) hold no bound.
    """
    phase, vctrl, offset = spectrum.read_record(path)
    if phase.size > 2 * DRIFT_SPAN:
        drift = float(numpy.mean(vctrl[-DRIFT_SPAN:]) - numpy.mean(vctrl[:DRIFT_SPAN]))
        if abs(drift) > SETTLE_DRIFT:
            raise MeasureError(f"VCTRL drifts by {drift * 1e3:.3f} mV over the record of {path}; the loop has not settled")
    else:
        drift = float("nan")
    found = spectrum.phase_spectrum(phase, rate)
    spurs = spectrum.find_spurs(phase, rate)

    # Bound every harmonic that holds no tone
    half_resolution = 2 * found.resolution
    lowest = spectrum.LOWEST_BIN * half_resolution
    highest = rate / 2 - (spectrum.LOBE + 2) * half_resolution
    bounds = []
    for frequency in fractional_frequencies(fraction):
        if not lowest <= frequency <= highest:
            continue
        if any(abs(spur.frequency - frequency) <= half_resolution for spur in spurs):
            continue
        bounds.append(spectrum.resolution_bound(phase, rate, frequency))
    bound = max(bounds, key=lambda item: item.dbc) if bounds else None

    if spurs:
        worst_dbc, worst_hz, worst_clear = spurs[0].dbc, spurs[0].frequency, True
    elif bound is not None:
        worst_dbc, worst_hz, worst_clear = bound.dbc, bound.frequency, False
    else:
        raise MeasureError(f"no tone in {path} and no fractional harmonic of {fraction} to bound")
    return {"spectrum": found, "spurs": spurs, "worst_dbc": worst_dbc, "worst_hz": worst_hz, "worst_clear": worst_clear,
            "bounds": bounds, "bound_dbc": bound.dbc if bound else float("nan"),
            "bound_hz": bound.frequency if bound else float("nan"),
            "noise": spectrum.phase_noise(found, spurs),
            "lock_ps": float(numpy.mean(offset)) * 1e12, "vctrl": float(numpy.mean(vctrl)), "drift": drift}


def worst_word(results, offset):
    """Word (N_int, K) of the largest tone at an offset setting, or of the largest bound where no word holds a tone.

    results maps (offset, N_int, K) to what analyse() returns.
    """
    keys = [key for key in results if key[0] == offset]
    if not keys:
        raise MeasureError(f"no loop run at offset setting {offset}")
    tones = [key for key in keys if results[key]["worst_clear"]]
    chosen = max(tones or keys, key=lambda key: results[key]["worst_dbc"])
    return chosen[1:]
