#!/usr/bin/env python3
"""Phase bench"""

import argparse
import sys

from ledtrim import decks, measure, phase, pump_model, spice
from ledtrim.measure import MeasureError


def circuit(code):
    """pfd driving the pump, OUT held at VDD/2, PFD_EN released after the first cycle."""
    lines = [decks.supplies()]
    lines.append("xpfd REF DIV PFD_EN PUMP UP UPB DN DNB VDD 0 pfd\n")
    lines.append(decks.core())
    lines.append("vhold OUT 0 dc {vdd/2}\n")

    # Drive clocks through a real source and a kit clock buffer
    lines.append(decks.clock_drivers())

    # Release PFD_EN through a kit buffer
    lines.append("vpfd_en_drive pfd_en_drive 0 pwl(0 0 150n 0 150.1n {vdd})\n")
    lines.append(f"xbuffer_pfd_en pfd_en_drive 0 0 VDD VDD PFD_EN {decks.BUFFER}\n")

    # Hold the static pins on ideal sources
    # Their kit buffers cost a quarter of the run time and moved no cycle charge by 0.001 fC.
    lines.append("vpump PUMP 0 dc 0\nvcal CAL 0 dc 0\n")
    for pin, level in (decks.code_levels(code) | decks.offset_levels(0)).items():
        lines.append(f"v{pin.lower()} {pin} 0 dc {level}\n")
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description="charge per cycle against phase error")
    parser.add_argument("--grid-step-ps", type=float, default=phase.GRID_STEP * 1e12,
                        help="largest time step near the clock edges")
    arguments = parser.parse_args()
    step = arguments.grid_step_ps * 1e-12
    corner = spice.Corner()
    spice.log(f"phase bench at {corner.name}, {corner.vdd} V, {corner.temp} C, steps of {arguments.grid_step_ps} ps near edges")

    # Find the trim code at VDD/2
    code, mismatches = decks.best_code(corner, corner.folder)
    spice.log(f"best code {code}, {mismatches[code]:.3f} uA")

    # Take the model's parameters from runs of the same circuit (shared with the loop bench)
    # The PFD's on-time shifts are fitted through on-times at 30 ps, 300 ps and 3 ns of either sign, so the
    # model interpolates its timing between them and extrapolates it to 20 ps and 5 ns. Every charge parameter
    # comes from DC runs, zero-phase cycles and forced pulses, none from a charge at a nonzero phase error.
    parameters = pump_model.shared_extract(corner, corner.folder, code, "phase")
    pump_model.write_parameters(corner.folder / "pump.par", parameters, f"the phase bench at {corner.name}")

    # Predict each on-time point of the timing fit from the other two
    transfer = pump_model.read_transfer(corner.folder, corner.vdd)
    rows, worst_shift, worst_shift_charge = pump_model.leave_one_out(
        transfer, {branch: parameters[f"gain_{branch}"] for branch in ("up", "dn")})
    spice.log("timing fit, each point left out in turn:")
    for branch, role, error, predicted, measured, miss, charge in rows:
        spice.log(f"  {branch.upper()} {role:4s} {error * 1e12:6.0f} ps  predicted {predicted * 1e12:+9.3f} ps  "
                  f"measured {measured * 1e12:+9.3f} ps  error {miss * 1e12:+8.3f} ps  {charge * 1e15:+8.4f} fC")

    # Build the phase schedule
    phases = phase.schedule()
    ref, div = phase.rising_edges(phases)
    spans = phase.windows(ref, div)
    stop = ref[-1] + phase.PERIOD / 2 + 1e-9
    stimulus = (phase.format_pwl("vref_pwl", "ref_pwl", phase.clock_pwl(ref, corner.vdd))
                + phase.format_pwl("vdiv_pwl", "div_pwl", phase.clock_pwl(div, corner.vdd))
                + phase.pacer(spans, step))
    spice.log(f"{len(phases)} cycles, {len(spans)} spans of short steps")

    # Run one transient over every phase error
    control = "\n".join([
        f".options reltol={phase.RELTOL:g} chgtol=1e-18",
        ".control",
        "save i(vhold)",
        f"tran 10p {stop:.9e} 0 {phase.MAX_STEP:.3e}",
        "rusage accept rejected traniter trantime",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata charge.txt i(vhold)",
        ".endc",
        ".end",
    ])
    deck = "* phase bench\n" + corner.preamble() + circuit(code) + stimulus + control + "\n"
    _, text = spice.run(corner.folder, "phase", deck)

    # Check the step near every edge
    table = measure.read_table(corner.folder / "charge.txt", ["time", "i(vhold)"])
    largest = phase.largest_step(table["time"], spans)
    spice.log(f"{len(table['time'])} time points, largest step near edges {largest * 1e12:.3f} ps")
    for line in text.splitlines():
        if line.startswith(("Accepted timepoints", "Rejected timepoints", "Transient iterations", "Transient analysis time")):
            spice.log("  " + line.strip())
    if largest > step * (1 + 1e-6):
        raise MeasureError(f"a step of {largest * 1e12:.3f} ps near an edge exceeds {step * 1e12:g} ps")

    # Reduce to charge per cycle
    charges = phase.cycle_charges(table["time"], table["i(vhold)"], ref)
    analysis = phase.analyse(phases, charges)
    result = measure.linearity([p for p, _ in analysis.points], [q for _, q in analysis.points], 0.0)
    for value, charge in analysis.points:
        carry = " ".join(f"{excess * 1e15:8.4f}" for excess in analysis.carry[value])
        spice.log(f"  {value * 1e12:8.0f} ps  {charge * 1e15:9.4f} fC  carry-over {carry} fC")

    # Run the model through the same schedule and compare net charges
    model_charges = pump_model.run_phase_model(corner.folder, phases, corner.vdd / 2, code)
    model = phase.analyse(phases, model_charges)
    error, worst_phase = phase.model_error(analysis.points, model.points)
    spice.log("model against transistors:")
    for (value, measured), (_, predicted) in zip(analysis.points, model.points):
        spice.log(f"  {value * 1e12:8.0f} ps  {measured * 1e15:9.4f} fC  model {predicted * 1e15:9.4f} fC  "
                  f"({(predicted - measured) / abs(measured) * 100:+.2f} %)")

    print(f"time_points = {len(table['time'])}")
    print(f"best_code = {code}")
    print(f"offset_fc = {analysis.offset * 1e15:.5f}")
    print(f"zero_repeat_fc = {analysis.repeat * 1e15:.5f}")
    for name, value in phase.carry_figures(analysis).items():
        print(f"{name} = {value:.5f}")
    for value, charge in analysis.points:
        if abs(value) == phase.MAGNITUDES[0]:
            print(f"{phase.point_name(value)} = {charge * 1e15:.5f}")
    print(f"gain_ua = {result['gain'] * 1e6:.4f}")
    print(f"up_gain_ua = {result['up_gain'] * 1e6:.4f}")
    print(f"dn_gain_ua = {result['dn_gain'] * 1e6:.4f}")
    print(f"worst_phase_ps = {result['worst_phase'] * 1e12:.1f}")
    print(f"linearity_pct = {result['worst_pct']:.4f}")
    print(f"model_offset_fc = {model.offset * 1e15:.5f}")
    print(f"model_worst_phase_ps = {worst_phase * 1e12:.1f}")
    print(f"model_error_pct = {error:.4f}")
    print(f"timing_leave_one_out_ps = {worst_shift * 1e12:.4f}")
    print(f"timing_leave_one_out_fc = {worst_shift_charge * 1e15:.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"phase bench failed: {error}", file=sys.stderr)
        sys.exit(1)
