# Copies of the project's decks run through signoff sim, and the figures they print. Used by the
# comparator sizing sweep and by the tests of the benches' measurement code.

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    namespace export read_text write_text
}

proc bench::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Figures a deck printed as "name = value"; a missing log gives an empty dict.
proc bench::figures {log} {
    set result [dict create]
    if {![file exists $log]} {
        return $result
    }
    foreach line [split [read_text $log] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# One figure, or the given stand-in where the deck did not print it
proc bench::figure {log name {missing ""}} {
    set values [figures $log]
    if {[dict exists $values $name]} {
        return [dict get $values $name]
    }
    return $missing
}

# Mean and sample standard deviation, as the offset row takes them; fewer than two values give
# empty strings.
proc bench::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        return [list "" ""]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# Project-relative path of a folder inside the project
proc bench::relative {directory} {
    variable root
    return [string range [file normalize $directory] [expr {[string length $root] + 1}] end]
}

# A configuration in directory that lists the cells and names each copied deck as its own bench
proc bench::config {directory cells decks} {
    set benches {}
    foreach deck $decks {
        lappend benches $deck [file join $directory $deck.sp]
    }
    return [cases_config [file join $directory case.toml] $cells $benches]
}

# A configuration at path that lists the cells (none for decks that bring all their circuits) and
# names each deck after its bench, from a list of bench name and deck path
proc bench::cases_config {path cells benches} {
    if {[llength $cells] == 0} {
        set list {cells = []}
    } else {
        set list "cells = \[\"[join $cells {", "}]\"\]"
    }
    set lines [list {include = ["signoff/sar_adc.limits.toml", "bench/tolerances.toml"]} {} {[library]} \
        $list {schematic = "spice/{cell}.spice"} {} \
        {[[cell]]} {name = "sg13g2_buf_1"} {schematic = ""}]
    set posts [posts]
    foreach {name deck} $benches {
        lappend lines {} {[[bench]]} "name = \"$name\"" "deck = \"[relative [file dirname $deck]]/[file tail $deck]\""
        if {[dict exists $posts [file tail $deck]]} {
            lappend lines "post = \"[dict get $posts [file tail $deck]]\""
        }
    }
    write_text $path "[join $lines \n]\n"
    return $path
}

# The post script of each product deck in the sign-off configuration, by the deck's file name, so
# a copy of a deck runs with the post that reads it there
proc bench::posts {} {
    variable root
    set result [dict create]
    set deck ""
    foreach line [split [read_text [file join $root signoff sar_adc.toml]] \n] {
        if {[regexp {^\[\[bench\]\]} $line]} {
            set deck ""
        } elseif {[regexp {^deck = "([^"]+)"} $line -> path]} {
            set deck [file tail $path]
        } elseif {[regexp {^post = "([^"]+)"} $line -> command] && $deck ne ""} {
            dict set result $deck $command
        }
    }
    return $result
}

# Runs one bench, or a list of them, from the project's root; a failed run is left for its missing
# figures to show.
proc bench::simulate {config benches corners out {samples ""} {jobs 1} {at ""}} {
    variable root
    set command [list signoff sim [relative $config] {*}$benches --corner [join $corners ,] -j $jobs \
        --out [relative $out]]
    if {$samples ne ""} {
        lappend command --samples $samples
    }
    if {$at ne ""} {
        lappend command --at $at
    }
    set here [pwd]
    cd $root
    set failed [catch {exec {*}$command 2>@1} message]
    cd $here
    if {$failed} {
        puts stderr "[join $benches {, }] in [relative $out]: signoff sim ended with an error ($message)"
    }
}
