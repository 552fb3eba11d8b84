# Code extraction for the converter benches and the ideal converter they are held to.

namespace eval adc {}
source [file join [file dirname [info script]] files.tcl]

# IDEAL CONVERTER
# Binary search against an ideal array with a = 1. A trial bit is kept when the input is at or above
# the DAC level, so the code is floor((vin - vrefl) / lsb) inside the range. Returns the code and the
# top plate after the last trial.
proc adc::ideal {vin vrefl vrefh vcm bits} {
    foreach name {vin vrefl vrefh vcm} {
        if {![string is double -strict [set $name]]} {
            error "$name is not a number: [set $name]"
        }
    }
    if {![string is integer -strict $bits] || $bits < 1} {
        error "bits must be a positive whole number: $bits"
    }
    if {$vrefh <= $vrefl} {
        error "references out of order: vrefl $vrefl V is not below vrefh $vrefh V"
    }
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
# The bench prints one line a record: each conversion (input at the source and at the sampling
# gates, code bits as bridged levels of 0 V or 1 V, MSB first), the references, each supply's
# average current, the supply levels, the logic threshold and the driver gates of every clock
# period, and for the calibrated converter the calibration (the instant ready rose, the trim
# lines as bridged levels, MSB first, and cal_limit). Returns a dict of them; a line of a known
# kind that does not parse fails the read.
proc adc::read_log {path {bits 8}} {
    set text [files::text $path log]

    set record [dict create conversions {} supplies {} gates {}]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            conversion {
                if {[llength $words] != 7 + $bits || [lindex $words 2] ne "source" || [lindex $words 4] ne "sampled"
                        || [lindex $words 6] ne "bits"} {
                    error "garbled conversion line: $line"
                }
                set index [lindex $words 1]
                if {![string is integer -strict $index] || [dict exists $record conversions $index]} {
                    error "bad or repeated conversion number: $line"
                }
                set levels [lrange $words 7 end]
                adc::numbers $line [concat [lindex $words 3] [lindex $words 5] $levels]
                dict set record conversions $index [list [lindex $words 3] [lindex $words 5] [adc::decode $levels]]
            }
            references {
                adc::numbers $line [lrange $words 1 end] 2
                dict set record references [lrange $words 1 2]
            }
            supply {
                adc::numbers $line [lrange $words 2 end] 1
                dict set record supplies [lindex $words 1] [lindex $words 2]
            }
            levels {
                adc::numbers $line [lrange $words 1 end] 4
                dict set record levels [lrange $words 1 end]
            }
            threshold {
                adc::numbers $line [lrange $words 1 end] 1
                dict set record threshold [lindex $words 1]
            }
            gates {
                adc::numbers $line [lrange $words 1 end] [expr {2 * $bits + 3}]
                dict lappend record gates [lrange $words 1 end]
            }
            calibration {
                if {[llength $words] != 13 || [lindex $words 1] ne "ready" || [lindex $words 3] ne "trim"
                        || [lindex $words 11] ne "limit"} {
                    error "garbled calibration line: $line"
                }
                adc::numbers $line [concat [lindex $words 2] [lrange $words 4 10] [lindex $words 12]]
                # The trim lines are active low: a low line puts VREFH on its plates.
                set trim [expr {127 - [adc::decode [lrange $words 4 10]]}]
                dict set record calibration [dict create ready [lindex $words 2] trim $trim \
                    limit [adc::decode [lindex $words 12]]]
            }
        }
    }
    if {![dict exists $record references]} {
        error "no references line in $path"
    }
    return $record
}

# Every value must be a number, and there must be count of them where count is given.
proc adc::numbers {line values {count ""}} {
    if {$count ne "" && [llength $values] != $count} {
        error "garbled line: $line"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number in: $line"
        }
    }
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
proc adc::compare {record count {bits 8}} {
    lassign [dict get $record references] vrefl vrefh
    set conversions [dict get $record conversions]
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
        set expected [lindex [adc::ideal $source $vrefl $vrefh 0 $bits] 0]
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

# POWER
# Each source's average power counts as its magnitude, so the charge that vrefl sinks is paid for
# as well as what vrefh delivers. Returns microwatts.
proc adc::power {record} {
    if {![dict exists $record levels]} {
        error "no supply levels"
    }
    lassign [dict get $record levels] vdd vrefh vrefl vcm
    set supplies [dict get $record supplies]
    set total 0.0
    foreach {source level} [list vdd $vdd vrefh_src $vrefh vrefl_src $vrefl vcm_src $vcm] {
        if {![dict exists $supplies $source]} {
            error "no average current for $source"
        }
        set total [expr {$total + abs([dict get $supplies $source] * $level)}]
    }
    return [expr {$total * 1e6}]
}

# DRIVER OVERLAPS
# Gate lines hold the time, then the groups' PMOS gates and NMOS gates, MSB first, the dummy's NMOS
# gate and a sampling gate's enable. A clock period counts once when any group has both gates on,
# or any driver is on while the sampling gates are on.
proc adc::overlaps {record {bits 8}} {
    if {![dict exists $record threshold]} {
        error "no logic threshold"
    }
    set gates [dict get $record gates]
    if {[llength $gates] == 0} {
        error "no driver gate records"
    }
    set threshold [dict get $record threshold]
    set count 0
    foreach row $gates {
        set pmos [lrange $row 1 $bits]
        set nmos [lrange $row [expr {$bits + 1}] [expr {2 * $bits}]]
        set dummy [lindex $row [expr {2 * $bits + 1}]]
        set sampling [expr {[lindex $row [expr {2 * $bits + 2}]] > $threshold}]
        set faulty 0
        set driving [expr {$dummy > $threshold}]
        foreach p $pmos n $nmos {
            set p_on [expr {$p < $threshold}]
            set n_on [expr {$n > $threshold}]
            if {$p_on && $n_on} {
                set faulty 1
            }
            if {$p_on || $n_on} {
                set driving 1
            }
        }
        if {$faulty || ($driving && $sampling)} {
            incr count
        }
    }
    return $count
}
