"""Calibration logic bench tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import logic as bench  # noqa: E402
from ledtrim import logic  # noqa: E402
from ledtrim.measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def table(text):
    """Scalars and dc rows of a parameter file."""
    values, rows = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "dc":
            rows.append([float(word) for word in words[1:]])
        else:
            values[words[0]] = float(words[1])
    return values, rows


# Result lines

def test_model_log_known_answer():
    result = logic.read_result((CASES / "logic_model_run.log").read_text(), ["checks", "failures"])
    assert result == {"checks": 28, "failures": 2}


def test_reset_log_known_answer():
    result = logic.read_result((CASES / "logic_reset_run.log").read_text(), ["checks", "unknown_outputs"])
    assert result == {"checks": 329, "unknown_outputs": 1}


def test_missing_result_line_fails():
    text = "".join(line for line in (CASES / "logic_model_run.log").read_text().splitlines(True)
                   if not line.startswith("result"))
    with pytest.raises(MeasureError, match="no result line"):
        logic.read_result(text, ["checks", "failures"])


@pytest.mark.parametrize("line", ["result checks=28 failures=2x", "result checks=28 failures=", "result checks=28 failures=-1",
                                  "result checks 28 failures 2"])
def test_garbled_result_line_fails(line):
    with pytest.raises(MeasureError, match="garbled"):
        logic.read_result(f"search from reset\n{line}\n", ["checks", "failures"])


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="lacks failures"):
        logic.read_result("result checks=28\n", ["checks", "failures"])


def test_second_result_line_fails():
    with pytest.raises(MeasureError, match="2 result lines"):
        logic.read_result("result checks=28 failures=0\nresult checks=28 failures=0\n", ["checks", "failures"])


# Case parameters

@pytest.mark.parametrize("offset", [-3.0, 8.4, 8.6, 19.0])
def test_mismatch_crosses_at_offset(offset):
    base = (CASES / "pump_logic.par").read_text()
    values, rows = table(logic.case_parameters(base, offset))
    base_values, base_rows = table(base)
    lsb = values["lsb"]
    assert values["cal_step"] == pytest.approx(-lsb / 2, rel=1e-12)
    assert len(rows) == len(base_rows) > 2
    for (volts, up, down), (base_volts, _, base_down) in zip(rows, base_rows):
        assert (volts, down) == (base_volts, base_down)
        for trim in range(16):
            mismatch = up + lsb * (trim - values["code"]) - down
            assert mismatch == pytest.approx((trim - offset) * lsb, abs=lsb * 1e-6)
    print(f"offset {offset} LSB: UP at the table's code {rows[0][1] - rows[0][2]:.4e} A above DN")


def test_base_branches_balanced():
    values, _ = table((CASES / "pump_logic.par").read_text())
    for name in ("width", "charge", "gain", "excess", "tau", "carry", "level"):
        assert values[f"{name}_up"] == values[f"{name}_dn"], name
    assert values["carry_up"] == 0 and values["offset"] == 0


def test_base_without_dc_rows_fails():
    base = "".join(line for line in (CASES / "pump_logic.par").read_text().splitlines(True) if not line.startswith("dc"))
    with pytest.raises(MeasureError, match="dc rows"):
        logic.case_parameters(base, 8.4)


# Case plan

def test_plan_covers_every_code_away_from_the_boundaries():
    plan = bench.cases()
    offsets = [offset for offset, _, _ in plan]
    assert offsets[:len(bench.KNOWN)] == list(bench.KNOWN)
    sweep = offsets[len(bench.KNOWN):]
    assert {round(offset) for offset in sweep} == set(range(-1, 17))
    assert all(abs(offset - round(offset)) <= 0.5 - bench.GUARD for offset in sweep)
    assert all(0.0 < release < bench.PERIOD_NS and 1 <= interrupt < bench.SEARCH_CYCLES for _, release, interrupt in plan)
    assert plan == bench.cases()
