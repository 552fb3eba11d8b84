package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure logic_measure.tcl]
set cases [file join $here cases logic]
set work [makeDirectory logic_benches]

proc reset_counts {control {design sar_ctrl}} {
    set log [logic::icarus $::work reset_tb [list [file join $::root tb ${design}_reset_tb.sv] $control]]
    return [logic::summary $log reset_tb {checks unknown wrong}]
}

proc bench_counts {control} {
    set log [logic::icarus $::work logic_tb [list [file join $::root tb sar_ctrl_tb.sv] \
        [file join $::root model sar_adc_model.sv] $control]]
    set counts [logic::summary $log logic_tb {failures codes inputs cycles}]
    regexp {logic_tb: phase (\d+) overlap (\d+) sampling (\d+) code (\d+) missing (\d+)} $log -> \
        phase overlap sampling code missing
    return [dict merge $counts [dict create phase $phase overlap $overlap sampling $sampling code $code \
        missing $missing]]
}

# RESET TEST
test reset-clean {the control logic passes} -body {
    set counts [reset_counts [file join $root rtl sar_ctrl.sv]]
    list [expr {[dict get $counts checks] > 0}] [dict get $counts unknown] [dict get $counts wrong]
} -result {1 0 0}

test reset-floating {every output bit checked is floating} -body {
    set counts [reset_counts [file join $cases sar_ctrl_floating.sv]]
    list [expr {[dict get $counts unknown] == [dict get $counts checks]}] [dict get $counts wrong]
} -result {1 0}

test reset-valid-stuck {valid high at each of the eight reset checks} -body {
    set counts [reset_counts [file join $cases sar_ctrl_valid_stuck.sv]]
    list [dict get $counts unknown] [dict get $counts wrong]
} -result {0 8}

test reset10-clean {the 10-bit control logic passes} -body {
    set counts [reset_counts [file join $root rtl sar_ctrl10.sv] sar_ctrl10]
    list [expr {[dict get $counts checks] > 0}] [dict get $counts unknown] [dict get $counts wrong]
} -result {1 0 0}

test reset10-floating {every output bit checked is floating} -body {
    set counts [reset_counts [file join $cases sar_ctrl10_floating.sv] sar_ctrl10]
    list [expr {[dict get $counts unknown] == [dict get $counts checks]}] [dict get $counts wrong]
} -result {1 0}

test reset10-ready-stuck {ready high at the 19 reset checks, sample high at the 5 first cycles} -body {
    set counts [reset_counts [file join $cases sar_ctrl10_ready_stuck.sv] sar_ctrl10]
    list [dict get $counts unknown] [dict get $counts wrong]
} -result {0 24}

# LOGIC BENCH
test bench-clean {every input converted, one dropped by the reset late in the trials} -body {
    set counts [bench_counts [file join $root rtl sar_ctrl.sv]]
    list [dict get $counts failures] [expr {[dict get $counts inputs] - [dict get $counts codes]}]
} -result {0 1}

test bench-floating {each cycle misses the table, eight overlaps and a drive while sampling} -body {
    set counts [bench_counts [file join $cases sar_ctrl_floating.sv]]
    set cycles [dict get $counts cycles]
    list [expr {[dict get $counts phase] == $cycles}] [expr {[dict get $counts overlap] == 8 * $cycles}] \
        [expr {[dict get $counts sampling] == $cycles}] [dict get $counts code] \
        [expr {[dict get $counts missing] == [dict get $counts inputs] - 1}]
} -result {1 1 1 0 1}

removeDirectory logic_benches
cleanupTests
