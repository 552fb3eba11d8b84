# Largest voltage across any two terminals of the judged devices, from the stress bench's waveforms.

namespace eval stress {
    # Terminal count of each device kind; other instances (subcircuits of our own) are not judged.
    variable terminals {sg13_lv_nmos 4 sg13_lv_pmos 4 cap_cmim 2 isolbox 3}
}
source [file join [file dirname [info script]] files.tcl]

# DEVICES OF A SUBCIRCUIT
# Returns {name {node ...}} for every kit device of the subcircuit whose name matches pattern.
proc stress::devices {path subckt {pattern *}} {
    variable terminals
    set text [files::text $path netlist]

    set inside 0
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first] || ![string match $pattern $first]} {
            continue
        }
        foreach {kind count} $terminals {
            set index [lsearch -exact $words $kind]
            if {$index > 0} {
                if {$index != $count + 1} {
                    error "$path: $first has [expr {$index - 1}] nodes, a $kind has $count"
                }
                lappend result $first [lrange $words 1 $count]
                break
            }
        }
    }
    if {[llength $result] == 0} {
        error "$path: no device of $subckt matches $pattern"
    }
    return $result
}

# WAVEFORMS
# Reads a table written by ngspice's wrdata with vector names and one time scale. Returns a dict
# of column name to list of values; time is the column named time.
proc stress::read_table {path} {
    set lines [split [string trim [files::text $path "waveform table"]] \n]

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$path: the first line does not name time and the vectors"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set width [llength $names]
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "$path: a line has [llength $values] values, not $width: $line"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "$path: not a number: $value"
            }
            dict lappend columns $name $value
        }
    }
    if {[llength [dict get $columns time]] < 2} {
        error "$path: fewer than two time points"
    }
    return $columns
}

# NODE NAMES
# A device node is a port of the instance (mapped to the net it is wired to) or an inner node,
# probed as the prefix followed by the node's name (x1. in a hierarchy, x1_ in a flat extracted
# netlist). Ground is the number 0.
proc stress::column {prefix ports node} {
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    return "v($prefix$node)"
}

proc stress::level {columns name index} {
    if {$name eq "0"} {
        return 0.0
    }
    if {![dict exists $columns $name]} {
        error "no waveform of $name"
    }
    return [lindex [dict get $columns $name] $index]
}

# WORST PAIR
# For every device of the instance, the largest |V(a) - V(b)| over its terminal pairs from time
# start on. Returns a list of {device volts node_a node_b time}.
proc stress::worst {columns prefix ports devices start} {
    set times [dict get $columns time]
    set result {}
    foreach {device nodes} $devices {
        set names {}
        foreach node [lsort -unique $nodes] {
            lappend names [column $prefix $ports $node]
        }
        set best {-1 {} {} {}}
        foreach a $names {
            foreach b $names {
                if {[string compare $a $b] >= 0} {
                    continue
                }
                set index 0
                foreach time $times {
                    if {$time >= $start} {
                        set volts [expr {abs([level $columns $a $index] - [level $columns $b $index])}]
                        if {$volts > [lindex $best 0]} {
                            set best [list $volts $a $b $time]
                        }
                    }
                    incr index
                }
            }
        }
        if {[lindex $best 0] < 0} {
            error "$prefix$device: no time point after $start"
        }
        lappend result [concat [list "$prefix$device"] $best]
    }
    return $result
}
