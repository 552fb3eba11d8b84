package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set work [file join $root build converter_test]

source [file join $root measure bench_copies.tcl]
namespace import bench::read_text bench::write_text

# Figures printed as "name = value"
proc printed {log} {
    return [bench::figures $log]
}

proc value {log name} {
    return [bench::figure $log $name missing]
}

# Replaces the one line that matches pattern, or stops the case
proc replace_line {text pattern replacement source} {
    set replacement [string map {& \\& \\ \\\\} $replacement]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "$source: no single line matches $pattern"
    }
    return $text
}

# DECK VARIANTS
# A case copies the product deck, bench/trials.inc and spice/sar_core.spice into its own folder
# (a deck without the trials includes the core itself) and changes only the copies: the comparator instance in the core (with any extra lines beside
# it) and, when given, the clock source in the trials. It runs at typical without mismatch. The
# measurement code under test is the deck's own .control block.
proc run_case {name deck instance {extra ""} {clock ""}} {
    set directory [file join $::work $name]
    file delete -force $directory
    file mkdir $directory
    set relative [bench::relative $directory]

    set core [read_text [file join $::root spice sar_core.spice]]
    set replacement $instance
    if {$extra ne ""} {
        append replacement \n $extra
    }
    set core [replace_line $core {^xcmp top hold clk q qb vdd vss strongarm[ \t]*$} $replacement \
        spice/sar_core.spice]
    set core ".include \$ROOT/tests/cases/converter_standin.spice\n$core"
    write_text [file join $directory sar_core.spice] $core

    set trials [read_text [file join $::root bench trials.inc]]
    set trials [replace_line $trials {^\.include \$ROOT/spice/sar_core\.spice[ \t]*$} \
        ".include \$ROOT/$relative/sar_core.spice" bench/trials.inc]
    if {$clock ne ""} {
        set trials [replace_line $trials {^vclk_cmp clk_cmp 0 .*$} $clock bench/trials.inc]
    }
    write_text [file join $directory trials.inc] $trials

    set text [read_text [file join $::root bench $deck.sp]]
    if {[regexp -line {^\.include \$ROOT/bench/trials\.inc} $text]} {
        set text [replace_line $text {^\.include \$ROOT/bench/trials\.inc[ \t]*$} \
            ".include \$ROOT/$relative/trials.inc" bench/$deck.sp]
    } else {
        set text [replace_line $text {^\.include \$ROOT/spice/sar_core\.spice[ \t]*$} \
            ".include \$ROOT/$relative/sar_core.spice" bench/$deck.sp]
    }
    write_text [file join $directory $deck.sp] $text

    set config [bench::config $directory {sample_switch cdac vcm_hold cm_switch strongarm ref_driver} [list $deck]]
    bench::simulate $config $deck tt_1p20V_27C [file join $directory out] 0
    return [file join $directory out spec $deck tt_1p20V_27C run.log]
}

# Time of each decision trial, from the deck's "trial N input X mV decided in T ns" lines
proc trial_times {log} {
    set result [dict create]
    if {![file exists $log]} {
        return $result
    }
    foreach line [split [read_text $log] \n] {
        if {[regexp {^trial (\d+) input \S+ mV decided in (\S+) ns$} $line -> trial time]} {
            dict set result $trial $time
        }
    }
    return $result
}

set standin {xcmp top hold clk q qb vdd vss converter_standin delay=4n}
set shifted {xcmp top hold_shifted clk q qb vdd vss strongarm}
set swapped {xcmp hold top clk q qb vdd vss strongarm}

# DECISION
set decision_known [run_case decision_known decision $standin]

test decision-known-delay {a stand-in that decides 4 ns after the clock reads 4 ns} -body {
    set time [value $decision_known time_ns]
    expr {$time ne "missing" && abs($time - 4.0) < 0.3}
} -result 1

# A 0.5 mV source in series with inn leaves 1.0 mV on one sign and 2.0 mV on the other, so each
# order of slow and fast trial is seen once.
set decision_pos_slow [run_case decision_pos_slow decision $shifted {vshift hold_shifted hold dc 0.5m}]
set decision_neg_slow [run_case decision_neg_slow decision $shifted {vshift hold_shifted hold dc -0.5m}]

test decision-worst-positive {time_ns follows trial 3 (top above hold) when it is slower} -body {
    set times [trial_times $decision_pos_slow]
    expr {[dict size $times] == 2 && [dict get $times 3] > [dict get $times 4]
          && [value $decision_pos_slow time_ns] == [dict get $times 3]}
} -result 1

test decision-worst-negative {time_ns follows trial 4 (top below hold) when it is slower} -body {
    set times [trial_times $decision_neg_slow]
    expr {[dict size $times] == 2 && [dict get $times 4] > [dict get $times 3]
          && [value $decision_neg_slow time_ns] == [dict get $times 4]}
} -result 1

# 80 fF more on the top plate, about what extraction may add, lowers the attenuation. The step
# follows it, so at least 1.5 mV still arrives and a time is printed.
set decision_loaded [run_case decision_loaded decision $standin {cextra top vss 80f}]

test decision-extra-parasitic {with 80 fF more on top the input still reaches 1.5 mV} -body {
    set positive [value $decision_loaded input_pos_mv]
    set negative [value $decision_loaded input_neg_mv]
    expr {$positive >= 1.5 && $positive < 1.53 && $negative <= -1.5 && $negative > -1.53
          && [value $decision_loaded time_ns] ne "missing"}
} -result 1

set decision_swapped [run_case decision_swapped decision $swapped]

test decision-swapped-inputs {a comparator of the wrong sign prints no time} -body {
    value $decision_swapped time_ns
} -result missing

# KICK
# The injector puts 20 fF times the 1.2 V clock swing onto the top plate. The stand-in kicks
# nothing itself, and the top plate holds 256 units of the array's unit side (1.5 fF/um2 and
# 40 aF/um of edge).
set injection 20e-15
if {![regexp {cap_cmim w=([0-9.]+)u} [read_text [file join $root spice cdac.spice]] -> side]} {
    error "spice/cdac.spice: no unit found"
}
set top_capacitance [expr {256 * (1.5 * $side * $side + 0.16 * $side) * 1e-15}]
set expected_mv [expr {1e3 * 1.2 * $injection / ($top_capacitance + $injection)}]
set kick_known [run_case kick_known kickback $standin {xinject top clk vss converter_injector}]

test kick-known-charge {peak_mv is the injected charge over the top plate's capacitance} -body {
    set peak [value $kick_known peak_mv]
    expr {$peak ne "missing" && abs($peak - $expected_mv) < 0.15 * $expected_mv}
} -result 1

test kick-known-decision {the stand-in decides after the charge is in, so it sees all of it} -body {
    set kick [value $kick_known decision_kick_mv]
    expr {$kick ne "missing" && abs($kick - $expected_mv) < 0.15 * $expected_mv}
} -result 1

# When the clock falls the injector takes its charge back with its own 1 ns time constant, so the
# reset kick starts from the whole step and settles to 0.1 LSB after ln(step / 0.3125 mV) of it.
test kick-known-reset {reset_kick_mv is the injected step, settling with the injector's 1 ns} -body {
    set reset [value $kick_known reset_kick_mv]
    set settle [value $kick_known reset_settle_ns]
    set expected_ns [expr {log($expected_mv / 0.3125)}]
    expr {$reset ne "missing" && $settle ne "missing" && abs($reset - $expected_mv) < 0.15 * $expected_mv
          && abs($settle - $expected_ns) < 0.5}
} -result 1

# Two clock pulses only, so the measured third one never comes
set kick_no_clock [run_case kick_no_clock kickback $standin "" \
    {vclk_cmp clk_cmp 0 pwl(0 0 500n 0 500.5n {vdd} 531.25n {vdd} 531.75n 0 1.5u 0 1.5005u {vdd} 1.53125u {vdd} 1.53175u 0)}]

test kick-no-third-clock {a run without the measured clock edge prints no peak} -body {
    value $kick_no_clock peak_mv
} -result missing

# OFFSET
# The real comparator with a source in series with its inn input: +-2 mV moves the trip point
# by exactly that much in the measured top minus hold, and 30 mV lies beyond the ramp.
set offset_plain [value [run_case offset_plain offset {xcmp top hold clk q qb vdd vss strongarm}] offset_mv]
set offset_up [value [run_case offset_up offset $shifted {vshift hold_shifted hold dc 2m}] offset_mv]
set offset_down [value [run_case offset_down offset $shifted {vshift hold_shifted hold dc -2m}] offset_mv]
set offset_outside [value [run_case offset_outside offset $shifted {vshift hold_shifted hold dc 30m}] offset_mv]

test offset-known-shift-up {+2 mV in series with inn reads 2 mV higher} -body {
    expr {$offset_plain ne "missing" && $offset_up ne "missing" && abs($offset_up - $offset_plain - 2.0) < 0.1}
} -result 1

test offset-known-shift-down {-2 mV in series with inn reads 2 mV lower} -body {
    expr {$offset_plain ne "missing" && $offset_down ne "missing" && abs($offset_down - $offset_plain + 2.0) < 0.1}
} -result 1

test offset-outside-ramp {an offset beyond the ramp prints no figure} -body {
    set offset_outside
} -result missing

cleanupTests
