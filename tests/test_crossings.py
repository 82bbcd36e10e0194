# ==============================================================================
# test_crossings.py        figures and verdicts of the crossing runs
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings


def test_figures_reads_printed_lines():
    text = "Note: something\nduty_pct = 50.3\nf_logic_mhz = 62.5 MHz\nrise_ps = \nbad line = x\n"
    assert crossings.figures(text) == {"duty_pct": 50.3, "f_logic_mhz": 62.5}


def test_judge_both_sides_and_missing():
    low  = crossings.judge("refbuf", {"duty_pct": 44.9, "f_logic_mhz": 62.5})
    high = crossings.judge("refbuf", {"duty_pct": 55.1, "f_logic_mhz": 62.5})
    assert [row[2] for row in low] == ["missed", "met"]
    assert [row[2] for row in high] == ["missed", "met"]
    missing = crossings.judge("refbuf", {"duty_pct": 50})
    assert missing[1] == ("f_logic_mhz", None, "not printed")


def test_judge_ratio_within_tolerance():
    assert crossings.judge("div16", {"ratio_1g7": 16.02, "ratio_2g0": 8, "ratio_2g3": 32}) == [
        ("ratio_1g7", 16.02, "met"), ("ratio_2g0", 8, "missed"), ("ratio_2g3", 32, "missed")]
