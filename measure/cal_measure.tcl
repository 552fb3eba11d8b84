namespace eval cal {
    variable codes 1024
}
source [file join [file dirname [info script]] corner_runs.tcl]

# HEADER
# A corner's simulation header made a mismatch sample: every MOS, resistor, capacitor and HBT
# library section gets its _mismatch twin, and the seed option is set. With vdd or temp given, the
# supply parameter and the temperature are set too. A header without those lines fails.
proc cal::header {text seed {vdd ""} {temp ""}} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed $seed is not a whole number of at least 1"
    }
    set lines {}
    set mos 0
    set seeds 0
    set temps 0
    set supplies 0
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp -nocase {^\.lib\s+(\S+)\s+(\S+)\s*$} $line -> path section]} {
            if {[regexp {^(mos|res|cap|hbt)_} $section -> kind]} {
                if {![string match *_mismatch $section]} {
                    append section _mismatch
                }
                if {$kind eq "mos"} {
                    incr mos
                }
            }
            set line ".lib $path $section"
        } elseif {[regexp -nocase {^\.options?\s} $line] && [regexp {\mseed=\S+} $line]} {
            regsub {\mseed=\S+} $line "seed=$seed" line
            incr seeds
        } elseif {[regexp -nocase {^\.temp\s+(\S+)\s*$} $line]} {
            if {$temp ne ""} {
                set line ".temp $temp"
            }
            incr temps
        } elseif {[regexp -nocase {^\.param\s+vdd\s*=\s*\S+\s*$} $line]} {
            if {$vdd ne ""} {
                set line ".param vdd=$vdd"
            }
            incr supplies
        }
        lappend lines $line
    }
    if {$mos == 0} {
        error "no MOS model library in the header"
    }
    foreach {count what} [list $seeds "seed option" $temps ".temp line" $supplies ".param vdd line"] {
        if {$count != 1} {
            error "expected one $what in the header, found $count"
        }
    }
    return "[join $lines \n]\n"
}

# RUNS
# A deck of its own in $SIGNOFF_DIR: the title, the header's text, the netlist and a body from
# corner::deck_body. corner::finish waits for it and checks that it ran to its end.
proc cal::start {name header body} {
    global env
    foreach key {SIGNOFF_DIR SIGNOFF_NETLIST} {
        if {![info exists env($key)]} {
            error "$key is not set"
        }
    }
    set deck [file join $env(SIGNOFF_DIR) $name.sp]
    set log [file join $env(SIGNOFF_DIR) $name.log]
    set channel [open $deck w]
    puts $channel "Aubit-10 calibration run: $name"
    puts -nonewline $channel $header
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel $body
    close $channel
    return [list [open |[list ngspice -b $deck > $log 2>@1] w] $name $log]
}

# The calibration deck with its settings in place of the deck's own .param lines
proc cal::deck {settings} {
    set body [corner::deck_body bench/cal.sp]
    foreach {pattern line} [list \
            {^\.param span = \S+ bits = \S+$} ".param span = [dict get $settings span] bits = [dict get $settings bits]" \
            {^\.param search = \S+ trim_use = \S+ trim_in = \S+$} \
            ".param search = [dict get $settings search] trim_use = [dict get $settings trim_use] trim_in = [dict get $settings trim_in]"] {
        if {[regsub -line $pattern $body $line body] != 1} {
            error "bench/cal.sp: no line matching $pattern"
        }
    }
    return $body
}

# LOG
# A logic level printed at 0 V or 1 V, as a bit. Anything between fails.
proc cal::bit {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: $value"
    }
    if {$value < 0.1 && $value > -0.1} {
        return 0
    }
    if {$value > 0.9 && $value < 1.1} {
        return 1
    }
    error "$what at $value V is no logic level"
}

# Reads the calibration line (the trim lines, where low puts VREFH on a plate, so the code is their
# complement, and ready and cal_limit), the sampling line, and the search where there is one.
# Returns a dict with code, ready, limit, and, where printed, vin, low, high and search.
proc cal::read_log {text} {
    if {![regexp -line {^failed_measures (\S+)\s*$} $text -> failed]} {
        error "no count of failed measures in the log: the deck did not reach its end"
    }
    if {$failed != 0} {
        error "$failed measures found nothing in the log"
    }
    set lines [regexp -all -inline -line {^calibration .*$} $text]
    if {[llength $lines] != 1} {
        error "[llength $lines] calibration lines in the log, not one"
    }
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $words] != 13 || [lindex $words 1] ne "trim" || [lindex $words 9] ne "ready"
            || [lindex $words 11] ne "limit"} {
        error "garbled calibration line: [lindex $lines 0]"
    }
    set code 0
    foreach value [lrange $words 2 8] {
        set code [expr {2 * $code + 1 - [bit $value "a trim line"]}]
    }
    set record [dict create code $code ready [bit [lindex $words 10] ready] limit [bit [lindex $words 12] cal_limit]]

    if {[regexp -line {^sampling .*$} $text line]} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 6 || [lindex $words 1] ne "vin" || [lindex $words 3] ne "references"} {
            error "garbled sampling line: $line"
        }
        lassign [lrange $words 2 end] vin - low high
        foreach value [list $vin $low $high] {
            if {![string is double -strict $value]} {
                error "not a number in: $line"
            }
        }
        if {$high <= $low} {
            error "references out of order in: $line"
        }
        dict set record vin $vin
        dict set record low $low
        dict set record high $high
    }
    if {[regexp -line {^evaluation } $text]} {
        dict set record search [search::read_log $text]
    }
    return $record
}

# RESIDUAL
# The trip point of the low groups' level after a low decision: the middle of the highest searched
# level decided low and the lowest decided high. The array then weighs VREFH and that level
# equally, so the comparator trips where half their sum stands above the sampled input by the
# residual. Positive means the converter's transitions lie below their ideal inputs, so codes read
# high. Returns signed and resolution in LSB, and the trip level in volts.
proc cal::residual {record bits} {
    variable codes
    foreach key {vin low high search} {
        if {![dict exists $record $key]} {
            error "no [dict get {vin {sampled input} low references high references search search} $key] in the log"
        }
    }
    set search [dict get $record search]
    search::check $search
    set lsb [expr {([dict get $record high] - [dict get $record low]) / $codes}]
    lassign [search::bracket [dict get $search evaluations] after_low level] count below above
    if {$count != $bits} {
        error "$count levels searched, not $bits: the search did not end"
    }
    if {$below eq ""} {
        error "every searched level decided high: the residual lies under [format %.2f [offset $record $above]] LSB, outside the search"
    }
    if {$above eq ""} {
        error "every searched level decided low: the residual lies over [format %.2f [offset $record $below]] LSB, outside the search"
    }
    if {$below >= $above} {
        error "a level decided low lies above one decided high"
    }
    set trip [expr {($below + $above) / 2.0}]
    return [dict create signed [offset $record $trip] resolution [expr {0.5 * ($above - $below) / $lsb}] trip $trip]
}

# The input-referred offset in LSB at which the comparator trips with the low groups at level
proc cal::offset {record level} {
    variable codes
    set lsb [expr {([dict get $record high] - [dict get $record low]) / $codes}]
    return [expr {(0.5 * ([dict get $record high] + $level) - [dict get $record vin]) / $lsb}]
}

# WORST AND LARGEST
# The value of largest magnitude in a list
proc cal::worst {values} {
    if {[llength $values] == 0} {
        error "no values to take the worst of"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# From rows of {seed drift}, the seeds of the count largest drifts in magnitude, largest first
proc cal::largest {rows count} {
    if {[llength $rows] < $count} {
        error "[llength $rows] samples, fewer than $count"
    }
    foreach row $rows {
        if {[llength $row] != 2 || ![string is double -strict [lindex $row 1]]} {
            error "garbled sample row: $row"
        }
    }
    set sorted [lsort -command [list apply {{a b} {
        set difference [expr {abs([lindex $b 1]) - abs([lindex $a 1])}]
        expr {$difference > 0 ? 1 : $difference < 0 ? -1 : 0}
    }}] $rows]
    return [lmap row [lrange $sorted 0 [expr {$count - 1}]] {lindex $row 0}]
}
