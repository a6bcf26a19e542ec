"""Mismatch seed run tests"""

import json
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "runs"))
sys.path.insert(0, str(ROOT / "benches"))

import calibration_seeds as seeds  # noqa: E402
import top  # noqa: E402
from ledtrim import spice  # noqa: E402
from ledtrim.measure import MeasureError  # noqa: E402


def environ(folder, header="seed_header.spice", cells="seed_cells.spice", seed="17"):
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
            "SIGNOFF_SEED": seed, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(CASES / header),
            "SIGNOFF_NETLIST": str(CASES / cells), "SPICE_USERINIT_DIR": "/start-up", "HOME": "/root"}


def test_prepare_records_the_environment(tmp_path, capsys):
    seeds.prepare(environ(tmp_path))
    recorded = json.loads((tmp_path / seeds.ENVIRONMENT).read_text())
    assert recorded["SIGNOFF_SEED"] == "17"
    assert recorded["SPICE_USERINIT_DIR"] == "/start-up"
    assert "HOME" not in recorded
    assert "seed = 17" in capsys.readouterr().out


@pytest.mark.parametrize("changes", [
    {"header": "seed_header.spice", "seed": "18"},
    {"header": "seed_header_nominal.spice", "seed": "1"},
    {"cells": "seed_cells_short.spice"},
    {"seed": ""},
    {"header": "missing.spice"},
])
def test_prepare_refuses_a_wrong_sample(tmp_path, changes):
    with pytest.raises(MeasureError):
        seeds.prepare(environ(tmp_path, **changes))
    assert not (tmp_path / seeds.ENVIRONMENT).exists()


def test_samples_read_back_and_refuse_garbage(tmp_path):
    for seed in (3, 12):
        folder = tmp_path / f"tt_sample_{seed}"
        folder.mkdir()
        (folder / seeds.ENVIRONMENT).write_text(json.dumps(environ(folder, seed=str(seed))))
    found = seeds.samples(tmp_path)
    assert sorted(found) == [3, 12]
    assert seeds.corner_of(found) == "tt"

    (tmp_path / "tt_sample_12" / seeds.ENVIRONMENT).write_text("{not json")
    with pytest.raises(MeasureError):
        seeds.samples(tmp_path)
    with pytest.raises(MeasureError):
        seeds.samples(tmp_path / "empty")


def test_pick_takes_both_ends_in_either_order():
    codes = {1: 7, 2: 3, 3: 11, 4: 8, 5: 2, 6: 12, 7: 9, 8: 5}
    assert seeds.pick(codes, 4) == [5, 2, 3, 6]
    assert seeds.pick(dict(reversed(list(codes.items()))), 4) == [5, 2, 3, 6]
    assert seeds.pick(codes, 3) == [5, 3, 6]
    with pytest.raises(MeasureError):
        seeds.pick(codes, 9)


def test_pick_breaks_ties_by_seed():
    assert seeds.pick({4: 6, 2: 6, 9: 6, 1: 6}, 2) == [1, 2]


def test_reach_of_the_trim_range():
    assert seeds.reach({1: 3, 2: 12}) == (True, True)
    assert seeds.reach({1: 4, 2: 12}) == (False, True)
    assert seeds.reach({1: 3, 2: 11}) == (True, False)


def test_judge_lists_a_miss_beyond_one_lsb():
    assert seeds.judge({"best_code": 3, "calibrated_code": 4, "code_error_lsb": 1}) == "met"
    assert seeds.judge({"best_code": 4, "calibrated_code": 2, "code_error_lsb": 2}) == "miss"
    assert seeds.judge({"best_code": 2, "calibrated_code": 4, "code_error_lsb": 2}) == "miss"
    with pytest.raises(MeasureError):
        seeds.judge({"best_code": 2, "calibrated_code": 4, "code_error_lsb": 1})


def test_table_keeps_failed_runs_and_misses():
    searched = {"tt": {1: 2, 2: 13, 3: 8}}
    results = {("tt", 1): {"best_code": 2, "calibrated_code": 5, "code_error_lsb": 3, "cal_cycles": 27},
               ("tt", 2): "top bench exited 1: no convergence"}
    text = seeds.table(searched, results, "Trial")
    assert re.search(r"\| tt \| 1 \| 2 \| 5 \| 3 \| 27 \| miss \|", text)
    assert "| tt | 2 | 13 | | | | run failed: top bench exited 1: no convergence |" in text
    assert "| 3 | 8 |" in text


def test_table_says_when_no_seed_reaches_an_end():
    text = seeds.table({"tt": {1: 5, 2: 10}}, {}, "Trial")
    assert "No seed comes within 2 codes of 1 or 14" in text
    assert "No seed" not in seeds.table({"tt": {1: 2, 2: 13}}, {}, "Trial")


def test_code_search_keeps_the_transistors_of_the_transient(monkeypatch, tmp_path):
    corner = spice.Corner(environ(tmp_path))
    decks = {}

    def fake_run(folder, name, deck, stops=False):
        decks[name] = deck
        return {f"code{code}_ua": 0.3 * (code - 9.4) for code in range(16)}, ""

    monkeypatch.setattr(top.spice, "run", fake_run)
    best, mismatches = top.best_code(corner, tmp_path)
    assert best == 9
    assert mismatches[0] == pytest.approx(-2.82)

    # Compare the transistor instances of both decks, in order
    def instances(text):
        return [line for line in text.splitlines() if line[:1].lower() == "x"]

    transient = instances(top.circuit(corner, 20e-12, 2e-12))
    assert instances(decks["code_search"]) == transient
    assert len(transient) == 1 + 2 + 2 + len(top.LOGIC_PINS) + len(top.decks.OFFSET) + 1


def test_code_search_fails_on_a_missing_code(monkeypatch, tmp_path):
    corner = spice.Corner(environ(tmp_path))
    monkeypatch.setattr(top.spice, "run", lambda *args, **kwargs: ({"code0_ua": 0.1}, ""))
    with pytest.raises(MeasureError):
        top.best_code(corner, tmp_path)
