# Code extraction for the converter benches and the ideal converter they are held to.

namespace eval adc {}

# IDEAL CONVERTER
# Binary search against an ideal array with a = 1. A trial bit is kept when the input is at or above
# the DAC level, so the code is floor((vin - vrefl) / lsb) inside the range. Returns the code and the
# top plate after the last trial.
proc adc::ideal {vin vrefl vrefh vcm bits} {
    set full [expr {1 << $bits}]
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set vdac [expr {$vrefl + ($vrefh - $vrefl) * $trial / double($full)}]
        if {$vin >= $vdac} {
            set code $trial
        }
    }
    set vdac [expr {$vrefl + ($vrefh - $vrefl) * $code / double($full)}]
    return [list $code [expr {$vcm + $vdac - $vin}]]
}

# LOG READING
# Conversion lines carry the input at the source and at the sampling gates, then the code bits as
# bridged levels (0 V or 1 V), MSB first.
proc adc::read_log {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set conversions [dict create]
    set references {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            conversion {
                if {[llength $words] != 15 || [lindex $words 2] ne "source" || [lindex $words 4] ne "sampled"
                        || [lindex $words 6] ne "bits"} {
                    error "garbled conversion line: $line"
                }
                set index [lindex $words 1]
                if {![string is integer -strict $index] || [dict exists $conversions $index]} {
                    error "bad or repeated conversion number: $line"
                }
                set levels [lrange $words 7 end]
                foreach value [concat [lindex $words 3] [lindex $words 5] $levels] {
                    if {![string is double -strict $value]} {
                        error "not a number in: $line"
                    }
                }
                dict set conversions $index [list [lindex $words 3] [lindex $words 5] [adc::decode $levels]]
            }
            references {
                if {[llength $words] != 3 || ![string is double -strict [lindex $words 1]]
                        || ![string is double -strict [lindex $words 2]]} {
                    error "garbled references line: $line"
                }
                set references [lrange $words 1 2]
            }
        }
    }
    if {[llength $references] != 2} {
        error "no references line in $path"
    }
    return [list $references $conversions]
}

# A level between 0.2 V and 0.8 V is neither bit value and fails the read.
proc adc::decode {levels} {
    set code 0
    foreach level $levels {
        if {$level > 0.8} {
            set code [expr {2 * $code + 1}]
        } elseif {$level < 0.2} {
            set code [expr {2 * $code}]
        } else {
            error "undecided bit level $level in $levels"
        }
    }
    return $code
}

# CODE ERRORS
# Compares each conversion with the ideal code of its source level. Returns the table rows and the
# worst error; every conversion from 1 to count must be present.
proc adc::compare {references conversions count} {
    lassign $references vrefl vrefh
    if {$vrefh <= $vrefl} {
        error "references out of order: $vrefl $vrefh"
    }
    set rows {}
    set worst 0
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $conversions $index]} {
            error "conversion $index missing"
        }
        lassign [dict get $conversions $index] source sampled measured
        set expected [lindex [adc::ideal $source $vrefl $vrefh 0 8] 0]
        set error [expr {abs($measured - $expected)}]
        if {$error > $worst} {
            set worst $error
        }
        lappend rows [list $index $source $sampled $expected $measured $error]
    }
    if {[dict size $conversions] != $count} {
        error "expected $count conversions, read [dict size $conversions]"
    }
    return [list $rows $worst]
}
