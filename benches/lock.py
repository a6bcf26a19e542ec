#!/usr/bin/env python3
"""Lock bench"""

import sys

import numpy

from ledtrim import decks, lock, measure, phase, spice
from ledtrim.measure import MeasureError

SETTLE_CYCLES = 4
CHARGE_CYCLES = 2
RIPPLE_CYCLES = 4
LOCK_CYCLES = 8
SEARCH_RUNS = 6
FIRST_DELAYS = (0.0, 0.5e-9)
MAX_STEP = 0.2e-9
OPTIONS = ".options reltol=1e-4 chgtol=1e-16 method=gear"
VARACTOR = "xvaractor VCTRL 0 0 sky130_fd_pr__cap_var_lvt w=10 l=1 vm=4"


def clocks(delay, cycles, vdd):
    """REF and DIV through real sources and kit clock buffers, DIV lagging REF by delay."""
    ref = [phase.PERIOD / 2 + index * phase.PERIOD for index in range(cycles)]
    div = [edge + delay for edge in ref]
    lines = [phase.format_pwl("vref_pwl", "ref_pwl", phase.clock_pwl(ref, vdd)),
             phase.format_pwl("vdiv_pwl", "div_pwl", phase.clock_pwl(div, vdd)),
             decks.clock_drivers()]
    return "".join(lines), ref


def macro(code):
    """pfd and core with PUMP, CAL and the code on kit buffers, PFD_EN released after the first cycle.

    The TSPC stages start in an unknown state, so the pfd is held in reset
    until the first REF edge has passed.
    """
    lines = [decks.supplies(),
             "xpfd REF DIV PFD_EN PUMP UP UPB DN DNB VDD 0 pfd\n",
             "xcore IREF UPB DN UP DNB CAL TRIM0 TRIM1 TRIM2 TRIM3 OUT VDD 0 ledtrim_core\n",
             "vpfd_en_drive pfd_en_drive 0 pwl(0 0 150n 0 150.1n {vdd})\n",
             f"xbuffer_pfd_en pfd_en_drive 0 0 VDD VDD PFD_EN {decks.BUFFER}\n",
             decks.buffered("pump", "PUMP", "0"),
             decks.buffered("cal", "CAL", "0")]
    lines += [decks.buffered(pin.lower(), pin, level) for pin, level in decks.code_levels(code).items()]
    return "".join(lines)


def net_charge(corner, folder, code, delay, run):
    """Mean charge per cycle into OUT held at VDD/2, after the pump has settled at this delay."""
    cycles = SETTLE_CYCLES + CHARGE_CYCLES
    stimulus, ref = clocks(delay, cycles, corner.vdd)
    stop = ref[-1] + phase.PERIOD / 2
    deck = "\n".join([
        "* lock point search", corner.preamble() + macro(code) + "vhold OUT 0 dc {vdd/2}\n" + stimulus,
        OPTIONS,
        ".control",
        "save i(vhold)",
        f"tran 10p {stop:.9e} 0 {MAX_STEP:.3e}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata search{run}.txt i(vhold)",
        ".endc", ".end"]) + "\n"
    spice.run(folder, f"search{run}", deck)
    table = measure.read_table(folder / f"search{run}.txt", ["time", "i(vhold)"])
    charges = phase.cycle_charges(table["time"], table["i(vhold)"], ref[SETTLE_CYCLES:])
    return float(numpy.mean(charges)), charges


def find_lock(corner, folder, code):
    """DIV delay at which the net charge per cycle is within the tolerance of zero."""
    delays, charges = [], []
    for run in range(SEARCH_RUNS):
        delay = FIRST_DELAYS[run] if run < len(FIRST_DELAYS) else lock.next_delay(delays, charges)
        charge, cycles = net_charge(corner, folder, code, delay, run)
        spice.log(f"  DIV {delay * 1e12:+8.2f} ps: {charge * 1e15:+8.3f} fC a cycle "
                  f"({', '.join(f'{value * 1e15:+.3f}' for value in cycles)})")
        delays.append(delay)
        charges.append(charge)
        if run >= len(FIRST_DELAYS) and abs(charge) < lock.LOCK_TOLERANCE:
            return delay, charge, run + 1
    raise MeasureError(f"no lock point within {lock.LOCK_TOLERANCE * 1e15:g} fC after {SEARCH_RUNS} runs")


def ripple(corner, folder, code, delay):
    """VCTRL ripple at 5 MHz and the on-times with the loop filter, S1 closed and the varactor at the lock point."""
    stimulus, ref = clocks(delay, LOCK_CYCLES, corner.vdd)
    stop = ref[-1] + phase.PERIOD / 2
    deck = "\n".join([
        "* reference ripple in lock", corner.preamble() + macro(code) + stimulus,
        "xroute OUT VCTRL VCAL VREF VHALF CAL PRE VDD 0 cal_route",
        "xvhalf VHALF VDD 0 vhalf",
        decks.buffered("pre", "PRE", "{vdd}").strip(),
        "xlf VCTRL 0 loop_filter",
        VARACTOR,
        f".ic v(VCTRL)={corner.vdd / 2} v(xlf.vc1)={corner.vdd / 2}",
        OPTIONS,
        ".control",
        "save v(VCTRL) v(UPB) v(DN)",
        f"tran 10p {stop:.9e} 0 {MAX_STEP:.3e}",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata ripple.txt v(VCTRL) v(UPB) v(DN)",
        ".endc", ".end"]) + "\n"
    spice.run(folder, "ripple", deck)
    table = measure.read_table(folder / "ripple.txt", ["time", "v(VCTRL)", "v(UPB)", "v(DN)"])
    start = ref[-RIPPLE_CYCLES - 1] - phase.PERIOD / 2
    amplitude = lock.fundamental(table["time"], table["v(VCTRL)"], start, RIPPLE_CYCLES)
    starts = [start + index * phase.PERIOD for index in range(RIPPLE_CYCLES)]
    up = lock.on_times(table["time"], table["v(UPB)"], corner.vdd / 2, False, starts)
    dn = lock.on_times(table["time"], table["v(DN)"], corner.vdd / 2, True, starts)
    drift = measure.sample(table["time"], table["v(VCTRL)"], starts[-1] + phase.PERIOD) - \
        measure.sample(table["time"], table["v(VCTRL)"], starts[0])
    return amplitude, float(numpy.mean(up)), float(numpy.mean(dn)), drift


def noise(corner, folder):
    """Flicker and other output current noise power at 100 kHz, both branches on, OUT at VDD/2."""
    deck = "\n".join([
        "* pump output noise", corner.preamble() + decks.core_at_mid().replace("vdd VDD 0 {vdd}", "vdd VDD 0 dc {vdd} ac 1"),
        "hsense sense 0 vhold 1",
        ".control",
        "noise v(sense) vdd dec 10 10k 1meg 1",
        "setplot noise1",
        "set filetype=ascii",
        "write noise.raw",
        ".endc", ".end"]) + "\n"
    spice.run(folder, "noise", deck)
    vectors = lock.read_raw(folder / "noise.raw")
    if "frequency" not in vectors:
        raise MeasureError("the noise plot holds no frequency")
    index = int(numpy.argmin(abs(vectors["frequency"] - lock.NOISE_OFFSET)))
    if abs(vectors["frequency"][index] / lock.NOISE_OFFSET - 1) > 1e-6:
        raise MeasureError("the noise run has no point at 100 kHz")
    return lock.noise_parts(vectors, index)


def main():
    corner = spice.Corner()
    spice.log(f"lock bench at {corner.name}, {corner.vdd} V, {corner.temp} C")

    # Find the trim code at VDD/2
    code, mismatches = decks.best_code(corner, corner.folder)
    spice.log(f"best code {code}, {mismatches[code]:.3f} uA")

    # Search DIV's delay for zero net charge, OUT held at VDD/2
    spice.log("lock point search (transient, OUT held at VDD/2):")
    delay, charge, runs = find_lock(corner, corner.folder, code)

    # Run the locked loop filter and read its ripple
    amplitude, up_on, dn_on, drift = ripple(corner, corner.folder, code, delay)
    spur = lock.spur_dbc(amplitude)
    fraction = (up_on + dn_on) / 2 / lock.PERIOD
    spice.log(f"reference spur from a transient in lock: ripple {amplitude * 1e6:.2f} uV at 5 MHz, {spur:.1f} dBc at 100 MHz/V")
    spice.log(f"on-times in lock: UP {up_on * 1e9:.3f} ns, DN {dn_on * 1e9:.3f} ns, conducting fraction {fraction:.4f}")

    # Estimate the in-band noise from .noise and the conducting fraction
    flicker, white = noise(corner, corner.folder)
    inband = lock.inband_noise_dbc(white, flicker, fraction)
    spice.log(f"in-band noise, an estimate from .noise: flicker {flicker ** 0.5 * 1e12:.2f} pA/rtHz and white "
              f"{white ** 0.5 * 1e12:.2f} pA/rtHz at 100 kHz, {inband:.1f} dBc/Hz at 2.45 GHz, N = {lock.N_INBAND}")

    print(f"best_code = {code}")
    print(f"lock_delay_ps = {delay * 1e12:.3f}")
    print(f"lock_net_fc = {charge * 1e15:.4f}")
    print(f"lock_search_runs = {runs}")
    print(f"vctrl_drift_uv = {drift * 1e6:.3f}")
    print(f"ripple_uv = {amplitude * 1e6:.3f}")
    print(f"reference_spur_dbc = {spur:.2f}")
    print(f"up_on_ns = {up_on * 1e9:.4f}")
    print(f"dn_on_ns = {dn_on * 1e9:.4f}")
    print(f"conducting_fraction = {fraction:.5f}")
    print(f"noise_flicker_pa = {flicker ** 0.5 * 1e12:.4f}")
    print(f"noise_white_pa = {white ** 0.5 * 1e12:.4f}")
    print(f"inband_noise_dbc = {inband:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
