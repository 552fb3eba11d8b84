package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set work [file join [file dirname $here] build converter_test]
source [file join $here standin_cases.tcl]

# A figure that the deck or its post printed
proc value {name figure} {
    set log [standin::log $::work $name]
    set value [bench::figure $log $figure missing]
    if {$value eq "missing"} {
        set value [bench::figure [file join [file dirname $log] post.log] $figure missing]
    }
    return $value
}

# Time of each decision trial, from the deck's "trial N input X mV decided in T ns" lines
proc trial_times {name} {
    set result [dict create]
    set log [standin::log $::work $name]
    if {![file exists $log]} {
        return $result
    }
    foreach line [split [bench::read_text $log] \n] {
        if {[regexp {^trial (\d+) input \S+ mV decided in (\S+) ns$} $line -> trial time]} {
            dict set result $trial $time
        }
    }
    return $result
}

# Decision time of latch_standin for an input in mV at its own defaults (1 ns, 0.1 V)
proc latch_ns {input_mv} {
    return [expr {log(1 + 100.0 / abs($input_mv))}]
}

proc near {value expected tolerance} {
    expr {$value ne "missing" && abs($value - $expected) <= $tolerance}
}

# CASES
# Each deck runs on the stand-in for sar_adc at typical without mismatch. converter_standin decides
# 4 ns after the clock whatever the input, latch_standin in a time that grows as the input shrinks.
set standin {xcmp top hold clk_cmp_a q qb vdd vss converter_standin delay=4n}
set latch_shifted {xcmp top hold_shifted clk_cmp_a q qb vdd vss latch_standin}
set latch_swapped {xcmp hold top clk_cmp_a q qb vdd vss latch_standin}
set shifted {xcmp top hold_shifted clk_cmp_a q qb vdd vss converter_standin delay=4n}

file delete -force $work
file mkdir $work
set cases {}
lappend cases [standin::converter_case $work decision_known decision $standin]
lappend cases [standin::converter_case $work decision_pos_slow decision $latch_shifted {vshift hold_shifted hold dc 0.5m}]
lappend cases [standin::converter_case $work decision_neg_slow decision $latch_shifted {vshift hold_shifted hold dc -0.5m}]
lappend cases [standin::converter_case $work decision_loaded decision $standin {cextra top vss 80f}]
lappend cases [standin::converter_case $work decision_swapped decision $latch_swapped]
lappend cases [standin::converter_case $work kick_known kickback $standin {xinject top clk_cmp_a vss converter_injector}]
lappend cases [standin::converter_case $work kick_reset_step kickback $standin \
    {xinject top hold clk_cmp_a vss reset_injector droop=6 step=2 hold_step=1}]
# Two clock pulses only, so the measured third one never comes
lappend cases [standin::converter_case $work kick_no_clock kickback $standin "" \
    [list {^vclk_cmp clk_cmp 0 .*$} {vclk_cmp clk_cmp 0 pwl(0 0 500n 0 500.5n {vdd} 531.25n {vdd} 531.75n 0 1.5u 0 1.5005u {vdd} 1.53125u {vdd} 1.53175u 0)}]]
lappend cases [standin::converter_case $work offset_plain offset $shifted {vshift hold_shifted hold dc 0.23m}]
lappend cases [standin::converter_case $work offset_up offset $shifted {vshift hold_shifted hold dc 2.23m}]
lappend cases [standin::converter_case $work offset_down offset $shifted {vshift hold_shifted hold dc -1.77m}]
lappend cases [standin::converter_case $work offset_outside offset $shifted {vshift hold_shifted hold dc 30m}]
standin::run $work $cases

# DECISION
test decision-known-delay {a stand-in that decides 4 ns after the clock reads 4 ns} -body {
    near [value decision_known time_ns] 4.0 0.1
} -result 1

# A 0.5 mV source in series with inn leaves 1.0 mV on one sign and 2.0 mV on the other, so each
# order of slow and fast trial is seen once, and each trial's time is the stand-in's own.
test decision-worst-positive {time_ns follows trial 3 (top above hold) when it is slower} -body {
    set times [trial_times decision_pos_slow]
    set positive [value decision_pos_slow input_pos_mv]
    set negative [value decision_pos_slow input_neg_mv]
    expr {[dict size $times] == 2 && [dict get $times 3] > [dict get $times 4]
          && [value decision_pos_slow time_ns] == [dict get $times 3]
          && [near [dict get $times 3] [latch_ns [expr {$positive - 0.5}]] 0.02]
          && [near [dict get $times 4] [latch_ns [expr {$negative - 0.5}]] 0.02]}
} -result 1

test decision-worst-negative {time_ns follows trial 4 (top below hold) when it is slower} -body {
    set times [trial_times decision_neg_slow]
    set positive [value decision_neg_slow input_pos_mv]
    set negative [value decision_neg_slow input_neg_mv]
    expr {[dict size $times] == 2 && [dict get $times 4] > [dict get $times 3]
          && [value decision_neg_slow time_ns] == [dict get $times 4]
          && [near [dict get $times 3] [latch_ns [expr {$positive + 0.5}]] 0.02]
          && [near [dict get $times 4] [latch_ns [expr {$negative + 0.5}]] 0.02]}
} -result 1

# 80 fF more on the top plate, about what extraction may add, lowers the attenuation. The step
# follows it, so at least 1.5 mV still arrives and a time is printed.
test decision-extra-parasitic {with 80 fF more on top the input still reaches 1.5 mV} -body {
    set positive [value decision_loaded input_pos_mv]
    set negative [value decision_loaded input_neg_mv]
    expr {$positive >= 1.5 && $positive < 1.53 && $negative <= -1.5 && $negative > -1.53
          && [value decision_loaded time_ns] ne "missing"}
} -result 1

test decision-swapped-inputs {a comparator of the wrong sign prints no time} -body {
    value decision_swapped time_ns
} -result missing

# KICK
# The injectors act through 20 fF on plates of 256 stand-in units and their wiring, whose bottom
# plates are ac grounds. converter_injector puts the clock's 1.2 V swing on top. The stand-in
# comparator kicks nothing itself.
set plate [standin::plate_capacitance]
set division [expr {20e-15 / ($plate + 20e-15)}]
set expected_mv [expr {1e3 * 1.2 * $division}]

test kick-known-charge {peak_mv is the injected charge over the top plate's capacitance} -body {
    near [value kick_known peak_mv] $expected_mv [expr {0.02 * $expected_mv}]
} -result 1

test kick-known-decision {the stand-in decides after the charge is in, so it sees all of it} -body {
    near [value kick_known decision_kick_mv] $expected_mv [expr {0.05 * $expected_mv}]
} -result 1

# When the clock falls the injector takes its charge back with its own 1 ns time constant, so the
# reset kick starts from the whole step and settles to 0.1 LSB after ln(step / 0.3125 mV) of it.
test kick-known-reset {reset_kick_mv is the injected step, settling with the injector's 1 ns} -body {
    set reset [value kick_known reset_kick_mv]
    set settle [value kick_known reset_settle_ns]
    set expected_ns [expr {log($expected_mv / 0.3125)}]
    expr {$reset ne "missing" && $settle ne "missing" && abs($reset - $expected_mv) < 0.15 * $expected_mv
          && abs($settle - $expected_ns) < 0.5}
} -result 1

# reset_injector: while the clock is high both plates droop by 6 V over the division, which
# returns with 0.1 ns once it falls. The fall throws top by 2 V and hold by -1 V, decaying with
# 1 ns. On top, against its settled level, that is S exp(-u/1 ns) - D exp(-u/0.1 ns) for S and D
# the throw and droop there, u from the fall. It starts at S - D, crosses zero and peaks where its
# slope is zero. Top minus hold is the two throws alone.
set droop [expr {6 * $division}]
set throw [expr {2 * $division}]
set peak_ns [expr {log(($droop / 0.1) / ($throw / 1.0)) / (1 / 0.1 - 1 / 1.0)}]
set step_mv [expr {1e3 * ($throw * exp(-$peak_ns) - $droop * exp(-$peak_ns / 0.1))}]
set start_mv [expr {1e3 * ($droop - $throw)}]

test kick-reset-past-droop {a droop above the reset step at the window's start gives the step} -body {
    set reset [value kick_reset_step reset_kick_mv]
    set settle [value kick_reset_step reset_settle_ns]
    list [expr {$start_mv > 2 * $step_mv}] [near $reset $step_mv [expr {0.03 * $step_mv}]] \
        [near $settle [expr {log(1e3 * $throw / 0.3125)}] 0.1]
} -result {1 1 1}

test kick-reset-difference {reset_diff_mv is both throws, the droop cancelling in top minus hold} -body {
    set expected [expr {1e3 * 3 * $division}]
    near [value kick_reset_step reset_diff_mv] $expected [expr {0.03 * $expected}]
} -result 1

test kick-no-third-clock {a run without the measured clock edge prints no peak} -body {
    value kick_no_clock peak_mv
} -result missing

# OFFSET
# A source in series with the stand-in's inn input sets its offset. The plain case has 0.23 mV,
# because a stand-in without offset puts exactly zero input on the comparator at a searched level
# and reads as undecided there. 2 mV more or less moves the trip point by exactly that much in the
# measured top minus hold, and 30 mV lies beyond the range that the deck searches.
set offset_plain [value offset_plain offset_mv]
set offset_up [value offset_up offset_mv]
set offset_down [value offset_down offset_mv]

test offset-known-shift-up {+2 mV in series with inn reads 2 mV higher} -body {
    expr {[near $offset_plain 0.23 0.05] && $offset_up ne "missing" && abs($offset_up - $offset_plain - 2.0) < 0.1}
} -result 1

test offset-known-shift-down {-2 mV in series with inn reads 2 mV lower} -body {
    expr {[near $offset_plain 0.23 0.05] && $offset_down ne "missing" && abs($offset_down - $offset_plain + 2.0) < 0.1}
} -result 1

test offset-outside-ramp {an offset beyond the ramp prints no figure} -body {
    value offset_outside offset_mv
} -result missing

cleanupTests
