"""Parsing of the logic testbench and reset test output."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "logic_bench", Path(__file__).resolve().parent.parent / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

TRANSCRIPT = """\
PASS lock_200: ready after 6.92 us, band 16
  relock: loss of lock not seen within 4 us of the band override
MISS relock: 1 checks failed
PASS dead_oscillator: cal_fail after 1.23 us, band 16
cases = 3
failures = 1
logic_tb.sv:700: $finish called at 317646633 (1ps)
"""


def test_cases_and_failures():
    cases, failures, shown = logic.parse_cases(TRANSCRIPT)
    assert (cases, failures) == (3, 1)
    assert shown[1].startswith("  relock:")
    assert shown[2] == "MISS relock: 1 checks failed"


def test_truncated_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_cases(TRANSCRIPT.split("cases =")[0])


def test_case_count_must_match_the_listed_cases():
    with pytest.raises(logic.BenchError):
        logic.parse_cases(TRANSCRIPT.replace("cases = 3", "cases = 4"))


def test_miss_without_a_failed_check_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_cases(TRANSCRIPT.replace("failures = 1", "failures = 0"))


def test_reset_runs_in_either_order():
    low = "unknown warm_low in_reset 0 released 2\n"
    high = "unknown warm_high in_reset 3 released 0\n"
    expected = {"warm_low": (0, 2), "warm_high": (3, 0)}
    assert logic.parse_reset(low + high) == expected
    assert logic.parse_reset(high + low) == expected


def test_reset_run_missing_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_reset("unknown warm_low in_reset 0 released 0\n")
    with pytest.raises(logic.BenchError):
        logic.parse_reset("unknown warm_low in_reset x released 0\nunknown warm_high in_reset 0 released 0\n")
