"""Tests of the datasheet plots' readers"""

import json

import pytest

from ledtrim import plots, results
from ledtrim.measure import MeasureError

LOG = """phase bench at tt, 1.8 V, 27.0 C, steps of 2.0 ps near edges
model against transistors:
        20 ps     0.5343 fC  model    0.5161 fC  (-3.41 %)
     -5000 ps  -128.4827 fC  model -126.2000 fC  (+1.78 %)
time_points = 337049
"""


def test_charge_points_are_read_with_their_signs(tmp_path):
    print("phase errors and both charges come back in order and sign")
    path = tmp_path / "command.log"
    path.write_text(LOG)
    points = plots.charge_points(path)
    assert points.tolist() == [[20.0, 0.5343, 0.5161], [-5000.0, -128.4827, -126.2]]


def test_charge_points_fail_without_a_comparison(tmp_path):
    print("a log without the model comparison, or no log, fails")
    path = tmp_path / "command.log"
    path.write_text("phase bench at tt\ntime_points = 1\n")
    with pytest.raises(MeasureError):
        plots.charge_points(path)
    with pytest.raises(MeasureError):
        plots.charge_points(tmp_path / "absent.log")


def report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    return path


def test_results_table_keeps_figure_status_and_source(tmp_path):
    print("a met row and a missed row keep their figures, status and source")
    path = report(tmp_path, [
        {"name": "mismatch_window", "status": "pass", "text": "0.224 uA (at most 0.8) at fast temp=125; 15 values from 0.02 to 0.22"},
        {"name": "model_agreement", "status": "fail", "text": "6.1 % (at most 5) at slow; 5 values from 3.9 to 6.1"},
        {"name": "corners", "status": "pass", "text": "tt, slow, fast"},
    ])
    benches = {"mismatch_window": ("pump_dc", False), "model_agreement": ("phase", False)}
    lines = results.table([path], benches)
    text = "\n".join(lines)
    assert "0.224 uA (at most 0.8) at fast temp=125\n     - met\n     - extracted core, bench pump_dc" in text
    assert "6.1 % (at most 5) at slow\n     - missed\n     - model against the extracted core, bench phase" in text
    assert "corners" not in text


def test_results_table_takes_stretch_rows_from_the_notes(tmp_path):
    print("a missed and a printed stretch row come from the notes with their own status")
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"spec": {
        "items": [{"name": "mismatch_window", "status": "pass", "text": "0.224 uA (at most 0.8) at fast"}],
        "notes": ["stretch row fractional_spur, missed on the schematic: -47.159 dBc (at most -53) at slow; 5 values from -49.3 to -47.2",
                  "stretch row folded_noise, measured on the schematic: 28.7 dB (no limit) at tt; 5 values from 6.5 to 32.5",
                  "power: the specification gives power at the typical corner only"]}}}))
    items = results.spec_items(path)
    assert ("fractional_spur", "fail", "-47.159 dBc (at most -53) at slow; 5 values from -49.3 to -47.2") in items
    assert ("folded_noise", "printed", "28.7 dB (no limit) at tt; 5 values from 6.5 to 32.5") in items
    assert len(items) == 3
    text = "\n".join(results.table([path], {"mismatch_window": ("pump_dc", False), "fractional_spur": ("loop", True),
                                             "folded_noise": ("loop", True)}))
    assert "-47.159 dBc (at most -53) at slow\n     - missed (stretch)\n     - model, bench loop" in text
    assert "from 6.5 to 32.5\n     - printed (stretch)" in text


def test_results_table_fails_on_an_unknown_row_or_a_garbled_report(tmp_path):
    print("a row in no configuration, or a report without spec items, fails")
    path = report(tmp_path, [{"name": "nothing_like_it", "status": "pass", "text": "1 (at most 2) at tt"}])
    with pytest.raises(MeasureError):
        results.table([path], {"mismatch_window": ("pump_dc", False)})
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"checks\": ")
    with pytest.raises(MeasureError):
        results.spec_items(garbled)
    with pytest.raises(MeasureError):
        results.spec_items(tmp_path / "absent.json")


def test_every_row_of_the_configurations_has_a_source():
    print("each bench that carries a row names where its figures come from")
    for name, (bench, _) in results.row_benches().items():
        assert name in results.MODEL_ROWS or bench in results.SOURCES, name
