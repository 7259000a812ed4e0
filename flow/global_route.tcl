# ANTENNA REPAIR
# A detailed route can put more wire on a low layer than the global route did, so diodes go in at
# 70% of each ratio limit. A few nets still fail after detailed routing. A 45% margin inserted
# more than twice the diodes, cut setup slack at slow to 0.18 ns and still left two.
repair_antennas -iterations 5 -ratio_margin 30 -diode_only
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas.log
