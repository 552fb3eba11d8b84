#!/usr/bin/env tclsh
# The model bench at one corner: circuit runs for the model's parameters, then 100 seeded draws of
# the array's mismatch, each with a code-density ramp and a coherent sine through the model driven
# by sar_ctrl. Prints the worst DNL, missing-code count and SNDR over the draws.

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure corner_runs.tcl]
source [file join $here .. measure model.tcl]

set draws 100
set per_code 128
set sine_count 4096
set sine_cycles 127

# The kit's cmim mismatch is 1 % um in area: a unit of area A um2 has a sigma of 1 % / sqrt(A).
# SG13G2 ngspice models, capacitor corners, section cap_typ_mismatch (cap_carea_mm).
set cmim_matching 0.01

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

if {[catch {
    set binary [corner::model_simulator]
    set params [corner::parameters]
} message]} {
    fail $message
}
corner::report $params

# DRAWS
# Unit capacitances carry their own mismatch; the wiring to each group is added without any.
set units [dict get $params units]
set sigmas [dict get $params sigmas]
set fixed [dict get $params fixed]
set vrefl [dict get $params scalars vrefl]
set vrefh [dict get $params scalars vrefh]
set ramp [model::ramp $vrefl $vrefh $per_code]
set sine [model::sine $vrefl $vrefh $sine_count $sine_cycles]

# Two draws at a time, each with its ramp and its sine in folders of their own, so four simulators
# run side by side.
set side_by_side 2

set worst_dnl -1
set worst_missing -1
set worst_inl -1
set worst_sndr ""
set worst_draw ""
if {[catch {
    for {set first 1} {$first <= $draws} {incr first $side_by_side} {
        set jobs {}
        for {set draw $first} {$draw < $first + $side_by_side && $draw <= $draws} {incr draw} {
            set drawn [concat [model::draw_units $units $sigmas $draw] $fixed]
            set scalars [dict replace [dict get $params scalars] seed $draw]
            set folder [file join $env(SIGNOFF_DIR) draws [expr {$draw - $first}]]
            lappend jobs $draw [model::start $binary [file join $folder ramp] $scalars $drawn $ramp] \
                [model::start $binary [file join $folder sine] $scalars $drawn $sine]
        }
        foreach {draw ramp_job sine_job} $jobs {
            set codes [lmap pair [model::finish $ramp_job] {lindex $pair 0}]
            set linearity [model::linearity $codes $per_code]
            set codes [lmap pair [model::finish $sine_job] {lindex $pair 0}]
            set sndr [model::sndr $codes $sine_cycles]

            set dnl [dict get $linearity worst_dnl]
            set missing [llength [dict get $linearity missing]]
            if {$dnl > $worst_dnl} {
                set worst_dnl $dnl
                set worst_draw $draw
                set worst_linearity $linearity
            }
            if {[dict get $linearity worst_inl] > $worst_inl} {
                set worst_inl [dict get $linearity worst_inl]
            }
            if {$missing > $worst_missing} {
                set worst_missing $missing
            }
            if {$worst_sndr eq "" || $sndr < $worst_sndr} {
                set worst_sndr $sndr
            }
        }
    }
} message]} {
    fail $message
}

# WORST DRAW
set channel [open [file join $env(SIGNOFF_DIR) linearity.dat] w]
puts $channel "# model, corner $env(SIGNOFF_CORNER), draw $worst_draw of $draws (worst DNL)"
puts $channel "# code dnl_lsb inl_lsb"
dict for {code dnl} [dict get $worst_linearity dnl] {
    puts $channel [format "%d %.5f %.5f" $code $dnl [dict get $worst_linearity inl $code]]
}
close $channel

puts "worst_dnl_draw = $worst_draw"
puts "worst_dnl_code = [dict get $worst_linearity worst_dnl_code]"
puts "inl_max_lsb = [format %.4f $worst_inl]"
puts "dnl_max_lsb = [format %.4f $worst_dnl]"
puts "missing_codes = $worst_missing"
puts "sndr_db = [format %.3f $worst_sndr]"
