#!/usr/bin/env tclsh
# Usage: tclsh studies/wire_loads.tcl   (from the project root; make loads)
# The converter benches with every extracted wire capacitance of the core scaled by 0.5 and 1.5,
# to show that no deck stops when extraction moves the core's loads. Outside CI.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build loads]
source [file join $root measure bench_copies.tcl]
namespace import bench::read_text bench::write_text

set corners {tt_1p20V_27C ss_1p08V_m40C ff_1p32V_105C}
set benches {kickback {peak_mv decision_kick_mv} decision {time_ns input_pos_mv} adc {code_error_max power_uw}}

file mkdir $out
cd $root
set netlist [read_text build/pex/sar_core.spice]
set table {}
foreach factor {0.5 1.5} {
    set name "loads_$factor"
    set lines {}
    set scaled 0
    foreach line [split $netlist \n] {
        if {[regexp {^(Cw\S+\s+\S+\s+\S+\s+)(\S+)$} $line -> head value]} {
            set line "$head[expr {$value * $factor}]"
            incr scaled
        }
        lappend lines $line
    }
    if {$scaled == 0} {
        error "build/pex/sar_core.spice: no wire capacitance found"
    }
    write_text [file join $out $name.spice] [join $lines \n]
    set config [read_text signoff/sar_adc.toml]
    if {![regsub {extracted = "build/pex/sar_core.spice"} $config "extracted = \"[bench::relative $out]/$name.spice\"" config]} {
        error "signoff/sar_adc.toml: no extracted core"
    }
    set path [file join $out $name.toml]
    write_text $path $config
    foreach {bench figures} $benches {
        bench::simulate $path $bench $corners [file join $out $name $bench] "" 3
        foreach corner $corners {
            set log [file join $out $name $bench spec $bench $corner [expr {$bench eq "adc" ? "post.log" : "run.log"}]]
            foreach figure $figures {
                set value [bench::figure $log $figure]
                lappend table "$factor $bench $corner $figure [expr {$value eq "" ? "failed" : $value}]"
            }
        }
    }
}
write_text [file join $out table.txt] "[join $table \n]\n"
puts [join $table \n]
