#!/usr/bin/env python3
"""Block benches at the crossed corners"""

import argparse
import csv
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ledtrim import measure  # noqa: E402
from ledtrim.measure import MeasureError  # noqa: E402

CONFIG = "runs/crossed.toml"
LOCKED = ("tt", "slow", "fast", "sf", "fs")
BENCHES = ("pump_dc", "margins", "s1", "forced_pulse", "cref", "pfd", "comparator", "top_capacitance")
LOGS = ("run.log", "command.log")


def log(message):
    print(message, file=sys.stderr, flush=True)


def load(path, seen=()):
    """A configuration with its includes, as lists of corners, benches and rows."""
    path = ROOT / path
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    try:
        text = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    found = {"corner": [], "bench": [], "spec": []}
    if "include" in text:
        for key, values in load(text["include"], (*seen, path)).items():
            found[key] += values
    for key in found:
        found[key] += text.get(key, [])
    return found


def crossings(config):
    """The corners that the configuration adds to the locked ones."""
    names = [corner["name"] for corner in config["corner"] if corner["name"] not in LOCKED]
    if not names:
        raise MeasureError("the configuration adds no corner")
    return names


def limits(config):
    """{figure: [row]} of the rows, each with its name, min, max and whether it is a stretch row."""
    rows = {}
    for row in config["spec"]:
        if "figure" in row:
            rows.setdefault(row["figure"], []).append(row)
    return rows


def within(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def bound(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}" if low != high else f"{low:g}"
    if high is not None:
        return f"at most {high:g}"
    return f"at least {low:g}" if low is not None else "printed"


def simulate(corner, bench, out, jobs):
    """One signoff sim of one bench at one corner. Its exit status is kept and judged by the summary."""
    temperature = next(one["temp"] for one in load(CONFIG)["corner"] if one["name"] == corner)
    folder = out / corner / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--at", f"temp={temperature}",
               "-j", str(jobs), "--out", str(folder)]
    log(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / corner).mkdir(parents=True, exist_ok=True)
    (out / corner / f"{bench}.txt").write_text(done.stdout + done.stderr)
    (out / corner / f"{bench}.exit").write_text(f"{done.returncode}\n")
    return done.returncode


def exit_status(out, corner, bench):
    path = out / corner / f"{bench}.exit"
    try:
        return int(path.read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def figures(folder, bench):
    """Every figure that the bench printed, from the logs of its run."""
    found = {}
    logs = [path for name in LOGS for path in sorted((folder / "spec" / bench).glob(f"*/{name}"))]
    if not logs:
        raise MeasureError(f"no run log under {folder / 'spec' / bench}")
    for path in logs:
        found |= measure.figures(path.read_text())
    return found


def judged(folder):
    """{row: value} as signoff read them for the rows of this run."""
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            return {line["row"]: float(line["value"]) for line in csv.DictReader(stream)}
    except (OSError, KeyError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def summarise(config, out, corners, benches):
    """Lines of the summary table, and the number of figures that miss a limit or could not be read."""
    rows = limits(config)
    lines = ["| Corner | Bench | Figure | Value | Limit | Row | Result |", "|---|---|---|---|---|---|---|"]
    problems = 0
    for corner in corners:
        for bench in benches:
            folder = out / corner / bench
            try:
                status = exit_status(out, corner, bench)
                printed = figures(folder, bench)
                read = judged(folder)
            except MeasureError as error:
                lines.append(f"| {corner} | {bench} | | | | | run failed: {error} |")
                problems += 1
                continue

            # Keep a run that signoff faulted, since its figures may be partial
            if status != 0:
                lines.append(f"| {corner} | {bench} | | | | | signoff sim exited {status}, see {corner}/{bench}.txt |")
                problems += 1
            for name, value in sorted(printed.items()):
                for row in rows.get(f"{bench}.{name}", [None]):
                    if row is None:
                        lines.append(f"| {corner} | {bench} | {name} | {value:.5g} | | | printed |")
                        continue
                    if row.get("samples"):
                        lines.append(f"| {corner} | {bench} | {name} | {value:.5g} | {bound(row)} {row.get('unit', '')} | {row['name']} | mismatch row, not judged |")
                        continue
                    if "corners" in row and corner not in row["corners"]:
                        lines.append(f"| {corner} | {bench} | {name} | {value:.5g} | {bound(row)} {row.get('unit', '')} | {row['name']} | row not held here |")
                        continue
                    if row["name"] not in read:
                        lines.append(f"| {corner} | {bench} | {name} | {value:.5g} | {bound(row)} {row.get('unit', '')} | {row['name']} | not measured by signoff |")
                        problems += 1
                        continue
                    value = read[row["name"]]
                    result = "met" if within(row, value) else "stretch, not met" if row.get("stretch") else "not met"
                    result = "printed" if bound(row) == "printed" else result
                    problems += result == "not met"
                    lines.append(f"| {corner} | {bench} | {name} | {value:.5g} | {bound(row)} {row.get('unit', '')} | {row['name']} | {result} |")
            for name in sorted({row["figure"] for one in rows.values() for row in one if row["figure"].startswith(f"{bench}.")}):
                if name.split(".", 1)[1] not in printed and not any(row.get("samples") for row in rows[name]):
                    lines.append(f"| {corner} | {bench} | {name.split('.', 1)[1]} | | | {', '.join(row['name'] for row in rows[name])} | not printed |")
                    problems += 1
    return lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the crossed corners")
    parser.add_argument("--out", default="build/crossed")
    parser.add_argument("--summary", default="build/crossed/summary.md")
    parser.add_argument("--corner", action="append", help="one crossing, in place of all")
    parser.add_argument("--bench", action="append", help="one bench, in place of all")
    parser.add_argument("--summary-only", action="store_true", help="summarise runs already made")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    out = ROOT / arguments.out
    try:
        config = load(CONFIG)
        corners = arguments.corner or crossings(config)
        unknown = [name for name in corners if name not in crossings(config)]
        if unknown:
            raise MeasureError(f"no crossing named {', '.join(unknown)}")
        benches = arguments.bench or list(BENCHES)

        # Run each bench at each crossing
        if not arguments.summary_only:
            for corner in corners:
                for bench in benches:
                    simulate(corner, bench, out, arguments.jobs)

        # Hold every figure to its row
        lines, problems = summarise(config, out, corners, benches)
    except MeasureError as error:
        print(f"crossed corners failed: {error}", file=sys.stderr)
        return 1
    text = "\n".join(["# Block benches at the crossed corners", "",
                      f"The drawn core extracted (parallel fingers merged), every other block from its schematic; one run of each bench at each crossing of {CONFIG}, mismatch samples left out.", "", *lines]) + "\n"
    summary = ROOT / arguments.summary
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(text)
    print(text)
    log(f"{problems} figures not met or not read; summary in {arguments.summary}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
