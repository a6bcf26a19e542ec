#!/usr/bin/env python3
"""Whole-circuit bench"""

import subprocess
import sys

import numpy

from ledtrim import decks, filter, measure, spice
from ledtrim.measure import MeasureError

PERIOD = 200e-9
STEP = 2e-9
LATE = 10e-9
QUIET = 150e-9
VARACTOR = "xvaractor VCTRL 0 0 sky130_fd_pr__cap_var_lvt w=10 l=1 vm=4"
CLOCKS = {"aligned": 0.0, "leading": STEP, "early": -STEP, "late": LATE}
SAMPLE = 5e-9
CURRENT = 25e-6
RELEASE = 250e-9
LIMIT = 40e-6
LOCKED_SKIP = 1
LOCKED_CYCLES = 10
MEASURE_CYCLES = 8
CLOSE = 0.120
NEAR = 0.005
WINDOW = 0.050
HOST = "top_cosim"
SOURCES = [decks.ROOT / "benches" / "top_cosim.sv", decks.ROOT / "benches" / "top_stimulus.sv",
           decks.ROOT / "rtl" / "ledtrim_cal.sv"]

LOGIC_PINS = ("TRIM3", "TRIM2", "TRIM1", "TRIM0", "PFD_EN", "STROBE", "PUMP", "PRE", "CAL")

RECORDED = ["v(REF)", "v(done)", "v(mark0)", "v(mark1)", "v(VCTRL)", "v(xana.xlf.vc1)", "i(vdd)",
            "v(TRIM0)", "v(TRIM1)", "v(TRIM2)", "v(TRIM3)", "v(xana.VCAL)"]


def compile_host(folder):
    """Compile the calibration logic with the divider stimulus for d_cosim into the run folder."""
    done = subprocess.run(["iverilog", "-g2012", "-s", HOST, "-o", str(folder / f"{HOST}.vvp")] + [str(path) for path in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"{HOST} did not compile: {done.stderr.strip()}")


def macro():
    """Supplies, ledtrim_analog with the offset off, and the varactor that stands for the VCO.

    The main function, (Q(+2 ns) - Q(-2 ns)) / 2, counts DN's charge on both
    sides, so an offset would add half of its current to it.
    """
    return [decks.supplies(), f".include {decks.ANALOG}",
            "xana IREF REF DIV CAL PRE PUMP STROBE PFD_EN TRIM0 TRIM1 TRIM2 TRIM3 OFFSET0 OFFSET1 CMP VCTRL VDD 0 "
            "ledtrim_analog",
            VARACTOR] + [decks.buffered(pin.lower(), pin, "0").strip() for pin in decks.OFFSET]


def reference_buffer():
    return f"xclock_ref ref_drive 0 0 VBENCH VBENCH REF {decks.CLOCK_BUFFER}"


def divider_buffer():
    return f"xclock_div div_drive 0 0 VBENCH VBENCH DIV {decks.CLOCK_BUFFER}"


def logic_buffers():
    return [f"xbuffer_{pin.lower()} {pin.lower()}_a 0 0 VDD VDD {pin} {decks.BUFFER}" for pin in LOGIC_PINS]


def circuit(corner, c1, c2):
    """ledtrim_analog with ledtrim_cal through d_cosim, REF and DIV through kit clock buffers.

    c1 and c2 set the settled VCTRL that the stimulus watches while it brings VCTRL up.
    """
    vdd = corner.vdd
    half = vdd / 2
    settled = f"({c1:.6e}*v(xana.xlf.vc1) + {c2:.6e}*v(VCTRL)) / {c1 + c2:.6e}"
    lines = macro() + [
        "",
        "* REF through a real source and a kit clock buffer",
        f"vref_pwl ref_pwl 0 pulse(0 {vdd} {PERIOD / 2:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})",
        "rref_source ref_pwl ref_drive 50",
        reference_buffer(),
        "",
        "* DIV at four fixed phases, one picked each cycle, through the same kind of buffer",
        *[f"vclock_{name} clock_{name} 0 pulse(0 {vdd} {PERIOD / 2 + shift:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})"
          for name, shift in CLOCKS.items()],
        f"vquiet quiet 0 pulse(0 {vdd} {PERIOD / 2 + QUIET:.6e} 100p 100p 20n {PERIOD:.6e})",
        "bdiv div_mux 0 v = (" + " + ".join(f"v(select_{name})*v(clock_{name})" for name in CLOCKS) + f") / {vdd}",
        "rdiv_source div_mux div_drive 50",
        divider_buffer(),
        "",
        "* reset release and comparator sense",
        f"vrstn rstn 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 100e-12:.6e} {vdd})",
        f"aclose [close_sense] [close_d] threshold",
        f"anear [near_sense] [near_d] threshold",
        f"bclose close_sense 0 v = {settled} - {half - CLOSE:.6f}",
        f"bnear near_sense 0 v = {settled} - {half - NEAR:.6f}",
        ".model threshold adc_bridge(in_low=0 in_high=0 rise_delay=50p fall_delay=50p)",
        "",
        "* calibration logic and divider stimulus",
        "alogic_in [quiet CMP rstn REF] [quiet_d cmp_d rstn_d ref_d] logic_in",
        f".model logic_in adc_bridge(in_low={half:.4f} in_high={half:.4f} rise_delay=50p fall_delay=50p)",
        "alogic [near_d close_d quiet_d cmp_d rstn_d ref_d] [done_d trim3_d trim2_d trim1_d trim0_d pfd_en_d strobe_d pump_d pre_d cal_d"
        " finished_d mark1_d mark0_d late_d early_d leading_d aligned_d] host",
        f".model host d_cosim(simulation=\"ivlng\" sim_args=[\"{HOST}.vvp\"] delay=100p)",
        "alogic_out [done_d trim3_d trim2_d trim1_d trim0_d pfd_en_d strobe_d pump_d pre_d cal_d]"
        " [done trim3_a trim2_a trim1_a trim0_a pfd_en_a strobe_a pump_a pre_a cal_a] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={half:.4f} t_rise=100p t_fall=100p input_load=1e-15)",
        "rdone done 0 1meg",
    ]
    lines += logic_buffers()
    lines += [
        "",
        "* divider stimulus",
        "astim_out [finished_d mark1_d mark0_d late_d early_d leading_d aligned_d]"
        " [finished mark1 mark0 select_late select_early select_leading select_aligned] logic_out",
        "rfinished finished 0 1meg",
        "rmark1 mark1 0 1meg",
        "rmark0 mark0 0 1meg",
        "rselect_aligned select_aligned 0 1meg",
        "rselect_leading select_leading 0 1meg",
        "rselect_early select_early 0 1meg",
        "rselect_late select_late 0 1meg",
        "",
        "* loop filter starts empty",
        f".ic v(VCTRL)=0 v(xana.xlf.vc1)=0",
    ]
    return "\n".join(lines) + "\n"


def best_code(corner, folder):
    """Best trim code at VDD/2 by a DC search on the transistors of the whole-circuit run.

    ngspice draws mismatch by the order of the transistor instances in a deck, so
    the search keeps every instance of circuit() in its order and changes only the
    sources. REF and PUMP high with PFD_EN low force UP and DN on, and S1 holds OUT
    on VCTRL at VDD/2.
    """
    levels = {"PFD_EN": "0", "STROBE": "0", "PUMP": "{vdd}", "PRE": "{vdd}", "CAL": "0"}
    lines = macro() + ["vref_drive ref_drive 0 {vdd}", reference_buffer(), "vdiv_drive div_drive 0 0", divider_buffer()]
    lines += [f"v{pin.lower()}_a {pin.lower()}_a 0 dc {levels.get(pin, '0')}" for pin in LOGIC_PINS]
    lines += logic_buffers() + ["vhold VCTRL 0 dc {vdd/2}"]
    return decks.code_search(corner, folder, "trim code search on the whole circuit", "\n".join(lines) + "\n",
                             lambda pin: f"v{pin.lower()}_a")


def vctrl_capacitance(corner, folder):
    """Everything on VCTRL at VDD/2 with S1 closed: C2, the varactor, S1 and the pump output.

    At 100 MHz R1 isolates C1, so the imaginary part of the admittance is the
    capacitance that holds charge at VCTRL itself.
    """
    frequency = 100e6
    lines = macro() + ["vprobe VCTRL 0 dc {vdd/2} ac 1"]
    levels = {"REF": "0", "DIV": "0", "CAL": "0", "PRE": "{vdd}", "PUMP": "0", "STROBE": "0", "PFD_EN": "0",
              "TRIM0": "0", "TRIM1": "0", "TRIM2": "0", "TRIM3": "0"}
    lines += [decks.buffered(pin.lower(), pin, level).strip() for pin, level in levels.items()]
    control = [".control", f"ac lin 1 {frequency:.6e} {frequency:.6e}",
               f"let capacitance = -imag(i(vprobe)) / (2 * pi * {frequency:.6e}) * 1e12",
               "echo \"vctrl_pf = $&capacitance\"", ".endc", ".end"]
    deck = "* capacitance at VCTRL\n" + corner.preamble() + "\n".join(lines + control) + "\n"
    found, _ = spice.run(folder, "vctrl_capacitance", deck)
    # C2 is 0.12 pF and the varactor about 0.8 pF at slow, so the node reads just under 1 pF with the
    # clamped core; the range only catches a garbled or missing figure
    if not 0.5e-12 < found.get("vctrl_pf", 0) * 1e-12 < 5e-12:
        raise MeasureError(f"capacitance at VCTRL out of range: {found.get('vctrl_pf')} pF")
    return found["vctrl_pf"] * 1e-12


def capacitances(corner, folder):
    """C1, C2 and all the capacitance at VCTRL at the corner, and the read-back error of a known charge."""
    c1, c2 = filter.capacitances(corner, folder)
    readback = filter.readback_error_pct(corner, folder, c1, c2)
    node = vctrl_capacitance(corner, folder)
    spice.log(f"C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF, all of VCTRL {node * 1e12:.3f} pF, read-back error {readback:.3f} %")
    return c1, c2, node, readback


def print_capacitances(c1, c2, node, readback):
    print(f"filter_c1_pf = {c1 * 1e12:.4f}")
    print(f"filter_c2_pf = {c2 * 1e12:.4f}")
    print(f"vctrl_node_pf = {node * 1e12:.4f}")
    print(f"filter_readback_error_pct = {readback:.4f}")


def main():
    corner = spice.Corner()
    folder = corner.folder
    spice.log(f"top bench at {corner.name}, {corner.vdd} V, {corner.temp} C")

    # Measure the loop-filter capacitors and check the charge read-back
    c1, c2, node, readback = capacitances(corner, folder)

    # Find the best code by DC search
    best, mismatches = best_code(corner, folder)
    spice.log(f"best code {best} ({mismatches[best]:.3f} uA)")

    # Run calibration, bring-up, the 2 ns cycles and the locked cycles
    compile_host(folder)
    control = "\n".join([
        ".control",
        "save v(finished) " + " ".join(RECORDED),
        "stop when v(finished) > " + f"{corner.vdd / 2:.4f}",
        f"tran 20p {LIMIT:.6e} 0 1n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata top.txt " + " ".join(RECORDED),
        ".endc",
        ".end",
    ])
    deck = "* whole-circuit bench\n" + corner.preamble() + circuit(corner, c1, node) + control + "\n"
    spice.run(folder, "top", deck, stops=True)
    table = measure.read_table(folder / "top.txt", ["time"] + RECORDED)
    figures = reduce(table, corner.vdd, c1, node)

    # Sweep the core at the calibrated code
    window = calibrated_window(corner, folder, figures["calibrated_code"])

    print_capacitances(c1, c2, node, readback)
    print(f"best_code = {best}")
    print(f"code_error_lsb = {abs(figures['calibrated_code'] - best)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"calibrated_window_ua = {window:.4f}")


def reduce(table, vdd, c1, c2):
    """Calibration, charge and power figures from the recorded waveforms.

    c2 is all the capacitance at VCTRL, so that C1 V(C1) + c2 V(VCTRL) holds
    every charge that the pump delivered.
    """
    time = table["time"]
    half = vdd / 2

    # Count REF rising edges from reset release to DONE
    done_at = measure.crossing(time, table["v(done)"], half, rising=True)
    high = table["v(REF)"] > half
    rises = time[1:][high[1:] & ~high[:-1]]
    cycles = int(numpy.count_nonzero((rises > RELEASE) & (rises <= done_at)))

    # Read the calibrated code
    code = sum((1 << bit) for bit in range(4) if table[f"v(TRIM{bit})"][-1] > half)

    # Find the measurement windows from the marks
    mark = (table["v(mark0)"] > half).astype(int) + 2 * (table["v(mark1)"] > half).astype(int)
    starts = {}
    for value in (1, 2, 3):
        hits = numpy.nonzero(mark == value)[0]
        if hits.size == 0:
            raise MeasureError(f"the stimulus never reached mark {value}; the run ended at {time[-1] * 1e6:.2f} us")
        starts[value] = float(time[hits[0]])

    def charge(at):
        return measure.filter_charge(measure.sample(time, table["v(xana.xlf.vc1)"], at),
                                     measure.sample(time, table["v(VCTRL)"], at), c1, c2)

    begin = starts[1] + SAMPLE
    vctrl_begin = measure.sample(time, table["v(VCTRL)"], begin)
    if abs(vctrl_begin - half) > WINDOW:
        raise MeasureError(f"VCTRL is {vctrl_begin:.4f} V when the 2 ns cycles start, more than {WINDOW * 1e3:.0f} mV from VDD/2")
    leading = (charge(starts[2] + SAMPLE) - charge(begin)) / MEASURE_CYCLES
    lagging = (charge(starts[3] + SAMPLE) - charge(starts[2] + SAMPLE)) / MEASURE_CYCLES
    error = measure.function_error_pct(leading, lagging, STEP, CURRENT)

    # Average supply power over the locked cycles
    locked_from = starts[3] + SAMPLE + LOCKED_SKIP * PERIOD
    locked_to = locked_from + LOCKED_CYCLES * PERIOD
    power = -vdd * measure.average(time, table["i(vdd)"], locked_from, locked_to)

    return {"calibrated_code": code, "cal_cycles": cycles, "done_us": done_at * 1e6, "vctrl_at_measure_v": vctrl_begin,
            "charge_leading_fc": leading * 1e15, "charge_lagging_fc": lagging * 1e15, "charge_error_pct": error,
            "power_uw": power * 1e6}


def calibrated_window(corner, folder, code):
    """Worst |I_UP - I_DN| over the VCTRL window at a given code, both switches on."""
    lines = [".control", "save i(vhold)"]
    for pin, level in decks.code_levels(code, corner.vdd).items():
        lines.append(f"alter v{pin.lower()} dc = {level}")
    lines += [f"dc vhold 0.4 {corner.vdd - 0.4 + 1e-6:.6f} 0.02", "let worst = vecmax(abs(i(vhold))) * 1e6",
              "let points = length(i(vhold))", "echo \"window_ua = $&worst\"", "echo \"window_points = $&points\"", ".endc", ".end"]
    deck = "* core window at the calibrated code\n" + corner.preamble() + decks.core_at_mid() + "\n".join(lines) + "\n"
    found, _ = spice.run(folder, "calibrated_window", deck)
    expected = int(round((corner.vdd - 0.8) / 0.02)) + 1
    if found.get("window_points") != expected or "window_ua" not in found:
        raise MeasureError(f"window sweep gave {found.get('window_points')} points, not {expected}")
    return found["window_ua"]


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"top bench failed: {error}", file=sys.stderr)
        sys.exit(1)
