set ::clock_tree_built 1
read_sdc $::env(TRIPLER_SDC)

# the SDC's output load is timed only once the parasitics are estimated again
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
