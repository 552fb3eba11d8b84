package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure corner_runs.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# STAND-IN SEARCH
# The search of bench/trip_search.sv run against a comparator of known trip points: top minus hold
# is half of VREFL's distance from 0.2 V, and a decision goes high above the trip point of the
# decision held. Where q changes, the kick is the rising or falling one. Returns the deck's log.
proc emulate {trip_low trip_high both {rising -0.2e-3} {falling -0.3e-3}} {
    set lines {}
    set phase 0
    set bit 8
    set found(1) 0
    set found(3) 0
    set held 0
    set k 0
    while {$bit >= 0} {
        switch -- $phase {
            0 {set code 0}
            2 {set code 511}
            default {set code [expr {$found($phase) | (1 << $bit)}]}
        }
        set level [expr {0.168 + $code * 0.064 / 512}]
        set input [expr {0.5 * ($level - 0.2)}]
        set high [expr {$input > ($held ? $trip_high : $trip_low)}]
        set kick none
        if {$high != $held} {
            set kick [expr {$high ? $rising : $falling}]
        }
        lappend lines "evaluation $k phase $phase input $input level $level q [expr {$high ? 1.2 : 0.0}] kick $kick"
        set held $high
        incr k
        switch -- $phase {
            0 {set phase 1}
            2 {set phase 3}
            1 {
                if {!$high} {
                    set found(1) [expr {$found(1) | (1 << $bit)}]
                }
                if {$both} {
                    set phase [expr {$high ? 3 : 2}]
                } else {
                    set phase [expr {$high ? 0 : 1}]
                    incr bit -1
                }
            }
            3 {
                if {!$high} {
                    set found(3) [expr {$found(3) | (1 << $bit)}]
                }
                set phase [expr {$high ? 0 : 1}]
                incr bit -1
            }
        }
    }
    lappend lines "threshold 0.6"
    return [join $lines \n]
}

# TRIP POINTS
test trip-known {the trip point after a low decision within the search's resolution} -body {
    set record [search::read_log [emulate 0.25e-3 0.25e-3 0]]
    set low [search::trip $record after_low]
    list [near [dict get $low trip] 0.25e-3 [dict get $low resolution]] [near [dict get $low resolution] 62.5e-6 1e-9]
} -result {1 1}

test trip-negative {an offset of the other sign} -body {
    set low [search::trip [search::read_log [emulate -1.7e-3 -1.7e-3 0]] after_low]
    near [dict get $low trip] -1.7e-3 [dict get $low resolution]
} -result 1

test trip-both-orders {unequal trip points after a low and a high decision, each its own, in both orders} -body {
    set one [search::read_log [emulate 0.6e-3 -0.4e-3 1]]
    set two [search::read_log [emulate -0.4e-3 0.6e-3 1]]
    list [near [dict get [search::trip $one after_low] trip] 0.6e-3 62.5e-6] \
        [near [dict get [search::trip $one after_high] trip] -0.4e-3 62.5e-6] \
        [near [dict get [search::trip $two after_low] trip] -0.4e-3 62.5e-6] \
        [near [dict get [search::trip $two after_high] trip] 0.6e-3 62.5e-6]
} -result {1 1 1 1}

test trip-each-after-its-decision {every searched level follows a decision of its own sign} -body {
    set held 0
    set wrong 0
    foreach evaluation [dict get [search::read_log [emulate 0.3e-3 -0.3e-3 1]] evaluations] {
        set phase [dict get $evaluation phase]
        if {($phase eq "after_low" && $held) || ($phase eq "after_high" && !$held)} {
            incr wrong
        }
        set held [dict get $evaluation high]
    }
    set wrong
} -result 0

test trip-outside {a trip point above the whole search fails} -body {
    search::trip [search::read_log [emulate 20e-3 20e-3 0]] after_low
} -returnCodes error -result {every level searched after_low decided the same way: the trip point lies outside the search}

test trip-unfinished {a search cut short fails} -body {
    set text [emulate 0.25e-3 0.25e-3 0]
    set lines [split $text \n]
    search::trip [search::read_log [join [lrange $lines 2 end] \n]] after_low
} -returnCodes error -match glob -result {evaluation 2 out of order}

test trip-too-few {eight searched levels are not a finished search} -body {
    set lines [lrange [split [emulate 0.25e-3 0.25e-3 0] \n] 0 end-1]
    set kept [lrange $lines 0 end-1]
    search::trip [search::read_log [join [concat $kept {{threshold 0.6}}] \n]] after_low
} -returnCodes error -result {8 levels searched after_low, not 9: the search did not end}

test trip-crossed {a level decided low above one decided high fails} -body {
    search::trip [search::read_log [case search_crossed.log]] after_low
} -returnCodes error -result {a level searched after_low decided low above one decided high}

# CHECKS
test check-slope {half of VREFL reaches the comparator} -body {
    near [search::check [search::read_log [emulate 0.25e-3 0.25e-3 0]]] 0.5 1e-9
} -result 1

test check-forced-high {a forced low that decides high fails} -body {
    search::check [search::read_log [emulate -20e-3 -20e-3 0]]
} -returnCodes error -result {an evaluation forced_low decided the other way: the trip point lies outside the search}

test check-slope-low {a slope of a quarter fails} -body {
    search::check [search::read_log [case search_slope.log]]
} -returnCodes error -result {slope 0.250 from VREFL to the comparator is outside 0.3 to 0.7}

# KICKS
test kicks-both-signs {rising and falling kicks of the searched levels, forced ones left out} -body {
    set kicks [search::kicks [search::read_log [emulate 0.3e-3 -0.3e-3 1 -0.1e-3 -0.4e-3]]]
    list [near [dict get $kicks rising] -0.1e-3 1e-12] [near [dict get $kicks falling] -0.4e-3 1e-12]
} -result {1 1}

test kicks-one-search {with the after-low search alone no searched level falls} -body {
    dict get [search::kicks [search::read_log [emulate 0.3e-3 0.3e-3 0]]] falling
} -result {}

# LOG READING
test read-garbled-key {a line with a wrong key fails} -body {
    search::read_log "evaluation 0 phase 0 input 0.1 level 0.2 cue 0 kick none\nthreshold 0.6"
} -returnCodes error -match glob -result {garbled evaluation line: *}

test read-not-number {a value that is not a number fails} -body {
    search::read_log "evaluation 0 phase 0 input tenmv level 0.2 q 0 kick none\nthreshold 0.6"
} -returnCodes error -match glob -result {not a number in: *}

test read-undecided {q between the levels fails} -body {
    search::read_log "evaluation 0 phase 0 input 0.1 level 0.2 q 0.55 kick none\nthreshold 0.6"
} -returnCodes error -match glob -result {q undecided at 0.55 V*}

test read-unknown-phase {a phase outside 0 to 3 fails} -body {
    search::read_log "evaluation 0 phase 4 input 0.1 level 0.2 q 0 kick none\nthreshold 0.6"
} -returnCodes error -match glob -result {unknown phase 4*}

test read-no-threshold {a log without its threshold fails} -body {
    search::read_log "evaluation 0 phase 0 input 0.1 level 0.2 q 0 kick none"
} -returnCodes error -result {no threshold line in the search log}

test read-empty {a log without evaluations fails} -body {
    search::read_log "threshold 0.6"
} -returnCodes error -result {no evaluation lines in the search log}

# MODEL'S COMPARATOR FIGURES
test figures-known {both trip points, both kicks and the slope from one log} -body {
    set figures [corner::comparator_figures [emulate 0.6e-3 -0.4e-3 1 -0.1e-3 -0.4e-3]]
    list [near [dict get $figures trip_after_low] 0.6e-3 62.5e-6] [near [dict get $figures trip_after_high] -0.4e-3 62.5e-6] \
        [near [dict get $figures kick_rising] -0.1e-3 1e-12] [near [dict get $figures kick_falling] -0.4e-3 1e-12] \
        [near [dict get $figures gain] 0.5 1e-9] [expr {[dict get $figures resolution] < 70e-6}]
} -result {1 1 1 1 1 1}

test figures-one-search {a log with the after-low search alone gives no model figures} -body {
    corner::comparator_figures [emulate 0.3e-3 0.3e-3 0]
} -returnCodes error -result {0 levels searched after_high, not 9: the search did not end}

cleanupTests
