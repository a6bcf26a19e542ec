#!/usr/bin/env python3
"""Calibration at mismatch seeds"""

import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import statistics
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ledtrim import measure, spice  # noqa: E402
from ledtrim.measure import MeasureError  # noqa: E402

# signoff runs a mismatch sample only for a row with samples, and no row asks the
# top bench for any, so the top bench is run at chosen seeds in two steps.
#
# 1. `signoff sim runs/seeds.toml top_sample --corner C --samples N` runs the
#    command `prepare` below once for each sample 1..N. signoff writes that
#    sample's header (the corner's mismatch models and `.option seed=K`) and the
#    netlist of the top bench's cells into the run folder, and `prepare` records
#    the environment that signoff gave it. Nothing is simulated there.
# 2. `run` replays benches/top.py with that environment, so each run uses the
#    header, netlist and start-up file that signoff made for its sample. It first
#    finds every sample's best code on the top bench's own transistors and picks
#    the seeds with the lowest and highest best codes.
#
# ngspice draws mismatch by the order of the transistor instances in a deck, so a
# seed of pump_dc is another circuit than the same seed of the top bench, and the
# seeds are picked from the top bench's own code search.

ENVIRONMENT = "environment.json"
KEPT = ("SPICE_USERINIT_DIR", "PDK", "PDK_ROOT")
NEAR = 2
LOW_TARGET = 1
HIGH_TARGET = 14
COLUMNS = ("best_code", "calibrated_code", "code_error_lsb", "cal_cycles")


def log(message):
    print(message, file=sys.stderr, flush=True)


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def prepare(environ=None):
    """Check the header and netlist that signoff made for one sample and record its environment."""
    environ = dict(os.environ if environ is None else environ)
    corner = spice.Corner(environ)
    if not corner.seed:
        raise MeasureError("no mismatch sample: SIGNOFF_SEED is unset; run with --samples")

    # Check the mismatch models and the seed of the header
    try:
        header = corner.header.read_text()
        netlist = corner.netlist.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read what signoff made: {error}") from error
    if not re.search(rf"(?im)^\.option\s+seed={corner.seed}\b", header):
        raise MeasureError(f"{corner.header} does not set seed={corner.seed}")
    if not re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*1\b", header):
        raise MeasureError(f"{corner.header} does not turn mismatch on")

    # Check that the netlist holds every cell of the top bench
    wanted = top_cells(ROOT / "signoff" / "ledtrim.toml", "top")
    missing = sorted(set(wanted) - subcircuits(netlist))
    if missing:
        raise MeasureError(f"{corner.netlist} lacks {', '.join(missing)}")

    # Record what signoff gave the command
    kept = {key: value for key, value in environ.items() if key.startswith("SIGNOFF_") or key in KEPT}
    (corner.folder / ENVIRONMENT).write_text(json.dumps(kept, indent=1, sort_keys=True) + "\n")
    print(f"seed = {corner.seed}")
    print(f"netlist_cells = {len(wanted)}")


def top_cells(config, name):
    """The cell list of one bench of a configuration."""
    try:
        entries = tomllib.loads(pathlib.Path(config).read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {config}: {error}") from error
    for entry in entries:
        if entry.get("name") == name:
            return [cell.lower() for cell in entry.get("cell", [])]
    raise MeasureError(f"{config} has no bench {name}")


def samples(folder):
    """{seed: recorded environment} of the prepared samples under a signoff run folder."""
    found = {}
    for path in sorted(pathlib.Path(folder).glob(f"*_sample_*/{ENVIRONMENT}")):
        try:
            environ = json.loads(path.read_text())
            seed = int(environ["SIGNOFF_SEED"])
        except (OSError, ValueError, KeyError) as error:
            raise MeasureError(f"{path} is not a recorded environment: {error}") from error
        found[seed] = environ
    if not found:
        raise MeasureError(f"no prepared sample under {folder}")
    return found


def corner_of(environ):
    names = {value["SIGNOFF_CORNER"] for value in environ.values()}
    if len(names) != 1:
        raise MeasureError(f"samples of more than one corner: {', '.join(sorted(names))}")
    return names.pop()


def pick(codes, count):
    """Seeds with the lowest and the highest best codes, half from each end, lower seed first on a tie."""
    if count < 2 or count > len(codes):
        raise MeasureError(f"cannot pick {count} of {len(codes)} seeds")
    ordered = sorted(codes, key=lambda seed: (codes[seed], seed))
    low = ordered[:count // 2]
    high = [seed for seed in sorted(codes, key=lambda seed: (-codes[seed], seed)) if seed not in low][:count - len(low)]
    return sorted(low + high, key=lambda seed: (codes[seed], seed))


def reach(codes):
    """Whether the best codes come within NEAR of both ends of the trim range."""
    return min(codes.values()) <= LOW_TARGET + NEAR, max(codes.values()) >= HIGH_TARGET - NEAR


def search(environ, folder):
    """Best code of one sample on the top bench's transistors."""
    import top

    folder.mkdir(parents=True, exist_ok=True)
    return top.best_code(spice.Corner(environ | {"SIGNOFF_DIR": str(folder)}), folder)


def shared(found):
    """The start-up file and kit that every sample of one signoff run shares."""
    kept = {json.dumps({key: environ.get(key) for key in KEPT}) for environ in found.values()}
    if len(kept) != 1:
        raise MeasureError("the samples of one corner were prepared by different signoff runs")
    return {key: value for key, value in json.loads(kept.pop()).items() if value is not None}


def run_top(environ, folder):
    """Run the top bench for one sample and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    env = os.environ | environ | {"SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT), "OPENBLAS_NUM_THREADS": "1"}
    log(f"top bench at {environ['SIGNOFF_CORNER']}, seed {environ['SIGNOFF_SEED']}, in {folder}")
    with open(folder / "command.log", "w") as output:
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "top.py")], cwd=ROOT, env=env,
                              stdout=subprocess.PIPE, stderr=output, text=True)
        output.write(done.stdout)
    if done.returncode != 0:
        tail = (folder / "command.log").read_text().strip().splitlines()[-1:] or ["no output"]
        raise MeasureError(f"top bench exited {done.returncode}: {tail[0]}")
    found = measure.figures(done.stdout)
    missing = [name for name in COLUMNS if name not in found]
    if missing:
        raise MeasureError(f"top bench printed no {', '.join(missing)}")
    return found


def judge(found):
    """Met, or a listed miss when the calibrated code is more than one LSB from the best code."""
    error = abs(found["calibrated_code"] - found["best_code"])
    if error != found["code_error_lsb"]:
        raise MeasureError(f"code error {found['code_error_lsb']} disagrees with codes {found['calibrated_code']} and {found['best_code']}")
    return "met" if error <= 1 else "miss"


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown revision"


def table(searched, results, title):
    """The recorded table in Markdown."""
    lines = [f"# {title}", ""]
    lines.append(f"Whole circuit (top bench through d_cosim) with the drawn core extracted and every other block from its schematic, "
                 f"made by make calibration-seeds at revision {revision()}. "
                 "Each seed is a mismatch sample of the top bench's own circuit, "
                 "and its best code comes from the DC search on the same transistors.")
    lines.append("")
    for corner, codes in searched.items():
        low, high = reach(codes)
        spread = f", standard deviation {statistics.stdev(codes.values()):.2f} codes" if len(codes) > 1 else ""
        words = (f"At {corner} the best codes of seeds {min(codes)} to {max(codes)} run from {min(codes.values())} "
                 f"to {max(codes.values())}{spread}.")
        if not low or not high:
            ends = [f"{target}" for target, reached in ((LOW_TARGET, low), (HIGH_TARGET, high)) if not reached]
            words += f" No seed comes within {NEAR} codes of {' or '.join(ends)}, so the most extreme seeds were taken."
        lines += [words, ""]
    lines += ["| Corner | Seed | Best code | Calibrated code | Error (LSB) | Cycles | Result |", "|---|---|---|---|---|---|---|"]
    for (corner, seed), outcome in sorted(results.items(), key=lambda item: (item[0][0], searched[item[0][0]].get(item[0][1], -1), item[0][1])):
        if isinstance(outcome, str):
            lines.append(f"| {corner} | {seed} | {searched[corner].get(seed, '')} | | | | run failed: {outcome} |")
            continue
        lines.append(f"| {corner} | {seed} | {outcome['best_code']:.0f} | {outcome['calibrated_code']:.0f} | "
                     f"{outcome['code_error_lsb']:.0f} | {outcome['cal_cycles']:.0f} | {judge(outcome)} |")
    corners = list(searched)
    lines += ["", "Best code of every searched seed:", "", "| Seed | " + " | ".join(corners) + " |", "|---" * (1 + len(corners)) + "|"]
    for seed in sorted({seed for codes in searched.values() for seed in codes}):
        lines.append(f"| {seed} | " + " | ".join(str(searched[corner].get(seed, "")) for corner in corners) + " |")
    return "\n".join(lines) + "\n"


def corner_counts(words, kind):
    found = {}
    for word in words:
        corner, _, value = word.partition("=")
        try:
            found[corner] = int(value) if kind is int else [int(seed) for seed in value.split(",")]
        except ValueError:
            raise MeasureError(f"cannot read {word!r}; write CORNER=" + ("COUNT" if kind is int else "SEED,SEED")) from None
    return found


def run(arguments):
    for config in (ROOT / "runs" / "seeds.toml",):
        if top_cells(config, "top_sample") != top_cells(ROOT / "signoff" / "ledtrim.toml", "top"):
            raise MeasureError(f"the cells of top_sample in {config} differ from those of the top bench")
    counts = corner_counts(arguments.pick, int)
    given = corner_counts(arguments.seeds, list)
    out = pathlib.Path(arguments.out)
    jobs = concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs)

    # Find the best code of every prepared sample
    prepared = {}
    for folder in arguments.samples:
        found = samples(folder)
        prepared[corner_of(found)] = found
    searched = {}
    for corner, found in prepared.items():
        log(f"code search at {corner}, {len(found)} seeds")

        # ngspice reads the start-up file from the environment of this process
        os.environ.update(shared(found))
        futures = {seed: jobs.submit(search, environ, out / corner / f"search_{seed}") for seed, environ in found.items()}
        searched[corner] = {seed: future.result()[0] for seed, future in sorted(futures.items())}
        log(f"{corner}: " + ", ".join(f"seed {seed} code {code}" for seed, code in searched[corner].items()))

    # Pick the seeds
    chosen = {}
    for corner in dict.fromkeys([*counts, *given]):
        if corner not in searched:
            raise MeasureError(f"no prepared samples at {corner}")
        if corner in given:
            unknown = [seed for seed in given[corner] if seed not in searched[corner]]
            if unknown:
                raise MeasureError(f"seeds {unknown} were not prepared at {corner}")
            chosen[corner] = given[corner]
        else:
            chosen[corner] = pick(searched[corner], counts[corner])
        log(f"{corner}: seeds {chosen[corner]}")

    # Run the top bench at each chosen seed
    futures = {(corner, seed): jobs.submit(run_top, prepared[corner][seed], out / corner / f"top_{seed}")
               for corner, seeds in chosen.items() for seed in seeds}
    results = {}
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except MeasureError as error:
            results[key] = str(error)
    jobs.shutdown()

    text = table(searched, results, arguments.title)
    pathlib.Path(arguments.table).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(arguments.table).write_text(text)
    print(text)
    failed = [key for key, outcome in results.items() if isinstance(outcome, str)]
    misses = [key for key, outcome in results.items() if not isinstance(outcome, str) and judge(outcome) == "miss"]
    log(f"{len(results)} runs, {len(misses)} listed misses, {len(failed)} failed; table in {arguments.table}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="top bench at chosen mismatch seeds")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("prepare", help="record one sample's environment, under signoff")
    runner = commands.add_parser("run", help="search every prepared sample, then run the top bench at the picked seeds")
    runner.add_argument("--samples", action="append", required=True, help="signoff run folder of top_sample, one a corner")
    runner.add_argument("--pick", action="append", default=[], help="CORNER=COUNT seeds with the lowest and highest best codes")
    runner.add_argument("--seeds", action="append", default=[], help="CORNER=SEED,SEED in place of picking")
    runner.add_argument("--out", required=True, help="folder for the runs")
    runner.add_argument("--table", required=True, help="Markdown table to write")
    runner.add_argument("--title", default="Calibration at mismatch seeds")
    runner.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "prepare":
            prepare()
            return 0
        return run(arguments)
    except MeasureError as error:
        print(f"calibration seeds failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
