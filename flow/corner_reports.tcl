# WORST PATHS AT EACH CORNER
# One report for each check, holding the worst path of every path group at each corner in turn.
foreach {check delay} {setup max hold min} {
  set report $::env(REPORTS_DIR)/6_worst_$check.rpt
  file delete -force $report
  foreach corner $::env(CORNERS) {
    report_checks -scenes $corner -path_delay $delay -group_path_count 1 -format full -digits 4 \
      >> $report
  }
}

# TRANSMIT LINES
# The txd paths alone, whose budget counts from the ck200 edge at the port.
foreach {check delay} {setup max hold min} {
  set report $::env(REPORTS_DIR)/6_txd_$check.rpt
  file delete -force $report
  foreach corner $::env(CORNERS) {
    report_checks -to [get_ports {txd[*] dqs_txd[*]}] -scenes $corner -path_delay $delay -format full \
      -digits 4 >> $report
  }
}

# DERATE AS APPLIED
# The launch arc of the worst register path is reported twice at each corner, as the bare delay
# calculation and inside a timed path. The ratio of the two is the derate that the timer used.
set path_end [lindex [find_timing_paths -from [all_registers -clock_pins] -scenes slow \
  -path_delay max -group_path_count 1 -sort_by_slack] 0]
set launch_pins [[$path_end path] pins]
set start [lsearch -exact [lmap pin $launch_pins {get_full_name $pin}] \
  [get_full_name [get_property $path_end startpoint]]]
set output_pin [lindex $launch_pins $start]
set clock_pin [lindex $launch_pins [expr {$start + 1}]]

set report $::env(REPORTS_DIR)/6_derate.rpt
file delete -force $report
foreach {corner delay} {slow max fast min} {
  sta::redirect_file_append_begin $report
  puts "scene $corner $delay"
  report_dcalc -from $clock_pin -to $output_pin -scene $corner -$delay -digits 6
  sta::redirect_file_end
  report_checks -from $clock_pin -through $output_pin -scenes $corner -path_delay $delay \
    -format full -digits 6 >> $report
}

# ROUTE AND ANTENNA CHECKS OF THE FINAL DESIGN
check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.rpt

# CLOCK ARRIVAL AT EACH CORNER
# The mean arrival at the registers, from which the port budgets count.
source /opt/signoff/sdc.tcl
set ::clock_tree_built 1
set report [open $::env(REPORTS_DIR)/6_clock_arrival.rpt w]
foreach clock {ck100 ck200 s4_clk} {
  foreach corner $::env(CORNERS) {
    puts $report [format "%s %s %.4f" $clock $corner [mean_clock_arrival $clock $corner]]
  }
}
close $report

# SIZE
# Fill cells are the masters of class CORE SPACER. Tap cells count among the cells without fill.
set block [ord::get_db_block]
set counts [dict create cells 0 fill 0 taps 0]
set areas [dict create cells 0.0 fill 0.0]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set area [expr {[$master getWidth] * [$master getHeight] / double([$block getDbUnitsPerMicron])**2}]
  set kind [expr {[$master getType] eq "CORE_SPACER" ? "fill" : "cells"}]
  dict incr counts $kind
  dict set areas $kind [expr {[dict get $areas $kind] + $area}]
  if {[$master getType] eq "CORE_WELLTAP"} { dict incr counts taps }
}
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / double([$block getDbUnitsPerMicron])**2}]
set report [open $::env(REPORTS_DIR)/6_size.rpt w]
puts $report "cells [dict get $counts cells]"
puts $report "tap_cells [dict get $counts taps]"
puts $report "fill_cells [dict get $counts fill]"
puts $report [format "cell_area_um2 %.1f" [dict get $areas cells]]
puts $report [format "fill_area_um2 %.1f" [dict get $areas fill]]
puts $report [format "core_area_um2 %.1f" $core_area]
close $report
