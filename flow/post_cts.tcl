# Timing repair on the built tree

# Reread the constraints, which makes the clock ideal again
read_sdc $::env(PVTMON_SDC)
set_propagated_clock [all_clocks]

# Repair setup and hold, then legalize
repair_timing_helper
detailed_placement
check_placement -verbose
