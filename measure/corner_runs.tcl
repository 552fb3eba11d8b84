# Circuit runs that give the model its parameters at one corner: the array read from the extracted
# core, the unit capacitance, the comparator's trip points after a low and a high decision and its
# decision-instant kicks on the whole analog side, and the noise estimate. Each run is a deck of its
# own in $SIGNOFF_DIR.

namespace eval corner {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable groups {b0 0 b1 1 b2 2 b3 3 b4 4 b5 5 b6 6 b7 7 bd 8}
}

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
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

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

# COMPARATOR TRIALS
# Four MSB trials a run on the whole analog side, at source levels below the trial level by each of
# steps (volts), so a positive step puts the top plate above hold. Returns one dict a trial: diff
# (top minus hold before the clock), high (the decision), flipped (q changed) and kick (the
# change of top minus hold from before the clock to the instant q and qb are complementary).
proc corner::trials {name steps} {
    if {[llength $steps] != 4} {
        error "four trial steps expected"
    }
    lassign $steps s1 s2 s3 s4
    set levels [lmap step $steps {format "{mid - %.9g}" $step}]
    set pwl "pwl(0 [lindex $levels 0] 0.71u [lindex $levels 0] 0.72u [lindex $levels 1] 1.71u [lindex $levels 1]\n+ 1.72u [lindex $levels 2] 2.71u [lindex $levels 2] 2.72u [lindex $levels 3])"
    set body [join [list \
        ".param mid = {(vrefl + vrefh)/2}" \
        "vin_src vin_s 0 $pwl" \
        [bench_text bench/trials.inc] \
        ".save v(xadc.top) v(xadc.hold) v(xadc.clk_cmp_a) v(q) v(xadc.qb) v(dvdd)" \
        ".control" \
        "tran 0.5n 3.56u" \
        "let half = v(dvdd)\[0\]/2" \
        "let diff = v(xadc.top) - v(xadc.hold)" \
        "foreach trial 1 2 3 4" \
        "  let t_clk = -1" \
        "  let t_low = -1" \
        "  meas tran t_clk when v(xadc.clk_cmp_a)=\$&half rise=\$trial" \
        "  meas tran t_low when v(xadc.clk_cmp_a)=\$&half fall=\$trial" \
        "  if t_clk > 0 and t_low > t_clk" \
        "    let t_start = t_clk - 0.3n" \
        "    meas tran diff_before find diff at=\$&t_start" \
        "    meas tran q_before find v(q) at=\$&t_start" \
        "    meas tran q_end find v(q) at=\$&t_low" \
        "    meas tran qb_end find v(xadc.qb) at=\$&t_low" \
        "    let t_q = -1" \
        "    let t_qb = -1" \
        "    meas tran t_q when v(q)=\$&half cross=1 from=\$&t_clk to=\$&t_low" \
        "    meas tran t_qb when v(xadc.qb)=\$&half cross=1 from=\$&t_clk to=\$&t_low" \
        "    let diff_decided = diff_before" \
        "    let t_decided = max(t_q, t_qb)" \
        "    if t_q > t_clk and t_qb > t_clk" \
        "      meas tran diff_decided find diff at=\$&t_decided" \
        "    end" \
        "    echo \"trial \$trial diff \$&diff_before q_before \$&q_before q \$&q_end qb \$&qb_end decided \$&t_decided clock \$&t_clk diff_decided \$&diff_decided\"" \
        "  end" \
        "end" \
        "echo \"threshold \$&half\"" \
        "echo run_complete" \
        ".endc" ".end"] \n]
    return [read_trials [simulate $name $body]]
}

# Reads the four trial lines of a log. Outputs between the logic levels fail the read.
proc corner::read_trials {log} {
    if {![regexp -line {^threshold (\S+)\s*$} $log -> half] || ![string is double -strict $half]} {
        error "no threshold line in the trial log"
    }
    set trials {}
    foreach line [regexp -all -inline -line {^trial .*$} $log] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 16} {
            error "garbled trial line: $line"
        }
        set keys [lmap {key value} [lrange $words 2 end] {set key}]
        if {[lindex $words 0] ne "trial" || $keys ne {diff q_before q qb decided clock diff_decided}} {
            error "garbled trial line: $line"
        }
        set values [dict create]
        foreach {key value} [lrange $words 2 end] {
            if {![string is double -strict $value]} {
                error "not a number in: $line"
            }
            dict set values $key $value
        }
        foreach key {q qb} {
            set level [dict get $values $key]
            if {abs($level - $half) < 0.3 * $half} {
                error "output $key undecided at $level V in: $line"
            }
        }
        set high [expr {[dict get $values q] > $half}]
        if {$high == ([dict get $values qb] > $half)} {
            error "q and qb equal at the end of the evaluation in: $line"
        }
        set flipped [expr {$high != ([dict get $values q_before] > $half)}]
        if {$flipped && [dict get $values decided] <= [dict get $values clock]} {
            error "q changed but no decision instant was found in: $line"
        }
        lappend trials [dict create diff [dict get $values diff] high $high flipped $flipped \
            kick [expr {[dict get $values diff_decided] - [dict get $values diff]}]]
    }
    if {[llength $trials] != 4} {
        error "expected four trials, read [llength $trials]"
    }
    return $trials
}

# TRIP POINTS AND KICKS
# The comparator trips at one top-minus-hold level after a low decision and at another after a high
# one, because the SR latch holds the last decision and q can only move away from it, which sets
# the kick at the decision. The first trial of a run is also its warm-up, which leaves the top plate several millivolts low, so
# it is always a low one and is not used as a level. A first run brackets both trip points at half
# an LSB: below it after a low decision, above it after a low decision, below it after a high
# decision. Each later run takes one step of both searches, the level searched after a low decision
# second, then half an LSB, which must decide high, and the level searched after a high decision
# last. Trip points come from a line fitted to every trial's level and step, and each kick is the
# mean over the trials where q rose or fell. The runner is called with a run name and four steps,
# and returns four trials as corner::trials does.
proc corner::comparator {lsb steps {runner corner::trials}} {
    set half [expr {$lsb / 2.0}]
    set points {}
    set kicks {rising {} falling {}}

    # BRACKET
    set levels [list [expr {-$lsb}] [expr {-$half}] $half [expr {-$half}]]
    set ends [{*}$runner ends $levels]
    set previous {"" " after a low decision" " after a low decision" " after a high decision"}
    foreach trial $ends step $levels expected {0 0 1 0} after $previous {
        if {[dict get $trial high] != $expected} {
            error "at [format %.3f [expr {$step * 1e3}]] mV$after the comparator decided [dict get $trial high], not $expected: the trip point lies outside half an LSB"
        }
    }
    comparator_trials $ends $levels points kicks
    set after_low [list [expr {-$half}] $half]
    set after_high [list [expr {-$half}] $half]

    # SEARCH
    # Half an LSB after a high decision is tried only when the second trial goes high. Should none
    # have done so by the last run, that run puts half an LSB in place of its search level after a
    # low decision, which closes the other bracket at the cost of one step of this one.
    set closed 0
    for {set index 1} {$index <= $steps} {incr index} {
        set low_level [expr {[tcl::mathop::+ {*}$after_low] / 2.0}]
        set high_level [expr {[tcl::mathop::+ {*}$after_high] / 2.0}]
        set forced [expr {$index == $steps && !$closed}]
        if {$forced} {
            set low_level $half
        }
        set levels [list [expr {-$lsb}] $low_level $half $high_level]
        set run [{*}$runner search_$index $levels]
        lassign $run warmup first reference second
        if {[dict get $warmup high] || ($forced && ![dict get $first high])} {
            error "a reference trial of search run $index decided the wrong way"
        }
        if {![dict get $reference high]} {
            error "at half an LSB after a [expr {[dict get $first high] ? {high} : {low}}] decision search run $index decided low: the trip point lies outside half an LSB"
        }
        comparator_trials $run $levels points kicks

        # a high decision brings the upper end down, a low one the lower end up
        if {!$forced} {
            lset after_low [dict get $first high] $low_level
        }
        lset after_high [dict get $second high] $high_level
        set closed [expr {$closed || [dict get $first high] || [dict get $second high]}]
    }
    if {!$closed} {
        error "no trial after a high decision went high at half an LSB or below, so that trip point is not bracketed"
    }

    # FIGURES
    lassign [fit $points] gain intercept
    set result [dict create gain $gain]
    foreach {name bracket} [list after_low $after_low after_high $after_high] {
        dict set result trip_$name [expr {$intercept + $gain * [tcl::mathop::+ {*}$bracket] / 2.0}]
    }
    dict set result resolution [expr {$gain * max([lindex $after_low 1] - [lindex $after_low 0],
        [lindex $after_high 1] - [lindex $after_high 0])}]
    dict for {sign values} $kicks {
        if {[llength $values] == 0} {
            error "no trial where q went [string map {rising up falling down} $sign]"
        }
        dict set result kick_$sign [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }
    return $result
}

# Adds a run's trials after its warm-up to the fit's points, and the kick of every trial where q
# changed to the kicks of its sign.
proc corner::comparator_trials {trials levels points_name kicks_name} {
    upvar 1 $points_name points $kicks_name kicks
    foreach trial [lrange $trials 1 end] step [lrange $levels 1 end] {
        lappend points [list $step [dict get $trial diff]]
        if {[dict get $trial flipped]} {
            dict lappend kicks [expr {[dict get $trial high] ? "rising" : "falling"}] [dict get $trial kick]
        }
    }
}

# Least-squares line through {x y} points; returns gain and intercept.
proc corner::fit {points} {
    set count [llength $points]
    if {$count < 2} {
        error "a line needs two points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "a line needs two different levels"
    }
    set gain [expr {($count * $sxy - $sx * $sy) / $spread}]
    return [list $gain [expr {($sy - $gain * $sx) / $count}]]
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
proc corner::parameters {steps {matching 0.01}} {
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

    set lsb [expr {($vrefh - $vrefl) / 256.0}]
    set comparator [comparator $lsb $steps]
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
