package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure adc_measure.tcl]
set cases [file join $here cases]

proc record {name} {
    return [adc::read_log [file join $::cases $name]]
}

proc table {name} {
    return [adc::compare [record $name] 8]
}

# IDEAL CONVERTER
test ideal-worked-case {6 bits, 0.4 V and 1.4 V references, 0.9 V common mode, 1.0 V in} -body {
    lassign [adc::ideal 1.0 0.4 1.4 0.9 6] code top
    list $code [format %.5f $top]
} -result {38 0.89375}

test ideal-swapped {references in swapped order fail} -body {
    adc::ideal 1.0 1.4 0.4 0.9 6
} -returnCodes error -result {references out of order: vrefl 1.4 V is not below vrefh 0.4 V}

test ideal-equal {equal references fail} -body {
    adc::ideal 0.6 0.6 0.6 0.6 8
} -returnCodes error -result {references out of order: vrefl 0.6 V is not below vrefh 0.6 V}

test ideal-bits-zero {no bits is refused, not given a code} -body {
    adc::ideal 0.6 0.2 1.0 0.6 0
} -returnCodes error -result {bits must be a positive whole number: 0}

test ideal-bits-fraction {a fractional or negative number of bits is refused} -body {
    list [catch {adc::ideal 0.6 0.2 1.0 0.6 2.5} first] $first [catch {adc::ideal 0.6 0.2 1.0 0.6 -3} second] $second
} -result {1 {bits must be a positive whole number: 2.5} 1 {bits must be a positive whole number: -3}}

test ideal-input-not-number {the argument that is no number is named} -body {
    list [catch {adc::ideal abc 0.2 1.0 0.6 8} first] $first [catch {adc::ideal 0.6 0.2 1.0 x 8} second] $second
} -result {1 {vin is not a number: abc} 1 {vcm is not a number: x}}

test ideal-ten-bits {10 bits with the same references: code of a mid-code input} -body {
    lindex [adc::ideal [expr {0.2 + 511.5 * 0.8 / 1024}] 0.2 1.0 0.6 10] 0
} -result 511

test ideal-code-centres {each mid-code input gives its own code} -body {
    set codes {}
    foreach code {5 250 42 213 85 171 127 128 0 255} {
        lappend codes [lindex [adc::ideal [expr {0.2 + ($code + 0.5) * 0.003125}] 0.2 1.0 0.6 8] 0]
    }
    set codes
} -result {5 250 42 213 85 171 127 128 0 255}

test ideal-edges {just below and at a code edge} -body {
    list [lindex [adc::ideal [expr {0.6 - 1e-6}] 0.2 1.0 0.6 8] 0] [lindex [adc::ideal [expr {0.6 + 1e-9}] 0.2 1.0 0.6 8] 0]
} -result {127 128}

test ideal-top-sign {top plate sits below VCM by the residue} -body {
    format %.6f [lindex [adc::ideal [expr {0.2 + 5.5 * 0.003125}] 0.2 1.0 0.6 8] 1]
} -result 0.598438

# CODE TABLE
test table-exact {exact log gives no error} -body {
    lindex [table adc_exact.log] 1
} -result 0

test table-exact-codes {codes read MSB first} -body {
    set measured {}
    foreach row [lindex [table adc_exact.log] 0] {
        lappend measured [lindex $row 4]
    }
    set measured
} -result {5 250 42 213 85 171 127 128}

test table-worst-1-then-2 {worst error picked when the larger comes second} -body {
    lindex [table adc_errors_1_then_2.log] 1
} -result 2

test table-worst-2-then-1 {worst error picked when the larger comes first} -body {
    lindex [table adc_errors_2_then_1.log] 1
} -result 2

# BROKEN LOGS
test table-missing-conversion {} -body {
    table adc_missing_conversion.log
} -returnCodes error -match glob -result {conversion 5 missing}

test table-undecided-bit {} -body {
    table adc_undecided_bit.log
} -returnCodes error -match glob -result {undecided bit level 0.5*}

test table-garbled-line {} -body {
    table adc_garbled_line.log
} -returnCodes error -match glob -result {garbled conversion line*}

test table-no-references {} -body {
    table adc_no_references.log
} -returnCodes error -match glob -result {no references line*}

test table-no-file {} -body {
    table adc_not_there.log
} -returnCodes error -match glob -result {no log at*}

# POWER
test power-known {1.2 uW + 2.0 uW + 0.4 uW + 0.06 uW, vrefl sinking} -body {
    format %.4f [adc::power [record adc_exact.log]]
} -result 3.6600

test power-missing-supply {} -body {
    adc::power [record adc_no_supply.log]
} -returnCodes error -match glob -result {no average current for vcm_src}

# DRIVER OVERLAPS
test overlaps-none {track, MSB trial and a period with gates between the rails} -body {
    adc::overlaps [record adc_exact.log]
} -result 0

test overlaps-counted {a group with both gates on, and a driver on while sampling} -body {
    adc::overlaps [record adc_overlaps.log]
} -result 2

test overlaps-garbled {a gate record one value short} -body {
    record adc_garbled_gates.log
} -returnCodes error -match glob -result {garbled line: gates*}

test overlaps-no-records {} -body {
    adc::overlaps [record adc_errors_1_then_2.log]
} -returnCodes error -match glob -result {no logic threshold}


# TEN BITS
test ten-bits-exact {the calibrated converter's log: exact codes, its trim code and cal_limit} -body {
    set record [adc::read_log [file join $cases adc10_exact.log] 10]
    lassign [adc::compare $record 8 10] rows worst
    list $worst [lindex $rows 1 3] [dict get $record calibration trim] [dict get $record calibration limit]
} -result {0 1002 33 0}

test ten-bits-error {a code two below its centre is an error of 2} -body {
    lindex [adc::compare [adc::read_log [file join $cases adc10_error_2.log] 10] 8 10] 1
} -result 2

test ten-bits-read-as-eight {a 10-bit conversion line read as 8 bits fails} -body {
    adc::read_log [file join $cases adc10_exact.log]
} -returnCodes error -match glob -result {garbled conversion line: conversion 1 *}

test ten-bits-garbled-calibration {a calibration line short of a trim level fails} -body {
    adc::read_log [file join $cases adc10_garbled_calibration.log] 10
} -returnCodes error -match glob -result {garbled calibration line: *}

test ten-bits-overlaps {both b9 gates on, and the b0 PMOS on while sampling, count once each} -body {
    list [adc::overlaps [adc::read_log [file join $cases adc10_exact.log] 10] 10] \
        [adc::overlaps [adc::read_log [file join $cases adc10_overlaps.log] 10] 10]
} -result {0 2}

cleanupTests
