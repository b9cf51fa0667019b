read_db $::env(RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
report_parasitic_annotation -report_unannotated

# a property of the worst path, read at once because the next search frees the paths
proc worst {property kind corner args} {
  set paths [find_timing_paths -path_delay $kind -scenes $corner -group_path_count 1 -sort_by_slack {*}$args]
  if {[llength $paths] == 0} { error "no $kind path at $corner $args" }
  return [get_property [lindex $paths 0] $property]
}

# worst paths at each corner
foreach corner {slow fast} {
  puts "timing $corner setup_slack_ns [worst slack max $corner]"
  puts "timing $corner hold_slack_ns [worst slack min $corner]"
  puts "timing $corner t_setup_slack_ns [worst slack max $corner -from [get_ports {t[*]}]]"
  puts "timing $corner t_hold_slack_ns [worst slack min $corner -from [get_ports {t[*]}]]"
  puts "timing $corner output_setup_slack_ns [worst slack max $corner -to [all_outputs]]"
  report_checks -path_delay max -scenes $corner -format full_clock_expanded
  report_checks -path_delay min -scenes $corner -format full_clock_expanded
  report_checks -path_delay max -scenes $corner -to [all_outputs] -format full_clock_expanded
}

report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# cells without fillers
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [$block getDefUnits]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "design cells $cells"
puts "design area_um2 $area"
