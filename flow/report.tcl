# Slack, violations, area and cells of the final database at the slow and fast corners

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# slack per corner
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -corner $corner -max]]"
    puts "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -corner $corner -min]]"
}
report_checks -path_delay max -corner slow -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -corner fast -group_path_count 3 -format full_clock_expanded
check_setup -verbose

# antenna rule
puts "antenna_nets = [check_antennas]"

# logic cells, without fill, decap and tap cells
set area 0.0
set count 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    if {[regexp {__(fill|decap|tapvpwrvgnd|fakediode)_} $name]} {
        continue
    }
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
    incr count
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts "area_um2 = [format %.1f [expr {$area / double($dbu * $dbu)}]]"
puts "cell_count = $count"
