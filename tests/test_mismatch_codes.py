"""Best codes of mismatch samples"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "runs"))

from mismatch_codes import CodesError, read_samples, table  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def test_samples_read_by_corner_and_seed():
    samples = read_samples(CASES / "mismatch_run")
    assert sorted(samples) == [("fast", 1), ("slow", 1), ("slow", 2)]
    assert samples[("slow", 2)]["best_code"] == 15
    assert samples[("slow", 1)]["untrimmed_mid_ua"] == -0.6


def test_codes_at_either_end_are_listed():
    lines, outside = table(read_samples(CASES / "mismatch_run"))
    assert outside == [("fast", 1, 0), ("slow", 2, 15)]
    assert "| slow | 1 | 6 | 0.050 | -0.600 | 1.50 | inside |" in lines


def test_garbled_figure_fails():
    with pytest.raises(CodesError):
        read_samples(CASES / "mismatch_garbled")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(CodesError):
        read_samples(tmp_path)
