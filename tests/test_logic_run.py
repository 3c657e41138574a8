import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("logic_run", Path(__file__).parents[1] / "benches/logic/run.py")
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)

SUMMARY = (
    "rtl: cell period 2.900 ns, seed 1\n"
    "rtl: 129474 checks, 112 failing: 0 unknown outputs, 70 ARM rises without the top-plate reset\n"
    "gates: 129122 checks, 3 failing: 0 unknown outputs\n"
)


def test_failures_of_each_pass():
    assert logic_run.parse_summary(SUMMARY, "rtl") == 112
    assert logic_run.parse_summary(SUMMARY, "gates") == 3


def test_missing_summary_fails():
    with pytest.raises(ValueError):
        logic_run.parse_summary("rtl: cell period 2.900 ns, seed 1\n", "rtl")


def test_garbled_summary_fails():
    with pytest.raises(ValueError):
        logic_run.parse_summary("rtl: 129474 checks, many failing: 0 unknown outputs\n", "rtl")


def test_repeated_summary_fails():
    with pytest.raises(ValueError):
        logic_run.parse_summary(SUMMARY + "rtl: 10 checks, 0 failing: 0 unknown outputs\n", "rtl")


def test_no_checks_fails():
    with pytest.raises(ValueError):
        logic_run.parse_summary("gates: 0 checks, 0 failing: 0 unknown outputs\n", "gates")
