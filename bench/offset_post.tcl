#!/usr/bin/env tclsh
# Reads the offset bench's search in $SIGNOFF_DIR and prints the comparator's trip point after a low
# decision as its offset, with the search's resolution.

source [file join [file dirname [file dirname [file normalize [info script]]]] measure files.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure trip_search.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {
    set record [search::read_log [files::text [file join $env(SIGNOFF_DIR) run.log] log]]
    set slope [search::check $record]
    set low [search::trip $record after_low]
} message]} {
    puts stderr "offset: $message"
    exit 1
}

puts "slope = [format %.4f $slope]"
puts "resolution_mv = [format %.4f [expr {[dict get $low resolution] * 1e3}]]"
puts "offset_mv = [format %.4f [expr {[dict get $low trip] * 1e3}]]"
