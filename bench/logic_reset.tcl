#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure logic_measure.tcl]

set work [logic::work_folder $root logic_reset $argv]

if {[catch {
    set log [logic::icarus $work sar_ctrl_reset_tb \
        [list [file join $root tb sar_ctrl_reset_tb.sv] [file join $root rtl sar_ctrl.sv]]]
    set counts [logic::summary $log reset_tb {checks unknown wrong}]
    if {[dict get $counts checks] == 0} {
        error "no output was checked"
    }
} message]} {
    puts stderr "reset test: $message"
    exit 1
}

set misses [lsearch -all -inline [split $log \n] "reset_tb: miss*"]
foreach line [lrange $misses 0 19] {
    puts $line
}
if {[llength $misses] > 20} {
    puts "reset_tb: [expr {[llength $misses] - 20}] more misses in the log"
}
puts "reset test: [dict get $counts checks] output bits checked, [dict get $counts unknown] unknown,\
    [dict get $counts wrong] off their reset value"
puts "unknown_outputs = [expr {[dict get $counts unknown] + [dict get $counts wrong]}]"
