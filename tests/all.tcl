set here [file dirname [file normalize [info script]]]

# OPTIONS
# -file and -notfile take glob patterns and -testdir a folder, as in tcltest. -limit is the time in
# seconds that one file may take. Every other option goes to each file.
set patterns {*.test}
set excluded {}
set passed_on {}
set limit_seconds 1200
foreach {option value} $argv {
    switch -- $option {
        -file {set patterns $value}
        -notfile {set excluded $value}
        -testdir {set here [file normalize $value]}
        -limit {set limit_seconds $value}
        default {lappend passed_on $option $value}
    }
}

set files {}
foreach path [lsort [glob -nocomplain -directory $here -types f *.test]] {
    set name [file tail $path]
    set wanted 0
    foreach pattern $patterns {
        if {[string match $pattern $name]} {
            set wanted 1
        }
    }
    foreach pattern $excluded {
        if {[string match $pattern $name]} {
            set wanted 0
        }
    }
    if {$wanted} {
        lappend files $path
    }
}
if {[llength $files] == 0} {
    puts "no test file matches [join $patterns { }]"
    puts "0 passed, 1 failed, 0 skipped"
    exit 1
}

# PARALLEL RUNS
# Each file runs in a tclsh of its own, one a core and at most eight at once. coreutils timeout
# gives each a process group of its own, so a file that hangs is stopped with the simulators it
# started.
set cores 1
catch {set cores [exec nproc]}
set slots [expr {max(1, min(8, $cores))}]

set waiting $files
set running 0
set results [dict create]

proc start_next {} {
    global waiting running slots limit_seconds passed_on
    while {$running < $slots && [llength $waiting] > 0} {
        set waiting [lassign $waiting path]
        set command [list timeout --kill-after=10 $limit_seconds [info nameofexecutable] $path {*}$passed_on]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $path]
        dict set ::output $channel ""
        incr running
    }
    if {$running == 0} {
        set ::done 1
    }
}

proc collect {channel path} {
    global running
    append data [read $channel]
    dict append ::output $channel $data
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            set status "($message)"
        }
    }
    dict set ::results $path [list $status [dict get $::output $channel]]
    dict unset ::output $channel
    report $path
    incr running -1
    start_next
}

# REPORT
# A file passes when it printed its totals, ran every case it counted without failure and ended
# cleanly. Its output is shown whole when it did not.
proc totals {text name} {
    set pattern "^[string map {. \\.} $name]:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)\\s*\$"
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> total passed skipped failed]} {
            set found [list $total $passed $skipped $failed]
        }
    }
    return $found
}

proc failed_cases {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> name] && $name ni $names} {
            lappend names $name
        }
    }
    return $names
}

proc report {path} {
    lassign [dict get $::results $path] status text
    set name [file tail $path]
    set counts [totals $text $name]
    set problem ""
    if {$status eq "124" || $status eq "137"} {
        set problem "timed out after $::limit_seconds s"
    } elseif {[llength $counts] == 0} {
        set problem "printed no totals (exit status $status)"
    } elseif {$status ne "0" && [lindex $counts 3] == 0} {
        set problem "ended with exit status $status"
    }
    if {$problem ne "" || [llength $counts] == 0 || [lindex $counts 3] > 0} {
        puts "---- $name"
        puts [string trimright $text]
    }
    if {$problem ne ""} {
        puts "$name: $problem"
        lappend ::broken "$name: $problem"
    } else {
        lassign $counts total passed skipped failed
        puts "$name: $total cases, $passed passed, $skipped skipped, $failed failed"
    }
    flush stdout
}

set broken {}
set output [dict create]
start_next
if {![info exists done]} {
    vwait done
}

# CLOSING
set passed 0
set failed 0
set skipped 0
set names {}
foreach path $files {
    lassign [dict get $results $path] status text
    set name [file tail $path]
    set counts [totals $text $name]
    if {[llength $counts] == 4} {
        incr passed [lindex $counts 1]
        incr skipped [lindex $counts 2]
        incr failed [lindex $counts 3]
    }
    foreach case [failed_cases $text] {
        lappend names "$name: $case"
    }
}
foreach name $names {
    puts "FAILED $name"
}
foreach problem $broken {
    puts "FAILED $problem"
}
incr failed [llength $broken]
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
