#!/usr/bin/env tclsh
# Usage: tclsh studies/cal_sweep.tcl   (from the project root; make cal-sweep)

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build cal_sweep]
source [file join $root measure bench_copies.tcl]
source [file join $root measure cal_measure.tcl]
namespace import bench::read_text bench::write_text

set samples 40
set corner tt_1p20V_27C

# Each sample runs its two ends at once, so two samples at a time make four simulations.
set jobs 2

# CONFIGURATION
# The sign-off configuration with one more bench, the cal_drift bench in its offset mode.
file delete -force $out
file mkdir $out
set cells {}
foreach line [split [read_text [file join $root signoff sar_adc10.toml]] \n] {
    if {[regexp {^name = "cal_drift"} $line]} {
        set in_drift 1
    } elseif {[info exists in_drift] && [regexp {^cell = (.*)$} $line -> cells]} {
        break
    }
}
if {$cells eq ""} {
    puts stderr "signoff/sar_adc10.toml has no cal_drift bench with its cells"
    exit 1
}
set config [file join $out sweep.toml]
write_text $config "[read_text [file join $root signoff sar_adc10.toml]]
\[\[bench\]\]
name = \"cal_sweep\"
command = \"tclsh bench/cal_drift.tcl offset\"
cell = $cells
minutes = 30
"

# RUNS
set start [clock seconds]
bench::simulate $config cal_sweep [list $corner] [file join $out run] $samples $jobs
set minutes [expr {([clock seconds] - $start) / 60.0}]

# TABLE
set rows {}
set failures {}
set table [list [format "%-6s %-16s %-16s %-12s %-14s" seed offset_cold_lsb offset_hot_lsb drift_lsb resolution_lsb]]
for {set sample 1} {$sample <= $samples} {incr sample} {
    set log [file join $out run spec cal_sweep ${corner}_sample_$sample command.log]
    set figures [bench::figures $log]
    set missing 0
    foreach name {seed offset_cold_lsb offset_hot_lsb drift_lsb resolution_lsb} {
        if {![dict exists $figures $name]} {
            set missing 1
        }
    }
    if {$missing} {
        set reason "no figures"
        if {[file exists $log]} {
            foreach line [split [read_text $log] \n] {
                if {[string match "cal_drift bench: *" $line]} {
                    set reason [string range $line 18 end]
                }
            }
        }
        lappend failures "sample $sample: $reason"
        continue
    }
    dict with figures {
        lappend table [format "%-6d %-16.4f %-16.4f %-12.4f %-14.4f" $seed $offset_cold_lsb $offset_hot_lsb \
            $drift_lsb $resolution_lsb]
        lappend rows [list $seed $drift_lsb]
    }
}
lappend table "" "[llength $rows] of $samples samples measured in [format %.1f $minutes] minutes"
foreach failure $failures {
    lappend table "failed: $failure"
}
if {[llength $rows] >= 2} {
    set drifts [lmap row $rows {lindex $row 1}]
    lassign [bench::statistics $drifts] mean deviation
    lappend table [format "drift mean %.4f LSB, sigma %.4f LSB" $mean $deviation]
    lappend table "largest drift: seeds [join [cal::largest $rows 2] { and }]"
}
write_text [file join $out table.txt] "[join $table \n]\n"
puts [join $table \n]
exit [expr {[llength $failures] > 0}]
