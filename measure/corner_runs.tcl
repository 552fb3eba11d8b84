# Circuit runs that give the model its parameters at one corner: the array read from the extracted
# core, the unit capacitance, the comparator's trip points after a low and a high decision and its
# decision-instant kicks on the whole analog side, and the noise estimate. Each run is a deck of its
# own in $SIGNOFF_DIR.

namespace eval corner {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable groups {b0 0 b1 1 b2 2 b3 3 b4 4 b5 5 b6 6 b7 7 bd 8}
}
source [file join [file dirname [info script]] trip_search.tcl]
source [file join [file dirname [info script]] files.tcl]

# SPICE NUMBERS
proc corner::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> number suffix]} {
        error "not a SPICE number: $text"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# EXTRACTED ARRAY
# Units are the cap_cmim instances from top to a group's bottom plate. Extracted capacitors from
# top to a bottom plate add to that group's weight, and those from top to any other net make up
# the top plate's parasitic. Returns a dict of units ({group w l}, microns), coupling (group to
# farads) and parasitic (farads).
proc corner::read_array {path {cell sar_core}} {
    variable groups
    set text [files::text $path netlist]

    # continuation lines joined, comments dropped
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set units {}
    set coupling {}
    set parasitic 0.0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            set found [expr {$found || $inside}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match x* $first] && [lsearch -exact $words cap_cmim] == 3} {
            lassign $words name plus minus
            if {$plus ne "top" || ![dict exists $groups $minus]} {
                continue
            }
            set sizes {}
            foreach word [lrange $words 4 end] {
                if {[regexp {^(w|l)=(.+)$} $word -> key number]} {
                    dict set sizes $key [expr {[value $number] * 1e6}]
                }
            }
            if {![dict exists $sizes w] || ![dict exists $sizes l]} {
                error "cap_cmim without w and l: $line"
            }
            lappend units [list [dict get $groups $minus] [dict get $sizes w] [dict get $sizes l]]
        } elseif {[string match c* $first]} {
            if {[llength $words] < 4} {
                error "garbled capacitor: $line"
            }
            lassign $words name one two farads
            set farads [value $farads]
            if {$two eq "top"} {
                lassign [list $two $one] one two
            }
            if {$one ne "top" || $two eq "top"} {
                continue
            }
            if {[dict exists $groups $two]} {
                set group [dict get $groups $two]
                if {[dict exists $coupling $group]} {
                    set farads [expr {[dict get $coupling $group] + $farads}]
                }
                dict set coupling $group $farads
            } else {
                set parasitic [expr {$parasitic + $farads}]
            }
        }
    }
    if {!$found} {
        error "no subcircuit $cell in $path"
    }
    if {[llength $units] == 0} {
        error "no array units in $cell"
    }
    return [dict create units $units coupling $coupling parasitic $parasitic]
}

# RUNS
# A deck gets the corner's header and netlist, then its body. ngspice's exit status misses most
# errors inside .control, so each deck ends by echoing run_complete, and a log without it fails.
# start writes a deck and runs it in the background, finish waits for it. The log goes to a file,
# so a long log never blocks the simulator on a full pipe.
proc corner::start {name body} {
    global env
    foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($key)]} {
            error "$key is not set"
        }
    }
    set deck [file join $env(SIGNOFF_DIR) $name.sp]
    set log [file join $env(SIGNOFF_DIR) $name.log]
    set channel [open $deck w]
    puts $channel "Aubit model parameters: $name"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel $body
    close $channel
    return [list [open |[list ngspice -b $deck > $log 2>@1] w] $name $log]
}

proc corner::simulate {name body} {
    return [finish [start $name $body]]
}

proc corner::finish {job} {
    lassign $job channel name log
    if {[catch {close $channel} message]} {
        error "ngspice stopped on $name: $message (see $log)"
    }
    return [check_log $name $log]
}

proc corner::check_log {name log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^run_complete\s*$} $text]} {
        error "$name did not run to its end (see $log)"
    }
    return $text
}

# A bench file of the project with its own includes written out and $ROOT in place. The core's
# schematic is left out, because the netlist already holds the extracted core.
proc corner::bench_text {file} {
    variable root
    set channel [open [file join $root $file] r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> included]} {
            if {$included ne "spice/sar_core.spice"} {
                lappend lines [bench_text $included]
            }
            continue
        }
        lappend lines [string map [list {$ROOT} $root] $line]
    }
    return [join $lines \n]
}

# A project deck without its title line, with run_complete echoed before its .endc.
proc corner::deck_body {file} {
    set body [regsub {^[^\n]*\n} [bench_text $file] ""]
    if {![regsub {\.endc\s*\n\.end\s*$} $body "echo run_complete\n.endc\n.end\n" body]} {
        error "$file does not end with .endc and .end"
    }
    return $body
}

# The model's simulator, built by make model
proc corner::model_simulator {} {
    variable root
    set binary [file join $root build model model_sim]
    if {![file executable $binary]} {
        error "no model simulator at $binary (make model)"
    }
    return $binary
}

# UNIT CAPACITANCE
# One unit of the given size at the corner's capacitor models and temperature, from its admittance.
proc corner::unit_capacitance {width length} {
    set body [join [list \
        "vtest plate 0 dc 0 ac 1" \
        "xunit plate 0 cap_cmim w=${width}u l=${length}u" \
        ".control" \
        "ac lin 1 1meg 1meg" \
        "let farads = abs(imag(i(vtest)))/(2*pi*1e6)" \
        {echo "unit_farads = $&farads"} \
        "echo run_complete" \
        ".endc" ".end"] \n]
    set log [simulate unit_${width}x$length $body]
    if {![regexp -line {^unit_farads = (\S+)} $log -> farads] || ![string is double -strict $farads] || $farads <= 0} {
        error "no unit capacitance in the log of the ${width} x ${length} um unit"
    }
    return $farads
}

# TRIP POINTS AND KICKS
# The offset bench's search on the whole analog side with both searches on: the comparator trips at
# one top-minus-hold level after a low decision and at another after a high one, because the SR
# latch holds the last decision. The decision-instant kick is the mean over the searched levels
# where q rose, and where it fell.
proc corner::comparator {} {
    set body [deck_body bench/offset.sp]
    if {[regsub -line {^\.param both = 0$} $body {.param both = 1} body] != 1} {
        error "bench/offset.sp: no line .param both = 0"
    }
    return [comparator_figures [simulate search $body]]
}

# The model's comparator figures from a search log with both searches
proc corner::comparator_figures {log} {
    set record [search::read_log $log]
    set slope [search::check $record]
    set low [search::trip $record after_low]
    set high [search::trip $record after_high]
    set kicks [search::kicks $record]
    foreach sign {rising falling} {
        if {[dict get $kicks $sign] eq ""} {
            error "no searched level where q was $sign"
        }
    }
    return [dict create trip_after_low [dict get $low trip] trip_after_high [dict get $high trip] \
        resolution [expr {max([dict get $low resolution], [dict get $high resolution])}] \
        kick_rising [dict get $kicks rising] kick_falling [dict get $kicks falling] gain $slope]
}

# NOISE ESTIMATE
# The noise bench on the comparator's schematic and fixture at this corner: comparator noise from
# .noise at a frozen point, and kT/C of the array and hold. Returns the total in volts rms.
proc corner::noise {} {
    variable root
    set body [join [list \
        ".include $root/spice/strongarm.spice" \
        ".include $root/spice/cdac.spice" \
        ".include $root/spice/vcm_hold.spice" \
        [deck_body bench/noise.sp]] \n]
    set log [simulate noise $body]
    if {![regexp -line {^noise_total_uv = (\S+)} $log -> total] || ![string is double -strict $total] || $total <= 0} {
        error "no noise estimate in the noise log"
    }
    return [expr {$total * 1e-6}]
}

# ALL PARAMETERS
# Everything the model takes at this corner. units is one {group farads} a drawn unit, with sigmas
# its relative mismatch, matching the kit's area coefficient; fixed is the extracted wiring to each
# group, which carries no mismatch.
proc corner::parameters {{matching 0.01}} {
    global env
    foreach key {SIGNOFF_NETLIST SIGNOFF_VREFL SIGNOFF_VREFH SIGNOFF_VCM} {
        if {![info exists env($key)]} {
            error "$key is not set"
        }
    }
    set vrefl $env(SIGNOFF_VREFL)
    set vrefh $env(SIGNOFF_VREFH)
    if {![string is double -strict $vrefl] || ![string is double -strict $vrefh] || $vrefh <= $vrefl} {
        error "references out of order or not numbers: vrefl $vrefl, vrefh $vrefh"
    }
    set array [read_array $env(SIGNOFF_NETLIST)]

    set sizes {}
    set units {}
    set sigmas {}
    foreach unit [dict get $array units] {
        lassign $unit group width length
        if {![dict exists $sizes "$width $length"]} {
            dict set sizes "$width $length" [unit_capacitance $width $length]
        }
        lappend units [list $group [dict get $sizes "$width $length"]]
        lappend sigmas [expr {$matching / sqrt($width * $length)}]
    }
    set fixed [lmap {group farads} [dict get $array coupling] {list $group $farads}]

    set comparator [comparator]
    set noise [noise]
    set scalars [dict create vrefh $vrefh vrefl $vrefl vcm $env(SIGNOFF_VCM) \
        parasitic [dict get $array parasitic] trip_after_low [dict get $comparator trip_after_low] \
        trip_after_high [dict get $comparator trip_after_high] noise $noise seed 1]
    return [dict create units $units sigmas $sigmas fixed $fixed scalars $scalars sizes $sizes \
        comparator $comparator]
}

# Prints the parameters as the bench's own figures.
proc corner::report {params} {
    set scalars [dict get $params scalars]
    set comparator [dict get $params comparator]
    dict for {size farads} [dict get $params sizes] {
        puts "unit [join $size { x }] um: [format %.3f [expr {$farads * 1e15}]] fF"
    }
    set total [tcl::mathop::+ 0.0 {*}[lmap unit [dict get $params units] {lindex $unit 1}] \
        {*}[lmap unit [dict get $params fixed] {lindex $unit 1}]]
    puts "array_pf = [format %.4f [expr {$total * 1e12}]]"
    puts "parasitic_ff = [format %.2f [expr {[dict get $scalars parasitic] * 1e15}]]"
    foreach {figure key} {trip_after_low_mv trip_after_low trip_after_high_mv trip_after_high
            trip_resolution_mv resolution decision_kick_rising_mv kick_rising
            decision_kick_falling_mv kick_falling} {
        puts "$figure = [format %.4f [expr {[dict get $comparator $key] * 1e3}]]"
    }
    puts "noise_estimate_uv = [format %.1f [expr {[dict get $scalars noise] * 1e6}]]"
}
