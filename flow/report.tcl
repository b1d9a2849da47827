# Routed timing of flash_logic at both corners, ROM line arrivals at the Gray register and the cell count
# Every result line starts with "report:"; flow/run.py reads them through python/flow_report.py.

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(ROUTED_ODB)

# Parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(ROUTED_SPEF)
read_spef $::env(ROUTED_SPEF)

set ::clock_tree_built 1
read_sdc $::env(FLASH_SDC)

# Constraint check
sta::redirect_string_begin
check_setup -verbose
set setup_text [sta::redirect_string_end]
puts $setup_text
puts "report: setup_warnings [regexp -all -line {^Warning} $setup_text]"

# Worst slack of each check at each corner, over every path group
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set ends [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1 -sort_by_slack]
        if {![llength $ends]} { error "no $check paths at $corner" }
        set worst [get_property [lindex $ends 0] slack]
        foreach end $ends { set worst [expr {min($worst, [get_property $end slack])}] }
        puts "report: slack $check $corner $worst"
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4
    }
}

# Gray register D pins by bit
set gray {}
foreach pin [all_registers -data_pins] {
    if {[get_property $pin lib_pin_name] ne "D"} continue
    if {[regexp {gray\[([0-4])\]} [get_full_name $pin] -> bit]} {
        if {[dict exists $gray $bit]} { error "two registers for gray bit $bit" }
        dict set gray $bit $pin
    }
}
if {[dict size $gray] != 5} { error "found [dict size $gray] gray register bits, expected 5" }

# Comparator k moves the code between lines k-1 and k; t[k] reaches line k and tb[k] line k-1. Each bit
# that both lines set is timed from every edge of both inputs.
for {set k 2} {$k <= 31} {incr k} {
    set shared [expr {(($k - 1) ^ (($k - 1) >> 1)) & ($k ^ ($k >> 1))}]
    for {set bit 0} {$bit < 5} {incr bit} {
        if {!(($shared >> $bit) & 1)} continue
        foreach corner {slow fast} {
            foreach port [list "t\[$k\]" "tb\[$k\]"] {
                foreach edge {rise fall} {
                    set ends [find_timing_paths -${edge}_from [get_ports $port] -to [dict get $gray $bit] \
                                  -path_delay max -scenes $corner]
                    if {[llength $ends] != 1} { error "no path from $port $edge to gray bit $bit at $corner" }
                    set arrival [expr {[[lindex $ends 0] data_arrival_time] * 1e12}]
                    puts "report: arrival $corner $k $bit [lindex [split $port {[}] 0] $edge $arrival"
                }
            }
        }
    }
}

# Cells other than fill and taps
set cells 0
set registers 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE" || [string match *decap* [$master getName]]} continue
    incr cells
    if {[$master isSequential]} { incr registers }
}
puts "report: cells $cells"
puts "report: registers $registers"
