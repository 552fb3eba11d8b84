package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure files.tcl]

test text-known {the whole text of a file, to its last byte} -setup {
    set path [file join $here .. build files_test.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel "threshold 0.6\nline two\n"
    close $channel
} -body {
    files::text $path log
} -result "threshold 0.6\nline two\n"

test text-missing {a missing file fails, named as what it should have been} -body {
    files::text [file join $here cases no_such.log] "waveform table"
} -returnCodes error -match glob -result {no waveform table at *no_such.log}

test text-folder {a folder is no file} -body {
    files::text [file join $here cases] log
} -returnCodes error -match glob -result {no log at *cases}

cleanupTests
