# After the clock tree: port budgets again from the registers' mean arrival, then the stock repair
set ::clock_tree_built 1
read_sdc $::env(FLASH_SDC)
estimate_parasitics -placement
repair_timing_helper
source $::env(FLASH_ROOT)/flow/tie_padding.tcl
detailed_placement
