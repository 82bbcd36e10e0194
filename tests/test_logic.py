# ==============================================================================
# test_logic.py        figure parsing of the logic bench
# ==============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from logic import BenchError, bench_errors, figure, run_bench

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


# ------------------------------------------------------------------------------
# Deliberate bugs
# ------------------------------------------------------------------------------

# Each patch plants one bug in a copy of rtl/, and the case named beside it
# must fail.
MUTANTS = {
    "logic_total_threshold": "slip_255",
    "logic_trial_wait":      "trial_timing",
    "logic_tie_rule":        "tie_258_254",
    "logic_dropped_window":  "reference_stopped_alias",
}


def bench_failures(rtl_dir, folder):
    output = run_bench("ctrl", ROOT / "tb" / "ducq4_ctrl_tb.sv", folder, rtl_dir)
    return figure(output, "failures"), output


def planted(tmp_path, name):
    rtl_dir = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl_dir)
    patch = ROOT / "tests" / "cases" / "mutants" / f"{name}.patch"
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, f"{name} no longer applies to rtl/:\n{result.stdout}{result.stderr}"
    return rtl_dir


def test_mutant_list_matches_patches():
    found = {path.stem for path in (ROOT / "tests" / "cases" / "mutants").glob("*.patch")}
    assert found == set(MUTANTS)


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_mutant_caught(tmp_path, name):
    text = (ROOT / "tests" / "cases" / "mutants" / f"{name}.patch").read_text()
    assert text.startswith("Deliberate test bug")
    failures, output = bench_failures(planted(tmp_path, name), tmp_path)
    assert failures > 0, f"{name}: the logic bench no longer catches this bug"
    assert f"FAIL {MUTANTS[name]}:" in output, f"{name}: case {MUTANTS[name]} did not fail"


def test_missing_rtl_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(BenchError):
        bench_failures(tmp_path / "rtl", tmp_path)


def test_broken_rtl_fails(tmp_path):
    rtl_dir = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl_dir)
    source = rtl_dir / "ducq4_search.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    with pytest.raises(BenchError):
        bench_failures(rtl_dir, tmp_path)


# ------------------------------------------------------------------------------
# Clock phase
# ------------------------------------------------------------------------------

# fb 3.3 ns behind the reference instead of 1.3 ns: the recalibration's first
# search picks 1010 rather than 1011, and the override band 1010 and band
# 1111 at 110.9375 MHz read two counts low in their first window, so lock
# comes only after a lol and four more windows.
def test_bench_passes_at_another_clock_phase(tmp_path):
    output = run_bench("ctrl", ROOT / "tb" / "ducq4_ctrl_tb.sv", tmp_path,
                       options=("+fb_delay=3.3", "+reg_delay=4.9"))
    assert figure(output, "failures") == 0, output
    assert re.search(r"^case recalibrate_locked .* first band 1010$", output, re.MULTILINE)
    assert re.search(r"^case override_set_in_lock .* lock 13.74 us after it$", output, re.MULTILINE)
    assert re.search(r"^case cal_fail_below_1111 .* lock 25.57 us  cal_fail$", output, re.MULTILINE)


@pytest.mark.parametrize("option", ["+fb_delay=abc", "+fb_delay=7", "+reg_delay=-1", "+fb_delay=2x"])
def test_garbled_clock_delay_fails(tmp_path, option):
    with pytest.raises(BenchError):
        run_bench("ctrl", ROOT / "tb" / "ducq4_ctrl_tb.sv", tmp_path, options=(option,))
