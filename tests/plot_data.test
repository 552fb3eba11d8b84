package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. plots plot_data.tcl]
set cases [file join $here cases]
set work [file join $here .. build plot_data_test]
file delete -force $work
file mkdir $work

proc case {name} {
    return [file join $::cases $name]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A linearity file of codes 1 to 254 with DNL 0.05 and INL 0.02 everywhere except the listed codes
proc linearity_file {name changes {codes {1 254}}} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel "# test input"
    lassign $codes first last
    for {set code $first} {$code <= $last} {incr code} {
        set dnl 0.05
        set inl 0.02
        if {[dict exists $changes $code]} {
            lassign [dict get $changes $code] dnl inl
        }
        puts $channel "$code $dnl $inl"
    }
    close $channel
    return $path
}

# LINEARITY
test linearity-known {worst DNL and INL are the largest magnitudes} -body {
    set rows [plotdata::read_linearity [linearity_file known {50 {-0.40 0.10} 200 {0.30 -0.25}}]]
    list [llength $rows] [format %.3f [plotdata::worst $rows 1]] [format %.3f [plotdata::worst $rows 2]]
} -result {254 0.400 0.250}

test linearity-worst-last {the same magnitudes in the other order of codes and signs} -body {
    set rows [plotdata::read_linearity [linearity_file reversed {50 {0.30 0.25} 200 {-0.40 -0.10}}]]
    list [format %.3f [plotdata::worst $rows 1]] [format %.3f [plotdata::worst $rows 2]]
} -result {0.400 0.250}

test linearity-table {one block a corner, headed by its title} -body {
    set tt [linearity_file tt {10 {0.25 0.125}}]
    set ff [linearity_file ff {20 {-0.5 0.075}}]
    set summary [plotdata::write_linearity [file join $work table.dat] [list tt=$tt ff=$ff]]
    set blocks [regexp -all -inline {code "[^\n]*} [read_file [file join $work table.dat]]]
    list $summary $blocks
} -result {{{tt: worst DNL 0.250 LSB, INL 0.125 LSB} {ff: worst DNL 0.500 LSB, INL 0.075 LSB}}\
    {{code "tt, 0.250 LSB" "tt, 0.125 LSB"} {code "ff, 0.500 LSB" "ff, 0.075 LSB"}}}

test linearity-missing-file {a missing file fails} -body {
    plotdata::read_linearity [file join $work nosuch.dat]
} -returnCodes error -match glob -result {no linearity file at *}

test linearity-short {a file that stops at code 253 fails} -body {
    plotdata::read_linearity [linearity_file short {} {1 253}]
} -returnCodes error -match glob -result {*codes 1 to 253, not 1 to 254}

test linearity-skipped-code {a file that starts at code 2 fails} -body {
    plotdata::read_linearity [linearity_file skipped {} {2 254}]
} -returnCodes error -match glob -result {*code 2 where 1 was expected}

test linearity-garbled {a value that is not a number fails} -body {
    plotdata::read_linearity [linearity_file garbled {30 {0.1 nan}}]
} -returnCodes error -match glob -result {*not a code and two numbers: 30 0.1 nan}

test linearity-two-columns {a line of two values fails} -body {
    plotdata::read_linearity [linearity_file columns {30 {0.1 ""}}]
} -returnCodes error -match glob -result {*not three values: 30 0.1}

test linearity-no-corner {a table without a corner fails} -body {
    plotdata::write_linearity [file join $work empty.dat] {}
} -returnCodes error -result {no corner given}

# DECISION SWEEP
# sweep_ok.log holds every kind of trial: timed of both signs, held after a preset of its own sign,
# and one answered with the wrong sign.
test sweep-kinds {each trial is timed, held or wrong by its input and latch states} -body {
    set result {}
    foreach record [plotdata::read_sweep [case sweep_ok.log]] {
        lassign $record trial input time status
        lappend result $trial $status
    }
    set result
} -result {3 timed 4 timed 5 held 6 timed 7 wrong 8 held 9 timed}

# sweep_ok.log has the positive magnitudes in falling order, sweep_rising.log the same trials but
# the one at 20 mV in rising order.
test sweep-sorted-falling {timed trials come out by magnitude, each sign apart} -body {
    plotdata::write_sweep [file join $work falling.dat] [list [case sweep_ok.log]]
    read_file [file join $work falling.dat]
} -result {input_mv "top above hold"
0.25 4.5
1.5 3.2
20 2.1


input_mv "top below hold"
1.5 3.3


input_mv "wrong answer, no time"
0.4 0
}

test sweep-sorted-rising {the same table from the log in the other order} -body {
    plotdata::write_sweep [file join $work rising.dat] [list [case sweep_rising.log]]
    read_file [file join $work rising.dat]
} -result {input_mv "top above hold"
0.25 4.5
1.5 3.2


input_mv "top below hold"
1.5 3.3


input_mv "wrong answer, no time"
0.4 0
}

test sweep-wrong-listed {a wrong answer is reported with its sign} -body {
    plotdata::write_sweep [file join $work listed.dat] [list [case sweep_ok.log]]
} -result {{wrong answer at -0.4 mV}}

test sweep-missing-file {a missing log fails} -body {
    plotdata::read_sweep [case nosuch.log]
} -returnCodes error -match glob -result {no sweep log at *}

test sweep-no-trials {a log without trial lines fails} -body {
    plotdata::read_sweep [case sweep_no_trials.log]
} -returnCodes error -match glob -result {*no trial lines}

test sweep-garbled {a trial line with a word for its time fails} -body {
    plotdata::read_sweep [case sweep_garbled.log]
} -returnCodes error -match glob -result {*input or time is not a number*}

test sweep-nan {a trial whose input is nan fails} -body {
    plotdata::read_sweep [case sweep_nan.log]
} -returnCodes error -match glob -result {*input or time is not a number*}

test sweep-both-high {q and qb together after a trial fail} -body {
    plotdata::read_sweep [case sweep_both_high.log]
} -returnCodes error -match glob -result {*trial 4 ends with q and qb both at 1}

test sweep-no-time {an overturned latch without a time fails} -body {
    plotdata::read_sweep [case sweep_no_time.log]
} -returnCodes error -match glob -result {*trial 4 overturned the latch but has no time}

test sweep-gap {a missing trial fails} -body {
    plotdata::read_sweep [case sweep_gap.log]
} -returnCodes error -match glob -result {*trial 5 where 4 was expected}

test sweep-one-sign {a table without a timed trial of each sign fails} -body {
    plotdata::write_sweep [file join $work one_sign.dat] [list [case sweep_one_sign.log]]
} -returnCodes error -result {no timed trial of one sign or both}

cleanupTests
