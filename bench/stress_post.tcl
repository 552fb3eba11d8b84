#!/usr/bin/env tclsh
# Reads the stress bench's waveforms in $SIGNOFF_DIR and prints the largest voltage across any two
# terminals of every device of both top-plate switches and of the comparator's input pair.

source [file join [file dirname [file dirname [file normalize [info script]]]] measure stress_measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}

# The warm-up conversion starts from an unsettled state, so the count begins with its track phase.
set start 0.6e-6
set root [file normalize [file join [file dirname [info script]] ..]]
set switch_ports {vcm v(vcm) en v(xadc.sample_top_a) vdd v(vdd) vss 0}
set pair_ports {inp v(xadc.top) inn v(xadc.hold) vdd v(vdd) vss 0}

if {[catch {
    set columns [stress::read_table [file join $env(SIGNOFF_DIR) stress.dat]]
    set switch [stress::devices [file join $root spice cm_switch.spice] cm_switch]
    set pair [stress::devices [file join $root spice strongarm.spice] strongarm {xm_in[pn]*}]
    set rows [concat \
        [stress::worst $columns xadc.xcore.xsw_top_ [dict merge $switch_ports {top v(xadc.top)}] $switch $start] \
        [stress::worst $columns xadc.xcore.xsw_hold_ [dict merge $switch_ports {top v(xadc.hold)}] $switch $start] \
        [stress::worst $columns xadc.xcore.xcmp_ $pair_ports $pair $start]]
} message]} {
    puts stderr "stress: $message"
    exit 1
}

set worst 0.0
foreach row $rows {
    lassign $row device volts a b time
    puts [format "%-34s %.4f V between %s and %s at %.4g s" $device $volts $a $b $time]
    set worst [expr {max($worst, $volts)}]
}
puts "max_v = [format %.4f $worst]"
