"""Tests of the pump model's parameter fits and its comparison with the transistors"""

import math
import pathlib

import numpy
import pytest

from ledtrim import phase, pump_model
from ledtrim.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


def forced_run(gain, excess, tau, carry, width=28e-9, base=-13e-15):
    """Widths and cycle charges of a forced-pulse run laid out as forced_branch lays it out."""
    widths = [width] * pump_model.SETTLE_PULSES
    charges = [base] * pump_model.SETTLE_PULSES
    for extra in pump_model.EXTRA_WIDTHS:
        widths += [width + extra, width]
        charges += [base + gain * extra + excess * tau * (1 - math.exp(-extra / tau)), base + carry * extra]
    return widths, charges


def test_branch_fit_recovers_a_known_branch():
    print("fit of a branch with 25 uA, 1 uA decaying in 200 ps, 0.2 fC/ns of carry-over")
    fit = pump_model.fit_branch(*forced_run(25e-6, 1e-6, 0.2e-9, 0.2e-6))
    assert fit["gain"] == pytest.approx(25e-6, rel=0.01, abs=0)
    assert fit["excess"] == pytest.approx(1e-6, rel=0.2, abs=0)
    assert fit["tau"] == pytest.approx(0.2e-9, rel=0.2, abs=0)
    assert fit["carry"] == pytest.approx(0.2e-6, rel=1e-6, abs=0)
    assert fit["width"] == pytest.approx(28e-9, rel=1e-9, abs=0)


def test_branch_fit_keeps_the_sign_of_the_excess():
    print("an excess below the settled gain stays negative")
    fit = pump_model.fit_branch(*forced_run(25e-6, -0.5e-6, 2e-9, -0.1e-6))
    assert fit["excess"] == pytest.approx(-0.5e-6, rel=0.2, abs=0)
    assert fit["carry"] == pytest.approx(-0.1e-6, rel=1e-6, abs=0)


def test_branch_fit_rejects_a_short_run():
    print("a run with pulses missing fails")
    widths, charges = forced_run(25e-6, 0.0, 1e-9, 0.0)
    with pytest.raises(MeasureError):
        pump_model.fit_branch(widths[:-3], charges[:-3])


def test_branch_fit_rejects_a_pulse_that_is_not_wider():
    print("a test pulse no wider than the settled one fails")
    widths, charges = forced_run(25e-6, 0.0, 1e-9, 0.0)
    widths[pump_model.SETTLE_PULSES] = widths[0]
    with pytest.raises(MeasureError):
        pump_model.fit_branch(widths, charges)


def transfer_points(sizes, taus, slopes):
    """On-time changes of both branches at the pfd run's errors for known shift curves."""
    points = []
    for error in pump_model.TRANSFER_ERRORS:
        up_role = "lead" if error > 0 else "lag"
        dn_role = "lead" if error < 0 else "lag"
        changes = []
        for branch, role in (("up", up_role), ("dn", dn_role)):
            key = f"{branch}_{role}"
            magnitude = abs(error)
            shift = -sizes[key] * (1 - math.exp(-magnitude / taus[key])) + slopes[key] * magnitude
            changes.append(shift + (magnitude if role == "lead" else 0.0))
        points.append((error, changes[0], changes[1]))
    return points


def test_transfer_fit_recovers_unequal_curves_of_both_branches():
    print("four shift curves of unequal size are told apart")
    sizes = {"up_lead": 15e-12, "up_lag": 20e-12, "dn_lead": 8e-12, "dn_lag": 30e-12}
    taus = {"up_lead": 30e-12, "up_lag": 40e-12, "dn_lead": 100e-12, "dn_lag": 20e-12}
    slopes = {"up_lead": 1e-3, "up_lag": 0.5e-3, "dn_lead": 0.0, "dn_lag": 2e-3}
    found = pump_model.fit_transfer(transfer_points(sizes, taus, slopes))
    for key in sizes:
        assert found[f"shift_{key}_size"] == pytest.approx(sizes[key], rel=0.05, abs=0), key
        assert found[f"shift_{key}_slope"] == pytest.approx(slopes[key], rel=0.05, abs=2e-5), key


def test_transfer_fit_needs_three_errors_of_each_sign():
    print("a pfd run without its negative errors fails")
    points = [point for point in transfer_points({key: 1e-11 for key in ("up_lead", "up_lag", "dn_lead", "dn_lag")},
                                                 {key: 3e-11 for key in ("up_lead", "up_lag", "dn_lead", "dn_lag")},
                                                 {key: 0.0 for key in ("up_lead", "up_lag", "dn_lead", "dn_lag")})
              if point[0] > 0]
    with pytest.raises(MeasureError):
        pump_model.fit_transfer(points)


def test_model_error_finds_the_worst_point_in_either_order():
    print("the larger miss is found wherever it sits")
    transistor = [(20e-12, 0.5e-15), (5e-9, 125e-15)]
    model = [(20e-12, 0.55e-15), (5e-9, 126e-15)]
    error, where = phase.model_error(transistor, model)
    assert error == pytest.approx(10.0)
    assert where == 20e-12
    error, where = phase.model_error(transistor[::-1], model[::-1])
    assert error == pytest.approx(10.0)
    assert where == 20e-12


def test_model_error_counts_a_miss_of_either_sign():
    print("a model below the transistors counts as much as one above")
    error, where = phase.model_error([(-20e-12, -0.5e-15), (1e-9, 25e-15)], [(-20e-12, -0.4e-15), (1e-9, 25e-15)])
    assert error == pytest.approx(20.0)
    assert where == -20e-12


def test_model_error_rejects_unmatched_points():
    print("unequal phase errors or counts fail")
    with pytest.raises(MeasureError):
        phase.model_error([(20e-12, 0.5e-15)], [(50e-12, 0.5e-15)])
    with pytest.raises(MeasureError):
        phase.model_error([(20e-12, 0.5e-15)], [])
    with pytest.raises(MeasureError):
        phase.model_error([(20e-12, 0.0)], [(20e-12, 0.5e-15)])


def test_cycle_charges_are_read_in_order(tmp_path):
    print("a model run's charges are read and counted")
    path = tmp_path / "charges.txt"
    path.write_text("1 -1.2e-14\n2 5.0e-16\n3 -1.3e-14\n")
    assert pump_model.read_cycle_charges(path, 3) == [-1.2e-14, 5.0e-16, -1.3e-14]
    with pytest.raises(MeasureError):
        pump_model.read_cycle_charges(path, 4)


def test_cycle_charges_reject_garbled_and_missing_files(tmp_path):
    print("a skipped cycle, an unreadable number or a missing file fails")
    path = tmp_path / "charges.txt"
    path.write_text("1 -1.2e-14\n3 5.0e-16\n")
    with pytest.raises(MeasureError):
        pump_model.read_cycle_charges(path, 2)
    path.write_text("1 -1.2e-14\n2 five\n")
    with pytest.raises(MeasureError):
        pump_model.read_cycle_charges(path, 2)
    with pytest.raises(MeasureError):
        pump_model.read_cycle_charges(tmp_path / "absent.txt", 2)


def test_dc_print_files_are_read(tmp_path):
    print("an ngspice print of a sweep is read, a file without rows fails")
    path = tmp_path / "up_table.txt"
    path.write_text("Index   v-sweep   up_current\n----\n0\t4.0e-01\t2.52e-05\n1\t4.2e-01\t2.53e-05\n2\t4.4e-01\t2.54e-05\n")
    volts, amps = pump_model.read_print(path, "up_current")
    assert numpy.allclose(volts, [0.4, 0.42, 0.44])
    assert numpy.allclose(amps, [2.52e-5, 2.53e-5, 2.54e-5])
    path.write_text("Index   v-sweep   up_current\n")
    with pytest.raises(MeasureError):
        pump_model.read_print(path, "up_current")


class FakeCorner:
    """What shared_extract reads of a corner: its name, supply, temperature and two files."""

    def __init__(self, folder, cells="XM1 a b c d nfet\n"):
        self.name, self.vdd, self.temp = "tt", 1.8, 27.0
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text(".temp 27\n")
        self.netlist.write_text("* The cells of bench phase\n" + cells)


def fake_extract(calls):
    """An extract() that writes every run file and returns known parameters."""
    def run(corner, folder, code):
        calls.append(folder)
        for name in pump_model.SHARED_FILES:
            (folder / name).write_text(f"{name} of {folder.name}\n")
        return {"code": code, "offset": -1.5e-15, "dc": [(0.4, 25e-6, 24e-6), (1.4, 25.5e-6, 24.5e-6)]}
    return run


def shared_setup(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(pump_model, "SHARED", tmp_path / "shared")
    monkeypatch.setattr(pump_model, "extract", fake_extract(calls))
    first, second = tmp_path / "phase", tmp_path / "loop"
    first.mkdir()
    second.mkdir()
    return calls, first, second


def test_shared_runs_are_made_once_and_copied(tmp_path, monkeypatch):
    calls, first, second = shared_setup(tmp_path, monkeypatch)
    made = pump_model.shared_extract(FakeCorner(first), first, 8, "phase")
    kept = pump_model.shared_extract(FakeCorner(second), second, 8, "loop")
    assert calls == [first]
    assert kept["offset"] == made["offset"] == -1.5e-15
    assert [list(row) for row in made["dc"]] == kept["dc"]
    assert (second / "model_zero.txt").read_text() == "model_zero.txt of phase\n"
    assert (second / "dn_table.txt").is_file()


def test_shared_runs_differ_by_code_and_cells_but_not_by_comments(tmp_path, monkeypatch):
    calls, first, second = shared_setup(tmp_path, monkeypatch)
    key = pump_model.run_key(FakeCorner(first), 8)
    assert pump_model.run_key(FakeCorner(second), 8) == key
    assert pump_model.run_key(FakeCorner(second), 9) != key
    assert pump_model.run_key(FakeCorner(second, "XM1 a b c d pfet\n"), 8) != key
    pump_model.shared_extract(FakeCorner(first), first, 8, "phase")
    pump_model.shared_extract(FakeCorner(second), second, 9, "loop")
    assert calls == [first, second]


def test_shared_runs_fail_on_a_missing_file_or_record(tmp_path, monkeypatch):
    calls, first, second = shared_setup(tmp_path, monkeypatch)
    short = fake_extract(calls)

    def extract_without_a_log(corner, folder, code):
        found = short(corner, folder, code)
        (folder / "model_up.log").unlink()
        return found

    monkeypatch.setattr(pump_model, "extract", extract_without_a_log)
    with pytest.raises(MeasureError):
        pump_model.shared_extract(FakeCorner(first), first, 8, "phase")
    assert not list((tmp_path / "shared").glob("*/parameters.json"))
    monkeypatch.setattr(pump_model, "extract", short)
    pump_model.shared_extract(FakeCorner(first), first, 8, "phase")
    record = next((tmp_path / "shared").glob("*/parameters.json"))
    record.write_text("{not json")
    with pytest.raises(MeasureError):
        pump_model.shared_extract(FakeCorner(second), second, 8, "loop")


# Timing fit left out point by point

def known_curves():
    """Shift curves whose UP and DN taus differ, the DN lead curve's at the bottom of the grid."""
    sizes = {"up_lead": 10e-12, "up_lag": 20e-12, "dn_lead": 8e-12, "dn_lag": 15e-12}
    taus = {"up_lead": 100e-12, "up_lag": 40e-12, "dn_lead": float(pump_model.TRANSFER_TIME_CONSTANTS[0]),
            "dn_lag": 40e-12}
    slopes = {"up_lead": 1e-3, "up_lag": 0.5e-3, "dn_lead": 0.2e-3, "dn_lag": 0.5e-3}
    return sizes, taus, slopes


def expected_line_miss(size, tau, slope):
    """Miss at 3 ns of the straight line through the shifts at 30 and 300 ps."""
    def shift(magnitude):
        return -size * (1 - math.exp(-magnitude / tau)) + slope * magnitude
    line = shift(30e-12) + (shift(300e-12) - shift(30e-12)) * (3e-9 - 30e-12) / (300e-12 - 30e-12)
    return line - shift(3e-9)


def mirrored(points):
    """The same pfd run with the branches swapped: UP's curves become DN's at the opposite error."""
    return [(-error, dn, up) for error, up, dn in points]


def test_leave_one_out_predicts_from_the_other_branch_tau():
    print("UP lead at 3 ns left out is predicted on DN lead's tau of 2 ps, a straight line through 30 and 300 ps")
    sizes, taus, slopes = known_curves()
    points = transfer_points(sizes, taus, slopes)
    rows, worst_time, worst_charge = pump_model.leave_one_out(points, {"up": 25e-6, "dn": 40e-6})
    assert len(rows) == 12
    row = next(row for row in rows if row[:3] == ("up", "lead", pytest.approx(3e-9, rel=1e-9, abs=0)))
    expected = expected_line_miss(sizes["up_lead"], taus["up_lead"], slopes["up_lead"])
    print(f"miss {row[5] * 1e12:.3f} ps, expected {expected * 1e12:.3f} ps, {row[6] * 1e15:.4f} fC")
    assert expected == pytest.approx(-68.6e-12, rel=0.01, abs=0)
    assert row[5] == pytest.approx(expected, rel=1e-4, abs=0)
    assert row[3] - row[4] == pytest.approx(row[5], rel=1e-9, abs=0)
    assert row[6] == pytest.approx(expected * 25e-6, rel=1e-4, abs=0)
    assert worst_time == max(abs(row[5]) for row in rows)
    assert worst_charge == max(abs(row[6]) for row in rows)
    assert worst_time >= abs(expected) * (1 - 1e-4)


def test_leave_one_out_finds_the_worst_on_either_branch():
    print("the same run with the branches swapped gives the same worst, now on DN")
    sizes, taus, slopes = known_curves()
    points = transfer_points(sizes, taus, slopes)
    rows, worst_time, worst_charge = pump_model.leave_one_out(points, {"up": 25e-6, "dn": 40e-6})
    swapped_rows, swapped_time, swapped_charge = pump_model.leave_one_out(mirrored(points), {"up": 40e-6, "dn": 25e-6})
    assert swapped_time == pytest.approx(worst_time, rel=1e-9, abs=0)
    assert swapped_charge == pytest.approx(worst_charge, rel=1e-9, abs=0)
    worst = max(rows, key=lambda row: abs(row[6]))
    swapped = max(swapped_rows, key=lambda row: abs(row[6]))
    assert swapped[0] != worst[0]
    assert swapped[1:3] == worst[1:3]


def test_leave_one_out_of_exact_curves_with_a_shared_tau_is_exact():
    print("curves that share their tau on the grid predict every left-out point")
    tau = float(pump_model.TRANSFER_TIME_CONSTANTS[500])
    keys = ("up_lead", "up_lag", "dn_lead", "dn_lag")
    points = transfer_points({"up_lead": 10e-12, "up_lag": 20e-12, "dn_lead": 12e-12, "dn_lag": 18e-12},
                             {key: tau for key in keys}, {"up_lead": 1e-3, "up_lag": 0.5e-3, "dn_lead": 0.8e-3,
                                                          "dn_lag": 0.6e-3})
    _, worst_time, worst_charge = pump_model.leave_one_out(points, {"up": 25e-6, "dn": 25e-6})
    assert worst_time < 1e-16
    assert worst_charge < 1e-21


def test_leave_one_out_rejects_garbled_points_and_gains():
    print("a missing error, a repeated error, a value that is not finite or a missing gain fails")
    sizes, taus, slopes = known_curves()
    points = transfer_points(sizes, taus, slopes)
    gains = {"up": 25e-6, "dn": 25e-6}
    with pytest.raises(MeasureError):
        pump_model.leave_one_out(points[:-1], gains)
    with pytest.raises(MeasureError):
        pump_model.leave_one_out(points[:-2] + [points[0], points[1]], gains)
    with pytest.raises(MeasureError):
        pump_model.leave_one_out(points[:-1] + [(points[-1][0], float("nan"), points[-1][2])], gains)
    with pytest.raises(MeasureError):
        pump_model.leave_one_out(points, {"up": 25e-6})
    with pytest.raises(MeasureError):
        pump_model.leave_one_out(points, {"up": 25e-6, "dn": 0.0})


def pulse_table(points, vdd=1.8, delay=0.4e-9, width=4e-9, edge=20e-12):
    """Waveforms of UPB (active low) and DN through the pfd run's schedule with known on-time changes."""
    phases, ref, div = pump_model.transfer_schedule()
    changes = {error: (up, dn) for error, up, dn in points}
    upb, dn = [(0.0, vdd)], [(0.0, 0.0)]
    for error, rise_ref, rise_div in zip(phases, ref, div):
        up_change, dn_change = changes.get(error, (0.0, 0.0)) if error else (0.0, 0.0)
        later = max(rise_ref, rise_div)
        up_on, dn_on = rise_ref + delay, rise_div + delay
        up_off, dn_off = up_on + width + up_change, dn_on + width + dn_change
        upb += [(up_on, vdd), (up_on + edge, 0.0), (up_off, 0.0), (up_off + edge, vdd)]
        dn += [(dn_on, 0.0), (dn_on + edge, vdd), (dn_off, vdd), (dn_off + edge, 0.0)]
        assert later < up_off and later < dn_off
    time = numpy.array(sorted({moment for moment, _ in upb + dn} | {ref[-1] + pump_model.PERIOD}))
    return {"time": time,
            "v(UPB)": numpy.interp(time, *zip(*upb)), "v(DN)": numpy.interp(time, *zip(*dn))}


def test_transfer_on_times_are_read_from_the_pins():
    print("on-time changes of UPB (active low) and DN are read against the zero cycle before")
    points = [(error, 1.5 * error + 2e-12 if error > 0 else -3e-12, -1.5 * error + 1e-12 if error < 0 else -4e-12)
              for error in pump_model.TRANSFER_ERRORS]
    found = pump_model.transfer_on_times(pulse_table(points), 1.8)
    assert [error for error, _, _ in found] == list(pump_model.TRANSFER_ERRORS)
    for (error, up, dn), (_, up_found, dn_found) in zip(points, found):
        assert up_found == pytest.approx(up, abs=1e-16), error
        assert dn_found == pytest.approx(dn, abs=1e-16), error


def test_transfer_waveform_must_be_there(tmp_path):
    print("a missing waveform or one without its pins fails")
    with pytest.raises(MeasureError):
        pump_model.read_transfer(tmp_path, 1.8)
    (tmp_path / "model_transfer.txt").write_text("time v(UPB) i(vhold)\n0 1.8 0\n1e-9 1.8 0\n2e-9 1.8 0\n")
    with pytest.raises(MeasureError):
        pump_model.read_transfer(tmp_path, 1.8)


# Model against its own parameters

def edited_parameters(text, changes):
    """A parameter file with some named values replaced or, where the value is None, left out."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in changes:
            if changes[words[0]] is None:
                continue
            line = f"{words[0]} {changes[words[0]]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def plain_parameters():
    """loop_pump.par with straight branch charges and flat on-time shifts beyond a few hundred ps."""
    text = (CASES / "loop_pump.par").read_text()
    flat = {f"shift_{branch}_{role}_slope": "0" for branch in ("up", "dn") for role in ("lead", "lag")}
    flat.update({"excess_up": "0", "excess_dn": "0"})
    return edited_parameters(text, flat)


GAIN_SCHEDULE = [0.0] * 4 + [2e-9, 0.0, 0.0, 5e-9, 0.0, 0.0, -2e-9, 0.0, 0.0, -5e-9, 0.0, 0.0]


def run_model(folder, text, arguments=(), bench=pump_model.PHASE_BENCH, phases=GAIN_SCHEDULE):
    folder.mkdir(exist_ok=True)
    (folder / "pump.par").write_text(text)
    values, _ = pump_model.parse_parameters(text)
    return pump_model.run_phase_model(folder, phases, 0.9, int(float(values["code"])), bench, arguments)


def test_model_gain_is_the_fitted_gain_and_the_carry_goes_next(tmp_path):
    print("from 2 to 5 ns the error cycle takes gain x 3 ns and the cycle after it carry x 3 ns, on either branch")
    text = plain_parameters()
    values = {key: float(value) for key, value in pump_model.parse_parameters(text)[0].items()}
    charges = run_model(tmp_path / "plain", text)
    index = {value: GAIN_SCHEDULE.index(value) for value in (2e-9, 5e-9, -2e-9, -5e-9)}
    up_gain = (charges[index[5e-9]] - charges[index[2e-9]]) / 3e-9
    dn_gain = (charges[index[-5e-9]] - charges[index[-2e-9]]) / 3e-9
    up_carry = (charges[index[5e-9] + 1] - charges[index[2e-9] + 1]) / 3e-9
    dn_carry = (charges[index[-5e-9] + 1] - charges[index[-2e-9] + 1]) / 3e-9
    print(f"UP {up_gain * 1e6:.4f} uA against {values['gain_up'] * 1e6:.4f}, carry {up_carry * 1e6:.4f} uA against "
          f"{values['carry_up'] * 1e6:.4f}; DN {-dn_gain * 1e6:.4f} uA against {values['gain_dn'] * 1e6:.4f}, carry "
          f"{-dn_carry * 1e6:.4f} uA against {values['carry_dn'] * 1e6:.4f}")
    assert up_gain == pytest.approx(values["gain_up"], rel=1e-5, abs=0)
    assert dn_gain == pytest.approx(-values["gain_dn"], rel=1e-5, abs=0)
    assert up_carry == pytest.approx(values["carry_up"], rel=1e-4, abs=0)
    assert dn_carry == pytest.approx(-values["carry_dn"], rel=1e-4, abs=0)
    assert charges[index[5e-9] + 2] == pytest.approx(charges[3], abs=1e-21)


def test_model_zero_phase_charge_is_the_offset(tmp_path):
    print("with the offset setting off, the zero-phase charge is the file's offset")
    text = (CASES / "loop_pump.par").read_text()
    charges = run_model(tmp_path / "zero", text, phases=[0.0] * 4)
    assert charges[-1] == pytest.approx(-1.293159788e-14, abs=1e-21)


OFFSET_BENCH = """
`timescale 1ns / 1fs
module offset_model;
  logic       ref_clk = 1'b0, div_clk = 1'b0, cal, up, dn;
  logic [1:0] setting;
  logic [3:0] trim;
  real        vout, charge, value, phases[$];
  int         cycles, fd, out, code, offset_value, cal_value;
  string      schedule, charges;
  ledtrim_pump pump (.ref_clk, .div_clk, .pfd_en(1'b1), .pump(1'b0), .cal, .trim, .offset(setting), .vout, .up, .dn,
                     .charge, .cycles);
  always @(cycles) if (cycles > 0) $fdisplay(out, "%0d %.9e", cycles, charge);
  initial begin
    void'($value$plusargs("schedule=%s", schedule));
    void'($value$plusargs("charges=%s", charges));
    void'($value$plusargs("offset=%d", offset_value));
    void'($value$plusargs("cal=%d", cal_value));
    setting = offset_value[1:0];
    cal = cal_value[0];
    fd = $fopen(schedule, "r");
    void'($fscanf(fd, "%f %d", vout, code));
    while ($fscanf(fd, "%f", value) == 1) phases.push_back(value);
    $fclose(fd);
    trim = code[3:0];
    out = $fopen(charges, "w");
    fork
      foreach (phases[k]) begin
        #(100.0 + k * 200.0 - $realtime) ref_clk = 1'b1;
        #100.0 ref_clk = 1'b0;
      end
      foreach (phases[k]) begin
        #(100.0 + k * 200.0 + phases[k] * 1e9 - $realtime) div_clk = 1'b1;
        #100.0 div_clk = 1'b0;
      end
    join
    #200.0;
    $fclose(out);
    $finish;
  end
endmodule
"""

OFFSET_SCHEDULE = [0.0] * 4 + [-5e-9, 0.0, 0.0]


def run_offset(folder, text, setting, cal):
    bench = folder.parent / "offset_model.sv"
    bench.write_text(OFFSET_BENCH)
    return run_model(folder, text, [f"+offset={setting}", f"+cal={cal}"], bench, OFFSET_SCHEDULE)


def test_offset_settings_add_their_share_of_the_dn_charge(tmp_path):
    print("settings 01, 10 and 11 add 1/4, 1/2 and 3/4 of DN's charge and carry with CAL low, nothing with CAL high")
    text = plain_parameters()
    values = {key: float(value) for key, value in pump_model.parse_parameters(text)[0].items()}
    base = run_offset(tmp_path / "off", text, 0, 0)
    assert base[3] == pytest.approx(values["offset"], abs=1e-21)
    carry = base[5] - base[3]
    for setting, ratio in ((1, 0.25), (2, 0.5), (3, 0.75)):
        found = run_offset(tmp_path / f"setting{setting}", text, setting, 0)
        added = found[3] - base[3]
        print(f"setting {setting}: {added * 1e15:.3f} fC at zero phase, carry {(found[5] - found[3]) * 1e15:.4f} fC")
        assert added == pytest.approx(-ratio * values["charge_dn"], rel=1e-6, abs=0)
        dn_carry = -(carry - values["carry_up"] * (-values["shift_up_lag_size"]))
        assert found[5] - found[3] == pytest.approx(carry - ratio * dn_carry, rel=1e-5, abs=0)
        calibrating = run_offset(tmp_path / f"cal{setting}", text, setting, 1)
        disabled = run_offset(tmp_path / f"cal{setting}_off", text, 0, 1)
        assert calibrating == pytest.approx(disabled, abs=1e-21)


def test_offset_ratios_are_needed_when_used(tmp_path):
    print("a file without ratios runs with the offset off and fails at a setting; a file with two of three fails")
    text = edited_parameters(plain_parameters(), {f"offset_ratio_{setting}": None for setting in (1, 2, 3)})
    run_offset(tmp_path / "none_off", text, 0, 0)
    with pytest.raises(MeasureError):
        run_offset(tmp_path / "none_on", text, 2, 0)
    partial = edited_parameters(plain_parameters(), {"offset_ratio_3": None})
    with pytest.raises(MeasureError):
        run_offset(tmp_path / "partial", partial, 0, 0)


# Doubled mismatch

DOUBLING_CASE = """# doubling case
vdd 1.8
code 7
lsb 3e-07
cal_step -1.5e-07
offset -2e-15
shift_up_lead_size 1e-11
width_up 4.1e-09
charge_up 1.06e-13
gain_up 2.54e-05
excess_up -1.6e-07
tau_up 3.8e-09
carry_up 3.8e-08
level_up 2.55e-05
width_dn 4.2e-09
charge_dn 1.09e-13
gain_dn 2.56e-05
excess_dn -6e-07
tau_dn 7e-08
carry_dn 2e-08
level_dn 2.53e-05
dc 0.4 2.50e-05 2.52e-05
dc 0.9 2.55e-05 2.53e-05
"""


def test_doubled_mismatch_doubles_dc_and_dynamic_up_about_dn():
    print("UP' = DN + 2 (UP - DN) for the DC rows, charge, gain, excess, carry and level; timing and DN stay")
    doubled, rows = pump_model.parse_parameters(pump_model.double_mismatch(DOUBLING_CASE))
    expected = {"charge_up": 1.03e-13, "gain_up": 2.52e-05, "excess_up": 2.8e-07, "carry_up": 5.6e-08,
                "level_up": 2.57e-05, "offset": -5e-15}
    for key, value in expected.items():
        assert float(doubled[key]) == pytest.approx(value, rel=1e-9, abs=0), key
    original, _ = pump_model.parse_parameters(DOUBLING_CASE)
    for key in original:
        if key not in expected:
            assert doubled[key] == original[key], key
    assert [float(word) for row in rows for word in row] == pytest.approx([0.4, 2.48e-05, 2.52e-05,
                                                                          0.9, 2.57e-05, 2.53e-05], rel=1e-9, abs=0)


def test_doubled_mismatch_rejects_a_garbled_file():
    print("a missing DN gain, an unreadable value or a bad DC row fails")
    with pytest.raises(MeasureError):
        pump_model.double_mismatch(DOUBLING_CASE.replace("gain_dn 2.56e-05\n", ""))
    with pytest.raises(MeasureError):
        pump_model.double_mismatch(DOUBLING_CASE.replace("carry_up 3.8e-08", "carry_up fast"))
    with pytest.raises(MeasureError):
        pump_model.double_mismatch(DOUBLING_CASE.replace("dc 0.9 2.55e-05 2.53e-05", "dc 0.9 2.55e-05"))
    with pytest.raises(MeasureError):
        pump_model.double_mismatch(DOUBLING_CASE.replace("offset -2e-15", "offset nan"))


def test_doubled_mismatch_keeps_the_static_term_in_the_model(tmp_path):
    print("the model's zero-phase charge moves by the added charge mismatch and UP's gain by the gain mismatch")
    text = plain_parameters()
    values = {key: float(value) for key, value in pump_model.parse_parameters(text)[0].items()}
    base = run_model(tmp_path / "base", text)
    doubled = run_model(tmp_path / "doubled", pump_model.double_mismatch(text))
    assert doubled[3] - base[3] == pytest.approx(values["charge_up"] - values["charge_dn"], rel=1e-6, abs=0)
    index = {value: GAIN_SCHEDULE.index(value) for value in (2e-9, 5e-9)}
    gain = (doubled[index[5e-9]] - doubled[index[2e-9]]) / 3e-9
    assert gain == pytest.approx(2 * values["gain_up"] - values["gain_dn"], rel=1e-5, abs=0)


# Parameter file

def test_parameter_file_takes_all_offset_ratios_or_none(tmp_path):
    print("three offset ratios are written, none is fine, two of three fail")
    found = {"code": 7, "offset": -2e-15, "dc": [(0.4, 25e-6, 24e-6), (1.4, 25.5e-6, 24.5e-6)]}
    pump_model.write_parameters(tmp_path / "none.par", found, "a test")
    assert "offset_ratio" not in (tmp_path / "none.par").read_text()
    ratios = {"offset_ratio_1": 0.25, "offset_ratio_2": 0.5, "offset_ratio_3": 0.75}
    pump_model.write_parameters(tmp_path / "all.par", {**found, **ratios}, "a test")
    written, _ = pump_model.parse_parameters((tmp_path / "all.par").read_text())
    assert [float(written[key]) for key in ratios] == [0.25, 0.5, 0.75]
    with pytest.raises(MeasureError):
        pump_model.write_parameters(tmp_path / "two.par", {**found, "offset_ratio_1": 0.25, "offset_ratio_2": 0.5},
                                    "a test")


def fake_runs(monkeypatch, ratios):
    """Parameter runs that return known results, the DC run with the given offset ratios."""
    def dc_tables(corner, folder, code):
        return {"volts": numpy.array([0.4, 0.9, 1.4]), "up": numpy.array([25e-6, 25.5e-6, 26e-6]),
                "dn": numpy.array([25e-6, 25.2e-6, 25.4e-6]), "lsb": 0.3e-6, "half": 0.15e-6, **ratios}

    def zero_phase(corner, folder, code):
        return {"t_clk_up": 0.45e-9, "t_clk_dn": 0.38e-9, "t_reset_up": 4e-9, "t_reset_dn": 4e-9,
                "offset": -2e-15, "offset_drift": 0.0}

    def forced_branch(corner, folder, code, branch, width):
        return {"width": width, "charge": 100e-15, "gain": 25e-6, "excess": 0.0, "tau": 1e-9, "carry": 0.04e-6,
                "fit_rms": 0.0, "points": []}

    keys = ("up_lead", "up_lag", "dn_lead", "dn_lag")
    monkeypatch.setattr(pump_model, "dc_tables", dc_tables)
    monkeypatch.setattr(pump_model, "zero_phase", zero_phase)
    monkeypatch.setattr(pump_model, "pfd_transfer", lambda corner, folder, code, zero: transfer_points(
        {key: 10e-12 for key in keys}, {key: 30e-12 for key in keys}, {key: 0.5e-3 for key in keys}))
    monkeypatch.setattr(pump_model, "forced_branch", forced_branch)


def test_extract_carries_the_offset_ratios_when_the_dc_run_has_them(tmp_path, monkeypatch):
    print("offset ratios of the DC run reach pump.par, and a DC run without them leaves them out")
    corner = FakeCorner(tmp_path)
    ratios = {"offset_ratio_1": 0.26, "offset_ratio_2": 0.51, "offset_ratio_3": 0.77}
    fake_runs(monkeypatch, ratios)
    found = pump_model.extract(corner, tmp_path, 7)
    assert [found[key] for key in ratios] == [0.26, 0.51, 0.77]
    assert found["level_up"] == pytest.approx(25.5e-6, rel=1e-9, abs=0)
    fake_runs(monkeypatch, {})
    found = pump_model.extract(corner, tmp_path, 7)
    assert not any(key.startswith("offset_ratio") for key in found)
