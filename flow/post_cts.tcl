# timing repair once the clock tree exists, with the SDC read again for its propagated clock
set ::clock_tree_built 1
read_sdc $::env(KAODS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
