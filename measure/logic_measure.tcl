# Readers for the control logic's testbench logs, OpenSTA reports and routing checks.

namespace eval logic {}
source [file join [file dirname [info script]] files.tcl]

proc logic::read_file {path} {
    return [files::text $path file]
}

# The work folder of a command: its argument, else signoff's run folder, else build/NAME.
proc logic::work_folder {root name argv} {
    global env
    if {[llength $argv] > 0} {
        return [file normalize [lindex $argv 0]]
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        return [file normalize $env(SIGNOFF_DIR)]
    }
    return [file join $root build $name]
}

# A command names its design with "-design NAME" before its work folder, else it is DEFAULT.
# Returns the design and the remaining words.
proc logic::design_option {argv default} {
    if {[lindex $argv 0] ne "-design"} {
        return [list $default $argv]
    }
    set design [lindex $argv 1]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $design]} {
        error "-design takes a module name, not \"$design\""
    }
    return [list $design [lrange $argv 2 end]]
}

proc logic::count {line value} {
    if {![string is integer -strict $value] || $value < 0} {
        error "not a count in line: $line"
    }
    return [expr {$value}]
}

# ICARUS RUN
# Compiles the sources into WORK and runs the image. Returns the run's log, or fails with the
# compiler's or simulator's own messages.
proc logic::icarus {work name sources {plusargs {}}} {
    file mkdir $work
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    file delete $image $log
    if {[catch {exec iverilog -g2012 -o $image {*}$sources >& [file join $work $name.compile.log]}]} {
        error "compile failed:\n[logic::read_file [file join $work $name.compile.log]]"
    }
    if {[catch {exec vvp -n $image {*}$plusargs >& $log}]} {
        error "simulation failed:\n[logic::read_file $log]"
    }
    return [logic::read_file $log]
}

# TESTBENCH SUMMARY
# A testbench ends with one line "TAG: result KEY N KEY N ..." and then "TAG: done". Returns the
# counts as a dict. A run cut short has no done line, and a summary that lacks a key, repeats or
# holds anything but counts fails the read.
proc logic::summary {text tag keys} {
    set result {}
    set results 0
    set done 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "$tag:"} {
            continue
        }
        switch -- [lindex $words 1] {
            result {
                incr results
                set pairs [lrange $words 2 end]
                if {[llength $pairs] % 2 != 0} {
                    error "garbled summary: $line"
                }
                foreach {key value} $pairs {
                    dict set result $key [logic::count $line $value]
                }
            }
            done {
                if {$results == 0} {
                    error "$tag finished before its summary"
                }
                incr done
            }
        }
    }
    if {$results != 1} {
        error "$tag printed $results summaries"
    }
    if {$done != 1} {
        error "$tag did not finish"
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "$tag summary has no $key"
        }
    }
    return $result
}

# STATIC TIMING
# Reads one corner's OpenSTA log: "worst slack max X" and "worst slack min X" from
# report_worst_slack, and the parasitic annotation report. Every driver must carry parasitics
# except the clock tree's dummy loads (clkload*), whose outputs are left unconnected. Returns a
# dict with setup and hold slack in ns.
proc logic::sta_slack {text} {
    set slack {}
    set lines [split $text \n]
    set annotated 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^worst slack (max|min) (\S+)\s*$} $line -> kind value]} {
            set name [expr {$kind eq "max" ? "setup" : "hold"}]
            if {[dict exists $slack $name]} {
                error "two $kind slacks"
            }
            if {![string is double -strict $value] || abs($value) > 1e6} {
                error "no finite slack in line: $line"
            }
            dict set slack $name $value
        } elseif {[regexp {^Found (\S+) unannotated drivers\.} $line -> count]} {
            set count [logic::count $line $count]
            foreach name [lrange $lines [expr {$index + 1}] [expr {$index + $count}]] {
                if {![string match clkload* [string trim $name]]} {
                    error "driver without parasitics: [string trim $name]"
                }
            }
            incr annotated
        } elseif {[regexp {^Found (\S+) partially unannotated drivers\.} $line -> count]} {
            if {[logic::count $line $count] != 0} {
                error "$count drivers partly without parasitics"
            }
        }
    }
    foreach name {setup hold} {
        if {![dict exists $slack $name]} {
            error "no $name slack"
        }
    }
    if {$annotated != 1} {
        error "no parasitic annotation report"
    }
    return $slack
}

proc logic::worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [tcl::mathfunc::min {*}$values]
}

# ROUTING CHECKS
# A detailed-router DRC report holds one marker a "violation type:" line, each followed by its
# sources and box. An empty report means a clean design.
proc logic::drc_markers {text} {
    set markers 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string match "violation type:*" $line]} {
            incr markers
        } elseif {![string match "srcs:*" $line] && ![string match "bbox = *" $line]
                  && ![string match "comment:*" $line]} {
            error "unread line in DRC report: $line"
        }
    }
    return $markers
}

# check_antennas prints "Found N net violations." once a run.
proc logic::antenna_nets {text} {
    set found [regexp -all -inline {Found (\S+) net violations\.} $text]
    if {[llength $found] != 2} {
        error "no single antenna net count"
    }
    return [logic::count [lindex $found 0] [lindex $found 1]]
}
