#!/usr/bin/env python3
"""Calibration logic through the stock flow"""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

from ledtrim import flow_report

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = "ledtrim_cal"
CONFIG = ROOT / "flow" / DESIGN / "config.mk"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
THREADS = 2
TARGET = "finish"
STEP = re.compile(r"/scripts/(?:flow\.sh (\S+)|synth\.sh \S+/(synth\w*)\.tcl)")


def log(message):
    print(message, file=sys.stderr, flush=True)


def run_flow(flow_home):
    """Run the flow up to its final report and return its exit status."""
    # Start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={THREADS}", TARGET]
    log(f"flow of {DESIGN} into {WORK.relative_to(ROOT)}")

    # Run make and name each step as it starts
    with open(WORK / "flow.log", "w") as record:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, cwd=ROOT)
        for line in process.stdout:
            record.write(line)
            match = STEP.search(line)
            if match:
                log(f"flow step {match[1] or match[2]}")
        return process.wait()


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        log("flow bench failed: FLOW_HOME does not hold the flow's Makefile")
        return 1

    # Run the flow and time it
    start = time.monotonic()
    status = run_flow(flow_home)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"flow took {wall:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s")
    if status != 0:
        log(f"flow bench failed: make stopped with status {status}, see {WORK.relative_to(ROOT)}/flow.log")
        return 1

    # Read the router's and the final report's metrics
    logs = WORK / "logs" / "sky130hd" / DESIGN / "base"
    found, failed = flow_report.figures(logs / "5_2_route.json", logs / "6_report.json", CORNERS)
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, reason in failed.items():
        log(f"flow bench failed: no {name}, {reason}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
