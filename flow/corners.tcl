# Timing and power at one corner

# load one Liberty corner and the routed block
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# extract with the corner's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)

set report [open $::env(FLOW_REPORT) w]
puts $report "corner $::env(FLOW_CORNER)"
puts $report "liberty [file tail $::env(FLOW_LIB)]"
puts $report "rc [file tail $::env(FLOW_RCX)]"

# find the worst slack of each check
proc worst_slack {delay roles} {
    set worst ""
    set count 0
    foreach path_end [find_timing_paths -path_delay $delay -group_path_count 10000 -endpoint_path_count 1] {
        if {[$path_end check_role] ni $roles} continue
        incr count
        set slack [get_property $path_end slack]
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    return [list $worst $count]
}

foreach {name delay roles} {
    setup max {setup {output setup}}
    hold min {hold {output hold}}
    recovery max {recovery}
    removal min {removal}
} {
    lassign [worst_slack $delay $roles] slack count
    if {$count == 0} {
        puts $report "${name}_checks 0"
        continue
    }
    puts $report [format "%s_slack_ns %.4f" $name $slack]
    puts $report "${name}_checks $count"
}

# count the reset pins
# rst_n itself is untimed, so it must reach no endpoint but the two reset flops.
set async_pins [all_registers -async_pins]
set raw_reset_pins [get_fanout -from [get_ports rst_n] -endpoints_only -flat]
set timed_reset_pins 0
foreach pin $async_pins {
    if {$pin ni $raw_reset_pins} { incr timed_reset_pins }
}
puts $report "async_pins [llength $async_pins]"
puts $report "raw_reset_pins [llength $raw_reset_pins]"
puts $report "timed_reset_pins $timed_reset_pins"

# count slew, capacitance and fanout violations
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [sta::redirect_string_end]
puts $report "electrical_violations [regexp -all -line {\(VIOLATED\)} $electrical]"

# check the constraints
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
set problems [string trim [sta::redirect_string_end]]
puts $report "setup_problems [llength [split $problems \n]]"
if {$problems ne ""} { puts $report $problems }

# count cells and area
set cells 0
set cell_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set die [[ord::get_db_block] getDieArea]
puts $report "cells $cells"
puts $report [format "cell_area_um2 %.1f" $cell_area]
puts $report [format "die_um %.2f %.2f" [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]

# report power at 4 MHz
# rdy toggles as its clock, cmp changes on half of the decisions and the tester pins hold still.
set_power_activity -input -activity 0.0
set_power_activity -input_ports [get_ports cmp] -activity 0.5 -duty 0.5
sta::redirect_string_begin
report_power
set power [sta::redirect_string_end]
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power -> total]} {
    error "report_power gave no total"
}
puts $report [format "power_w %.4e" $total]

# keep the worst paths
puts $report "\nworst paths"
sta::redirect_string_begin
report_checks -path_delay max -group_path_count 2 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 2 -fields {slew cap fanout} -digits 3
puts $report [sta::redirect_string_end]
puts $report $power
close $report
