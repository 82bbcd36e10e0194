# ==============================================================================
# test_flow.py        report parsing of the logic's flow
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

from flow import (FlowError, antenna_violations, design_rule_violations, figure, final_metric,
                  group_slacks, route_violations, section, worst_slack)


def path(group, slack, start="u_seq.timer[0]$_DFF_PN0_", end="u_seq.state[1]$_DFF_PN0_"):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"""\
Startpoint: {start}
            (rising edge-triggered flip-flop clocked by clk_logic)
Endpoint: {end}
          (rising edge-triggered flip-flop clocked by clk_logic)
Path Group: {group}
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk_logic (rise edge)
   0.9174    0.9174   clock network delay (propagated)
   0.8826    1.8000 v {start}/Q (sky130_fd_sc_hd__dfrtp_1)
             9.1000   data arrival time
-------------------------------------------------------------
            16.0168   data required time
            -9.1000   data arrival time
-------------------------------------------------------------
{slack:18.4f}   slack ({verdict})

"""


TIMING_LOG = f"""\
[INFO ORD-0030] Using 1 thread(s).
== setup
[WARNING STA-1010] No common period was found between clocks clk_logic and clk_fbh.
{path("clk_logic", 0.1797)}{path("path delay", 0.9278)}{path("reg_clk", 3.2083)}
== hold
{path("clk_fbh", 0.5204)}{path("asynchronous", 0.3358)}
== worst
worst_setup_ns = 0.1797
worst_hold_ns = 0.3358
== design rules
max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
place83/X                                20     41    -21 (VIOLATED)
u_rst_logic.q$_DFF_PN0_/Q                20     34    -14 (VIOLATED)

== counts
max_slew_violations = 0
max_capacitance_violations = 0
== antennas
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
== end
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net:_0206_ net:net62
\tbbox = (102.6500, 33.8700) - (102.9700, 33.9000) on Layer met1
violation type: Metal Spacing
\tsrcs: net:u_search.code_count\\[0\\] net:net74
\tbbox = (110.5600, 88.2050) - (110.7000, 88.3000) on Layer met1
violation type: Short
\tsrcs: net:_0070_ net:_0196_
\tbbox = (102.7400, 56.2000) - (102.8800, 56.3400) on Layer met1
"""


# known reports

def test_worst_setup_is_the_least_group_slack():
    report = section(TIMING_LOG, "setup")
    assert group_slacks(report) == {"clk_logic": 0.1797, "path delay": 0.9278, "reg_clk": 3.2083}
    assert worst_slack(report) == 0.1797


def test_worst_hold_read_from_its_own_section():
    assert worst_slack(section(TIMING_LOG, "hold")) == 0.3358


def test_negative_slack_is_kept_negative():
    report = path("clk_logic", -0.2500) + path("reg_clk", 1.0)
    assert worst_slack(report) == -0.25


def test_timer_figures_read():
    worst = section(TIMING_LOG, "worst")
    assert figure(worst, "worst_setup_ns") == 0.1797
    assert figure(worst, "worst_hold_ns") == 0.3358


def test_design_rule_violators_counted_by_rule():
    counts = design_rule_violations(section(TIMING_LOG, "design rules"))
    assert counts == {"max_slew_violations": 0, "max_capacitance_violations": 0,
                      "max_fanout_violations": 2}


def test_design_rules_of_several_kinds():
    report = """\
max slew

Pin                                   Limit    Slew   Slack
-----------------------------------------------------------
_1041_/X                             1.5000  1.7200 -0.2200 (VIOLATED)

max capacitance

Pin                                   Limit     Cap   Slack
-----------------------------------------------------------
place83/X                            0.1300  0.1400 -0.0100 (VIOLATED)
_0941_/Y                             0.0500  0.0600 -0.0100 (VIOLATED)
place84/X                            0.1300  0.1350 -0.0050 (VIOLATED)
"""
    assert design_rule_violations(report) == {"max_slew_violations": 1,
                                              "max_capacitance_violations": 3,
                                              "max_fanout_violations": 0}


def test_clean_design_rules_are_zero():
    assert design_rule_violations("\n") == {"max_slew_violations": 0,
                                            "max_capacitance_violations": 0,
                                            "max_fanout_violations": 0}


def test_antenna_pins_counted():
    log = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert antenna_violations(log) == 5
    assert antenna_violations(section(TIMING_LOG, "antennas")) == 0


def test_route_violations_listed_and_counted():
    assert route_violations(DRC_REPORT, {"detailedroute__route__drc_errors": 3}) == 3


def test_clean_route_is_an_empty_report():
    assert route_violations("", {"detailedroute__route__drc_errors": 0}) == 0


def test_final_metric_read():
    assert final_metric({"finish__design__core__area": 27101.0}, "finish__design__core__area") == 27101.0


# worst in either order

@pytest.mark.parametrize("slacks, worst", [
    ((0.4, 2.1), 0.4),
    ((2.1, 0.4), 0.4),
    ((-0.3, 0.2), -0.3),
    ((0.2, -0.3), -0.3),
])
def test_worst_of_two_groups_in_either_order(slacks, worst):
    report = path("clk_logic", slacks[0]) + path("clk_fbh", slacks[1])
    assert worst_slack(report) == worst


@pytest.mark.parametrize("slacks", [(0.9, 0.2), (0.2, 0.9)])
def test_worst_of_one_group_in_either_order(slacks):
    report = path("clk_logic", slacks[0]) + path("clk_logic", slacks[1])
    assert group_slacks(report) == {"clk_logic": 0.2}


# missing or garbled

def test_empty_timing_report_fails():
    with pytest.raises(FlowError):
        worst_slack("No paths found.\n")


def test_path_without_slack_fails():
    report = path("clk_logic", 0.5).replace("slack (MET)", "")
    with pytest.raises(FlowError):
        worst_slack(report)


def test_path_without_group_fails():
    report = path("clk_logic", 0.5).replace("Path Group: clk_logic\n", "")
    with pytest.raises(FlowError):
        worst_slack(report)


def test_slack_marked_against_its_sign_fails():
    report = path("clk_logic", 0.5).replace("(MET)", "(VIOLATED)")
    with pytest.raises(FlowError):
        worst_slack(report)


@pytest.mark.parametrize("name", ["setup", "hold", "worst", "design rules", "antennas"])
def test_missing_section_fails(name):
    text = TIMING_LOG.replace(f"== {name}\n", "")
    with pytest.raises(FlowError):
        section(text, name)


def test_unclosed_section_fails():
    with pytest.raises(FlowError):
        section("== setup\n" + path("clk_logic", 0.5), "setup")


@pytest.mark.parametrize("text", [
    "",
    "worst_setup_ns = \n",
    "worst_setup_ns = x\n",
    "worst_setup_ns = inf\n",
    "worst_setup_ns = nan\n",
    "worst_setup_ns = 1.0\nworst_setup_ns = 1.0\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(FlowError):
        figure(text, "worst_setup_ns")


def test_count_must_be_whole():
    with pytest.raises(FlowError):
        figure("max_slew_violations = 1.5\n", "max_slew_violations", count=True)


def test_design_rule_line_outside_a_rule_fails():
    with pytest.raises(FlowError):
        design_rule_violations("_1041_/X    1.5000  1.7200 -0.2200 (VIOLATED)\n")


def test_garbled_design_rule_line_fails():
    with pytest.raises(FlowError):
        design_rule_violations("max slew\n\n_1041_/X    1.5000  1.72\n")


@pytest.mark.parametrize("log", [
    "",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n",
])
def test_missing_or_inconsistent_antenna_counts_fail(log):
    with pytest.raises(FlowError):
        antenna_violations(log)


@pytest.mark.parametrize("report, metrics", [
    (DRC_REPORT, {}),
    (DRC_REPORT, {"detailedroute__route__drc_errors": 2}),
    (DRC_REPORT, {"detailedroute__route__drc_errors": "3"}),
    ("", {"detailedroute__route__drc_errors": 3}),
    ("violation type: Short\nshort between nets\n", {"detailedroute__route__drc_errors": 1}),
])
def test_missing_or_garbled_route_report_fails(report, metrics):
    with pytest.raises(FlowError):
        route_violations(report, metrics)


@pytest.mark.parametrize("metrics", [{}, {"finish__design__core__area": "27101"},
                                      {"finish__design__core__area": float("nan")}])
def test_missing_or_garbled_final_metric_fails(metrics):
    with pytest.raises(FlowError):
        final_metric(metrics, "finish__design__core__area")


def test_parent_make_flags_kept_from_the_stock_flow(monkeypatch):
    import flow
    monkeypatch.setenv("FLOW_HOME", "/flow")
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setenv("MAKEFLAGS", "-j2 --jobserver-auth=3,4")
    monkeypatch.setenv("MAKELEVEL", "1")
    settings = flow.environment()
    assert "MAKEFLAGS" not in settings and "MAKELEVEL" not in settings
    assert settings["FLOW_HOME"] == "/flow"
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(FlowError):
        flow.environment()
