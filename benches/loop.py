#!/usr/bin/env python3
"""Fractional-N loop bench"""

import argparse
import pathlib
import sys
import time

import top
from ledtrim import decks, filter, loop, pump_model, spectrum, spice
from ledtrim.measure import MeasureError

N_CHANNEL = 490
SETTLE_CYCLES = 4096
RECORD_CYCLES = 65536
NOISE_BAND = (1e3, 20e3)
WINDOW_EDGE = 0.25
WORKERS = 2

# Words as (N_int, K) with K a multiple of 16, so every fractional harmonic lands on a bin of the record
# The first three sit within 0.01 of an integer, so their first spur lies inside the loop bandwidth.
WORDS = [
    (480, 1984),
    (495, 4096),
    (489, 1040576),
    (484, 314576),
    (492, 136320),
    (499, 734000),
]


def word_value(n_int, fraction):
    return n_int + fraction / loop.MODULUS


def main():
    parser = argparse.ArgumentParser(description="fractional-N loop on the pump model")
    parser.add_argument("--parameters", type=pathlib.Path,
                        help="pump parameter file to use instead of extracting one at the corner")
    parser.add_argument("--zero", type=pathlib.Path,
                        help="zero-phase waveform (model_zero.txt) to use instead of running it")
    arguments = parser.parse_args()
    corner = spice.Corner()
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    spice.log(f"loop bench at {corner.name}, {corner.vdd} V, {corner.temp} C")
    clock = time.monotonic()

    # Measure the filter and the capacitance at VCTRL
    c1, c2 = filter.capacitances(corner, folder)
    node = top.vctrl_capacitance(corner, folder)
    r1, c1_ac = loop.filter_resistance(corner, folder, c2)
    spice.log(f"R1 {r1 / 1e3:.2f} kohm, C1 {c1 * 1e12:.3f} pF ({c1_ac * 1e12:.3f} pF at 1 MHz), C2 {c2 * 1e12:.3f} pF, "
              f"all of VCTRL {node * 1e12:.3f} pF ({time.monotonic() - clock:.0f} s)")

    # Get the pump parameters and the zero-phase waveform
    clock = time.monotonic()
    best, mismatches = decks.best_code(corner, folder)
    spice.log(f"best code {best}, {mismatches[best]:.3f} uA")
    if arguments.parameters:
        try:
            text = arguments.parameters.read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {arguments.parameters}: {error}") from error
        source = arguments.parameters
    else:
        found = pump_model.shared_extract(corner, folder, best, "loop")
        pump_model.write_parameters(folder / "pump.par", found, f"the loop bench at {corner.name}")
        text = (folder / "pump.par").read_text()
        source = folder / "pump.par"
    (folder / "loop_pump.par").write_text(text)
    values = loop.read_parameters(folder / "loop_pump.par")
    code = int(values["code"])
    if code != best:
        spice.log(f"the pump parameters hold code {code}, not the best code {best}; the loop runs at code {code}")
    zero = arguments.zero
    if zero is None:
        zero = folder / "model_zero.txt"
        if not zero.is_file():
            pump_model.zero_phase(corner, folder, code)
    gain = loop.pump_gain(values)
    spice.log(f"pump parameters from {source}, code {code}, gain {gain * 1e6:.3f} uA ({time.monotonic() - clock:.0f} s)")

    # Work out the loop at the channel in the middle
    bandwidth, margin = loop.crossover(r1, c1, node, gain, N_CHANNEL)
    reference, current, ripple = loop.reference_spur(zero, r1, c1, node)
    spice.log(f"crossover {bandwidth / 1e3:.1f} kHz, phase margin {margin:.1f} deg at N = {N_CHANNEL}; "
              f"5 MHz current {current * 1e9:.3f} nA peak, ripple {ripple * 1e6:.3f} uV")

    # Run every word on the model pump, with the offset off and at the default setting
    clock = time.monotonic()
    program = loop.compile_loop(folder)
    common = {"cycles": RECORD_CYCLES, "settle": SETTLE_CYCLES, "r1": f"{r1:.6e}", "c1": f"{c1:.6e}",
              "c2": f"{node:.6e}", "vdd": f"{corner.vdd:.6f}"}
    default = decks.DEFAULT_OFFSET

    def settings(n_int, fraction, offset=default, **extra):
        return dict(common, n_int=n_int, fraction=fraction, offset=offset, **extra)

    runs = [loop.Run(folder, f"loop_{n_int}_{fraction}_offset{offset}", text, settings(n_int, fraction, offset))
            for offset in (0, default) for n_int, fraction in WORDS]
    records = loop.run_all(program, runs, WORKERS)
    results = {}
    for offset in (0, default):
        spice.log(f"offset setting {offset}:")
        for n_int, fraction in WORDS:
            result = loop.analyse(records[f"loop_{n_int}_{fraction}_offset{offset}"], fraction)
            results[(offset, n_int, fraction)] = result
            spice.log(f"  N = {word_value(n_int, fraction):.6f}: {describe(result)}, VCTRL {result['vctrl']:.4f} V, "
                      f"drift {result['drift'] * 1e6:+.2f} uV, lock {result['lock_ps']:.2f} ps")
    worst_off = loop.worst_word(results, 0)
    worst_word_key = loop.worst_word(results, default)
    worst = results[(default, *worst_word_key)]
    off = results[(0, *worst_off)]
    words_seconds = time.monotonic() - clock

    # Run the worst word with the ideal pump, the doubled mismatch and at both window edges
    clock = time.monotonic()
    n_int, fraction = worst_word_key
    shift = loop.settled_offset(n_int, fraction)
    variants = [
        loop.Run(folder, "loop_ideal", text, settings(n_int, fraction, 0, variant="ideal")),
        loop.Run(folder, "loop_doubled", pump_model.double_mismatch(text), settings(n_int, fraction)),
        loop.Run(folder, "loop_edge_high", text, settings(n_int, fraction, band_shift=f"{WINDOW_EDGE - shift:.6f}")),
        loop.Run(folder, "loop_edge_low", text, settings(n_int, fraction, band_shift=f"{-WINDOW_EDGE - shift:.6f}")),
    ]
    records = loop.run_all(program, variants, WORKERS)
    ideal = loop.analyse(records["loop_ideal"], fraction)
    doubled = loop.analyse(records["loop_doubled"], fraction)
    edges = [loop.analyse(records[name], fraction) for name in ("loop_edge_high", "loop_edge_low")]
    for name, result in (("ideal pump", ideal), ("doubled mismatch", doubled), ("VCTRL high", edges[0]),
                         ("VCTRL low", edges[1])):
        spice.log(f"{name}: {describe(result)}, VCTRL {result['vctrl']:.4f} V, lock {result['lock_ps']:.2f} ps")
    for edge in edges:
        if abs(abs(edge["vctrl"] - corner.vdd / 2) - WINDOW_EDGE) > 0.02:
            raise MeasureError(f"a window-edge run settled at {edge['vctrl']:.4f} V, not {WINDOW_EDGE} V off VDD/2")

    # Read the in-band noise in dBc/Hz beside the linear loop, and the folding against the ideal pump
    linear = {offset: loop.mash_noise(offset, r1, c1, node, gain, word_value(n_int, fraction))
              for offset in spectrum.NOISE_OFFSETS}
    for name, levels in (("model pump, default offset", worst["noise"]), ("model pump, offset off", off["noise"]),
                         ("ideal pump", ideal["noise"]), ("linear loop, MASH noise alone", linear)):
        spice.log(f"phase noise of {name} at 1, 10 and 100 kHz: "
                  + ", ".join(f"{levels[offset]:.1f}" for offset in spectrum.NOISE_OFFSETS) + " dBc/Hz")
    model_noise = spectrum.band_noise(worst["spectrum"], *NOISE_BAND, worst["spurs"])
    ideal_noise = spectrum.band_noise(ideal["spectrum"], *NOISE_BAND, ideal["spurs"])
    folded = spectrum.noise_ratio_db(model_noise, ideal_noise)
    spice.log(f"in-band noise {NOISE_BAND[0] / 1e3:g} to {NOISE_BAND[1] / 1e3:g} kHz: model {model_noise:.4g} rad^2, "
              f"ideal {ideal_noise:.4g} rad^2")
    spice.log(f"loop runs: words {words_seconds:.0f} s, variants {time.monotonic() - clock:.0f} s, "
              f"{WORKERS} at a time")

    print(f"filter_r1_kohm = {r1 / 1e3:.4f}")
    print(f"filter_c1_pf = {c1 * 1e12:.4f}")
    print(f"vctrl_node_pf = {node * 1e12:.4f}")
    print(f"bandwidth_khz = {bandwidth / 1e3:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"pump_gain_ua = {gain * 1e6:.4f}")
    print(f"worst_spur_dbc = {worst['worst_dbc']:.3f}")
    print(f"worst_spur_is_tone = {int(worst['worst_clear'])}")
    print(f"worst_word = {word_value(*worst_word_key):.7f}")
    print(f"worst_spur_khz = {worst['worst_hz'] / 1e3:.4f}")
    print(f"spur_bound_dbc = {max(result['bound_dbc'] for key, result in results.items() if key[0] == default):.3f}")
    print(f"spur_offset_off_dbc = {off['worst_dbc']:.3f}")
    print(f"spur_offset_off_is_tone = {int(off['worst_clear'])}")
    print(f"worst_word_offset_off = {word_value(*worst_off):.7f}")
    print(f"spur_ideal_dbc = {ideal['worst_dbc']:.3f}")
    print(f"spur_ideal_is_tone = {int(ideal['worst_clear'])}")
    print(f"spur_doubled_dbc = {doubled['worst_dbc']:.3f}")
    print(f"spur_window_edge_dbc = {max(edge['worst_dbc'] for edge in edges):.3f}")
    for offset in spectrum.NOISE_OFFSETS:
        label = f"{offset / 1e3:g}khz"
        print(f"noise_{label}_dbc_hz = {worst['noise'][offset]:.2f}")
        print(f"noise_offset_off_{label}_dbc_hz = {off['noise'][offset]:.2f}")
        print(f"noise_ideal_{label}_dbc_hz = {ideal['noise'][offset]:.2f}")
        print(f"noise_linear_{label}_dbc_hz = {linear[offset]:.2f}")
    print(f"folded_noise_db = {folded:.3f}")
    print(f"lock_phase_ps = {worst['lock_ps']:.3f}")
    print(f"lock_phase_offset_off_ps = {off['lock_ps']:.3f}")
    print(f"lock_phase_ideal_ps = {ideal['lock_ps']:.3f}")
    print(f"reference_spur_dbc = {reference:.3f}")


def describe(result):
    """One log phrase for the worst spur of a run: a tone, or the level under which the record holds none."""
    if result["worst_clear"]:
        tone = result["spurs"][0]
        return (f"worst tone {tone.dbc:.2f} dBc at {tone.frequency / 1e3:.3f} kHz ({tone.clearance_db:.1f} dB clear "
                f"of a {tone.margin_db:.1f} dB margin), {len(result['spurs'])} tones")
    return f"no tone above {result['worst_dbc']:.2f} dBc at the fractional harmonics (largest at {result['worst_hz'] / 1e3:.3f} kHz)"


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
