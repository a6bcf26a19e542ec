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
    assert fit["gain"] == pytest.approx(25e-6, rel=0.01)
    assert fit["excess"] == pytest.approx(1e-6, rel=0.2)
    assert fit["tau"] == pytest.approx(0.2e-9, rel=0.2)
    assert fit["carry"] == pytest.approx(0.2e-6, rel=1e-6)
    assert fit["width"] == pytest.approx(28e-9)


def test_branch_fit_keeps_the_sign_of_the_excess():
    print("an excess below the settled gain stays negative")
    fit = pump_model.fit_branch(*forced_run(25e-6, -0.5e-6, 2e-9, -0.1e-6))
    assert fit["excess"] == pytest.approx(-0.5e-6, rel=0.2)
    assert fit["carry"] == pytest.approx(-0.1e-6, rel=1e-6)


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
        assert found[f"shift_{key}_size"] == pytest.approx(sizes[key], rel=0.05), key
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
