"""Datasheet plots from a sign-off run"""

import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

from ledtrim import decks, loop, measure, spectrum  # noqa: E402
from ledtrim.measure import MeasureError  # noqa: E402

CORNERS = ("tt", "slow", "fast", "sf", "fs")
POINT = re.compile(r"^\s+(-?\d+) ps\s+(-?[\d.]+) fC\s+model\s+(-?[\d.]+) fC")
SIZE = (6.4, 3.8)
DPI = 100


def run_label(run):
    """Which run made a plot: the commit of the checkout that holds the sign-off folder."""
    done = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    commit = done.stdout.strip() if done.returncode == 0 else "an uncommitted tree"
    return f"signoff run ledtrim of commit {commit}"


def finish(figure, axes, note, path):
    figure.text(0.01, 0.01, note, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"wrote {path}")


def mismatch_curves(spec, note, path):
    """I_UP - I_DN against VCTRL at every corner, with and without the compensators (margins bench)."""
    figure, axes = pyplot.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        table = measure.read_table(spec / "margins" / f"{corner}_temp_27" / "mismatch_curves.txt",
                                   ["v-sweep", "compensated_ua", "uncompensated_ua"])
        colour = f"C{index}"
        axes.plot(table["v-sweep"], table["compensated_ua"], color=colour, label=f"{corner}")
        axes.plot(table["v-sweep"], table["uncompensated_ua"], color=colour, linestyle=":")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("I_UP - I_DN (uA)")
    axes.set_title("Mismatch at the best code, 27 C: compensated (solid), plain (dotted)", fontsize=9)
    axes.legend(fontsize=7, ncol=5)
    axes.grid(alpha=0.3)
    finish(figure, axes, note + ", bench margins, schematic leaves", path)


def charge_points(log):
    """Phase errors in ps with the transistors' and the model's net charge in fC, from a phase bench log."""
    try:
        lines = pathlib.Path(log).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error}") from error
    points = [(float(match[1]), float(match[2]), float(match[3])) for match in map(POINT.match, lines) if match]
    if not points:
        raise MeasureError(f"{log} holds no model comparison")
    return numpy.array(points)


def charge_gain(spec, note, path):
    """Charge per phase error against phase error, transistors and model, every corner (phase bench)."""
    figure, axes = pyplot.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        points = charge_points(spec / "phase" / corner / "command.log")
        order = numpy.argsort(points[:, 0])
        phase, measured, model = points[order, 0], points[order, 1], points[order, 2]
        colour = f"C{index}"
        axes.plot(phase, measured / phase * 1e3, "o-", color=colour, markersize=3, label=f"{corner}")
        axes.plot(phase, model / phase * 1e3, "x--", color=colour, markersize=4)
    axes.set_xscale("symlog", linthresh=20)
    axes.set_xlabel("phase error (ps)")
    axes.set_ylabel("net charge / phase error (uA)")
    axes.set_title("Charge per cycle: extracted core (o), model (x)", fontsize=9)
    axes.legend(fontsize=7, ncol=5)
    axes.grid(alpha=0.3)
    finish(figure, axes, note + ", bench phase, extracted core and model", path)


def calibration(spec, note, path):
    """VCAL, the trim code and DONE through the start-up calibration at tt (top bench)."""
    names = ["v(xana.VCAL)", "v(done)", "v(TRIM0)", "v(TRIM1)", "v(TRIM2)", "v(TRIM3)"]
    table = measure.read_table(spec / "top" / "tt" / "top.txt", ["time"] + names)
    vdd = float(numpy.max(table["v(done)"]))
    if vdd <= 0:
        raise MeasureError("DONE never rises in the top bench's record")
    time = table["time"] * 1e6
    code = sum((table[f"v(TRIM{bit})"] > vdd / 2).astype(int) << bit for bit in range(4))
    done = numpy.nonzero(table["v(done)"] > vdd / 2)[0]
    stop = time[done[0]] * 1.1 if done.size else time[-1]
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.2), sharex=True)
    shown = time <= stop
    upper.plot(time[shown], table["v(xana.VCAL)"][shown], color="C0")
    upper.set_ylabel("VCAL (V)")
    upper.grid(alpha=0.3)
    lower.step(time[shown], code[shown], where="post", color="C1", label="code")
    lower.plot(time[shown], table["v(done)"][shown] / vdd * 15, color="C2", label="DONE (high at 15)")
    lower.set_ylabel("trim code")
    lower.set_xlabel("time (us)")
    lower.legend(fontsize=7)
    lower.grid(alpha=0.3)
    upper.set_title("Start-up calibration at tt", fontsize=9)
    finish(figure, upper, note + ", bench top at tt, transistors with the logic through d_cosim", path)


def loop_spectrum(spec, note, path):
    """Phase spectrum at tt of the word with the worst tone with the offset off, off and at the default (loop bench, model)."""
    text = (spec / "loop" / "tt" / "command.log").read_text()
    found = measure.figures(text)
    for name in ("worst_word_offset_off", "spur_offset_off_dbc"):
        if name not in found:
            raise MeasureError(f"the loop bench at tt printed no {name}")
    word = found["worst_word_offset_off"]
    n_int = int(word)
    fraction = int(round((word - n_int) * loop.MODULUS))
    figure, axes = pyplot.subplots(figsize=SIZE)
    for offset, label in ((0, f"offset off, worst {found['spur_offset_off_dbc']:.1f} dBc"),
                          (decks.DEFAULT_OFFSET, f"offset {decks.DEFAULT_OFFSET:02b} (default)")):
        record = spec / "loop" / "tt" / f"loop_{n_int}_{fraction}_offset{offset}" / "phase.txt"
        phase, _, _ = spectrum.read_record(record)
        result = spectrum.phase_spectrum(phase, loop.F_REF)
        level = 10 * numpy.log10(numpy.maximum(result.power, 1e-30) / 2)
        axes.plot(result.frequency[1:] / 1e3, level[1:], linewidth=0.6, label=label)
    axes.set_xscale("log")
    axes.set_xlabel("offset (kHz)")
    axes.set_ylabel("phase power per bin (dBc)")
    axes.set_title(f"VCO phase spectrum, N = {word:.6f}, model at tt", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    finish(figure, axes, note + ", bench loop at tt, model", path)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m ledtrim.plots SIGNOFF_FOLDER IMAGE_FOLDER", file=sys.stderr)
        return 2
    run, images = pathlib.Path(arguments[0]), pathlib.Path(arguments[1])
    spec = run / "spec"
    if not spec.is_dir():
        print(f"datasheet plots failed: no spec folder in {run}", file=sys.stderr)
        return 1
    images.mkdir(parents=True, exist_ok=True)
    note = run_label(run)
    failures = 0
    for name, plot in (("mismatch_vctrl", mismatch_curves), ("charge_phase", charge_gain),
                       ("calibration", calibration), ("loop_spectrum", loop_spectrum)):
        try:
            plot(spec, note, images / f"{name}.png")
        except (MeasureError, OSError) as error:
            print(f"plot {name} failed: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
