#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure logic_measure.tcl]

if {[catch {logic::design_option $argv sar_ctrl} options]} {
    puts stderr "reset test: $options"
    exit 1
}
lassign $options design argv
set work [logic::work_folder $root ${design}_reset $argv]

if {[catch {
    set log [logic::icarus $work ${design}_reset_tb \
        [list [file join $root tb ${design}_reset_tb.sv] [file join $root rtl $design.sv]]]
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
