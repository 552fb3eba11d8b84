#!/usr/bin/env tclsh

namespace eval plotdata {}
source [file join [file dirname [file dirname [file normalize [info script]]]] measure files.tcl]

proc plotdata::read_lines {path what} {
    return [split [files::text $path $what] \n]
}

# A finite decimal number; Tcl's own test would pass nan and inf
proc plotdata::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# LINEARITY
# '#' lines, then "code dnl_lsb inl_lsb" for codes 1 to 254 in order
proc plotdata::read_linearity {path} {
    set rows {}
    set expected 1
    foreach line [read_lines $path "linearity file"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 3} {
            error "$path: not three values: $line"
        }
        lassign $values code dnl inl
        if {![string is integer -strict $code] || ![number $dnl] || ![number $inl]} {
            error "$path: not a code and two numbers: $line"
        }
        if {$code != $expected} {
            error "$path: code $code where $expected was expected"
        }
        lappend rows [list $code $dnl $inl]
        incr expected
    }
    if {$expected != 255} {
        error "$path: codes 1 to [expr {$expected - 1}], not 1 to 254"
    }
    return $rows
}

# Largest magnitude in one column (1 DNL, 2 INL)
proc plotdata::worst {rows column} {
    set worst 0.0
    foreach row $rows {
        set worst [expr {max($worst, abs([lindex $row $column]))}]
    }
    return $worst
}

# One block a corner, each opened by a header row that gnuplot takes as the title
proc plotdata::write_linearity {out pairs} {
    set blocks {}
    set summary {}
    foreach pair $pairs {
        if {![regexp {^([^=]+)=(.+)$} $pair -> corner path]} {
            error "not CORNER=FILE: $pair"
        }
        set rows [read_linearity $path]
        set dnl [format %.3f [worst $rows 1]]
        set inl [format %.3f [worst $rows 2]]
        set lines [list [format {code "%s, %s LSB" "%s, %s LSB"} $corner $dnl $corner $inl]]
        foreach row $rows {
            lappend lines [join $row " "]
        }
        lappend blocks [join $lines \n]
        lappend summary "$corner: worst DNL $dnl LSB, INL $inl LSB"
    }
    if {[llength $blocks] == 0} {
        error "no corner given"
    }
    set channel [open $out w]
    puts $channel [join $blocks \n\n\n]
    close $channel
    return $summary
}

# DECISION SWEEP
# Every trial must end with q and qb apart. A trial with the right answer that started from the
# opposite one is timed; one that started from its own answer moved nothing and is held; one with
# the wrong answer is listed as such.
proc plotdata::read_sweep {path} {
    set pattern {^sweep trial (\S+) input_mv (\S+) time_ns (\S+) q_before (\S+) q_after (\S+) qb_after (\S+)$}
    set trials {}
    foreach line [read_lines $path "sweep log"] {
        set line [string trim $line]
        if {![string match "sweep trial *" $line]} {
            continue
        }
        if {![regexp $pattern $line -> trial input time before after after_b]} {
            error "$path: unreadable trial line: $line"
        }
        if {![string is integer -strict $trial]} {
            error "$path: not a trial number: $line"
        }
        foreach level [list $before $after $after_b] {
            if {$level ni {0 1}} {
                error "$path: not a logic level: $line"
            }
        }
        if {![number $input] || ![number $time]} {
            error "$path: input or time is not a number: $line"
        }
        if {$input == 0} {
            error "$path: trial $trial has no input, so it has no right answer"
        }
        if {$after == $after_b} {
            error "$path: trial $trial ends with q and qb both at $after"
        }
        set answer [expr {$input > 0 ? 1 : 0}]
        if {$after != $answer} {
            set status wrong
        } elseif {$before == $answer} {
            set status held
        } elseif {$time <= 0} {
            error "$path: trial $trial overturned the latch but has no time"
        } else {
            set status timed
        }
        lappend trials [list $trial $input $time $status]
    }
    if {[llength $trials] == 0} {
        error "$path: no trial lines"
    }
    set first [lindex $trials 0 0]
    foreach record $trials {
        if {[lindex $record 0] != $first} {
            error "$path: trial [lindex $record 0] where $first was expected"
        }
        incr first
    }
    return $trials
}

# Timed trials of every log as blocks of magnitude and time, positive inputs then negative, each
# sorted by magnitude; wrong answers go to a third block at zero time.
proc plotdata::write_sweep {out logs} {
    set positive {}
    set negative {}
    set wrong {}
    foreach log $logs {
        foreach record [read_sweep $log] {
            lassign $record trial input time status
            set magnitude [expr {abs($input)}]
            switch $status {
                timed {
                    if {$input > 0} {
                        lappend positive [list $magnitude $time]
                    } else {
                        lappend negative [list $magnitude $time]
                    }
                }
                wrong {
                    lappend wrong [list $magnitude 0 $input]
                }
            }
        }
    }
    if {[llength $positive] == 0 || [llength $negative] == 0} {
        error "no timed trial of one sign or both"
    }
    set blocks {}
    foreach rows [list $positive $negative $wrong] title {
        {"top above hold"} {"top below hold"} {"wrong answer, no time"}} {
        set lines [list "input_mv $title"]
        foreach row [lsort -real -index 0 $rows] {
            lappend lines [join [lrange $row 0 1] " "]
        }
        lappend blocks [join $lines \n]
    }
    set channel [open $out w]
    puts $channel [join $blocks \n\n\n]
    close $channel
    set summary {}
    foreach row [lsort -real -index 2 $wrong] {
        lappend summary "wrong answer at [format %.4g [lindex $row 2]] mV"
    }
    return $summary
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: plot_data.tcl linearity OUT CORNER=FILE ... | sweep OUT LOG ..."
        exit 2
    }
    set rest [lassign $argv mode out]
    if {[catch {
        switch $mode {
            linearity {set summary [plotdata::write_linearity $out $rest]}
            sweep {set summary [plotdata::write_sweep $out $rest]}
            default {error "unknown kind $mode"}
        }
    } message]} {
        puts stderr "plot data: $message"
        exit 1
    }
    foreach line $summary {
        puts $line
    }
}
