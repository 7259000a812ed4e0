# STAGE REPORTS
# Left off in the earlier stages. The bench reads the design size from this one.
set ::env(SKIP_REPORT_METRICS) 0
