# Routed logic at one Liberty corner

# Load the routed database with one corner's Liberty
foreach lib $::env(FLOW_LIBS) {
    read_liberty $lib
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Report the worst paths for the log
report_units
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print slack in seconds, whatever the Liberty's time unit
puts "setup_slack_s = [sta::worst_slack_cmd max]"
puts "hold_slack_s = [sta::worst_slack_cmd min]"

# Print power at the reference rate and the areas
set_power_activity -input -activity 0.1
report_power
set block [ord::get_db_block]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set die [$block getDieArea]
puts "die_area_um2 = [expr {double([$die dx]) * [$die dy] / $units / $units}]"
set cells 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE_SPACER" && ![string match DECAP* [$master getName]]} {
        set cells [expr {$cells + double([$master getWidth]) * [$master getHeight] / $units / $units}]
    }
}
puts "cell_area_um2 = $cells"
