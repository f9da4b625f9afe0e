source $::env(SCRIPTS_DIR)/util.tcl

proc fail { message } {
  puts stderr "search_flow: $message"
  exit 1
}

proc finite { value } {
  expr { [string is double -strict $value] && abs($value) < 1e29 }
}

# FINAL DATABASE
# The committed SDC is read again, not the flow's rewritten copy, so the
# derates and exceptions timed here are exactly those in the repository.
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# TIMING
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if { ![finite $setup] || ![finite $hold] } {
  fail "no constrained path was timed (setup $setup, hold $hold)"
}
foreach corner $::env(CORNERS) {
  puts [format "corner %s: setup slack %.3f ns, hold slack %.3f ns" $corner \
    [sta::worst_slack -corner $corner -max] [sta::worst_slack -corner $corner -min]]
}
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ELECTRICAL AND ANTENNA
set slew [sta::max_slew_violation_count]
set capacitance [sta::max_capacitance_violation_count]
set fanout [sta::max_fanout_violation_count]
set antenna [check_antennas]
foreach count [list $slew $capacitance $fanout $antenna] {
  if { ![string is integer -strict $count] } {
    fail "a violation count could not be read"
  }
}

# CELLS
set block [ord::get_db_block]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] == "CORE_WELLTAP" } {
    continue
  }
  incr cells
  set cell_area [expr { $cell_area + [ord::dbu_to_microns [$master getWidth]] \
    * [ord::dbu_to_microns [$master getHeight]] }]
}
set die [$block getDieArea]
puts [format "cells %d, cell area %.1f um2, die %.1f um by %.1f um" $cells $cell_area \
  [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]

set output [open $::env(REPORT_FILE) w]
puts $output "max_slew $slew"
puts $output "max_capacitance $capacitance"
puts $output "max_fanout $fanout"
puts $output "antenna_nets $antenna"
puts $output "setup_slack_ns $setup"
puts $output "hold_slack_ns $hold"
puts $output "cells $cells"
puts $output "cell_area_um2 $cell_area"
close $output
