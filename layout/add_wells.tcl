#!/usr/bin/env tclsh
# Usage: tclsh layout/add_wells.tcl EXTRACTED OUTPUT
# Magic extracts no isolbox, so the core's own extracted netlist is Magic's with the isolated well
# of every cm_switch added back: the instance and size of spice/cm_switch.spice, on the flattened
# nets that Magic names instance_node.

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv extracted output
if {$output eq ""} {
    puts stderr "usage: tclsh layout/add_wells.tcl EXTRACTED OUTPUT"
    exit 2
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The well of cm_switch: its nodes in the subcircuit and its parameters
set well ""
set ports ""
foreach line [split [read_text [file join $root spice cm_switch.spice]] \n] {
    if {[regexp {^\.subckt cm_switch (.*)$} $line -> ports]} {
        set ports [regexp -all -inline {\S+} $ports]
    }
    if {[regexp {^(xiso)\s+(\S+)\s+(\S+)\s+(\S+)\s+isolbox\s+([^;]*)} $line -> name base nwell substrate sizes]} {
        set well [list $base $nwell $substrate [string trim $sizes]]
    }
}
if {$well eq "" || $ports eq ""} {
    puts stderr "spice/cm_switch.spice: no cm_switch with an xiso isolbox"
    exit 1
}
lassign $well base nwell substrate sizes

# Instances of cm_switch in the core, with the nets on their ports
set instances {}
foreach line [split [read_text [file join $root spice sar_core.spice]] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words end] eq "cm_switch"} {
        lappend instances [lindex $words 0] [lrange $words 1 end-1]
    }
}
if {[llength $instances] == 0} {
    puts stderr "spice/sar_core.spice: no cm_switch instance"
    exit 1
}

set text [read_text $extracted]
set lines {}
foreach {instance nets} $instances {
    set nodes {}
    foreach node [list $base $nwell $substrate] {
        set index [lsearch -exact $ports $node]
        set net [expr {$index >= 0 ? [lindex $nets $index] : "${instance}_$node"}]
        if {![regexp "\[ \n\]$net\[ \n\]" $text]} {
            puts stderr "$extracted: no net $net for the well of $instance"
            exit 1
        }
        lappend nodes $net
    }
    lappend lines "X${instance}_well [join $nodes] isolbox $sizes"
}

if {![regsub {\n\.ends} $text "\n* ISOLATED WELLS, added by layout/add_wells.tcl\n[join $lines \n]\n.ends" text]} {
    puts stderr "$extracted: no .ends"
    exit 1
}
set channel [open $output w]
puts -nonewline $channel $text
close $channel
