# ==============================================================================
# timing.tcl        one corner's timing of the routed logic
# ==============================================================================

fconfigure stdout -buffering line

read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_ODB)

# The SPEF goes in ahead of the SDC. Read again after it, it crashed the
# timer, and the loads that the SDC sets later are still counted.
read_spef    $::env(TIMING_SPEF)

set ::clock_tree_built 1
source $::env(DUCQ4_SDC)
set_propagated_clock [all_clocks]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

puts "== setup"
report_checks -path_delay max -group_path_count 1 -digits 4

puts "== hold"
report_checks -path_delay min -group_path_count 1 -digits 4

puts "== worst"
puts "worst_setup_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "worst_hold_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# sta::max_fanout_violation_count crashes in this build, so fanout is read
# from the report alone.
puts "== design rules"
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "== counts"
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"

puts "== antennas"
check_antennas

puts "== end"
