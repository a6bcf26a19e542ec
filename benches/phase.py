#!/usr/bin/env python3
"""Phase bench"""

import argparse
import sys

from ledtrim import decks, measure, phase, spice
from ledtrim.measure import MeasureError


def circuit(code):
    """pfd driving the pump, OUT held at VDD/2, PFD_EN released after the first cycle."""
    lines = [decks.supplies(), f".include {decks.CORE}\n"]
    lines.append("xpfd REF DIV PFD_EN PUMP UP UPB DN DNB VDD 0 pfd\n")
    lines.append("xcore IREF UPB DN UP DNB CAL TRIM0 TRIM1 TRIM2 TRIM3 OUT VDD 0 ledtrim_core\n")
    lines.append("vhold OUT 0 dc {vdd/2}\n")

    # Drive clocks through a real source and a kit clock buffer
    for name in ("ref", "div"):
        lines.append(f"r{name}_source {name}_pwl {name}_drive 50\n")
        lines.append(f"xclock_{name} {name}_drive 0 0 VBENCH VBENCH {name.upper()} {decks.CLOCK_BUFFER}\n")

    # Hold the logic pins through kit buffers
    lines.append("vpfd_en_drive pfd_en_drive 0 pwl(0 0 150n 0 150.1n {vdd})\n")
    lines.append(f"xbuffer_pfd_en pfd_en_drive 0 0 VDD VDD PFD_EN {decks.BUFFER}\n")
    lines.append(decks.buffered("pump", "PUMP", "0") + decks.buffered("cal", "CAL", "0"))
    for pin, level in decks.code_levels(code).items():
        lines.append(decks.buffered(pin.lower(), pin, level))
    lines.append("rgrid grid 0 1meg\n")
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description="charge per cycle against phase error")
    parser.add_argument("--grid-step-ps", type=float, default=phase.GRID_STEP * 1e12,
                        help="largest time step near the clock edges")
    arguments = parser.parse_args()
    corner = spice.Corner()
    spice.log(f"phase bench at {corner.name}, {corner.vdd} V, {corner.temp} C, steps of {arguments.grid_step_ps} ps near edges")

    # Find the trim code at VDD/2
    code, mismatches = decks.best_code(corner, corner.folder)
    spice.log(f"best code {code}, {mismatches[code]:.3f} uA")

    # Build the phase schedule
    phases = phase.schedule()
    ref, div = phase.rising_edges(phases)
    stop = ref[-1] + phase.PERIOD / 2 + 1e-9
    stimulus = (phase.format_pwl("vref_pwl", "ref_pwl", phase.clock_pwl(ref, corner.vdd))
                + phase.format_pwl("vdiv_pwl", "div_pwl", phase.clock_pwl(div, corner.vdd))
                + phase.format_pwl("vgrid", "grid", phase.grid_pwl(ref, div, arguments.grid_step_ps * 1e-12)))

    # Run one transient over every phase error
    control = "\n".join([
        ".options reltol=1e-5 chgtol=1e-18",
        ".control",
        "save i(vhold)",
        f"tran 10p {stop:.6e} 0 0.2n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata charge.txt i(vhold)",
        ".endc",
        ".end",
    ])
    deck = "* phase bench\n" + corner.preamble() + circuit(code) + stimulus + control + "\n"
    spice.run(corner.folder, "phase", deck)

    # Reduce to charge per cycle
    table = measure.read_table(corner.folder / "charge.txt", ["time", "i(vhold)"])
    charges = phase.cycle_charges(table["time"], table["i(vhold)"], ref)
    offset, repeat, points = phase.analyse(phases, charges)
    result = measure.linearity([p for p, _ in points], [q for _, q in points], 0.0)
    for value, charge in points:
        spice.log(f"  {value * 1e12:8.0f} ps  {charge * 1e15:9.4f} fC")

    print(f"best_code = {code}")
    print(f"offset_fc = {offset * 1e15:.5f}")
    print(f"zero_repeat_fc = {repeat * 1e15:.5f}")
    print(f"gain_ua = {result['gain'] * 1e6:.4f}")
    print(f"up_gain_ua = {result['up_gain'] * 1e6:.4f}")
    print(f"dn_gain_ua = {result['dn_gain'] * 1e6:.4f}")
    print(f"worst_phase_ps = {result['worst_phase'] * 1e12:.1f}")
    print(f"linearity_pct = {result['worst_pct']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"phase bench failed: {error}", file=sys.stderr)
        sys.exit(1)
