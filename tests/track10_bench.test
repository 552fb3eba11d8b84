package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set work [file join [file dirname $here] build track10_test]
source [file join $here standin_cases.tcl]

# A figure that the deck printed
proc value {name figure} {
    bench::figure [standin::log $::work $name] $figure missing
}

proc near {value expected tolerance} {
    expr {$value ne "missing" && abs($value - $expected) <= $tolerance}
}

# Error in LSB of a plate that tracks 0.8 V with time constant tau (ns) for 281.25 ns, plus an
# offset (mV) of the level it settles to
proc error_lsb {tau {offset_mv 0}} {
    expr {abs($offset_mv * 1e-3 + 0.8 * exp(-281.25 / $tau)) / 0.78125e-3}
}

# The deck with the stand-in in place of sar_adc10 and sar_core10, the stand-in changed by edits
# (pattern and replacement pairs) and the deck by deck_edits
proc track_case {name {edits {}} {deck_edits {}}} {
    set directory [standin::folder $::work $name]
    set text [bench::read_text [file join $standin::cases track10_standin.spice]]
    foreach {pattern replacement} $edits {
        set text [standin::replace_line $text $pattern $replacement tests/cases/track10_standin.spice]
    }
    set converter [file join $directory sar_adc10.spice]
    bench::write_text $converter $text

    set product [file join $standin::root bench track10.sp]
    set text [bench::read_text $product]
    set text [standin::replace_line $text {^\.include \$ROOT/spice/sar_adc10\.spice[ \t]*$} \
        [standin::include $converter] bench/track10.sp]
    set text [standin::replace_line $text {^\.include \$ROOT/spice/sar_core10\.spice[ \t]*$} "" bench/track10.sp]
    foreach {pattern replacement} $deck_edits {
        set text [standin::replace_line $text $pattern $replacement bench/track10.sp]
    }
    standin::write_deck [file join $directory track10.sp] $text $product
    return [list $name [file join $directory track10.sp]]
}

# CASES
# Every plate settles with 25 ns unless a case slows one to 30 ns or offsets the level on one side.
set up {v=v(vin, vss) + 0.05m*u(v(vin, vss) - 0.6)}
set down {v=v(vin, vss) + 0.05m*u(0.6 - v(vin, vss))}
file delete -force $work
file mkdir $work
set cases {}
lappend cases [track_case plain]
lappend cases [track_case slow_first {{^xp9 .*$} {xp9 drive b9 sample dvdd vss plate_standin tau=30n}}]
lappend cases [track_case slow_last {{^xpd .*$} {xpd drive bd sample dvdd vss plate_standin tau=30n}}]
lappend cases [track_case worse_up [list {^bdrive drive vss v=v\(vin, vss\)$} "bdrive drive vss $up"]]
lappend cases [track_case worse_down [list {^bdrive drive vss v=v\(vin, vss\)$} "bdrive drive vss $down"]]
lappend cases [track_case no_plate {{^xp5 .*$} {xp5 drive b5_elsewhere sample dvdd vss plate_standin tau=25n}}]
lappend cases [track_case no_sampling {} {{^vsample_top sample_top 0 .*$} {vsample_top sample_top 0 {vdd}}}]
standin::run $work $cases

# KNOWN ERRORS
test track-plain {every plate 25 ns: 0.8 V exp(-11.25) in LSB} -body {
    near [value plain error_lsb] [error_lsb 25] 0.001
} -result 1

test track-slow-first {a slow b9 sets the figure} -body {
    near [value slow_first error_lsb] [error_lsb 30] 0.002
} -result 1

test track-slow-last {a slow dummy, the last plate read, sets the figure} -body {
    near [value slow_last error_lsb] [error_lsb 30] 0.002
} -result 1

# A plate that settles 0.05 mV above the source on one side of mid-range: the hop that ends there
# approaches from below (up) or above (down), so the two offsets give different worsts.
test track-worse-up {the hop up sets the figure when it ends off the source} -body {
    expr {[near [value worse_up error_lsb] [error_lsb 25 -0.05] 0.002]
          && [error_lsb 25 -0.05] > 2 * [error_lsb 25]}
} -result 1

test track-worse-down {the hop down sets the figure when it ends off the source} -body {
    expr {[near [value worse_down error_lsb] [error_lsb 25 0.05] 0.002]
          && [error_lsb 25 0.05] > [error_lsb 25 -0.05] + 0.02}
} -result 1

# FAILURES
test track-no-plate {a plate that the deck cannot read gives no figure} -body {
    value no_plate error_lsb
} -result missing

test track-no-sampling-instant {a run without the sampling instants gives no figure} -body {
    value no_sampling error_lsb
} -result missing

cleanupTests
