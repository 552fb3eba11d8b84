#!/usr/bin/env tclsh
# Reads the adc10 bench's log in $SIGNOFF_DIR and prints the calibration, the code table, the worst
# code error, the power of the analog supplies and references, and the count of driver overlaps.

source [file join [file dirname [file dirname [file normalize [info script]]]] measure adc_measure.tcl]

set bits 10
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {
    set record [adc::read_log [file join $env(SIGNOFF_DIR) run.log] $bits]
    if {![dict exists $record calibration]} {
        error "no calibration line"
    }
    lassign [adc::compare $record 8 $bits] rows worst
    set power [adc::power $record]
    set overlaps [adc::overlaps $record $bits]
} message]} {
    puts stderr "adc10 code table: $message"
    exit 1
}

set calibration [dict get $record calibration]
puts [format "ready at %.3f us" [expr {[dict get $calibration ready] * 1e6}]]
puts [format "%-10s %-12s %-12s %-8s %-8s %s" conversion source_v sampled_v expected measured error]
foreach row $rows {
    lassign $row index source sampled expected measured error
    puts [format "%-10d %-12.7f %-12.7f %-8d %-8d %d" $index $source $sampled $expected $measured $error]
}
puts "trim_code = [dict get $calibration trim]"
puts "cal_limit = [dict get $calibration limit]"
puts "code_error_max = $worst"
puts "power_uw = [format %.4g $power]"
puts "overlaps = $overlaps"
