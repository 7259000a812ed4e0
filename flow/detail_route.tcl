# ANTENNA REPAIR
# The route above took the stored access points, which the diodes inserted here lack, so each
# route after a repair computes pin access itself.
set reroute_args [lsearch -all -inline -not -exact $::all_args -no_pin_access]
set passes 0
while {[check_antennas] && $passes < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
  repair_antennas
  detailed_route {*}$reroute_args
  incr passes
}
