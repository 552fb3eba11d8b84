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

# TRIAL LOGS
proc read_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test trials-read {decisions, flips and kicks of four trials} -body {
    set trials [corner::read_trials [read_case trials_ok.log]]
    list [lmap trial $trials {dict get $trial high}] [lmap trial $trials {dict get $trial flipped}] \
        [near [dict get [lindex $trials 1] kick] -0.2e-3 1e-9] [near [dict get [lindex $trials 2] kick] -0.3e-3 1e-9]
} -result {{0 1 0 1} {1 1 1 0} 1 1}

test trials-three {a log with three trials fails} -body {
    corner::read_trials [read_case trials_three.log]
} -returnCodes error -result {expected four trials, read 3}

test trials-undecided {an output between the levels fails} -body {
    corner::read_trials [read_case trials_undecided.log]
} -returnCodes error -match glob -result {output q undecided at 0.52 V*}

test trials-garbled {a line with a wrong key fails} -body {
    corner::read_trials [read_case trials_garbled.log]
} -returnCodes error -match glob -result {garbled trial line: *}

# LINE FIT
test fit-known {a known line, points in either order} -body {
    set points {{-1.0 -1.5} {1.0 2.5} {3.0 6.5}}
    list [corner::fit $points] [corner::fit [lreverse $points]]
} -result {{2.0 0.5} {2.0 0.5}}

test fit-one-level {points at one level fail} -body {
    corner::fit {{1.0 2.0} {1.0 3.0}}
} -returnCodes error -result {a line needs two different levels}

# DECK TEXT
test deck-includes {project includes written out, $ROOT replaced, the core's schematic left out} -body {
    set text [corner::bench_text tests/cases/deck_outer.sp]
    list [string match "*rinner a b 1k*" $text] [string match {*$ROOT*} $text] \
        [string match "*sar_core.spice*" $text] [string match "*simulation=\"$corner::root/build/ctrl.so\"*" $text]
} -result {1 0 0 1}

test deck-missing-include {a missing include fails} -body {
    corner::bench_text tests/cases/deck_missing.sp
} -returnCodes error -match glob -result {couldn't open*no_such.inc*}

# TRIP POINT
# A comparator of known offset and kick stands in for the circuit: top minus hold is gain times the
# step plus a fixed residual, and a trial decides high when that plus kick plus offset is positive.
# The first trial of a run sits 10 mV low, as the warm-up does.
namespace eval fake {
    variable gain 0.98
    variable residual -0.2e-3
    variable kick 0.3e-3
    variable offset 0.4e-3
    variable runs 0
}

proc fake::runner {name steps} {
    variable gain; variable residual; variable kick; variable offset; variable runs
    incr runs
    set trials {}
    set previous 0
    foreach step $steps index {0 1 2 3} {
        set diff [expr {$gain * $step + $residual - ($index == 0 ? 0.01 : 0.0)}]
        set high [expr {$diff + $kick + $offset > 0}]
        lappend trials [dict create diff $diff high $high flipped [expr {$high != $previous}] kick $kick]
        set previous $high
    }
    return $trials
}

test trip-known {the search finds the trip point and the model's offset within its resolution} -body {
    set fake::runs 0
    set result [corner::comparator 3.125e-3 4 fake::runner]
    # trip point in top-minus-hold terms is -(kick + offset) = -0.7 mV
    list [near [dict get $result trip] -0.7e-3 0.1e-3] [near [dict get $result offset] 0.4e-3 0.1e-3] \
        [near [dict get $result kick] 0.3e-3 1e-9] [near [dict get $result gain] 0.98 1e-6] $fake::runs
} -result {1 1 1 1 5}

test trip-sign {an offset of the other sign moves the trip point the other way} -body {
    set fake::offset -0.4e-3
    set result [corner::comparator 3.125e-3 4 fake::runner]
    set fake::offset 0.4e-3
    list [near [dict get $result trip] 0.1e-3 0.1e-3] [near [dict get $result offset] -0.4e-3 0.1e-3]
} -result {1 1}

test trip-outside {a trip point beyond half an LSB fails} -body {
    set fake::offset 3e-3
    catch {corner::comparator 3.125e-3 4 fake::runner} message
    set fake::offset 0.4e-3
    set message
} -match glob -result {*the trip point lies outside half an LSB}

cleanupTests
