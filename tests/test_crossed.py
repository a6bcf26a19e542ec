"""Crossed-corner summary tests"""

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "runs"))

import crossed  # noqa: E402
from ledtrim.measure import MeasureError  # noqa: E402

CONFIG = {"corner": [{"name": "tt"}, {"name": "ff_hot_low_vdd"}],
          "bench": [],
          "spec": [{"name": "cref_error", "figure": "cref.cref_error_mv", "max": 1, "unit": "mV"},
                   {"name": "settle", "figure": "cref.settle_ns", "min": 15, "max": 50, "unit": "ns"},
                   {"name": "settle_mean", "figure": "cref.settle_ns", "samples": 30, "max": 40},
                   {"name": "lost", "figure": "cref.lost_mv", "max": 1}]}


def run_folder(out, corner="ff_hot_low_vdd", values="crossed_values.csv", status=0):
    folder = out / corner / "cref"
    (folder / "spec" / "cref" / f"{corner}_temp_125").mkdir(parents=True)
    shutil.copy(CASES / "crossed_run.log", folder / "spec" / "cref" / f"{corner}_temp_125" / "run.log")
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    (out / corner / "cref.exit").write_text(f"{status}\n")
    return folder


def test_crossed_configuration_adds_four_crossings():
    config = crossed.load(crossed.CONFIG)
    assert crossed.crossings(config) == ["ss_cold_rc_typ", "ff_hot_low_vdd", "ss_cold_rc_low", "ff_hot_rc_high"]
    assert [corner["name"] for corner in config["corner"][:5]] == list(crossed.LOCKED)
    assert "mismatch_window" in {row["name"] for row in config["spec"]}


def test_within_and_bound_on_either_side():
    row = {"min": 15, "max": 50}
    assert crossed.within(row, 15) and crossed.within(row, 50)
    assert not crossed.within(row, 14.9) and not crossed.within(row, 50.1)
    assert crossed.within({"max": 1}, -3) and not crossed.within({"min": 1}, 0.5)
    assert crossed.bound({"max": 1}) == "at most 1"
    assert crossed.bound({"min": 12, "max": 12}) == "12"


def test_summary_holds_each_figure_to_its_rows(tmp_path):
    run_folder(tmp_path)
    lines, problems = crossed.summarise(CONFIG, tmp_path, ["ff_hot_low_vdd"], ["cref"])
    text = "\n".join(lines)
    assert "| cref_error_mv | 0.25 | at most 1 mV | cref_error | met |" in text
    assert "| settle_ns | 12.5 | 15 to 50 ns | settle | not met |" in text
    assert "| settle_mean | mismatch row, not judged |" in text
    assert "| lost_mv | | | lost | not printed |" in text
    assert "vcal_mv" not in text
    assert problems == 2


def test_summary_fails_a_faulted_run_and_an_unjudged_row(tmp_path):
    folder = run_folder(tmp_path, status=1)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    lines, problems = crossed.summarise(CONFIG, tmp_path, ["ff_hot_low_vdd"], ["cref"])
    text = "\n".join(lines)
    assert "signoff sim exited 1" in text
    assert "| cref_error | not measured by signoff |" in text
    assert problems == 4


def test_summary_fails_a_missing_or_garbled_run(tmp_path):
    lines, problems = crossed.summarise(CONFIG, tmp_path, ["ff_hot_low_vdd"], ["cref"])
    assert problems == 1 and "run failed" in lines[-1]

    run_folder(tmp_path, values="crossed_values_garbled.csv")
    lines, problems = crossed.summarise(CONFIG, tmp_path, ["ff_hot_low_vdd"], ["cref"])
    assert problems == 1 and "run failed" in lines[-1]


def test_a_configuration_that_adds_no_crossing_fails():
    with pytest.raises(MeasureError):
        crossed.crossings({"corner": [{"name": "tt"}, {"name": "slow"}], "bench": [], "spec": []})
