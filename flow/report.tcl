# Timing and checks of the routed sequencer at one Liberty corner (scripts/flow.sh runs it once a corner)
set results $::env(FLOW_RESULTS)

define_corners $::env(FLOW_CORNER)
read_liberty -corner $::env(FLOW_CORNER) $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# 5% derate on cells and wires
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}

report_parasitic_annotation -report_unannotated
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4

# max_fanout_violation_count crashes in this OpenROAD unless a fanout check has run first
report_check_types -max_slew -max_capacitance -max_fanout -violators

set unplaced 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![$inst isPlaced]} {
    incr unplaced
  }
}
set placement_failed [catch {check_placement -verbose} message]
set antenna [check_antennas]

puts "flow corner $::env(FLOW_CORNER)"
puts [format "flow setup_slack_ns %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "flow hold_slack_ns %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]
puts "flow max_slew [sta::max_slew_violation_count]"
puts "flow max_capacitance [sta::max_capacitance_violation_count]"
puts "flow max_fanout [sta::max_fanout_violation_count]"
puts "flow unplaced $unplaced"
puts "flow placement_check $placement_failed"
puts "flow antenna $antenna"
