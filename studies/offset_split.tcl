#!/usr/bin/env tclsh
# Usage: tclsh studies/offset_split.tcl   (from the project root; make offset-split)
# The comparator's offset on its fixture with mismatch drawn for one group of devices only: the
# input pair alone, then everything but the pair (the latch, the tail and the reset devices).
# The others get mm_ok=0, the kit's switch that draws no mismatch for an instance. Outside CI.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build offset_split]
source [file join $root measure bench_copies.tcl]
namespace import bench::read_text bench::write_text

set samples 40
set groups {pair {xm_inp_a xm_inp_b xm_inn_a xm_inn_b}}

# Adds mm_ok=0 to every kit MOS of the comparator whose name is (keep 0) or is not (keep 1) listed
proc strip {text names keep} {
    set result {}
    foreach line [split $text \n] {
        set name [string tolower [lindex $line 0]]
        if {[regexp {sg13_lv_[np]mos} $line] && [string match x* $name]} {
            set listed [expr {$name in $names}]
            if {$listed != $keep} {
                append line " mm_ok=0"
            }
        }
        lappend result $line
    }
    return [join $result \n]
}

cd $root
set table {}
foreach {case keep} {pair_alone 1 rest_alone 0 all -1} {
    set directory [file join $out $case]
    file delete -force $directory
    file mkdir $directory
    set text [read_text [file join $root spice strongarm.spice]]
    if {$keep >= 0} {
        set text [strip $text [dict get $groups pair] $keep]
    }
    write_text [file join $directory strongarm.spice] $text
    foreach cell {cdac vcm_hold} {
        file copy -force [file join $root spice $cell.spice] [file join $directory $cell.spice]
    }
    set relative [bench::relative $directory]
    set config [file join $directory case.toml]
    write_text $config [string map [list {spice/{cell}.spice} "$relative/{cell}.spice"] [read_text [bench::config $directory {strongarm cdac vcm_hold} {}]]]
    set lines [list [read_text $config] {[[bench]]} {name = "comparator_offset"} {deck = "bench/comparator_offset.sp"}]
    write_text $config [join $lines \n]\n
    bench::simulate $config comparator_offset tt_1p20V_27C [file join $directory run] $samples 4
    set values {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set value [bench::figure [file join $directory run spec comparator_offset tt_1p20V_27C_sample_$sample run.log] offset_mv]
        if {$value ne ""} {
            lappend values $value
        }
    }
    if {[llength $values] != $samples} {
        lappend table "$case: [llength $values] of $samples samples gave a value"
        continue
    }
    lassign [bench::statistics $values] mean deviation
    lappend table [format "%s: mean %.3f mV, sigma %.3f mV over %d samples" $case $mean $deviation $samples]
}
write_text [file join $out table.txt] "[join $table \n]\n"
puts [join $table \n]
