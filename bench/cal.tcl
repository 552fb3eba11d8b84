#!/usr/bin/env tclsh
source [file join [file dirname [file dirname [file normalize [info script]]]] measure cal_measure.tcl]

# A nominal run at a corner gets the plain model libraries from signoff, which draw no mismatch and
# so leave nothing to calibrate. It is made the mismatch sample of this seed instead, the same
# sample at every corner. Sample runs keep their own header and seed.
set corner_seed 5

# The residual after one pass stays within a step or two of the trim (0.22 LSB a step), so the
# search spans 3.2 LSB either side in 6 bits, 0.1 LSB apart.
set settings [dict create span 5m bits 6 search 1 trim_use 0 trim_in 64]

proc fail {message} {
    puts stderr "cal bench: $message"
    exit 1
}

if {[catch {
    foreach key {SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_SEED} {
        if {![info exists env($key)]} {
            error "$key is not set"
        }
    }
    set header [files::text $env(SIGNOFF_HEADER) header]
    set seed $env(SIGNOFF_SEED)
    if {$seed eq ""} {
        set seed $corner_seed
        set header [cal::header $header $seed]
    }
    corner::finish [cal::start cal $header [cal::deck $settings]]
    set record [cal::read_log [files::text [file join $env(SIGNOFF_DIR) cal.log] log]]
    if {![dict get $record ready]} {
        error "ready was low at the first conversion's MSB trial"
    }
    set residual [cal::residual $record [dict get $settings bits]]
} message]} {
    fail $message
}

puts "seed = $seed"
puts "trim_code = [dict get $record code]"
puts "cal_limit = [dict get $record limit]"
puts "resolution_lsb = [format %.4f [dict get $residual resolution]]"
puts "residual_signed_lsb = [format %.4f [dict get $residual signed]]"
puts "residual_lsb = [format %.4f [expr {abs([dict get $residual signed])}]]"
