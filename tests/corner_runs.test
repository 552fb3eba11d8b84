package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure corner_runs.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# SPICE NUMBERS
test value-suffixes {scale suffixes, meg before milli} -body {
    list [corner::value 1.5p] [corner::value 2meg] [corner::value 3m] [corner::value 5.5u] [corner::value 4e-15]
} -result {1.5e-12 2000000.0 0.003 5.5e-6 4e-15}

test value-garbled {a word that is not a number fails} -body {
    corner::value tenf
} -returnCodes error -result {not a SPICE number: tenf}

# EXTRACTED ARRAY
test array-units {units by group, ring dummies and other subcircuits left out} -body {
    set units [dict get [corner::read_array [case core_array.spice]] units]
} -result {{1 5.0 5.0} {1 5.0 5.0} {0 4.0 4.0} {8 4.0 4.0}}

test array-coupling {wiring from top to a group, in either node order} -body {
    set coupling [dict get [corner::read_array [case core_array.spice]] coupling]
    list [near [dict get $coupling 1] 3e-15 1e-21] [near [dict get $coupling 0] 0.5e-15 1e-21] [dict exists $coupling 8]
} -result {1 1 0}

test array-parasitic {wiring from top to other nets, nothing else} -body {
    near [dict get [corner::read_array [case core_array.spice]] parasitic] 13e-15 1e-21
} -result 1

test array-missing-file {a missing netlist fails} -body {
    corner::read_array [case no_such.spice]
} -returnCodes error -match glob -result {no netlist at *}

test array-garbled {a capacitor without a number fails} -body {
    corner::read_array [case core_array_garbled.spice]
} -returnCodes error -result {not a SPICE number: tenf}

test array-no-cell {a netlist without the core fails} -body {
    corner::read_array [case core_array.spice] nosuch
} -returnCodes error -match glob -result {no subcircuit nosuch in *}

test array-no-units {a core without units fails} -body {
    corner::read_array [case core_array_no_units.spice]
} -returnCodes error -result {no array units in sar_core}

# DECK TEXT
test deck-includes {project includes written out, $ROOT replaced, the core's schematic left out} -body {
    set text [corner::bench_text tests/cases/deck_outer.sp]
    list [string match "*rinner a b 1k*" $text] [string match {*$ROOT*} $text] \
        [string match "*sar_core.spice*" $text] [string match "*simulation=\"$corner::root/build/ctrl.so\"*" $text]
} -result {1 0 0 1}

test deck-missing-include {a missing include fails} -body {
    corner::bench_text tests/cases/deck_missing.sp
} -returnCodes error -match glob -result {couldn't open*no_such.inc*}

# REFERENCES
proc parameters_with {vrefl vrefh} {
    set saved [array get ::env SIGNOFF_*]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env [list SIGNOFF_NETLIST [case core_array.spice] SIGNOFF_VREFL $vrefl SIGNOFF_VREFH $vrefh \
        SIGNOFF_VCM 0.6]
    set code [catch {corner::parameters} result]
    foreach key {SIGNOFF_NETLIST SIGNOFF_VREFL SIGNOFF_VREFH SIGNOFF_VCM} {
        unset -nocomplain ::env($key)
    }
    array set ::env $saved
    return -code $code $result
}

test parameters-swapped {swapped references stop the parameters before any circuit run} -body {
    parameters_with 1.0 0.2
} -returnCodes error -result {references out of order or not numbers: vrefl 1.0, vrefh 0.2}

test parameters-in-order {references in order pass on to the first circuit run} -body {
    parameters_with 0.2 1.0
} -returnCodes error -result {SIGNOFF_DIR is not set}

test parameters-equal {} -body {
    parameters_with 0.6 0.6
} -returnCodes error -result {references out of order or not numbers: vrefl 0.6, vrefh 0.6}

test parameters-garbled {} -body {
    parameters_with 0.2 1.0V
} -returnCodes error -result {references out of order or not numbers: vrefl 0.2, vrefh 1.0V}

cleanupTests
