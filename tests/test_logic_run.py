# Logic bench count tests

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("logic_run", Path(__file__).resolve().parent.parent / "benches" / "logic_run.py")
logic_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_run)

LOG = """reset: EN low from time 0
FAIL 631000 ps [sweep code] sweep 0: TAIL 1111, expected 0000
summary
  sweep code        510 checks, 1 failed
errors = 3
unknown_outputs = 0
rtl/amp_cal_tb.sv:424: $finish called at 267725000 (1ps)
"""


def test_reads_both_counts():
    assert logic_run.read_count(LOG, "errors") == 3
    assert logic_run.read_count(LOG, "unknown_outputs") == 0


def test_ignores_free_text_mentioning_the_name():
    text = "FAIL errors in sweep\n  errors seen = many\nerrors = 2\n"
    assert logic_run.read_count(text, "errors") == 2


def test_rejects_a_missing_count():
    with pytest.raises(ValueError, match="0 lines"):
        logic_run.read_count("errors = 0\n", "unknown_outputs")


def test_rejects_a_repeated_count():
    with pytest.raises(ValueError, match="2 lines"):
        logic_run.read_count("errors = 0\nerrors = 0\n", "errors")


@pytest.mark.parametrize("value", ["", "x", "-1", "1.5", "0x3", "3 more"])
def test_rejects_a_value_that_is_not_a_count(value):
    with pytest.raises(ValueError, match="not a count"):
        logic_run.read_count(f"errors = {value}\n", "errors")
