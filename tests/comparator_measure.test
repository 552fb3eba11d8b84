package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set work [file join $root build comparator_test]

source [file join $root measure bench_copies.tcl]
namespace import bench::read_text bench::write_text

# Figures printed as "name = value"
proc printed {log} {
    return [bench::figures $log]
}

proc value {log name} {
    return [bench::figure $log $name missing]
}

# DECK VARIANTS
# A case is the product deck with its comparator instance replaced, run at typical without
# mismatch. The measurement code under test is the deck's own .control block.
proc run_case {name deck instance {extra ""}} {
    set directory [file join $::work $name]
    file delete -force $directory
    file mkdir $directory
    set text [read_text [file join $::root bench $deck.sp]]
    set replacement [string map {& \\&} $instance]
    if {$extra ne ""} {
        append replacement \n [string map {& \\&} $extra]
    }
    if {[regsub -line {^xcmp top hold clk q qb vdd 0 strongarm\s*$} $text $replacement text] != 1} {
        error "bench/$deck.sp: comparator instance not found"
    }
    write_text [file join $directory $deck.sp] $text
    set config [bench::config $directory {strongarm cdac vcm_hold} [list $deck]]
    bench::simulate $config $deck tt_1p20V_27C [file join $directory out] 0
    return [file join $directory out spec $deck tt_1p20V_27C run.log]
}

set plain {xcmp top hold clk q qb vdd 0 strongarm}
set swapped {xcmp hold top clk q qb vdd 0 strongarm}

# OFFSET
# A 2 mV source in series with the comparator's inn input moves the trip point by exactly
# 2 mV in the input that the deck measures (top minus hold), in the direction of its sign.
set offset_plain [value [run_case offset_plain comparator_offset $plain] offset_mv]
set offset_up [value [run_case offset_up comparator_offset {xcmp top hold_shifted clk q qb vdd 0 strongarm} \
    {vshift hold_shifted hold dc 2m}] offset_mv]
set offset_down [value [run_case offset_down comparator_offset {xcmp top hold_shifted clk q qb vdd 0 strongarm} \
    {vshift hold_shifted hold dc -2m}] offset_mv]
set offset_outside [value [run_case offset_outside comparator_offset {xcmp top hold_shifted clk q qb vdd 0 strongarm} \
    {vshift hold_shifted hold dc 30m}] offset_mv]

test offset-known-shift-up {+2 mV in series with inn reads 2 mV higher} -body {
    expr {abs($offset_up - $offset_plain - 2.0) < 0.1}
} -result 1

test offset-known-shift-down {-2 mV in series with inn reads 2 mV lower} -body {
    expr {abs($offset_down - $offset_plain + 2.0) < 0.1}
} -result 1

test offset-outside-ramp {an offset beyond the ramp prints no figure} -body {
    set offset_outside
} -result missing

# DECISION
set decision_plain [run_case decision_plain comparator_decision $plain]
set decision_swapped [run_case decision_swapped comparator_decision $swapped]

# A shift on inn leaves a small input on one sign and a large one on the other, so each order of
# slow and fast sign is seen once. The comparator trips about 0.5 mV above zero on the fixture, so
# the shifts are +0.5 mV (about 0.5 mV and 2.5 mV left) and -1.0 mV (about 2.0 mV and 1.0 mV).
set decision_pos_slow [run_case decision_pos_slow comparator_decision {xcmp top hold_shifted clk q qb vdd 0 strongarm} \
    {vshift hold_shifted hold dc 0.5m}]
set decision_neg_slow [run_case decision_neg_slow comparator_decision {xcmp top hold_shifted clk q qb vdd 0 strongarm} \
    {vshift hold_shifted hold dc -1m}]

test decision-both-signs {slower sign is the one printed as time_ns} -body {
    set positive [value $decision_plain time_pos_ns]
    set negative [value $decision_plain time_neg_ns]
    expr {[value $decision_plain time_ns] == max($positive, $negative) && $positive > 0.5 && $negative > 0.5}
} -result 1

test decision-worst-positive {time_ns follows the positive sign when it is slower} -body {
    set positive [value $decision_pos_slow time_pos_ns]
    set negative [value $decision_pos_slow time_neg_ns]
    expr {$positive > $negative && [value $decision_pos_slow time_ns] == $positive}
} -result 1

test decision-worst-negative {time_ns follows the negative sign when it is slower} -body {
    set positive [value $decision_neg_slow time_pos_ns]
    set negative [value $decision_neg_slow time_neg_ns]
    expr {$negative > $positive && [value $decision_neg_slow time_ns] == $negative}
} -result 1

test decision-swapped-inputs {a comparator of the wrong sign prints no time} -body {
    list [value $decision_swapped time_ns] [value $decision_swapped time_pos_ns]
} -result {missing missing}

# KICK
set kick_plain [run_case kick_plain comparator_kick $plain]
set kick_swapped [run_case kick_swapped comparator_kick $swapped]

test kick-worst-of-both {peak_mv is the larger of the two decisions} -body {
    set figures [printed $kick_plain]
    expr {[dict exists $figures peak_mv] && [dict get $figures peak_mv] > 0.5
          && abs([dict get $figures decision_kick_mv]) == max(abs([dict get $figures decision_kick_pos_mv]),
                                                              abs([dict get $figures decision_kick_neg_mv]))}
} -result 1

test kick-swapped-inputs {decisions of the wrong sign print no kick} -body {
    list [value $kick_swapped peak_mv] [value $kick_swapped decision_kick_mv]
} -result {missing missing}

cleanupTests
