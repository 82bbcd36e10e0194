# ==============================================================================
# test_crossings.py        figures and verdicts of the crossing runs
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings


def record(values, code=0):
    return {"code": code, "figures": values, "tree": "commit abc1234",
            "run": "build/crossings/runs/hold.slow_cold"}


def test_figures_reads_printed_lines():
    text = "Note: something\nduty_pct = 50.3\nf_logic_mhz = 62.5 MHz\nrise_ps = \nbad line = x\n"
    assert crossings.figures(text) == {"duty_pct": 50.3, "f_logic_mhz": 62.5}


def test_figures_garbled_text_gives_nothing():
    assert crossings.figures("quad_err_deg 0.5\n= 3\nduty_min_pct = fifty\n") == {}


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


def test_judge_group_quadrature_and_duty():
    good = {"quad_err_deg": 2.9, "duty_min_pct": 48.1, "duty_max_pct": 51.9, "f_osc_ghz": 4.0}
    bad  = {"quad_err_deg": 3.1, "duty_min_pct": 47.9, "duty_max_pct": 52.1, "f_osc_ghz": 2.0}
    assert [row[2] for row in crossings.judge("group", good)] == ["met"] * 4
    assert [row[2] for row in crossings.judge("group", bad)] == ["missed"] * 4


def test_hold_bound_is_the_wait_over_margin():
    # 220 clk_logic cycles at 64.0625 MHz, over 1.3
    assert crossings.SETTLE_BOUND_NS == 2642
    verdicts = crossings.judge("hold", {"settle_4mv_lo_ns": 2641, "settle_4mv_hi_ns": 2643})
    assert [row[2] for row in verdicts] == ["met", "missed"]
    verdicts = crossings.judge("hold", {"settle_4mv_lo_ns": 2643, "settle_4mv_hi_ns": 2641})
    assert [row[2] for row in verdicts] == ["missed", "met"]


def test_failed_run_never_passes():
    verdicts = crossings.judge("bias", {"vmid_share": 0.5, "settle_ns": 300}, code=1)
    assert verdicts == [("vmid_share", 0.5, "run failed"), ("settle_ns", 300, "run failed")]


def test_report_counts_missing_and_failed_runs():
    records = {("bias", corner): record({"vmid_share": 0.5, "settle_ns": 300})
               for corner in crossings.CORNERS}
    records[("bias", "slow_cold")] = record({"vmid_share": 0.5, "settle_ns": 588})
    records[("bias", "fast_hot_low")] = record({}, code=1)
    sources, table, cases, misses = crossings.report(records)

    bias_rows = [line for line in table if line.startswith("| bias |")]
    assert "588 missed" in bias_rows[1]
    assert "run failed" in bias_rows[0] and "run failed" in bias_rows[1]
    assert any(line.startswith("| bias | schematic | commit abc1234 |") for line in sources)

    # every other bench is not run, so each of its figures counts
    others = sum(len(rows) for bench, rows in crossings.CRITERIA.items() if bench != "bias")
    assert misses == 3 + others * len(crossings.CORNERS)


def test_report_labels_records_without_a_tree():
    records = {("osc", corner): {"code": 0, "figures": {}} for corner in crossings.CORNERS}
    sources, _, _, _ = crossings.report(records)
    line = next(line for line in sources if line.startswith("| osc |"))
    assert crossings.LEGACY_TREE in line and crossings.LEGACY_NETLIST in line


def test_recorded_missing_file_is_none(tmp_path):
    assert crossings.recorded("hold", "slow_cold", folder=tmp_path) is None


def test_bounds_text():
    assert crossings.bounds(None, 3) == "at most 3"
    assert crossings.bounds(48, None) == "at least 48"
    assert crossings.bounds(3.9, 4.1) == "3.9 to 4.1"


def test_report_lists_open_cases_with_their_notes():
    records = {("group", corner): record({"quad_err_deg": 0.5, "duty_min_pct": 49.9,
                                          "duty_max_pct": 50.1, "f_osc_ghz": 4.0})
               for corner in crossings.CORNERS}
    records[("group", "slow_cold")] = record({}, code=1)
    records[("group", "fast_hot_low")] = record({"quad_err_deg": 0.5, "duty_min_pct": 47.0,
                                                 "duty_max_pct": 50.1, "f_osc_ghz": 4.0})
    _, _, cases, _ = crossings.report(records)

    group = [line for line in cases if line.startswith("| group |")]
    assert len(group) == 2
    assert group[0] == f"| group | slow_cold | all, run failed | {crossings.NOTES[('group', 'slow_cold')]} |"
    assert group[1] == "| group | fast_hot_low | duty_min_pct missed | none |"


def test_recorded_garbled_file_raises(tmp_path):
    (tmp_path / "hold.slow_cold.json").write_text("{\"code\": 0, \"figures\": ")
    with pytest.raises(ValueError):
        crossings.recorded("hold", "slow_cold", folder=tmp_path)


def test_stale_extraction_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "layout").mkdir()
    (tmp_path / "build" / "layout").mkdir(parents=True)
    assert "missing" in crossings.stale_extraction()

    netlist = tmp_path / "build" / "layout" / "ducq4_quad_sim.spice"
    oscillator = tmp_path / "build" / "layout" / "ducq4_vco_sim.spice"
    script = tmp_path / "layout" / "ducq4_quad.tcl"
    netlist.write_text("X1\n")
    script.write_text("box\n")
    os.utime(netlist, (1000, 1000))
    os.utime(script, (2000, 2000))
    assert "older than ducq4_quad.tcl" in crossings.stale_extraction()

    os.utime(netlist, (3000, 3000))
    assert "ducq4_vco_sim.spice is missing" in crossings.stale_extraction()

    oscillator.write_text("X1\n")
    os.utime(oscillator, (1500, 1500))
    assert "ducq4_vco_sim.spice is older than ducq4_quad.tcl" in crossings.stale_extraction()

    os.utime(oscillator, (3000, 3000))
    assert crossings.stale_extraction() is None


# ------------------------------------------------------------------------------
# Sampled bench
# ------------------------------------------------------------------------------

SAMPLE_A = {"quad_err_deg": 1.0, "duty_min_pct": 49.0, "duty_max_pct": 51.0, "f_osc_ghz": 4.0}
SAMPLE_B = {"quad_err_deg": 2.5, "duty_min_pct": 48.5, "duty_max_pct": 50.5, "f_osc_ghz": 4.05}


def test_worst_of_samples_known_answer_in_both_orders():
    expected = {"quad_err_deg": 2.5, "duty_min_pct": 48.5, "duty_max_pct": 51.0, "f_osc_ghz": 4.05}
    for samples in ([SAMPLE_A, SAMPLE_B], [SAMPLE_B, SAMPLE_A]):
        assert crossings.worst_of_samples("group_samples", samples) == (expected, [])


def test_worst_of_samples_two_sided_takes_the_nearer_bound():
    low  = dict(SAMPLE_A, f_osc_ghz=3.95)
    high = dict(SAMPLE_A, f_osc_ghz=4.08)
    for samples in ([low, high], [high, low]):
        worst, _ = crossings.worst_of_samples("group_samples", samples)
        assert worst["f_osc_ghz"] == 4.08


def test_worst_of_samples_missing_figure_is_reported():
    partial = {name: value for name, value in SAMPLE_B.items() if name != "duty_min_pct"}
    worst, missing = crossings.worst_of_samples("group_samples", [SAMPLE_A, partial])
    assert missing == ["duty_min_pct"] and "duty_min_pct" not in worst
    names = [name for name, _, _ in crossings.CRITERIA["group_samples"]]
    assert crossings.worst_of_samples("group_samples", []) == ({}, names)


def _fake_sim(tmp_path, monkeypatch, texts, code):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "RECORD", tmp_path / "build" / "crossings")
    monkeypatch.setitem(crossings.SAMPLES, "group_samples", len(texts))
    crossings.RECORD.mkdir(parents=True)

    def fake(command, **_):
        out = tmp_path / command[command.index("--out") + 1]
        for k, text in enumerate(texts, 1):
            folder = out / "spec" / "group_samples" / f"fast_hot_low_sample_{k}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(text)
        return type("Result", (), {"returncode": code})()

    monkeypatch.setattr(crossings.subprocess, "run", fake)
    return crossings.run("group_samples", "fast_hot_low", "commit abc1234")


def test_sampled_run_takes_the_worst_and_passes_a_row_miss(tmp_path, monkeypatch):
    texts = ["".join(f"{name} = {value}\n" for name, value in sample.items())
             for sample in (SAMPLE_A, SAMPLE_B)]
    record = _fake_sim(tmp_path, monkeypatch, texts, code=1)
    assert record["code"] == 0
    assert record["figures"]["duty_min_pct"] == 48.5 and record["figures"]["duty_max_pct"] == 51.0


def test_sampled_run_with_a_garbled_sample_fails(tmp_path, monkeypatch):
    texts = ["".join(f"{name} = {value}\n" for name, value in SAMPLE_A.items()),
             "quad_err_deg = 2.5\nduty_min_pct = fifty\n"]
    record = _fake_sim(tmp_path, monkeypatch, texts, code=1)
    assert record["code"] == 1
    verdicts = crossings.judge("group_samples", record["figures"], record["code"])
    assert all(verdict == "run failed" for _, _, verdict in verdicts)


def test_varbias_runs_on_the_schematics(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "RECORD", tmp_path / "build" / "crossings")
    crossings.RECORD.mkdir(parents=True)
    commands = []

    def fake(command, **_):
        commands.append(command)
        folder = tmp_path / command[command.index("--out") + 1] / "spec" / command[3] / "slow_cold"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("settle_5mv_tail_gate_ns = 300\n")
        return type("Result", (), {"returncode": 0})()

    monkeypatch.setattr(crossings.subprocess, "run", fake)
    crossings.run("varbias", "slow_cold", "commit abc1234")
    crossings.run("hold", "slow_cold", "commit abc1234")
    assert "--schematic" in commands[0] and "--schematic" not in commands[1]
