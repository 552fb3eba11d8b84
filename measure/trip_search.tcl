# Trip points of the comparator from the offset bench's search log (bench/offset.sp): each searched
# level's top minus hold and decision, after a low and, with both searches, after a high decision.

namespace eval search {
    variable phases {0 forced_low 1 after_low 2 forced_high 3 after_high}
    variable bits 9
}

# Reads the evaluation lines, the threshold and the stop time. Returns a dict with threshold and
# evaluations, one dict an evaluation (phase, input, level, q, kick). A line of a known kind that
# does not parse fails the read.
proc search::read_log {text} {
    variable phases
    if {![regexp -line {^threshold (\S+)\s*$} $text -> half] || ![string is double -strict $half] || $half <= 0} {
        error "no threshold line in the search log"
    }
    set evaluations {}
    foreach line [regexp -all -inline -line {^evaluation .*$} $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 12 || [lmap {key value} [lrange $words 2 end] {set key}] ne {phase input level q kick}} {
            error "garbled evaluation line: $line"
        }
        set record [dict create]
        foreach {key value} [lrange $words 2 end] {
            if {$key eq "kick" && $value eq "none"} {
                dict set record kick ""
                continue
            }
            if {![string is double -strict $value]} {
                error "not a number in: $line"
            }
            dict set record $key $value
        }
        if {[lindex $words 1] != [llength $evaluations]} {
            error "evaluation [lindex $words 1] out of order"
        }
        set phase [dict get $record phase]
        if {![dict exists $phases $phase]} {
            error "unknown phase $phase in: $line"
        }
        dict set record phase [dict get $phases $phase]
        set q [dict get $record q]
        if {abs($q - $half) < 0.3 * $half} {
            error "q undecided at $q V in: $line"
        }
        dict set record high [expr {$q > $half}]
        lappend evaluations $record
    }
    if {[llength $evaluations] == 0} {
        error "no evaluation lines in the search log"
    }
    return [dict create threshold $half evaluations $evaluations]
}

# The bracket of one search (after_low or after_high): how many levels it searched, the highest
# value of key (input or level) decided low and the lowest decided high, each empty where no
# level decided that way.
proc search::bracket {evaluations which key} {
    set below ""
    set above ""
    set count 0
    foreach evaluation $evaluations {
        if {[dict get $evaluation phase] ne $which} {
            continue
        }
        incr count
        set value [dict get $evaluation $key]
        if {[dict get $evaluation high]} {
            if {$above eq "" || $value < $above} {
                set above $value
            }
        } elseif {$below eq "" || $value > $below} {
            set below $value
        }
    }
    return [list $count $below $above]
}

# Trip point of one search (after_low or after_high) in top-minus-hold volts: the middle of the
# highest searched level decided low and the lowest one decided high, with their distance as the
# resolution.
proc search::trip {record which} {
    variable bits
    lassign [bracket [dict get $record evaluations] $which input] count below above
    if {$count != $bits} {
        error "$count levels searched $which, not $bits: the search did not end"
    }
    if {$below eq "" || $above eq ""} {
        error "every level searched $which decided the same way: the trip point lies outside the search"
    }
    if {$below >= $above} {
        error "a level searched $which decided low above one decided high"
    }
    return [dict create trip [expr {($below + $above) / 2.0}] resolution [expr {$above - $below}]]
}

# Checks that each forced evaluation decided as forced, and that top minus hold follows VREFL by a
# slope near one half (the low groups weigh half the array), from the first forced low and the
# first level searched after it. Returns the slope.
proc search::check {record} {
    set forced_low ""
    set first_search ""
    foreach evaluation [dict get $record evaluations] {
        set phase [dict get $evaluation phase]
        set high [dict get $evaluation high]
        if {($phase eq "forced_low" && $high) || ($phase eq "forced_high" && !$high)} {
            error "an evaluation $phase decided the other way: the trip point lies outside the search"
        }
        if {$phase eq "forced_low" && $forced_low eq ""} {
            set forced_low $evaluation
        } elseif {$phase eq "after_low" && $forced_low ne "" && $first_search eq ""} {
            set first_search $evaluation
        }
    }
    if {$first_search eq ""} {
        error "no forced low followed by a searched level"
    }
    set levels [expr {[dict get $first_search level] - [dict get $forced_low level]}]
    if {$levels <= 0} {
        error "the searched level lies at or below the forced low"
    }
    set slope [expr {([dict get $first_search input] - [dict get $forced_low input]) / $levels}]
    if {$slope < 0.3 || $slope > 0.7} {
        error "slope [format %.3f $slope] from VREFL to the comparator is outside 0.3 to 0.7"
    }
    return $slope
}

# Mean decision-instant kick over the searched levels where q rose and where it fell, or an empty
# string where it never did. Forced evaluations lie far from the trip point and are left out.
proc search::kicks {record} {
    set rising {}
    set falling {}
    foreach evaluation [dict get $record evaluations] {
        set kick [dict get $evaluation kick]
        if {$kick eq "" || [string match forced_* [dict get $evaluation phase]]} {
            continue
        }
        if {[dict get $evaluation high]} {
            lappend rising $kick
        } else {
            lappend falling $kick
        }
    }
    set result [dict create]
    foreach {name values} [list rising $rising falling $falling] {
        dict set result $name [expr {[llength $values] ? [tcl::mathop::+ {*}$values] / double([llength $values]) : ""}]
    }
    return $result
}
