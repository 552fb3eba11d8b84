#!/usr/bin/env tclsh
# Usage: tclsh studies/crossings.tcl   (from the project root; make crossings)
# Each block's shortest bench at the crossings that the specification's ranges allow, outside CI.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build crossings]
source [file join $root measure bench_copies.tcl]
namespace import bench::write_text

# CROSSING CORNERS
# name, process, vdd, temperature, passives
set corners {
    {ff_1p08V_105C ff 1.08 105 bcs}
    {ss_1p32V_m40C ss 1.32 -40 wcs}
    {ss_1p08V_105C ss 1.08 105 wcs}
    {ff_1p32V_m40C ff 1.32 -40 bcs}
    {ss_1p08V_m40C_bcs ss 1.08 -40 bcs}
    {ff_1p32V_105C_wcs ff 1.32 105 wcs}
}

# Bench, the figures read from it, and the block each stands for
set benches {
    switch   schematic {sample_ron_max_kohm cm_ron_max_kohm inject_step_mv off_leak_na} {sample_switch, cm_switch}
    kickback extracted {peak_mv decision_kick_mv reset_kick_mv}                        {ref_driver, sar_core}
    decision extracted {time_ns input_pos_mv input_neg_mv}                             {sar_core}
}

# The oxide_stress row runs the stress bench at every supply and temperature crossing already.

# Two configurations with the crossing corners added: the sign-off one, which simulates the
# extracted core, and the schematic one of the block benches, which places the switches alone.
file mkdir $out
set corner_lines {}
foreach corner $corners {
    lassign $corner name process vdd temp passives
    lappend corner_lines {} {[[corner]]} "name = \"$name\"" "process = \"$process\"" "vdd = $vdd" "temp = $temp" \
        "res = \"$passives\"" "cap = \"$passives\"" "hbt = \"$passives\"" \
        {params = {vrefh = 1.0, vrefl = 0.2, vcm = 0.6}}
}
foreach {kind base} {extracted signoff/sar_adc.toml schematic bench/blocks.toml} {
    set config($kind) [file join $out $kind.toml]
    write_text $config($kind) "[join [concat [list "include = \"$base\""] $corner_lines] \n]\n"
}

set names {}
foreach corner $corners {
    lappend names [lindex $corner 0]
}

cd $root
set table [list "| bench | blocks | figure | [join $names { | }] |" "|[string repeat { --- |} [expr {3 + [llength $names]}]]"]
foreach {bench kind figures blocks} $benches {
    bench::simulate $config($kind) $bench $names [file join $out $bench] "" 4
    foreach figure $figures {
        set row [list $bench $blocks $figure]
        foreach name $names {
            set log [file join $out $bench spec $bench $name run.log]
            set value [bench::figure $log $figure]
            lappend row [expr {$value eq "" ? "failed" : [format %.4g $value]}]
        }
        lappend table "| [join $row { | }] |"
    }
}
write_text [file join $out table.md] "[join $table \n]\n"
puts [join $table \n]
