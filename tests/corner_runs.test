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

# TRIP POINTS
# A comparator of known offset and kicks stands in for the circuit: top minus hold is gain times the
# step plus a fixed residual, and a trial decides high when that plus the offset plus the kick of
# the decision it may overturn is positive, the rising kick after a low decision and the falling
# kick after a high one. Its trip points are then -(offset + rising) after a low decision and
# -(offset + falling) after a high one. The first trial of a run sits 10 mV low, as the warm-up
# does, and a trial where q stays reads no kick, as in the circuit.
namespace eval fake {
    variable gain 0.98
    variable residual -0.2e-3
    variable rising 0.3e-3
    variable falling 0.3e-3
    variable offset 0.4e-3
    variable runs 0
    variable levels {}
}

proc fake::runner {name steps} {
    variable gain; variable residual; variable rising; variable falling; variable offset
    variable runs; variable levels
    incr runs
    lappend levels $steps
    set trials {}
    set previous 0
    foreach step $steps index {0 1 2 3} {
        set diff [expr {$gain * $step + $residual - ($index == 0 ? 0.01 : 0.0)}]
        set high [expr {$diff + $offset + ($previous ? $falling : $rising) > 0}]
        set flipped [expr {$high != $previous}]
        set kick [expr {$flipped ? ($high ? $rising : $falling) : 0.0}]
        lappend trials [dict create diff $diff high $high flipped $flipped kick $kick]
        set previous $high
    }
    return $trials
}

proc fake::search {offset rising falling} {
    set saved [list $fake::offset $fake::rising $fake::falling]
    lassign [list $offset $rising $falling] fake::offset fake::rising fake::falling
    set fake::runs 0
    set fake::levels {}
    set code [catch {corner::comparator 3.125e-3 4 fake::runner} result]
    lassign $saved fake::offset fake::rising fake::falling
    return -code $code $result
}

# Each trip point within half the resolution of its own known value, and a resolution that tells
# a hysteresis of 0.6 mV from none.
proc trips_near {result low high} {
    set tolerance [expr {[dict get $result resolution] / 2.0 + 1e-12}]
    list [near [dict get $result trip_after_low] $low $tolerance] \
        [near [dict get $result trip_after_high] $high $tolerance] [expr {[dict get $result resolution] < 0.2e-3}]
}

test trip-known {the search finds the trip point within its resolution, and the kick} -body {
    set result [fake::search 0.4e-3 0.3e-3 0.3e-3]
    list {*}[trips_near $result -0.7e-3 -0.7e-3] [near [dict get $result kick_rising] 0.3e-3 1e-9] \
        [near [dict get $result kick_falling] 0.3e-3 1e-9] [near [dict get $result gain] 0.98 1e-6] $fake::runs
} -result {1 1 1 1 1 1 5}

test trip-sign {an offset of the other sign moves the trip point the other way} -body {
    trips_near [fake::search -0.4e-3 0.3e-3 0.3e-3] 0.1e-3 0.1e-3
} -result {1 1 1}

test trip-outside {a trip point beyond half an LSB fails} -body {
    catch {fake::search 3e-3 0.3e-3 0.3e-3} message
    set message
} -match glob -result {*the trip point lies outside half an LSB}

test trip-kicks-differ {kicks of opposite signs give two trip points, five runs in all} -body {
    set result [fake::search 0.4e-3 0.3e-3 -0.3e-3]
    list {*}[trips_near $result -0.7e-3 -0.1e-3] [near [dict get $result kick_rising] 0.3e-3 1e-9] \
        [near [dict get $result kick_falling] -0.3e-3 1e-9] $fake::runs
} -result {1 1 1 1 1 5}

test trip-kicks-differ-swapped {the same kicks the other way round swap the trip points} -body {
    set result [fake::search 0.4e-3 -0.3e-3 0.3e-3]
    list {*}[trips_near $result -0.1e-3 -0.7e-3] [near [dict get $result kick_rising] -0.3e-3 1e-9] \
        [near [dict get $result kick_falling] 0.3e-3 1e-9] $fake::runs
} -result {1 1 1 1 1 5}

test trip-kicks-unequal {kicks of one sign and unequal size, each trip point its own} -body {
    list [trips_near [fake::search 0 0.2e-3 0.9e-3] -0.2e-3 -0.9e-3] \
        [trips_near [fake::search 0 0.9e-3 0.2e-3] -0.9e-3 -0.2e-3]
} -result {{1 1 1} {1 1 1}}

test trip-search-levels {both searches share each run: warm-up, after low, half an LSB, after high} -body {
    fake::search 0.4e-3 0.3e-3 -0.3e-3
    lmap run $fake::levels {lmap step $run {format %.5f [expr {$step * 1e3}]}}
} -result {{-3.12500 -1.56250 1.56250 -1.56250} {-3.12500 0.00000 1.56250 0.00000} {-3.12500 -0.78125 1.56250 0.78125} {-3.12500 -0.39062 1.56250 0.39062} {-3.12500 -0.58594 1.56250 0.19531}}

test trip-high-above {a trip point after a high decision beyond half an LSB fails} -body {
    fake::search 0.4e-3 0.3e-3 -2.5e-3
} -returnCodes error -result {at half an LSB after a high decision search run 1 decided low: the trip point lies outside half an LSB}

test trip-high-below {a trip point after a high decision below minus half an LSB fails} -body {
    fake::search 0.4e-3 0.3e-3 2.5e-3
} -returnCodes error -result {at -1.562 mV after a high decision the comparator decided 1, not 0: the trip point lies outside half an LSB}

test trip-near-edge {trip points near half an LSB: the last run closes the bracket after a high decision} -body {
    set result [fake::search -1.25e-3 0 0]
    set last [lindex $fake::levels end 1]
    list [format %.5f [expr {$last * 1e3}]] {*}[lrange [trips_near $result 1.25e-3 1.25e-3] 0 1] \
        [expr {[dict get $result resolution] > 0.3e-3}] $fake::runs
} -result {1.56250 1 1 1 5}

test trip-no-kick-falling {a search where q never falls fails} -body {
    proc fake::stuck {name steps} {
        lmap trial [fake::runner $name $steps] {dict set trial flipped [dict get $trial high]}
    }
    corner::comparator 3.125e-3 4 fake::stuck
} -returnCodes error -result {no trial where q went down}

test trip-no-search {no search run leaves the bracket after a high decision open} -body {
    corner::comparator 3.125e-3 0 fake::runner
} -returnCodes error -match glob -result {no trial after a high decision went high*}

# REFERENCES
proc parameters_with {vrefl vrefh} {
    set saved [array get ::env SIGNOFF_*]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env [list SIGNOFF_NETLIST [case core_array.spice] SIGNOFF_VREFL $vrefl SIGNOFF_VREFH $vrefh \
        SIGNOFF_VCM 0.6]
    set code [catch {corner::parameters 4} result]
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
