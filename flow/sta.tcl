# Environment: FLOW_RESULTS (folder of 6_final.odb and 6_final.spef), STA_LIBERTY, STA_SDC, STA_DRC_REPORT

read_liberty $::env(STA_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# TIMING
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SIZE
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}
set die [$block getDieArea]
puts [format "size cells %d area %.3f die %.3f" $cells $area \
  [expr {double([$die dx]) * [$die dy] / ($dbu * $dbu)}]]

# ROUTING CHECKS
check_antennas
drt::check_drc -output_file $::env(STA_DRC_REPORT)
set markers 0
foreach category [$block getMarkerCategories] {
  incr markers [$category getMarkerCount]
}
puts "drc markers $markers"
