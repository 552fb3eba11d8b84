package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set work [file join [file dirname $here] build plot_benches_test]
source [file join $here standin_cases.tcl]
source [file join $standin::root plots plot_data.tcl]

proc figure {folder name} {
    return [bench::figure [file join $folder run.log] $name missing]
}

# CASES
# Each deck runs on the stand-in for sar_adc at typical without mismatch, and the decision sweep
# whole at its part 0.
set standin {xcmp top hold clk_cmp_a q qb vdd vss converter_standin delay=4n}
set swapped {xcmp hold top clk_cmp_a q qb vdd vss converter_standin delay=4n}

file delete -force $work
file mkdir $work
set cases {}
lappend cases [standin::converter_case $work evaluation_known evaluation $standin \
    {xinject top clk_cmp_a vss converter_injector}]
lappend cases [standin::converter_case $work evaluation_swapped evaluation $swapped]
standin::run $work $cases "" evaluation
set cases {}
lappend cases [standin::converter_case $work sweep_known decision_sweep $standin]
lappend cases [standin::converter_case $work sweep_swapped decision_sweep $swapped]
standin::run $work $cases part=0 sweep

set evaluation [standin::run_folder $work evaluation_known]
set evaluation_swapped [standin::run_folder $work evaluation_swapped]
set sweep [standin::run_folder $work sweep_known]
set sweep_swapped [standin::run_folder $work sweep_swapped]

# EVALUATION
# The injector puts 20 fF times the 1.2 V clock swing onto the top plate, as in the kickback
# bench's own test.
set plate [standin::plate_capacitance]
set expected_mv [expr {1e3 * 1.2 * 20e-15 / ($plate + 20e-15)}]

proc window {folder} {
    set path [file join $folder evaluation.dat]
    if {![file exists $path]} {
        return {}
    }
    set rows {}
    foreach line [lrange [split [string trim [bench::read_text $path]] \n] 1 end] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    return $rows
}

test evaluation-window {the window runs from 3 ns before the clock to 5 ns after it falls} -body {
    set rows [window $evaluation]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    expr {[llength $rows] > 50 && $first > -3.6 && $first < -2.4 && $last > 35.0 && $last < 37.0}
} -result 1

test evaluation-known-delay {q rises 4 ns after the clock in the written window} -body {
    set rising missing
    foreach row [window $evaluation] {
        lassign $row time top hold clock q qb
        if {$time > 0 && $q > 0.6} {
            set rising $time
            break
        }
    }
    expr {$rising ne "missing" && abs($rising - 4.0) < 0.3}
} -result 1

test evaluation-known-charge {the written top plate carries the injected kick against hold} -body {
    set rows [window $evaluation]
    set start [expr {[lindex $rows 0 1] - [lindex $rows 0 2]}]
    set largest 0.0
    foreach row $rows {
        lassign $row time top hold
        if {$time > 0 && $time < 31} {
            set largest [expr {max($largest, $top - $hold - $start)}]
        }
    }
    set input [figure $evaluation input_mv]
    expr {abs($largest - $expected_mv) < 0.15 * $expected_mv
          && $input ne "missing" && abs($start - $input) < 0.01}
} -result 1

test evaluation-swapped {a comparator of the wrong sign writes no waveforms} -body {
    list [file exists [file join $evaluation_swapped evaluation.dat]] [figure $evaluation_swapped peak_mv]
} -result {0 missing}

# DECISION SWEEP
# Part 0 holds the 1.5 mV pair and the magnitudes 0.2, 0.97, 4.69 and 22.72 mV, each with its
# presets, and every input arrives on its target.
test sweep-known {timed trials read the stand-in's 4 ns, and each input arrives on its target} -body {
    set result {}
    foreach record [plotdata::read_sweep [file join $sweep run.log]] {
        lassign $record trial input time status
        lappend result $trial $status [format %.2f $input]
        if {$status eq "timed" && abs($time - 4.0) > 0.3} {
            lappend result "time $time"
        }
    }
    set result
} -result [list 3 timed 1.50 4 timed -1.50 5 held -10.00 6 timed 0.20 7 held 10.00 8 timed -0.20 \
    9 held -10.00 10 timed 0.97 11 held 10.00 12 timed -0.97 13 held -10.00 14 timed 4.69 \
    15 held 10.00 16 timed -4.69 17 held -10.00 18 timed 22.72 19 held 10.00 20 timed -22.72]

test sweep-swapped {a comparator of the wrong sign gives wrong answers and no table} -body {
    set statuses {}
    foreach record [plotdata::read_sweep [file join $sweep_swapped run.log]] {
        lappend statuses [lindex $record 3]
    }
    list [lsort -unique $statuses] [catch {plotdata::write_sweep [file join $::work swapped.dat] \
        [list [file join $sweep_swapped run.log]]}]
} -result {wrong 1}

cleanupTests
