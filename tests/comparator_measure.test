package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set work [file join [file dirname $here] build comparator_test]
source [file join $here standin_cases.tcl]

proc value {name figure} {
    return [bench::figure [standin::log $::work $name] $figure missing]
}

# Decision time of latch_standin for an input in mV at its own defaults (1 ns, 0.1 V)
proc latch_ns {input_mv} {
    return [expr {log(1 + 100.0 / abs($input_mv))}]
}

proc near {value expected tolerance} {
    expr {$value ne "missing" && abs($value - $expected) <= $tolerance}
}

# CASES
# Each deck runs on its fixture with the stand-in array and hold, at typical without mismatch.
# latch_standin decides on the input at the clock's edge, as the StrongARM does while the ramps
# move on, in a time that grows as the input shrinks.
set latch {xcmp top hold clk q qb vdd 0 latch_standin}
set latch_shifted {xcmp top hold_shifted clk q qb vdd 0 latch_standin}
set latch_swapped {xcmp hold top clk q qb vdd 0 latch_standin}

# Two injectors of 5 fF each: one couples the clock at every decision, the other only at the
# decisions of one sign, so the two kicks differ and either sign can be the larger.
proc injectors {sense} {
    return "xinject top clk 0 converter_injector coupling=5f\nxsign top hold clk 0 sign_injector coupling=5f sense=$sense"
}

file delete -force $work
file mkdir $work
set cases {}
lappend cases [standin::fixture_case $work offset_plain comparator_offset $latch_shifted {vshift hold_shifted hold dc 0}]
lappend cases [standin::fixture_case $work offset_up comparator_offset $latch_shifted {vshift hold_shifted hold dc 2m}]
lappend cases [standin::fixture_case $work offset_down comparator_offset $latch_shifted {vshift hold_shifted hold dc -2m}]
lappend cases [standin::fixture_case $work offset_outside comparator_offset $latch_shifted {vshift hold_shifted hold dc 30m}]
lappend cases [standin::fixture_case $work decision_plain comparator_decision $latch]
lappend cases [standin::fixture_case $work decision_swapped comparator_decision $latch_swapped]
lappend cases [standin::fixture_case $work decision_pos_slow comparator_decision $latch_shifted {vshift hold_shifted hold dc 0.5m}]
lappend cases [standin::fixture_case $work decision_neg_slow comparator_decision $latch_shifted {vshift hold_shifted hold dc -1m}]
lappend cases [standin::fixture_case $work kick_plain comparator_kick $latch [injectors 1]]
lappend cases [standin::fixture_case $work kick_negative comparator_kick $latch [injectors -1]]
lappend cases [standin::fixture_case $work kick_swapped comparator_kick $latch_swapped [injectors 1]]
standin::run $work $cases

# OFFSET
# A 2 mV source in series with the comparator's inn input moves the trip point by exactly
# 2 mV in the input that the deck measures (top minus hold), in the direction of its sign.
set offset_plain [value offset_plain offset_mv]
set offset_up [value offset_up offset_mv]
set offset_down [value offset_down offset_mv]

test offset-known-shift-up {+2 mV in series with inn reads 2 mV higher} -body {
    expr {[near $offset_plain 0 0.1] && $offset_up ne "missing" && abs($offset_up - $offset_plain - 2.0) < 0.1}
} -result 1

test offset-known-shift-down {-2 mV in series with inn reads 2 mV lower} -body {
    expr {[near $offset_plain 0 0.1] && $offset_down ne "missing" && abs($offset_down - $offset_plain + 2.0) < 0.1}
} -result 1

test offset-outside-ramp {an offset beyond the ramp prints no figure} -body {
    value offset_outside offset_mv
} -result missing

# DECISION
# A shift on inn leaves a small input on one sign and a large one on the other, so each order of
# slow and fast sign is seen once: +0.5 mV leaves 1.0 mV and 2.0 mV, -1.0 mV leaves 2.5 mV and
# 0.5 mV. Each time is the stand-in's own for what is left.
test decision-both-signs {slower sign is the one printed as time_ns} -body {
    set positive [value decision_plain time_pos_ns]
    set negative [value decision_plain time_neg_ns]
    expr {[value decision_plain time_ns] == max($positive, $negative) && $positive > 0.5 && $negative > 0.5
          && [near $positive [latch_ns [value decision_plain input_pos_mv]] 0.02]
          && [near $negative [latch_ns [value decision_plain input_neg_mv]] 0.02]}
} -result 1

test decision-worst-positive {time_ns follows the positive sign when it is slower} -body {
    set positive [value decision_pos_slow time_pos_ns]
    set negative [value decision_pos_slow time_neg_ns]
    expr {$positive > $negative && [value decision_pos_slow time_ns] == $positive
          && [near $positive [latch_ns [expr {[value decision_pos_slow input_pos_mv] - 0.5}]] 0.02]
          && [near $negative [latch_ns [expr {[value decision_pos_slow input_neg_mv] - 0.5}]] 0.02]}
} -result 1

test decision-worst-negative {time_ns follows the negative sign when it is slower} -body {
    set positive [value decision_neg_slow time_pos_ns]
    set negative [value decision_neg_slow time_neg_ns]
    expr {$negative > $positive && [value decision_neg_slow time_ns] == $negative
          && [near $positive [latch_ns [expr {[value decision_neg_slow input_pos_mv] + 1.0}]] 0.02]
          && [near $negative [latch_ns [expr {[value decision_neg_slow input_neg_mv] + 1.0}]] 0.02]}
} -result 1

test decision-swapped-inputs {a comparator of the wrong sign prints no time} -body {
    list [value decision_swapped time_ns] [value decision_swapped time_pos_ns]
} -result {missing missing}

# KICK
# Each injector puts 1.2 V over 5 fF on a top plate of 256 stand-in units and the fixture's
# wiring, so one decision sees one share of charge and the other two. The stand-in decides about
# 4 ns after the clock, when the injectors' 1 ns ramps are 98 % in.
set fixture [bench::read_text [file join $standin::root bench comparator_fixture.inc]]
if {![regexp -line {^cw_top top 0 ([0-9.]+)f$} $fixture -> wiring]} {
    error "bench/comparator_fixture.inc: no top-plate wiring found"
}
set share_mv [expr {1e3 * 1.2 * 5e-15 / ([standin::array_capacitance] + $wiring * 1e-15 + 10e-15)}]

proc kicks {name} {
    return [list [value $name decision_kick_pos_mv] [value $name decision_kick_neg_mv] \
        [value $name decision_kick_mv] [value $name peak_mv]]
}

test kick-worst-of-both {peak_mv is the larger of the two decisions} -body {
    lassign [kicks kick_plain] positive negative worst peak
    list [near $positive [expr {2 * $share_mv}] [expr {0.1 * $share_mv}]] \
        [near $negative $share_mv [expr {0.05 * $share_mv}]] [expr {$worst == $positive}] \
        [near $peak [expr {2 * $share_mv}] [expr {0.1 * $share_mv}]]
} -result {1 1 1 1}

test kick-worst-negative {decision_kick_mv follows the negative decision when it kicks more} -body {
    lassign [kicks kick_negative] positive negative worst peak
    list [near $positive $share_mv [expr {0.05 * $share_mv}]] \
        [near $negative [expr {2 * $share_mv}] [expr {0.1 * $share_mv}]] [expr {$worst == $negative}] \
        [near $peak [expr {2 * $share_mv}] [expr {0.1 * $share_mv}]]
} -result {1 1 1 1}

test kick-swapped-inputs {decisions of the wrong sign print no kick} -body {
    list [value kick_swapped peak_mv] [value kick_swapped decision_kick_mv]
} -result {missing missing}

cleanupTests
