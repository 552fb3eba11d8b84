package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure cal_measure.tcl]

proc case {name} {
    files::text [file join $::here cases $name] "test case"
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# STAND-IN LOG
# The calibration deck's log against a converter of known residual: references 0.2 V and 1.0 V,
# vin 0.6 V, so the comparator goes high where half of VREFH plus the level stands more than the
# residual above vin. Top minus hold follows the level at 0.47. The search takes bits from a
# level spanning 0.2 V plus and minus span in 512 steps, as bench/cal_search.sv does.
proc emulate {residual_lsb {bits 6} {span 5e-3} {trim {0 1 1 1 0 0 0}}} {
    set lsb [expr {0.8 / 1024}]
    set residual [expr {$residual_lsb * $lsb}]
    set lines [list "calibration trim $trim ready 1 limit 0" "sampling vin 0.6 references 0.2 1.0"]
    set phase 0
    set bit 8
    set found 0
    set k 0
    while {1} {
        set code [expr {$phase == 0 ? 0 : $found | (1 << $bit)}]
        set level [expr {0.2 - $span + 2 * $span * $code / 512.0}]
        set high [expr {0.5 * (1.0 + $level) - 0.6 > $residual}]
        set input [expr {0.47 * ($level - 0.2 - 2 * $residual)}]
        lappend lines "evaluation $k phase $phase input $input level $level q [expr {$high ? 1.2 : 0.0}] kick none"
        incr k
        if {$phase == 0} {
            set phase 1
            continue
        }
        if {!$high} {
            set found [expr {$found | (1 << $bit)}]
        }
        set phase [expr {$high ? 0 : 1}]
        if {$bit + $bits <= 9} {
            break
        }
        incr bit -1
    }
    lappend lines "threshold 0.6" "stopped 3.0e-06" "failed_measures 0"
    return [join $lines \n]
}

# RESIDUAL
test residual-known {a residual of 1.3 LSB within half the search's resolution, which is 0.1 LSB} -body {
    set result [cal::residual [cal::read_log [emulate 1.3]] 6]
    list [near [dict get $result signed] 1.3 [expr {[dict get $result resolution] / 2 + 1e-9}]] \
        [near [dict get $result resolution] 0.1 1e-6]
} -result {1 1}

test residual-negative {a residual of the other sign keeps its sign} -body {
    set result [cal::residual [cal::read_log [emulate -0.83]] 6]
    near [dict get $result signed] -0.83 0.05
} -result 1

test residual-sweep-search {the sweep's wider search in 8 bits finds 7.4 LSB within 0.04 LSB} -body {
    set result [cal::residual [cal::read_log [emulate 7.4 8 16e-3]] 8]
    list [near [dict get $result signed] 7.4 0.04] [near [dict get $result resolution] 0.08 1e-6]
} -result {1 1}

test residual-above {a residual above the search fails and says where it lies} -body {
    cal::residual [cal::read_log [emulate 4.0]] 6
} -returnCodes error -match glob -result {every searched level decided low: the residual lies over 3.1* LSB, outside the search}

test residual-below {a residual below the search fails on the forced low evaluations} -body {
    cal::residual [cal::read_log [emulate -4.0]] 6
} -returnCodes error -match glob -result {*forced_low decided the other way*}

test residual-short {a search with fewer levels than its bits fails} -body {
    cal::residual [cal::read_log [emulate 1.3 5]] 6
} -returnCodes error -result {5 levels searched, not 6: the search did not end}

test residual-no-sampling {a log without the sampling line gives no residual} -body {
    set text [regsub -line {^sampling .*$} [emulate 1.3] ""]
    cal::residual [cal::read_log $text] 6
} -returnCodes error -result {no sampled input in the log}

# CALIBRATION LINE
test code-complement {the code is the complement of the trim lines, t6 first} -body {
    list [dict get [cal::read_log [emulate 0 6 5e-3 {0 1 1 1 0 0 0}]] code] \
        [dict get [cal::read_log [emulate 0 6 5e-3 {1 0 0 0 0 0 1}]] code]
} -result {71 62}

test code-garbled {a calibration line with a trim line missing fails} -body {
    cal::read_log [case cal_garbled_calibration.log]
} -returnCodes error -match glob -result {garbled calibration line:*}

test code-between {a trim line between the logic levels fails} -body {
    cal::read_log [case cal_trim_between.log]
} -returnCodes error -result {a trim line at 0.5 V is no logic level}

test log-failed-measure {a measure that found nothing fails the log} -body {
    cal::read_log [case cal_failed_measure.log]
} -returnCodes error -result {1 measures found nothing in the log}

test log-cut-short {a log that stops before its end fails} -body {
    cal::read_log [case cal_cut_short.log]
} -returnCodes error -match glob -result {no count of failed measures*}

test log-missing {a missing log fails} -body {
    files::text [file join $here cases cal_none.log] log
} -returnCodes error -match glob -result {no log at *}

# HEADER
test header-nominal {a nominal header gets the mismatch libraries and the seed, and keeps the diodes} -body {
    set text [cal::header [case cal_header_nominal.spice] 17]
    list [regexp -all -line {_mismatch$} $text] [regexp -line {dio_ss$} $text] \
        [regexp -line {^\.option seed=17 } $text] [regexp -line {^\.temp -40$} $text]
} -result {5 1 1 1}

test header-sample {a sample header keeps its libraries once, with the seed set} -body {
    set text [cal::header [case cal_header_sample.spice] 2]
    list [regexp -all {_mismatch_mismatch} $text] [regexp -all -line {_mismatch$} $text] \
        [regexp -line {^\.option seed=2 } $text]
} -result {0 5 1}

test header-ends {supply and temperature set for the far end of the range} -body {
    set text [cal::header [case cal_header_nominal.spice] 3 1.32 105]
    list [regexp -line {^\.param vdd=1.32$} $text] [regexp -line {^\.temp 105$} $text] \
        [regexp -line {^\.param vdd=1.08$} $text] [regexp -line {^\.param vrefh=1.0$} $text]
} -result {1 1 0 1}

test header-no-temp {a header without its temperature fails} -body {
    cal::header [case cal_header_no_temp.spice] 3 1.32 105
} -returnCodes error -result {expected one .temp line in the header, found 0}

test header-no-mos {a header without MOS models fails} -body {
    cal::header [case cal_header_no_mos.spice] 3
} -returnCodes error -result {no MOS model library in the header}

test header-seed {a seed that is no whole number fails} -body {
    cal::header [case cal_header_nominal.spice] ""
} -returnCodes error -match glob -result {seed * is not a whole number*}

# DECK SETTINGS
test deck-settings {the run's settings replace the deck's own} -body {
    set body [cal::deck [dict create span 16m bits 8 search 0 trim_use 1 trim_in 71]]
    list [regexp -line {^\.param span = 16m bits = 8$} $body] \
        [regexp -line {^\.param search = 0 trim_use = 1 trim_in = 71$} $body] \
        [regexp -line {^echo run_complete$} $body]
} -result {1 1 1}

# WORST AND LARGEST
test worst-both-orders {the value of largest magnitude, in either order} -body {
    list [cal::worst {0.21 -0.43 0.3}] [cal::worst {0.3 -0.43 0.21}] [cal::worst {-0.1 0.12}]
} -result {-0.43 -0.43 0.12}

test worst-empty {no values fail} -body {
    cal::worst {}
} -returnCodes error -result {no values to take the worst of}

test largest-both-orders {the two seeds of largest drift, largest first, in either order} -body {
    set rows {{1 0.12} {2 -0.51} {3 0.33} {4 -0.05}}
    list [cal::largest $rows 2] [cal::largest [lreverse $rows] 2]
} -result {{2 3} {2 3}}

test largest-garbled {a row without a number fails} -body {
    cal::largest {{1 0.12} {2 nan?}} 1
} -returnCodes error -result {garbled sample row: 2 nan?}

test largest-too-few {fewer samples than asked fail} -body {
    cal::largest {{1 0.12}} 2
} -returnCodes error -result {1 samples, fewer than 2}

cleanupTests
