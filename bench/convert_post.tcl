#!/usr/bin/env tclsh
# Checks the input and corner that make sim was given, and reads the convert bench's log in
# $SIGNOFF_DIR: the measured code beside the ideal one.

source [file join [file dirname [file dirname [file normalize [info script]]]] measure adc_measure.tcl]

namespace eval convert {}

# CORNERS
# Name and supply of every [[corner]] table in a limits file
proc convert::corners {path} {
    set text [files::text $path "limits file"]

    set corners [dict create]
    set inside 0
    foreach line [concat [split $text \n] {[end]}] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                if {$name eq "" || ![string is double -strict $vdd]} {
                    error "corner without a name or a supply in $path"
                }
                dict set corners $name $vdd
            }
            set inside [expr {$line eq {[[corner]]}}]
            set name ""
            set vdd ""
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]*)"} $line -> value]} {
            set name $value
        } elseif {$inside && [regexp {^vdd\s*=\s*([^\s#]+)} $line -> value]} {
            set vdd $value
        }
    }
    if {[dict size $corners] == 0} {
        error "no corners in $path"
    }
    return $corners
}

# INPUT CHECK
# A plain number of volts from 0 V to the corner's supply. Returns the supply.
proc convert::check {vin corner limits} {
    set corners [convert::corners $limits]
    if {![dict exists $corners $corner]} {
        error "CORNER=$corner is not a corner of the converter: one of [join [dict keys $corners] {, }]"
    }
    set vdd [dict get $corners $corner]
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $vin]} {
        error "VIN=$vin is not a number of volts (for example VIN=0.537)"
    }
    if {$vin < 0 || $vin > $vdd} {
        error "VIN=$vin lies outside 0 V to the supply of $corner ($vdd V)"
    }
    return $vdd
}

# CODE
# The one conversion of the log as input at the source and at the sampling gates, ideal code and
# measured code
proc convert::result {log {bits 8}} {
    set record [adc::read_log $log $bits]
    lassign [adc::compare $record 1 $bits] rows
    lassign [lindex $rows 0] index source sampled expected measured
    return [list $source $sampled $expected $measured]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[lindex $argv 0] eq "check"} {
        if {[llength $argv] != 3 && [llength $argv] != 4} {
            puts stderr "usage: convert_post.tcl check VIN CORNER ?LIMITS?"
            exit 1
        }
        lassign $argv - vin corner limits
        if {$limits eq ""} {
            set limits signoff/sar_adc.limits.toml
        }
        if {[catch {convert::check $vin $corner [file join $root $limits]} message]} {
            puts stderr "make sim: $message"
            exit 1
        }
        exit 0
    }

    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 1
    }
    # The number of bits, 8 unless given
    set bits [expr {[llength $argv] > 0 ? [lindex $argv 0] : 8}]
    if {![string is integer -strict $bits] || $bits < 1} {
        puts stderr "convert: the number of bits is not a positive whole number: $bits"
        exit 1
    }
    if {[catch {convert::result [file join $env(SIGNOFF_DIR) run.log] $bits} result]} {
        puts stderr "convert: $result"
        exit 1
    }
    lassign $result source sampled expected measured
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "-"}]
    puts [format "%-14s %-10s %-10s %-6s %s" corner input_v sampled_v ideal measured]
    puts [format "%-14s %-10.6f %-10.6f %-6d %d" $corner $source $sampled $expected $measured]
    puts "code = $measured"
    puts "ideal_code = $expected"
}
