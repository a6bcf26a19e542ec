"""Finger merging of extracted netlists"""

import pathlib

import pytest

from ledtrim.merge import MergeError, merge, value

CASES = pathlib.Path(__file__).parent / "cases"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_parallel_fingers_become_one_device_with_summed_width():
    text, before, after = merge((CASES / "extracted_fingers.spice").read_text())
    assert (before, after) == (6, 4)
    source = devices(text)[0]
    assert source[1:6] == ["A", "G", "B", "VDD", "sky130_fd_pr__pfet_01v8"]
    assert "w=3.3" in source and "nf=3" in source and "l=1.3" in source
    assert "ad=0.899" in source and "as=0.928" in source


def test_other_gate_or_width_stays_apart():
    text, _, _ = merge((CASES / "extracted_fingers.spice").read_text())
    rest = devices(text)[1:]
    assert [device[1:5] for device in rest] == [["VDD", "VDD", "VDD", "VDD"], ["A", "B", "B", "VDD"], ["A", "G", "B", "VDD"]]
    assert "w=0.5" in rest[2] and "nf=1" in rest[2]


def test_capacitors_and_subcircuit_lines_pass_through():
    text, _, _ = merge((CASES / "extracted_fingers.spice").read_text())
    assert "C0 A B 1.5e-15" in text
    assert text.splitlines()[1].startswith(".subckt core")
    assert text.rstrip().endswith(".ends")


def test_scale_letters_are_read():
    assert value("1.18754k") == pytest.approx(1187.54)
    assert value("0.29u") == pytest.approx(2.9e-7)
    assert value("2Meg") == pytest.approx(2e6)
    assert value("-1.5e-3") == pytest.approx(-1.5e-3)
    for garbled in ("1.2.3", "0.29um2", "k", ""):
        with pytest.raises(MergeError):
            value(garbled)


def test_unit_letters_fail():
    with pytest.raises(MergeError):
        merge((CASES / "extracted_garbled.spice").read_text())


def test_no_devices_fails():
    with pytest.raises(MergeError):
        merge(".subckt core A\nC0 A 0 1e-15\n.ends\n")
