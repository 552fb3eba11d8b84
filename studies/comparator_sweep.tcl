#!/usr/bin/env tclsh
# Usage: tclsh studies/comparator_sweep.tcl ?POINT ...?   (from the project root)

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build comparator_sweep]
source [file join $root measure bench_copies.tcl]

# SIZING POINTS
# name, input pair width and length, tail width and length
set points {
    {pair4_tail015   4u 0.5u 0.15u 0.6u}
    {pair6_tail015   6u 0.5u 0.15u 0.6u}
    {pair8_tail015   8u 0.5u 0.15u 0.6u}
    {pair6_tail05    6u 0.5u 0.5u  2u}
    {pair8_tail8     8u 0.5u 8u    0.13u}
}
set corners {tt_1p20V_27C ss_1p08V_m40C ff_1p32V_105C}
set samples 40
set jobs 2

proc format_figure {value} {
    if {$value eq ""} {
        return "missing"
    }
    return [format %.2f $value]
}

# POINT SETUP
# Each point gets copies of the three decks with the sizes on the comparator instance, and a
# configuration that names the copies. The product decks and the cell are never touched.
proc prepare {root directory wpair lpair wtail ltail} {
    file mkdir $directory
    set sizes "wpair=$wpair lpair=$lpair wtail=$wtail ltail=$ltail"
    foreach deck {comparator_offset comparator_decision comparator_kick} {
        set text [bench::read_text [file join $root bench $deck.sp]]
        set count [regsub -line {^(xcmp top hold clk q qb vdd 0 strongarm)\s*$} $text "\\1 $sizes" text]
        if {$count != 1} {
            error "bench/$deck.sp: comparator instance not found"
        }
        bench::write_text [file join $directory $deck.sp] $text
    }
    return [bench::config $directory {strongarm cdac vcm_hold} {comparator_offset comparator_decision comparator_kick}]
}

# RUNS
set selected $argv
set rows {}
cd $root
foreach point $points {
    lassign $point name wpair lpair wtail ltail
    if {[llength $selected] > 0 && $name ni $selected} {
        continue
    }
    set directory [file join $out $name]
    set config [prepare $root $directory $wpair $lpair $wtail $ltail]
    puts "$name: pair $wpair/$lpair, tail $wtail/$ltail"

    bench::simulate $config comparator_kick $corners [file join $directory kick] "" $jobs
    bench::simulate $config comparator_decision {tt_1p20V_27C ss_1p08V_m40C} [file join $directory decision] "" $jobs
    bench::simulate $config comparator_offset {tt_1p20V_27C} [file join $directory offset] $samples $jobs

    set row [list $name "$wpair/$lpair" "$wtail/$ltail"]
    foreach corner $corners {
        lappend row [bench::figure [file join $directory kick spec comparator_kick $corner run.log] peak_mv]
    }
    foreach corner $corners {
        lappend row [bench::figure [file join $directory kick spec comparator_kick $corner run.log] decision_kick_mv]
    }
    set offsets {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log [file join $directory offset spec comparator_offset tt_1p20V_27C_sample_$sample run.log]
        set value [bench::figure $log offset_mv]
        if {$value ne ""} {
            lappend offsets $value
        }
    }
    if {[llength $offsets] == $samples} {
        lappend row [lindex [bench::statistics $offsets] 1]
    } else {
        puts stderr "$name: [llength $offsets] of $samples offset samples gave a value"
        lappend row ""
    }
    foreach corner {tt_1p20V_27C ss_1p08V_m40C} {
        lappend row [bench::figure [file join $directory decision spec comparator_decision $corner run.log] time_ns]
    }
    lappend rows $row
}

# TABLE
set header {point pair tail "peak tt" "peak ss" "peak ff" "at decision tt" "at decision ss" "at decision ff" "offset sigma" "time tt" "time ss"}
set lines [list [join $header " | "]]
foreach row $rows {
    set cells [lrange $row 0 2]
    foreach value [lrange $row 3 end] {
        lappend cells [format_figure $value]
    }
    lappend lines [join $cells " | "]
}
set table [join $lines \n]
bench::write_text [file join $out table.txt] "$table\n"
puts $table
