package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure run_times.tcl]
set work [file join $here .. build run_times_test]

# A run folder whose first file was written at start and whose last one seconds later
proc make_run {folder start seconds} {
    file mkdir $folder
    foreach {name offset} [list run.sp 0 run.log $seconds] {
        set path [file join $folder $name]
        close [open $path w]
        file mtime $path [expr {$start + $offset}]
    }
}

proc fresh {} {
    file delete -force $::work
    file mkdir $::work
    return $::work
}

set start 1800000000

test span-known {a log 90 s after its deck is a 90 s run} -body {
    set out [fresh]
    make_run [file join $out spec adc tt] $start 90
    runtimes::span [file join $out spec adc tt]
} -result 90

test runs-groups {spec runs and fault runs, the clean reruns left out} -body {
    set out [fresh]
    make_run [file join $out spec adc tt] $start 90
    make_run [file join $out faults tail_length run spec decision ss] $start 30
    make_run [file join $out faults clean-spec run spec adc tt] $start 600
    runtimes::runs $out
} -result {{spec adc tt 90} {{fault tail_length} decision ss 30}}

test summary-longest-both-orders {the longest run and the sum, whichever comes first} -body {
    set short {spec kickback ff 60}
    set long {spec adc ss 420}
    set one [runtimes::summary [list $short $long]]
    set two [runtimes::summary [list $long $short]]
    list [dict get $one longest] [dict get $two longest] [dict get $one total_minutes]
} -result {{spec adc ss 420} {spec adc ss 420} 8.0}

test table-minutes {one line a bench, each point with its minutes} -body {
    runtimes::table {{spec adc tt 90} {spec adc ss 420}}
} -result [list [format "%-26s %-10s %s" spec adc {tt 1.5, ss 7.0}]]

test runs-missing-folder {a missing output folder fails} -body {
    runtimes::runs [file join $work no_such]
} -returnCodes error -match glob -result {no signoff output folder at *}

test runs-empty {an output folder without runs fails} -body {
    set out [fresh]
    file mkdir [file join $out spec]
    runtimes::runs $out
} -returnCodes error -match glob -result {no run folders below *}

test span-one-file {a run folder with one file has no span} -body {
    set out [fresh]
    file mkdir [file join $out spec adc tt]
    close [open [file join $out spec adc tt run.sp] w]
    runtimes::span [file join $out spec adc tt]
} -returnCodes error -match glob -result {*holds 1 files*}

cleanupTests
