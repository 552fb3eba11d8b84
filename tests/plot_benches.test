package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set work [file join $root build plot_benches_test]

source [file join $root measure bench_copies.tcl]
source [file join $root plots plot_data.tcl]
namespace import bench::read_text bench::write_text

proc replace_line {text pattern replacement source} {
    set replacement [string map {& \\& \\ \\\\} $replacement]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "$source: no single line matches $pattern"
    }
    return $text
}

# DECK COPIES
# A case copies the plot deck, bench/trials.inc and spice/sar_core.spice into its own folder and
# puts a stand-in in place of the comparator in the core's copy. Edits, a list of pattern and
# replacement, change the deck's copy. It runs at typical without mismatch on the schematic, and
# the measurement code under test is the deck's own .control block.
proc run_case {name deck instance {extra ""} {edits {}} {at ""}} {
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
    write_text [file join $directory sar_core.spice] \
        ".include \$ROOT/tests/cases/converter_standin.spice\n$core"

    set trials [read_text [file join $::root bench trials.inc]]
    set trials [replace_line $trials {^\.include \$ROOT/spice/sar_core\.spice[ \t]*$} \
        ".include \$ROOT/$relative/sar_core.spice" bench/trials.inc]
    write_text [file join $directory trials.inc] $trials

    set text [read_text [file join $::root bench $deck.sp]]
    set text [replace_line $text {^\.include \$ROOT/bench/trials\.inc[ \t]*$} \
        ".include \$ROOT/$relative/trials.inc" bench/$deck.sp]
    foreach {pattern replacement} $edits {
        set text [replace_line $text $pattern $replacement bench/$deck.sp]
    }
    write_text [file join $directory $deck.sp] $text

    set config [bench::config $directory {sample_switch cdac vcm_hold cm_switch strongarm ref_driver} [list $deck]]
    set command [list signoff sim [bench::relative $config] $deck --corner tt_1p20V_27C \
        --out $relative/out]
    if {$at ne ""} {
        lappend command --at $at
    }
    set previous [pwd]
    cd $::root
    if {[catch {exec {*}$command 2>@1} message]} {
        puts stderr "$name: signoff sim ended with an error ($message)"
    }
    cd $previous
    set runs [glob -nocomplain -directory [file join $directory out spec $deck] -type d *]
    if {[llength $runs] != 1} {
        return [file join $directory out missing]
    }
    return [lindex $runs 0]
}

proc figure {folder name} {
    return [bench::figure [file join $folder run.log] $name missing]
}

set standin {xcmp top hold clk q qb vdd vss converter_standin delay=4n}
set swapped {xcmp hold top clk q qb vdd vss converter_standin delay=4n}

# EVALUATION
# The injector puts 20 fF times the 1.2 V clock swing onto the top plate, as in the kickback
# bench's own test.
if {![regexp {cap_cmim w=([0-9.]+)u} [read_text [file join $root spice cdac.spice]] -> side]} {
    error "spice/cdac.spice: no unit found"
}
set top_capacitance [expr {256 * (1.5 * $side * $side + 0.16 * $side) * 1e-15}]
set expected_mv [expr {1e3 * 1.2 * 20e-15 / ($top_capacitance + 20e-15)}]
set evaluation [run_case evaluation_known evaluation $standin {xinject top clk vss converter_injector}]

proc window {folder} {
    set path [file join $folder evaluation.dat]
    if {![file exists $path]} {
        return {}
    }
    set rows {}
    foreach line [lrange [split [string trim [read_text $path]] \n] 1 end] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    return $rows
}

test evaluation-window {the window runs from 3 ns before the clock to 5 ns after it falls} -body {
    set rows [window $evaluation]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    expr {[llength $rows] > 50 && $first > -3.6 && $first < -2.4 && $last > 35.0 && $last < 37.0}
} -result 1

test evaluation-known-delay {q rises 4 ns after the clock in the written window} -body {
    set rising missing
    foreach row [window $evaluation] {
        lassign $row time top hold clock q qb
        if {$time > 0 && $q > 0.6} {
            set rising $time
            break
        }
    }
    expr {$rising ne "missing" && abs($rising - 4.0) < 0.3}
} -result 1

test evaluation-known-charge {the written top plate carries the injected kick against hold} -body {
    set rows [window $evaluation]
    set start [expr {[lindex $rows 0 1] - [lindex $rows 0 2]}]
    set largest 0.0
    foreach row $rows {
        lassign $row time top hold
        if {$time > 0 && $time < 31} {
            set largest [expr {max($largest, $top - $hold - $start)}]
        }
    }
    set input [figure $evaluation input_mv]
    expr {abs($largest - $expected_mv) < 0.15 * $expected_mv
          && $input ne "missing" && abs($start - $input) < 0.01}
} -result 1

set evaluation_swapped [run_case evaluation_swapped evaluation $swapped]

test evaluation-swapped {a comparator of the wrong sign writes no waveforms} -body {
    list [file exists [file join $evaluation_swapped evaluation.dat]] [figure $evaluation_swapped peak_mv]
} -result {0 missing}

# DECISION SWEEP
# The copies stop after trial 8 to save time, so they hold the 1.5 mV pair and the first
# magnitude of part 0 (0.2 mV) with its presets.
set short [list {^  tran 0\.5n 19\.56u[ \t]*$} {  tran 0.5n 7.56u} {^  while trial le 20[ \t]*$} {  while trial le 8}]
set sweep [run_case sweep_known decision_sweep $standin "" $short part=0]

test sweep-known {timed trials read the stand-in's 4 ns, and each input arrives on its target} -body {
    set result {}
    foreach record [plotdata::read_sweep [file join $sweep run.log]] {
        lassign $record trial input time status
        lappend result $trial $status [format %.2f $input]
        if {$status eq "timed" && abs($time - 4.0) > 0.3} {
            lappend result "time $time"
        }
    }
    set result
} -result {3 timed 1.50 4 timed -1.50 5 held -10.00 6 timed 0.20 7 held 10.00 8 timed -0.20}

set sweep_swapped [run_case sweep_swapped decision_sweep $swapped "" $short part=0]

test sweep-swapped {a comparator of the wrong sign gives wrong answers and no table} -body {
    set statuses {}
    foreach record [plotdata::read_sweep [file join $sweep_swapped run.log]] {
        lappend statuses [lindex $record 3]
    }
    list [lsort -unique $statuses] [catch {plotdata::write_sweep [file join $::work swapped.dat] \
        [list [file join $sweep_swapped run.log]]}]
} -result {wrong 1}

cleanupTests
