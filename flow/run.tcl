#!/usr/bin/env tclsh

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
source [file join $root measure logic_measure.tcl]

if {[catch {logic::design_option $argv sar_ctrl} options]} {
    puts stderr "flow: $options"
    exit 1
}
lassign $options design argv
set env(DESIGN_NAME) $design
set work [logic::work_folder $root ${design}_flow $argv]
if {![file exists [file join $root rtl $design.sv]]} {
    puts stderr "flow: no rtl/$design.sv"
    exit 1
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}

proc fail {message {log ""}} {
    if {$log ne "" && [file readable $log]} {
        set channel [open $log r]
        set lines [split [read $channel] \n]
        close $channel
        puts stderr [join [lrange $lines end-40 end] \n]
    }
    puts stderr "flow: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[file tail [lindex $args 0]] failed, see $log" $log
    }
}

# STOCK FLOW
set orfs [file join $work orfs]
file delete -force $orfs
file mkdir $orfs
set start [clock seconds]
run [file join $work flow.log] make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $flow_dir config.mk] DESIGN_NAME=$design WORK_HOME=$orfs finish
puts "flow: RTL to finished layout in [expr {[clock seconds] - $start}] s"

set results [file join $orfs results ihp-sg13g2 $design base]
foreach name {6_final.odb 6_final.v 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# STATIC TIMING
# One corner loaded at a time, with the routed parasitics.
set libraries [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set setup {}
set hold {}
foreach {corner liberty} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set log [file join $work sta_$corner.log]
    set env(FLOW_LIBERTY) [file join $libraries $liberty]
    set env(FLOW_NETLIST) [file join $results 6_final.v]
    set env(FLOW_SPEF) [file join $results 6_final.spef]
    run $log sta -no_init -exit [file join $flow_dir sta.tcl]
    if {[catch {logic::sta_slack [logic::read_file $log]} slack]} {
        fail "$corner corner: $slack"
    }
    puts [format "flow: %-4s setup %8.4f ns  hold %8.4f ns" $corner [dict get $slack setup] [dict get $slack hold]]
    lappend setup [dict get $slack setup]
    lappend hold [dict get $slack hold]
}

# ROUTING CHECKS
set log [file join $work route_check.log]
set env(FLOW_ODB) [file join $results 6_final.odb]
set env(FLOW_DRC_REPORT) [file join $work route_drc.rpt]
file delete $env(FLOW_DRC_REPORT)
run $log openroad -no_init -threads 1 -exit [file join $flow_dir route_check.tcl]
if {[catch {
    set markers [logic::drc_markers [logic::read_file $env(FLOW_DRC_REPORT)]]
    set antenna [logic::antenna_nets [logic::read_file $log]]
} message]} {
    fail "routing check: $message"
}
puts "flow: $markers DRC markers, $antenna nets over the antenna ratio"

puts "setup_slack_ns = [format %.4f [logic::worst $setup]]"
puts "hold_slack_ns = [format %.4f [logic::worst $hold]]"
puts "route_violations = [expr {$markers + $antenna}]"
