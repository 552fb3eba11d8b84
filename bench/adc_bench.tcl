#!/usr/bin/env tclsh
# The converter bench at one corner: the whole converter on transistors (bench/adc.sp, with sar_ctrl
# in d_cosim) and the model at the same eight source levels. The model's parameters come from its
# own circuit runs at this corner, which run beside the converter's transient, and it uses the
# nominal array without mismatch draws.

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure corner_runs.tcl]
source [file join $here .. measure model.tcl]
source [file join $here .. measure adc_measure.tcl]

set conversions 8

proc fail {message} {
    puts stderr "adc bench: $message"
    exit 1
}

if {[catch {
    set binary [corner::model_simulator]

    # TRANSISTORS
    set job [corner::start adc [corner::deck_body bench/adc.sp]]

    # MODEL PARAMETERS
    set params [corner::parameters]
    corner::finish $job
    set record [adc::read_log [file join $env(SIGNOFF_DIR) adc.log]]
    lassign [adc::compare $record $conversions] rows worst
    set power [adc::power $record]
    set overlaps [adc::overlaps $record]

    # MODEL
    set units [concat [dict get $params units] [dict get $params fixed]]
    set sources [lmap row $rows {lindex $row 1}]
    set folder [file join $env(SIGNOFF_DIR) model]
    file mkdir $folder
    set results [model::run $binary $folder [dict get $params scalars] $units $sources]
} message]} {
    fail $message
}
corner::report $params

puts [format "%-10s %-12s %-12s %-8s %-11s %-6s %s" conversion source_v sampled_v ideal transistors model difference]
set differences {}
foreach row $rows result $results {
    lassign $row index source sampled expected measured
    set code [lindex $result 0]
    lappend differences [expr {abs($code - $measured)}]
    puts [format "%-10d %-12.7f %-12.7f %-8d %-11d %-6d %d" $index $source $sampled $expected $measured $code \
        [lindex $differences end]]
}
puts "code_error_max = $worst"
puts "power_uw = [format %.4g $power]"
puts "overlaps = $overlaps"
puts "code_diff_max = [tcl::mathfunc::max {*}$differences]"
