#!/usr/bin/env python3
"""Calibration logic bench"""

import os
import pathlib
import random
import subprocess
import sys

from ledtrim import logic
from ledtrim.measure import MeasureError
from ledtrim.spice import log

ROOT = pathlib.Path(__file__).resolve().parent.parent
DUT = ROOT / "rtl" / "ledtrim_cal.sv"
MODEL = ROOT / "model" / "ledtrim_pump.sv"
MODEL_BENCH = ROOT / "tests" / "rtl" / "ledtrim_cal_model_tb.sv"
RESET_BENCH = ROOT / "tests" / "rtl" / "ledtrim_cal_reset_tb.sv"
BASE = ROOT / "tests" / "cases" / "pump_logic.par"

SEED = 17
KNOWN = (8.4, 8.6, -3.0, 19.0)
SWEEP_PER_CODE = 4
GUARD = 0.05
PERIOD_NS = 200.0
SEARCH_CYCLES = 27
FAILS_SHOWN = 3


def compile_bench(folder, top, sources):
    image = folder / f"{top}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in sources],
                          capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"iverilog {top} failed:\n{done.stdout}{done.stderr}")
    return image


def simulate(folder, image, arguments=()):
    done = subprocess.run(["vvp", "-n", str(image)] + list(arguments), cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    if done.returncode != 0:
        raise MeasureError(f"vvp {image.name} in {folder} exited {done.returncode}:\n{text[-2000:]}")
    return text


def cases():
    """Known answers, then offsets spread over every code and past both ends."""
    generator = random.Random(SEED)
    offsets = list(KNOWN)
    for code in range(-1, 17):
        for _ in range(SWEEP_PER_CODE):
            offsets.append(generator.uniform(code - 0.5 + GUARD, code + 0.5 - GUARD))
    return [(offset, generator.uniform(0.5, PERIOD_NS - 0.5), generator.randint(1, SEARCH_CYCLES - 1))
            for offset in offsets]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or pathlib.Path.cwd() / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log(f"logic bench in {folder}")

    # Compile both testbenches
    model_image = compile_bench(folder, "ledtrim_cal_model_tb", [DUT, MODEL, MODEL_BENCH])
    reset_image = compile_bench(folder, "ledtrim_cal_reset_tb", [DUT, RESET_BENCH])
    base = BASE.read_text()

    # Run every offset in its own folder, since the model reads pump.par once at time 0
    checks = failures = 0
    plan = cases()
    for index, (offset, release, interrupt) in enumerate(plan):
        case = folder / f"case_{index:03d}"
        case.mkdir(exist_ok=True)
        (case / "pump.par").write_text(logic.case_parameters(base, offset))
        text = simulate(case, model_image, [f"+offset={offset:.6f}", f"+release={release:.3f}", f"+interrupt={interrupt}"])
        result = logic.read_result(text, ["checks", "failures"])
        checks += result["checks"]
        failures += result["failures"]
        log(f"case {index + 1}/{len(plan)}: offset {offset:.3f} LSB, {result['checks']} checks, {result['failures']} failed")
        for line in [line for line in text.splitlines() if "FAIL" in line][:FAILS_SHOWN]:
            log(line)

    if checks == 0:
        raise MeasureError("the model testbench made no checks")

    # Run the reset test
    reset_folder = folder / "reset"
    reset_folder.mkdir(exist_ok=True)
    text = simulate(reset_folder, reset_image)
    reset = logic.read_result(text, ["checks", "unknown_outputs"])
    log(f"reset test: {reset['checks']} check instants, {reset['unknown_outputs']} output bits unknown")
    for line in text.splitlines():
        if "FAIL" in line:
            log(line)

    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        log(f"logic bench: {error}")
        sys.exit(1)
