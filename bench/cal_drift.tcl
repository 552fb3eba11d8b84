#!/usr/bin/env tclsh
source [file join [file dirname [file dirname [file normalize [info script]]]] measure cal_measure.tcl]

# The two mismatch samples with the largest drift of offset between the ends of the supply and
# temperature range in make cal-sweep, as recorded in the design note on offset drift. Seed 36
# drifts as far as seed 14 to the search's last bit. This run is nominal, so the bench makes each
# of them a mismatch sample itself.
set seeds {1 14}

set ends {cold {1.08 -40} hot {1.32 105}}
set settings [dict create span 5m bits 6 search 1 trim_use 0 trim_in 64]

# With the argument offset, as make cal-sweep runs it on each of its samples: the offset at both
# ends with the trim loaded at its mid code, searched 10 LSB either side in 8 bits.
set sweep [dict create span 16m bits 8 search 1 trim_use 1 trim_in 64]

proc fail {message} {
    puts stderr "cal_drift bench: $message"
    exit 1
}

# Runs the calibration deck at both ends at once, one settings dict an end, and returns the two
# records read from their logs.
proc both_ends {name seed cold hot} {
    global env ends
    set header [files::text $env(SIGNOFF_HEADER) header]
    set jobs {}
    foreach {end condition} $ends settings [list $cold $hot] {
        lassign $condition vdd temp
        lappend jobs [cal::start ${name}_$end [cal::header $header $seed $vdd $temp] [cal::deck $settings]]
    }
    set problems {}
    foreach job $jobs {
        if {[catch {corner::finish $job} message]} {
            lappend problems $message
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems "; "]
    }
    set records [lmap job $jobs {cal::read_log [files::text [lindex $job 2] log]}]
    foreach record $records {
        if {![dict get $record ready]} {
            error "ready was low at the first conversion's MSB trial in $name"
        }
    }
    return $records
}

if {[catch {
    foreach key {SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_SEED} {
        if {![info exists env($key)]} {
            error "$key is not set"
        }
    }
    set mode [lindex $argv 0]
    if {$mode eq "offset"} {

        # SWEEP SAMPLE
        if {$env(SIGNOFF_SEED) eq ""} {
            error "the offset run needs a mismatch sample (signoff sim --samples)"
        }
        set seed $env(SIGNOFF_SEED)
        set offsets {}
        foreach record [both_ends offset $seed $sweep $sweep] {
            lappend offsets [cal::residual $record [dict get $sweep bits]]
        }
    } elseif {$mode eq ""} {

        # CALIBRATION AT ONE END, RESIDUAL AT THE OTHER
        set rows {}
        foreach seed $seeds {
            set calibrate [dict replace $settings search 0]
            lassign [both_ends calibrate_$seed $seed $calibrate $calibrate] cold hot
            set cold_code [dict get $cold code]
            set hot_code [dict get $hot code]
            lassign [both_ends residual_$seed $seed \
                [dict replace $settings trim_use 1 trim_in $hot_code] \
                [dict replace $settings trim_use 1 trim_in $cold_code]] at_cold at_hot
            lappend rows [list $seed $cold_code $hot_code \
                [cal::residual $at_hot [dict get $settings bits]] [cal::residual $at_cold [dict get $settings bits]]]
        }
    } else {
        error "unknown argument $mode"
    }
} message]} {
    fail $message
}

if {$mode eq "offset"} {
    lassign $offsets cold hot
    puts "seed = $seed"
    puts "resolution_lsb = [format %.4f [expr {max([dict get $cold resolution], [dict get $hot resolution])}]]"
    puts "offset_cold_lsb = [format %.4f [dict get $cold signed]]"
    puts "offset_hot_lsb = [format %.4f [dict get $hot signed]]"
    puts "drift_lsb = [format %.4f [expr {[dict get $hot signed] - [dict get $cold signed]}]]"
    exit 0
}

set residuals {}
set resolution 0.0
puts [format "%-6s %-10s %-10s %-22s %-22s" seed cold_code hot_code hot_with_cold_code_lsb cold_with_hot_code_lsb]
foreach row $rows {
    lassign $row seed cold_code hot_code at_hot at_cold
    puts [format "%-6d %-10d %-10d %-22.4f %-22.4f" $seed $cold_code $hot_code [dict get $at_hot signed] [dict get $at_cold signed]]
    foreach result [list $at_hot $at_cold] {
        lappend residuals [dict get $result signed]
        set resolution [expr {max($resolution, [dict get $result resolution])}]
    }
}
puts "resolution_lsb = [format %.4f $resolution]"
puts "residual_signed_lsb = [format %.4f [cal::worst $residuals]]"
puts "residual_lsb = [format %.4f [expr {abs([cal::worst $residuals])}]]"
