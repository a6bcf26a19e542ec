#!/usr/bin/env python3
"""Lock bench"""

import sys

import numpy

import top
from ledtrim import decks, filter, lock, measure, phase, spice
from ledtrim.measure import MeasureError

# The fourth cycle after PFD_EN is within 0.14 fC of the sixth at every corner, against a tolerance of 1 fC
SETTLE_CYCLES = 3
CHARGE_CYCLES = 1
RIPPLE_CYCLES = 4
LOCK_CYCLES = 8
SEARCH_RUNS = 6
FIRST_DELAY = 0.0
CHANGE_CYCLE = 1
CHANGE_GUARD = 20e-9
# Against steps of 0.2 ns at reltol 1e-4, at tt: a search run's charge moved by 0.034 fC at 1 ns, and the
# ripple by 0.02 % with the offset off and by 0.13 dB at -64 dBc with it on at 0.5 ns, for a third and a tenth
# less time. Reltol 3e-4 then moved a search run by 0.01 fC and the ripple by 0.13 % and by 0.3 dB at -63 dBc,
# for a fifth less.
SEARCH_STEP = 1e-9
RIPPLE_STEP = 0.5e-9
OPTIONS = ".options reltol=3e-4 chgtol=1e-16 method=gear"
VARACTOR = "xvaractor VCTRL 0 0 sky130_fd_pr__cap_var_lvt w=10 l=1 vm=4"


def clocks(delay, cycles, vdd):
    """REF and DIV through real sources and kit clock buffers, DIV lagging REF by delay."""
    ref = [phase.PERIOD / 2 + index * phase.PERIOD for index in range(cycles)]
    div = [edge + delay for edge in ref]
    lines = [phase.format_pwl("vref_pwl", "ref_pwl", phase.clock_pwl(ref, vdd)),
             phase.format_pwl("vdiv_pwl", "div_pwl", phase.clock_pwl(div, vdd)),
             decks.clock_drivers()]
    return "".join(lines), ref


def macro(code, offset, change=None):
    """pfd and core with PUMP, CAL, the code and the offset setting on kit buffers, PFD_EN released after the first cycle.

    The TSPC stages start in an unknown state, so the pfd is held in reset
    until the first REF edge has passed. With a change time, the core's own
    CAL pin falls then, as it does at DONE, while CAL of the rest stays low.
    """
    lines = [decks.supplies(),
             "xpfd REF DIV PFD_EN PUMP UP UPB DN DNB VDD 0 pfd\n",
             decks.core("CAL" if change is None else "CAL_CORE"),
             "vpfd_en_drive pfd_en_drive 0 pwl(0 0 150n 0 150.1n {vdd})\n",
             f"xbuffer_pfd_en pfd_en_drive 0 0 VDD VDD PFD_EN {decks.BUFFER}\n",
             decks.buffered("pump", "PUMP", "0"),
             decks.buffered("cal", "CAL", "0")]
    if change is not None:
        lines += [f"vcal_core cal_core_drive 0 pwl(0 {{vdd}} {change:.6e} {{vdd}} {change + 0.1e-9:.6e} 0)\n",
                  f"xbuffer_cal_core cal_core_drive 0 0 VDD VDD CAL_CORE {decks.BUFFER}\n"]
    lines += [decks.buffered(pin.lower(), pin, level) for pin, level in decks.code_levels(code).items()]
    lines += [decks.buffered(pin.lower(), pin, level) for pin, level in decks.offset_levels(offset).items()]
    return "".join(lines)


def net_charge(corner, folder, code, offset, delay, name):
    """Mean charge per cycle into OUT held at VDD/2, after the pump has settled at this delay."""
    cycles = SETTLE_CYCLES + CHARGE_CYCLES
    stimulus, ref = clocks(delay, cycles, corner.vdd)
    stop = ref[-1] + phase.PERIOD / 2
    deck = "\n".join([
        "* lock point search", corner.preamble() + macro(code, offset) + "vhold OUT 0 dc {vdd/2}\n" + stimulus,
        OPTIONS,
        ".control",
        "save i(vhold)",
        f"tran 10p {stop:.9e} 0 {SEARCH_STEP:.3e}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt i(vhold)",
        ".endc", ".end"]) + "\n"
    spice.run(folder, name, deck)
    table = measure.read_table(folder / f"{name}.txt", ["time", "i(vhold)"])
    charges = phase.cycle_charges(table["time"], table["i(vhold)"], ref[SETTLE_CYCLES:])
    return float(numpy.mean(charges)), charges


def charge_at(corner, folder, code, offset, delay, name):
    """net_charge() with its result logged."""
    charge, cycles = net_charge(corner, folder, code, offset, delay, name)
    spice.log(f"  DIV {delay * 1e12:+8.2f} ps: {charge * 1e15:+8.3f} fC a cycle "
              f"({', '.join(f'{value * 1e15:+.3f}' for value in cycles)})")
    return charge


def find_lock(corner, folder, code, offset, start, slope, least=1):
    """DIV delay at which the net charge per cycle is within the tolerance of zero, and the runs it took.

    The search begins at start and takes its first step along the given slope
    in C/s, then secant steps. A run before run number least is not taken as
    the lock point, so that the search measures its own slope.
    """
    prefix = "search" if offset == 0 else f"offset{offset}_search"
    delays, charges = [], []
    for run in range(SEARCH_RUNS):
        delay = start if run == 0 else lock.step_along(delays[0], charges[0], slope) if run == 1 else \
            lock.next_delay(delays, charges)
        charge = charge_at(corner, folder, code, offset, delay, f"{prefix}{run}")
        delays.append(delay)
        charges.append(charge)
        if run >= least and abs(charge) < lock.LOCK_TOLERANCE:
            return delay, charge, delays, charges
    raise MeasureError(f"no lock point within {lock.LOCK_TOLERANCE * 1e15:g} fC after {SEARCH_RUNS} runs")


def ripple(corner, folder, code, delay, offset=0, capacitances=None):
    """VCTRL ripple at 5 MHz and the on-times with the loop filter, S1 closed and the varactor at the lock point.

    With the offset on, the core's CAL falls in the middle of cycle
    CHANGE_CYCLE, away from any pulse, and the charge that reaches the filter
    across that edge, C1 V(C1) + C V(VCTRL) with capacitances = (C1, C), is
    returned as the kick of the mode change itself.
    """
    name = "ripple" if offset == 0 else f"offset{offset}_ripple"
    stimulus, ref = clocks(delay, LOCK_CYCLES, corner.vdd)
    stop = ref[-1] + phase.PERIOD / 2
    change = ref[CHANGE_CYCLE] + phase.PERIOD / 2 if offset else None
    deck = "\n".join([
        "* reference ripple in lock", corner.preamble() + macro(code, offset, change) + stimulus,
        "xroute OUT VCTRL VCAL VREF VHALF CAL PRE VDD 0 cal_route",
        "xvhalf VHALF VDD 0 vhalf",
        decks.buffered("pre", "PRE", "{vdd}").strip(),
        "xlf VCTRL 0 loop_filter",
        VARACTOR,
        f".ic v(VCTRL)={corner.vdd / 2} v(xlf.vc1)={corner.vdd / 2}",
        OPTIONS,
        ".control",
        "save v(VCTRL) v(xlf.vc1) v(UPB) v(DN)",
        f"tran 10p {stop:.9e} 0 {RIPPLE_STEP:.3e}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt v(VCTRL) v(xlf.vc1) v(UPB) v(DN)",
        ".endc", ".end"]) + "\n"
    spice.run(folder, name, deck)
    table = measure.read_table(folder / f"{name}.txt", ["time", "v(VCTRL)", "v(xlf.vc1)", "v(UPB)", "v(DN)"])
    start = ref[-RIPPLE_CYCLES - 1] - phase.PERIOD / 2
    amplitude = lock.fundamental(table["time"], table["v(VCTRL)"], start, RIPPLE_CYCLES)
    starts = [start + index * phase.PERIOD for index in range(RIPPLE_CYCLES)]
    up = lock.on_times(table["time"], table["v(UPB)"], corner.vdd / 2, False, starts)
    dn = lock.on_times(table["time"], table["v(DN)"], corner.vdd / 2, True, starts)
    drift = measure.sample(table["time"], table["v(VCTRL)"], starts[-1] + phase.PERIOD) - \
        measure.sample(table["time"], table["v(VCTRL)"], starts[0])
    found = {"amplitude": amplitude, "up_on": float(numpy.mean(up)), "dn_on": float(numpy.mean(dn)), "drift": drift}
    if change is not None:
        c1, node = capacitances
        held = measure.filter_charge(table["v(xlf.vc1)"], table["v(VCTRL)"], c1, node)
        found["kick"] = lock.step_across(table["time"], held, change, CHANGE_GUARD)
    return found


def offset_ratios(corner, folder, code):
    """DN's current at each offset setting over its current with the offset off, less one, at VDD/2 and the code."""
    lines = [decks.supplies(), decks.core(),
             decks.buffered("upb", "UPB", "{vdd}"), decks.buffered("up", "UP", "0"),
             decks.buffered("dn", "DN", "{vdd}"), decks.buffered("dnb", "DNB", "0"), decks.buffered("cal", "CAL", "0")]
    lines += [decks.buffered(pin.lower(), pin, level) for pin, level in decks.code_levels(code).items()]
    lines += [decks.buffered(pin.lower(), pin, "0") for pin in decks.OFFSET]
    lines.append("vhold OUT 0 dc {vdd/2}\n")
    control = [".control", "save i(vhold)"] + decks.offset_sweep(corner.vdd) + [".endc", ".end"]
    deck = "* DN current at each offset setting\n" + corner.preamble() + "".join(lines) + "\n".join(control) + "\n"
    found, _ = spice.run(folder, "offset_ratios", deck)
    ratios = decks.offset_ratios(found)
    spice.log("DN at VDD/2: " + ", ".join(f"setting {setting} {found[f'dn_setting{setting}'] * 1e6:.3f} uA"
                                          for setting in range(4)))
    return ratios


def noise(corner, folder, offset=0):
    """Flicker and other output current noise power at 100 kHz, both branches on, OUT at VDD/2."""
    name = "noise" if offset == 0 else f"offset{offset}_noise"
    circuit = decks.core_at_mid(offset=offset).replace("vdd VDD 0 {vdd}", "vdd VDD 0 dc {vdd} ac 1")
    deck = "\n".join([
        "* pump output noise", corner.preamble() + circuit,
        "hsense sense 0 vhold 1",
        ".control",
        "noise v(sense) vdd dec 10 10k 1meg 1",
        "setplot noise1",
        "set filetype=ascii",
        f"write {name}.raw",
        ".endc", ".end"]) + "\n"
    spice.run(folder, name, deck)
    vectors = lock.read_raw(folder / f"{name}.raw")
    if "frequency" not in vectors:
        raise MeasureError("the noise plot holds no frequency")
    index = int(numpy.argmin(abs(vectors["frequency"] - lock.NOISE_OFFSET)))
    if abs(vectors["frequency"][index] / lock.NOISE_OFFSET - 1) > 1e-6:
        raise MeasureError("the noise run has no point at 100 kHz")
    return lock.noise_parts(vectors, index)


def report(found, label):
    """Reference spur and conducting fraction of a ripple run, logged."""
    spur = lock.spur_dbc(found["amplitude"])
    fraction = (found["up_on"] + found["dn_on"]) / 2 / lock.PERIOD
    spice.log(f"reference spur from a transient in lock, {label}: ripple {found['amplitude'] * 1e6:.2f} uV at 5 MHz, "
              f"{spur:.1f} dBc at 100 MHz/V")
    spice.log(f"on-times in lock, {label}: UP {found['up_on'] * 1e9:.3f} ns, DN {found['dn_on'] * 1e9:.3f} ns, "
              f"conducting fraction {fraction:.4f}")
    return spur, fraction


def main():
    corner = spice.Corner()
    folder = corner.folder
    spice.log(f"lock bench at {corner.name}, {corner.vdd} V, {corner.temp} C")

    # Find the trim code at VDD/2
    code, mismatches = decks.best_code(corner, folder)
    spice.log(f"best code {code}, {mismatches[code]:.3f} uA")

    # Search DIV's delay for zero net charge with the offset off, OUT held at VDD/2
    spice.log("lock point search, offset off (transient, OUT held at VDD/2):")
    delay, charge, delays, charges = find_lock(corner, folder, code, 0, FIRST_DELAY, lock.CURRENT)
    slope = lock.slope(delays, charges)

    # Run the locked loop filter and read its ripple
    off = ripple(corner, folder, code, delay)
    spur, fraction = report(off, "offset off")

    # Search the default setting's lock point from its estimate, the DC ratio times DN's on-time
    default = decks.DEFAULT_OFFSET
    ratios = offset_ratios(corner, folder, code)
    estimate = delay + ratios[default] * off["dn_on"]
    spice.log(f"lock point search, offset setting {default} (transient, OUT held at VDD/2), "
              f"slope {slope * 1e6:.3f} uA:")
    lead, lead_charge, lead_delays, lead_charges = find_lock(corner, folder, code, default, estimate, slope, least=0)
    if len(lead_delays) > 1:
        slope = lock.slope(lead_delays, lead_charges)
    leads, residues = {0: delay, default: lead}, {0: charge, default: lead_charge}

    # Scale the default's measured lead to the other settings by their DC ratios
    for setting in sorted(set(ratios) - {default}):
        leads[setting] = lock.scaled_lead(leads[0], leads[default], ratios[default], ratios[setting])
    onset = slope * (leads[default] - leads[0])
    spice.log(f"offset coming on at the offset-off lock point: {onset * 1e15:.2f} fC a cycle, the slope times "
              f"the change of lock point")
    for setting in range(4):
        how = (f"residue {residues[setting] * 1e15:+.3f} fC at the last run" if setting in residues else
               f"the default's lead over setting 0 times {ratios[setting] / ratios[default]:.4f}, the ratio of DC offsets")
        spice.log(f"  setting {setting}: lock point {leads[setting] * 1e9:.3f} ns, REF leading ({how})")

    # Run the default in lock, the offset coming on mid-cycle as at DONE
    c1, _ = filter.capacitances(corner, folder)
    node = top.vctrl_capacitance(corner, folder)
    on = ripple(corner, folder, code, lead, default, (c1, node))
    spur_on, fraction_on = report(on, f"offset setting {default}")
    spice.log(f"offset coming on: {on['kick'] * 1e15:+.3f} fC reach the filter across CAL's edge, no pulse between, "
              f"with C1 {c1 * 1e12:.3f} pF and {node * 1e12:.3f} pF at VCTRL")

    # Estimate the in-band noise from .noise and the conducting fraction
    flicker, white = noise(corner, folder)
    inband = lock.inband_noise_dbc(white, flicker, fraction)
    spice.log(f"in-band noise, an estimate from .noise: flicker {flicker ** 0.5 * 1e12:.2f} pA/rtHz and white "
              f"{white ** 0.5 * 1e12:.2f} pA/rtHz at 100 kHz, {inband:.1f} dBc/Hz at 2.45 GHz, N = {lock.N_INBAND}")
    flicker_on, white_on = noise(corner, folder, default)
    inband_on = lock.inband_noise_dbc(white_on, flicker_on, fraction_on)
    spice.log(f"with offset setting {default}: flicker {flicker_on ** 0.5 * 1e12:.2f} pA/rtHz and white "
              f"{white_on ** 0.5 * 1e12:.2f} pA/rtHz, {inband_on:.1f} dBc/Hz")

    print(f"best_code = {code}")
    print(f"lock_delay_ps = {delay * 1e12:.3f}")
    print(f"lock_net_fc = {charge * 1e15:.4f}")
    print(f"lock_search_runs = {len(delays)}")
    print(f"vctrl_drift_uv = {off['drift'] * 1e6:.3f}")
    print(f"ripple_uv = {off['amplitude'] * 1e6:.3f}")
    print(f"reference_spur_dbc = {spur:.2f}")
    print(f"up_on_ns = {off['up_on'] * 1e9:.4f}")
    print(f"dn_on_ns = {off['dn_on'] * 1e9:.4f}")
    print(f"conducting_fraction = {fraction:.5f}")
    print(f"noise_flicker_pa = {flicker ** 0.5 * 1e12:.4f}")
    print(f"noise_white_pa = {white ** 0.5 * 1e12:.4f}")
    print(f"inband_noise_dbc = {inband:.2f}")
    for setting in (1, 2, 3):
        print(f"offset_ratio_{setting} = {ratios[setting]:.4f}")
        print(f"lock_point_{setting}_ns = {leads[setting] * 1e9:.4f}")
    print(f"lock_point_default_ns = {leads[default] * 1e9:.4f}")
    print(f"offset_onset_fc = {onset * 1e15:.3f}")
    print(f"offset_search_runs = {len(lead_delays)}")
    print(f"offset_ripple_uv = {on['amplitude'] * 1e6:.3f}")
    print(f"reference_spur_offset_dbc = {spur_on:.2f}")
    print(f"offset_up_on_ns = {on['up_on'] * 1e9:.4f}")
    print(f"offset_dn_on_ns = {on['dn_on'] * 1e9:.4f}")
    print(f"offset_vctrl_drift_uv = {on['drift'] * 1e6:.3f}")
    print(f"mode_change_kick_fc = {on['kick'] * 1e15:.4f}")
    print(f"inband_noise_offset_dbc = {inband_on:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
