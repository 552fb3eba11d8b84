package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set work [file join [file dirname $here] build runner_test]
file delete -force $work
file mkdir $work

# Writes the test files given as name and body into a folder of their own, runs the runner on
# them, and returns its exit status and output.
proc run_files {folder files args} {
    set directory [file join $::work $folder]
    file mkdir $directory
    foreach {name body} $files {
        set channel [open [file join $directory $name] w]
        puts $channel "package require tcltest\nnamespace import tcltest::*\n$body"
        close $channel
    }
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::here all.tcl] -testdir $directory {*}$args 2>@1} \
            output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

proc closing {output} {
    return [lindex [split [string trimright $output] \n] end]
}

set passing {
test one {} {expr {1 + 1}} 2
test two {} {expr {2 + 2}} 4
cleanupTests
}
set failing {
test good {} {expr {1 + 1}} 2
test wrong-sum {} {expr {1 + 1}} 3
cleanupTests
}

test runner-passing {cases of several files add up and the runner exits cleanly} -body {
    lassign [run_files passing [list a.test $passing b.test $passing]] status output
    list $status [closing $output]
} -result {0 {4 passed, 0 failed, 0 skipped}}

test runner-failed-case {a failed case is named and fails the run} -body {
    lassign [run_files failed [list a.test $passing b.test $failing]] status output
    list $status [regexp -line {^FAILED b\.test: wrong-sum$} $output] [closing $output]
} -result {1 1 {3 passed, 1 failed, 0 skipped}}

test runner-skipped {cases that an option leaves out count as skipped} -body {
    lassign [run_files skipped [list a.test $passing] -match one] status output
    list $status [closing $output]
} -result {0 {1 passed, 0 failed, 1 skipped}}

test runner-one-file {-file runs only the files that match} -body {
    lassign [run_files one [list a.test $passing b.test $failing] -file a.test] status output
    list $status [closing $output]
} -result {0 {2 passed, 0 failed, 0 skipped}}

test runner-crash {a file that stops with an error fails the run} -body {
    lassign [run_files crash [list a.test $passing b.test "test first {} {expr 1} 1\nerror garbled\ncleanupTests"]] \
        status output
    list $status [regexp -line {^FAILED b\.test: printed no totals \(exit status 1\)$} $output] [closing $output]
} -result {1 1 {2 passed, 1 failed, 0 skipped}}

test runner-no-totals {a file that prints no totals fails the run} -body {
    lassign [run_files silent [list a.test $passing b.test "exit 0"]] status output
    list $status [regexp -line {^FAILED b\.test: printed no totals \(exit status 0\)$} $output] [closing $output]
} -result {1 1 {2 passed, 1 failed, 0 skipped}}

test runner-time-out {a file that takes longer than the limit fails the run} -body {
    lassign [run_files slow [list a.test $passing b.test "after 20000\ncleanupTests"] -limit 2] status output
    list $status [regexp -line {^FAILED b\.test: timed out after 2 s$} $output] [closing $output]
} -result {1 1 {2 passed, 1 failed, 0 skipped}}

test runner-no-files {a pattern that matches no file fails the run} -body {
    lassign [run_files none [list a.test $passing] -file nothing.test] status output
    list $status [closing $output]
} -result {1 {0 passed, 1 failed, 0 skipped}}

cleanupTests
