# ============================================================================
# test_logic_bench.py    verdicts of the controller bench
# ============================================================================

import pytest

from tsense import FigureError
from tsense.logic_bench import verdicts

LOG = """PASS reading_27: result 587, expected 587.72, valid 1, error 0, 68 cycles
MISS current_order: high at sample A and B: conversion 1 0 1, conversion 2 0 1
PASS idle_after_reading_27: enable 0 high 0
logic_bench.sv:291: $finish called at 579100000 (1ps)
cases = 3
failures = 1
"""


def test_counts_and_lines():
    failures, lines = verdicts(LOG)
    assert failures == 1
    assert [line.split()[1] for line in lines] == ["reading_27:", "current_order:", "idle_after_reading_27:"]


def test_clean_run():
    log = LOG.replace("MISS current_order", "PASS current_order").replace("failures = 1", "failures = 0")
    assert verdicts(log)[0] == 0


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("failures = 1\n", ""),
    LOG.replace("failures = 1", "failures = one"),
    LOG.replace("failures = 1", "failures = 0"),
    LOG.replace("cases = 3", "cases = 4"),
    LOG.replace("PASS idle_after_reading_27", "PASS reading_27"),
    LOG + "failures = 0\n",
])
def test_missing_garbled_or_inconsistent_log_fails(log):
    with pytest.raises(FigureError):
        verdicts(log)
