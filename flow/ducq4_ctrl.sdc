# ==============================================================================
# ducq4_ctrl.sdc        timing constraints of the control logic
# ==============================================================================

source /opt/signoff/sdc.tcl

set io_delay_max   2.0
set io_delay_min   0.1
set crossing_bound 5.0

# An exception whose pins match nothing would widen to every path from its
# clock, so each list must find pins.
proc synchronizer_inputs {patterns} {
  set found {}
  foreach pattern $patterns {
    set pins [get_pins $pattern]
    if {![llength $pins]} { error "no synchronizer input matches $pattern" }
    lappend found {*}$pins
  }
  return $found
}

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# clk_logic: the fastest reference, 128.125 MHz, halved by tspc2
create_clock -name clk_logic -period 15.61 [get_ports clk_logic]

# clk_fbh is fb halved, so it is fastest while the search tries the top band.
# That band reaches 4.861 GHz at fast (bench osc), 75.9 MHz or 13.17 ns after
# the divide by 64, and 13.0 ns is taken to keep a little margin over it.
create_clock -name clk_fbh   -period 13.00 [get_ports clk_fbh]

create_clock -name reg_clk   -period 10.00 [get_ports reg_clk]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The 5% derates of the timing that judges the flow are set here too, so
# that its repairs see them.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set reg_inputs   [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set reg_outputs  [get_ports {reg_rdata[*]}]
set loop_outputs [get_ports {hold en band[*] lock lol}]
set reset_input  [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The kit's Liberty sets no fanout limit, and the timer crashes on a fanout
# check without one.
set_max_fanout 20 [current_design]

set at_reg   [at_mean_arrival reg_clk]
set at_logic [at_mean_arrival clk_logic]

set_input_delay  {*}$at_reg   -max $io_delay_max $reg_inputs
set_input_delay  {*}$at_reg   -min $io_delay_min $reg_inputs
set_output_delay {*}$at_reg   -max $io_delay_max $reg_outputs
set_output_delay {*}$at_reg   -min 0.0           $reg_outputs

set_input_delay  {*}$at_logic -max $io_delay_max $reset_input
set_input_delay  {*}$at_logic -min $io_delay_min $reset_input
set_output_delay {*}$at_logic -max $io_delay_max $loop_outputs
set_output_delay {*}$at_logic -min 0.0           $loop_outputs

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# Every crossing ends on the first flop of a two-flop synchronizer and keeps a
# bound of half the shortest period, so a Gray count or a status bit lands
# well inside one cycle of either clock. Hold has no meaning across them.

# rst_n is asynchronous and reaches only the three reset synchronizers.
set_max_delay $crossing_bound -ignore_clock_latency -from $reset_input
set_false_path -hold -from $reset_input

# Register controls are static bits and a toggle, each synchronized alone.
set ctrl_sync [synchronizer_inputs {u_ctrl_sync.stage*/D}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks reg_clk] -to $ctrl_sync
set_false_path -hold -from [get_clocks reg_clk] -to $ctrl_sync

# The edge counts are Gray coded, and the stall is one bit.
set fbh_sync [synchronizer_inputs {u_edges.u_rise_sync.stage*/D u_edges.u_fall_sync.stage*/D u_stall_sync.stage*/D}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks clk_fbh] -to $fbh_sync
set_false_path -hold -from [get_clocks clk_fbh] -to $fbh_sync

# The watchdog's heartbeat and lol are single bits.
set watchdog_sync [synchronizer_inputs {u_watchdog.u_sync.stage*/D}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks clk_logic] -to $watchdog_sync
set_false_path -hold -from [get_clocks clk_logic] -to $watchdog_sync

# Status is read bit by bit, and a read during a change can mix old and new.
set status_sync [synchronizer_inputs {u_regs.u_sync.stage*/D}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks {clk_logic clk_fbh}] -to $status_sync
set_false_path -hold -from [get_clocks {clk_logic clk_fbh}] -to $status_sync

# The watchdog's stall forces lock and lol without a clk_logic edge, because
# that is the clock which has stopped.
set stall_flags [get_ports {lock lol}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks clk_fbh] -to $stall_flags
set_false_path -hold -from [get_clocks clk_fbh] -to $stall_flags
