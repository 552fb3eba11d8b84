#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure logic_measure.tcl]

set work [logic::work_folder $root logic_bench $argv]

# The model runs without a parameter file, so it is the ideal converter that the bench's
# code check assumes.
set sources [list [file join $root tb sar_ctrl_tb.sv] [file join $root model sar_adc_model.sv] \
    [file join $root rtl sar_ctrl.sv]]
if {[catch {
    set log [logic::icarus $work sar_ctrl_tb $sources]
    set counts [logic::summary $log logic_tb {failures codes inputs cycles}]
    if {[dict get $counts codes] == 0 || [dict get $counts cycles] == 0} {
        error "no code or cycle was checked"
    }
} message]} {
    puts stderr "logic bench: $message"
    exit 1
}

foreach line [split $log \n] {
    if {[string match "logic_tb: miss*" $line] || [string match "logic_tb: phase*" $line]} {
        puts $line
    }
}
puts "logic bench: [dict get $counts codes] codes of [dict get $counts inputs] inputs checked\
    over [dict get $counts cycles] cycles"
puts "failures = [dict get $counts failures]"
