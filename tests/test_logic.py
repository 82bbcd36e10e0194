# ==============================================================================
# test_logic.py        figure parsing of the logic bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

from logic import BenchError, bench_errors, figure

BENCH_OUTPUT = """\
case search_tt_125            band 1000  3.996 GHz at vmid  target 4.000 GHz
FAIL railed_short: lol within 14 us of closing
FAIL band_drift: lock low with lol
failures = 2
tb/ducq4_ctrl_tb.sv:690: $finish called at 467807000000 (1fs)
"""

RESET_OUTPUT = """\
FAIL reset: output bit 7 unknown after reset
unknown_outputs = 13
"""


# known output

def test_failures_read_from_bench_output():
    assert figure(BENCH_OUTPUT, "failures") == 2


def test_unknown_outputs_read_from_reset_output():
    assert figure(RESET_OUTPUT, "unknown_outputs") == 13


def test_figures_are_not_confused():
    both = BENCH_OUTPUT + RESET_OUTPUT
    assert figure(both, "failures") == 2
    assert figure(both, "unknown_outputs") == 13


def test_zero_is_a_figure():
    assert figure("failures = 0\n", "failures") == 0


# missing or garbled

@pytest.mark.parametrize("text", [
    "",
    "case search_tt_125  band 1000\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 2 3\n",
    "failures=2\n",
    "  failures = 2\n",
    "failures = 2\nfailures = 2\n",
])
def test_missing_or_garbled_line_fails(text):
    with pytest.raises(BenchError):
        figure(text, "failures")


def test_other_figure_does_not_stand_in():
    with pytest.raises(BenchError):
        figure(RESET_OUTPUT, "failures")


# bench errors

def test_bench_error_lines_found():
    text = "error: band table tests/cases/band_table.txt cannot be read\n"
    assert bench_errors(text) == [text.strip()]


def test_failed_checks_are_not_bench_errors():
    assert bench_errors(BENCH_OUTPUT) == []
