#!/usr/bin/env python3
"""Capacitance and read-back part of the top bench"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import top  # noqa: E402
from ledtrim import spice  # noqa: E402
from ledtrim.measure import MeasureError  # noqa: E402


def main():
    corner = spice.Corner()
    spice.log(f"top bench capacitance at {corner.name}, {corner.vdd} V, {corner.temp} C")

    # Measure the loop-filter capacitors, the read-back and VCTRL
    top.print_capacitances(*top.capacitances(corner, corner.folder))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"top bench capacitance failed: {error}", file=sys.stderr)
        sys.exit(1)
