# Wall time of every simulation run that signoff left in its output folders, for the CI time table.
# A run folder holds the deck or command line that signoff wrote as the run started and the logs
# written until it ended, so its wall time is the span of its files' modification times.

namespace eval runtimes {}

# Seconds between the oldest and the newest file in a run folder
proc runtimes::span {folder} {
    set times {}
    foreach path [glob -nocomplain -directory $folder -types f *] {
        lappend times [file mtime $path]
    }
    if {[llength $times] < 2} {
        error "run folder $folder holds [llength $times] files, so its span can't be told"
    }
    set times [lsort -integer $times]
    return [expr {[lindex $times end] - [lindex $times 0]}]
}

# Every run below one signoff output folder: its own rows' runs under spec/ and each fault's runs
# under faults/NAME/run/spec/. Returns a list of {group bench point seconds}, group being "spec"
# or "fault NAME".
proc runtimes::runs {out} {
    if {![file isdirectory $out]} {
        error "no signoff output folder at $out"
    }
    set groups [list spec [file join $out spec]]
    foreach fault [lsort [glob -nocomplain -directory [file join $out faults] -types d *]] {
        set name [file tail $fault]
        if {[string match clean-* $name]} {
            continue
        }
        lappend groups "fault $name" [file join $fault run spec]
    }
    set result {}
    foreach {group folder} $groups {
        foreach bench [lsort [glob -nocomplain -directory $folder -types d *]] {
            foreach point [lsort [glob -nocomplain -directory $bench -types d *]] {
                lappend result [list $group [file tail $bench] [file tail $point] [span $point]]
            }
        }
    }
    if {[llength $result] == 0} {
        error "no run folders below $out"
    }
    return $result
}

# Minutes a bench took at each point, the longest single run and the sum over runs
proc runtimes::summary {runs} {
    set longest {}
    set total 0
    foreach run $runs {
        lassign $run group bench point seconds
        set total [expr {$total + $seconds}]
        if {$longest eq "" || $seconds > [lindex $longest 3]} {
            set longest $run
        }
    }
    return [dict create longest $longest total_minutes [expr {$total / 60.0}]]
}

# Table of the runs, one line a bench: its points with their minutes
proc runtimes::table {runs} {
    set lines {}
    set rows [dict create]
    foreach run $runs {
        lassign $run group bench point seconds
        dict lappend rows [list $group $bench] "$point [format %.1f [expr {$seconds / 60.0}]]"
    }
    dict for {key points} $rows {
        lassign $key group bench
        lappend lines [format "%-26s %-10s %s" $group $bench [join $points {, }]]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh measure/run_times.tcl OUT_FOLDER ..."
        exit 1
    }
    if {[catch {
        set all {}
        foreach out $argv {
            set runs [runtimes::runs $out]
            puts "== [file tail $out]: minutes of each run"
            foreach line [runtimes::table $runs] {
                puts $line
            }
            set all [concat $all $runs]
        }
        set summary [runtimes::summary $all]
        lassign [dict get $summary longest] group bench point seconds
        puts [format "runs: %d, sum of run minutes %.1f, longest %s %s %s %.1f min" [llength $all] \
            [dict get $summary total_minutes] $group $bench $point [expr {$seconds / 60.0}]]
    } message]} {
        puts stderr "run times: $message"
        exit 1
    }
}
