#!/usr/bin/env python3
"""Best trim codes of the pump_dc mismatch samples"""

import argparse
import pathlib
import re
import sys

FIGURES = ("best_code", "trimmed_mid_ua", "untrimmed_mid_ua", "current_error_mid_pct")
SAMPLE = re.compile(r"^(?P<corner>\w+)_sample_(?P<seed>\d+)$")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class CodesError(Exception):
    pass


def read_samples(folder):
    """Figures of every sample run under a pump_dc run folder, keyed by corner and seed."""
    folder = pathlib.Path(folder)
    runs = sorted(path for path in folder.glob("*_sample_*") if path.is_dir())
    if not runs:
        raise CodesError(f"no sample runs under {folder}")
    samples = {}
    for run in runs:
        match = SAMPLE.match(run.name)
        if not match:
            raise CodesError(f"not a sample folder: {run.name}")
        log = run / "run.log"
        if not log.is_file():
            raise CodesError(f"no run.log in {run}")
        found = dict(LINE.findall(log.read_text()))
        missing = [name for name in FIGURES if name not in found]
        if missing:
            raise CodesError(f"{run.name} printed no {', '.join(missing)}")
        try:
            values = {name: float(found[name]) for name in FIGURES}
        except ValueError as error:
            raise CodesError(f"{run.name}: {error}") from None
        samples[(match["corner"], int(match["seed"]))] = values
    return samples


def table(samples, low=1, high=14):
    """Markdown lines of every sample and the codes outside low..high."""
    lines = ["| Corner | Seed | Best code | At best code (uA) | At mid-scale (uA) | Current error at VDD/2 (%) | Result |",
             "|---|---|---|---|---|---|---|"]
    outside = []
    for (corner, seed), values in sorted(samples.items()):
        code = int(values["best_code"])
        inside = low <= code <= high
        if not inside:
            outside.append((corner, seed, code))
        lines.append(f"| {corner} | {seed} | {code} | {values['trimmed_mid_ua']:.3f} | {values['untrimmed_mid_ua']:+.3f} "
                     f"| {values['current_error_mid_pct']:.2f} | {'inside' if inside else 'at the end of the range'} |")
    return lines, outside


def main():
    parser = argparse.ArgumentParser(description="table of the best codes of pump_dc mismatch samples")
    parser.add_argument("folders", nargs="+", help="pump_dc run folders (spec/pump_dc) of signoff sim")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="Best codes of the mismatch samples")
    arguments = parser.parse_args()
    try:
        samples = {}
        for folder in arguments.folders:
            samples.update(read_samples(folder))
    except CodesError as error:
        print(f"mismatch codes failed: {error}", file=sys.stderr)
        sys.exit(1)
    lines, outside = table(samples)
    codes = [int(values["best_code"]) for values in samples.values()]
    text = [f"# {arguments.title}", "",
            f"pump_dc on the extracted core, {len(samples)} mismatch samples, made by `make mismatch-codes`.",
            f"Best codes range from {min(codes)} to {max(codes)}; {len(outside)} lie at 0 or 15.", ""] + lines
    pathlib.Path(arguments.out).write_text("\n".join(text) + "\n")
    print(f"{arguments.out}: {len(samples)} samples, codes {min(codes)} to {max(codes)}, {len(outside)} at the ends")
    sys.exit(1 if outside else 0)


if __name__ == "__main__":
    main()
