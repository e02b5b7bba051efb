# Sign-off timing of the routed sequencer at one corner, 5% derate
# Environment: FLOW_RESULTS (ORFS results folder), FLOW_CORNER, FLOW_LIBERTY, MOTNULL_SDC

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

# Design and parasitics
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(MOTNULL_SDC)
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} \
  > $::env(FLOW_REPORTS)/timing_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} \
  > $::env(FLOW_REPORTS)/timing_${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $::env(FLOW_REPORTS)/timing_${corner}_electrical.rpt

puts "setup_slack_ns_$corner = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns_$corner = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# Worst output delay from the launching edge, clock tree included. The opposite-edge
# check binds every output, so the delay is the budget less the slack.
set paths [find_timing_paths -path_delay max -to [all_outputs] -group_path_count 1 -sort_by_slack]
if {[llength $paths] == 0} {
  error "no timing path to the outputs"
}
set output_slack [get_property [lindex $paths 0] slack]
puts "output_delay_ns_$corner = [format %.4f [expr {$::env(MOTNULL_SEQ_DELAY) - $output_slack}]]"

# Size, once
if {$corner == "slow"} {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set core [$block getCoreArea]
  set area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
  set cells 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] == "CORE_WELLTAP" || [$master isEndCap]} {
      continue
    }
    if {[string match *decap* [$master getName]] || [string match *tapvpwrvgnd* [$master getName]]} {
      continue
    }
    incr cells
  }
  puts "core_area_um2 = [format %.1f $area]"
  puts "std_cells = $cells"
}
