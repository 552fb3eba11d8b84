#!/usr/bin/env tclsh
# Usage: tclsh studies/unit_sweep.tcl ?POINT ...?   (from the project root)

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build unit_sweep]
source [file join $root measure bench_copies.tcl]
namespace import bench::read_text bench::write_text

# SIZING POINTS
# name, unit side (um), comparator pair width (um) and fingers of each half, tail width (um).
# Drivers, top-plate switch and hold scale with the array, so their time constants stay.
set points {
    {u16      3.2  6 2 0.15}
    {u32      4.5 12 4 0.3}
    {u48      5.5 18 4 0.45}
    {u48_tail 5.5 18 4 0.15}
}
set corners {tt_1p20V_27C ss_1p08V_m40C ff_1p32V_105C}
set samples 40
set jobs 6
set leaves {sample_switch cdac vcm_hold cm_switch strongarm ref_driver}

# The schematic the study starts from: the netlists as they stood before the core was drawn, with
# their estimated wire loads (top 100 fF, hold 30 fF), and the 75 fF bootstrap capacitor.
set base [file join $out base]

# Unit capacitance from the kit's 1.5 fF/um2 and 40 aF/um of edge
proc unit_ff {side} {
    return [expr {1.5 * $side * $side + 0.04 * 4 * $side}]
}

# Hold side for 16 units that match the array plus the top plate's extra 70 fF of wire
proc hold_side {side} {
    set target [expr {(256 * [unit_ff $side] + 70.0) / 16.0}]
    return [expr {(-0.16 + sqrt(0.0256 + 6.0 * $target)) / 3.0}]
}

proc scale_width {text pattern factor} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            regsub -all {\m(wp|wn)=([0-9.]+)u} $line "" dummy
            foreach key {wp wn} {
                if {[regexp "\\m$key=(\[0-9.\]+)u" $line -> value]} {
                    set scaled [format %.3f [expr {$value * $factor}]]
                    regsub "\\m$key=\[0-9.\]+u" $line "$key=${scaled}u" line
                }
            }
        }
        lappend result $line
    }
    return [join $result \n]
}

# POINT SETUP
proc prepare {name side wpair nf wtail} {
    global root out base leaves
    set directory [file join $out $name]
    file delete -force $directory
    file mkdir $directory
    set factor [expr {[unit_ff $side] / [unit_ff 3.2]}]
    set relative [bench::relative $directory]

    foreach cell {sample_switch ref_driver} {
        file copy [file join $base $cell.spice] [file join $directory $cell.spice]
    }
    exec tclsh [file join $root spice cdac.tcl] [file join $directory cdac.spice] ${side}u

    set hold [read_text [file join $base vcm_hold.spice]]
    set hold_side [format %.2f [hold_side $side]]
    regsub -all {w=13.07u l=13.07u} $hold "w=${hold_side}u l=${hold_side}u" hold
    write_text [file join $directory vcm_hold.spice] $hold

    set switch [read_text [file join $base cm_switch.spice]]
    set width [format %.3f [expr {0.45 * $factor}]]
    set junction [format %.4f [expr {0.34 * 0.45 * $factor}]]
    set perimeter [format %.3f [expr {2 * 0.45 * $factor + 0.68}]]
    if {![regsub {xsw top gate vcm base sg13_lv_nmos w=0.45u l=0.13u ng=1\n\+ as=0.153p ad=0.153p ps=1.58u pd=1.58u} $switch \
            "xsw top gate vcm base sg13_lv_nmos w=${width}u l=0.13u ng=1\n+ as=${junction}p ad=${junction}p ps=${perimeter}u pd=${perimeter}u" switch]} {
        error "cm_switch: xsw not found"
    }
    write_text [file join $directory cm_switch.spice] $switch

    set comparator [read_text [file join $base strongarm.spice]]
    if {![regsub {ng=2\n\+ ad=\{0.19u\*wpair\} as=\{0.34u\*wpair\}} $comparator "ng=$nf\n+ ad={0.19u*wpair} as={0.34u*wpair}" comparator]} {
        error "strongarm: pair not found"
    }
    regsub -all {ng=2\n\+ ad=\{0.19u\*wpair\}} $comparator "ng=$nf\n+ ad={0.19u*wpair}" comparator
    write_text [file join $directory strongarm.spice] $comparator

    set core [read_text [file join $base sar_core.spice]]
    if {![regsub {xcmp top hold clk q qb vdd vss strongarm} $core "xcmp top hold clk q qb vdd vss strongarm wpair=${wpair}u nf=$nf wtail=${wtail}u" core]} {
        error "sar_core: comparator not found"
    }
    write_text [file join $directory sar_core.spice] $core

    set adc [read_text [file join $base sar_adc.spice]]
    write_text [file join $directory sar_adc.spice] [scale_width $adc {^xdrv} $factor]

    # Decks and the trial include, pointed at the copies
    set map [list {$ROOT/spice/sar_adc.spice} "\$ROOT/$relative/sar_adc.spice" \
        {$ROOT/spice/sar_core.spice} "\$ROOT/$relative/sar_core.spice" \
        {$ROOT/bench/trials.inc} "\$ROOT/$relative/trials.inc"]
    foreach deck {trials.inc kickback.sp decision.sp offset.sp adc.sp} {
        write_text [file join $directory $deck] [string map $map [read_text [file join $root bench $deck]]]
    }

    set lines [list {include = ["signoff/sar_adc.limits.toml", "bench/tolerances.toml"]} {} {[library]} \
        "cells = \[\"[join $leaves {", "}]\"\]" "schematic = \"$relative/{cell}.spice\"" {} \
        {[[cell]]} {name = "sg13g2_buf_1"} {schematic = ""}]
    set posts [bench::posts]
    foreach deck {kickback decision offset adc} {
        lappend lines {} {[[bench]]} "name = \"$deck\"" "deck = \"$relative/$deck.sp\""
        if {[dict exists $posts $deck.sp]} {
            lappend lines "post = \"[dict get $posts $deck.sp]\""
        }
        if {$deck eq "adc"} {
            lappend lines {minutes = 40}
        }
    }
    set config [file join $directory case.toml]
    write_text $config "[join $lines \n]\n"
    return [list $directory $config $factor $hold_side]
}

# RUNS
set selected $argv
set rows {}
cd $root
foreach point $points {
    lassign $point name side wpair nf wtail
    if {[llength $selected] > 0 && $name ni $selected} {
        continue
    }
    lassign [prepare $name $side $wpair $nf $wtail] directory config factor hold_side
    puts "$name: unit ${side} um ([format %.1f [unit_ff $side]] fF), pair ${wpair} um, tail ${wtail} um, scale [format %.2f $factor], hold ${hold_side} um"

    bench::simulate $config kickback $corners [file join $directory kick] "" $jobs
    bench::simulate $config decision ss_1p08V_m40C [file join $directory decision] "" 1
    bench::simulate $config adc tt_1p20V_27C [file join $directory adc] "" 1
    bench::simulate $config offset tt_1p20V_27C [file join $directory offset] $samples $jobs

    set row [list $name $side [format %.1f [unit_ff $side]] $wpair $wtail]
    foreach corner $corners {
        lappend row [bench::figure [file join $directory kick spec kickback $corner run.log] peak_mv]
    }
    foreach corner $corners {
        lappend row [bench::figure [file join $directory kick spec kickback $corner run.log] decision_kick_mv]
    }
    set offsets {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set value [bench::figure [file join $directory offset spec offset tt_1p20V_27C_sample_$sample post.log] offset_mv]
        if {$value ne ""} {
            lappend offsets $value
        }
    }
    lappend row [expr {[llength $offsets] == $samples ? [lindex [bench::statistics $offsets] 1] : ""}]
    lappend row [bench::figure [file join $directory decision spec decision ss_1p08V_m40C run.log] time_ns]
    lappend row [bench::figure [file join $directory adc spec adc tt_1p20V_27C post.log] power_uw]
    lappend row [bench::figure [file join $directory adc spec adc tt_1p20V_27C post.log] code_error_max]
    lappend rows $row
    puts $row
}

# TABLE
set header {point unit_um unit_ff pair_um tail_um "peak tt" "peak ss" "peak ff" "kick tt" "kick ss" "kick ff" "offset sigma" "time ss" "power tt" "codes tt"}
set lines [list [join $header " | "]]
foreach row $rows {
    set cells {}
    foreach value $row {
        lappend cells [expr {[string is double -strict $value] ? [format %.4g $value] : ($value eq "" ? "missing" : $value)}]
    }
    lappend lines [join $cells " | "]
}
write_text [file join $out table.txt] "[join $lines \n]\n"
puts [join $lines \n]
