package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set cases [file join $here cases]
set limits [file join $root signoff sar_adc.limits.toml]
set script [file join $root bench convert_post.tcl]
set work [file join $root build convert_test]
source $script

proc result {name} {
    return [convert::result [file join $::cases $name]]
}

# Runs the script as make and signoff do; returns the exit status and what it printed
proc run_script {arguments {directory ""}} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    if {$directory ne ""} {
        set ::env(SIGNOFF_DIR) $directory
        set ::env(SIGNOFF_CORNER) tt_1p20V_27C
    }
    set status [catch {exec tclsh $::script {*}$arguments 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list [expr {$status ? "failed" : "ok"}] $output]
}

# CORNERS
test corners-supplies {every corner of the converter with its own supply} -body {
    convert::corners $limits
} -result {tt_1p20V_27C 1.2 ss_1p08V_m40C 1.08 ff_1p32V_105C 1.32}

test corners-no-supply {} -body {
    convert::corners [file join $cases convert_corners_no_supply.toml]
} -returnCodes error -match glob -result {corner without a name or a supply*}

test corners-no-file {} -body {
    convert::corners [file join $cases convert_not_there.toml]
} -returnCodes error -match glob -result {no limits file at*}

# INPUT CHECK
test check-range-ends {0 V and the supply itself are accepted} -body {
    list [convert::check 0 ss_1p08V_m40C $limits] [convert::check 1.08 ss_1p08V_m40C $limits] \
        [convert::check 0.537 tt_1p20V_27C $limits]
} -result {1.08 1.08 1.2}

test check-word {} -body {
    convert::check half tt_1p20V_27C $limits
} -returnCodes error -match glob -result {VIN=half is not a number*}

test check-spice-suffix {a SPICE unit suffix is not taken as volts} -body {
    convert::check 537m tt_1p20V_27C $limits
} -returnCodes error -match glob -result {VIN=537m is not a number*}

test check-empty {} -body {
    convert::check "" tt_1p20V_27C $limits
} -returnCodes error -match glob -result {VIN= is not a number*}

test check-beyond-supply {1.09 V is above the supply at ss} -body {
    convert::check 1.09 ss_1p08V_m40C $limits
} -returnCodes error -result {VIN=1.09 lies outside 0 V to the supply of ss_1p08V_m40C (1.08 V)}

test check-supply-of-corner {1.3 V is within the supply at ff but not at tt} -body {
    list [convert::check 1.3 ff_1p32V_105C $limits] [catch {convert::check 1.3 tt_1p20V_27C $limits}]
} -result {1.32 1}

test check-negative {} -body {
    convert::check -0.05 tt_1p20V_27C $limits
} -returnCodes error -match glob -result {VIN=-0.05 lies outside 0 V*}

test check-unknown-corner {} -body {
    convert::check 0.5 ss $limits
} -returnCodes error -match glob -result {CORNER=ss is not a corner*}

test check-command-word {the make target's check stops on a word} -body {
    run_script {check half ss_1p08V_m40C}
} -match glob -result {failed {make sim: VIN=half is not a number*}}

test check-command-negative {} -body {
    run_script {check -0.1 ss_1p08V_m40C}
} -match glob -result {failed {make sim: VIN=-0.1 lies outside*}}

test check-command-beyond-supply {} -body {
    run_script {check 1.1 ss_1p08V_m40C}
} -match glob -result {failed {make sim: VIN=1.1 lies outside*}}

test check-command-ok {} -body {
    run_script {check 0.537 tt_1p20V_27C}
} -result {ok {}}

test make-checks-first {make sim with VIN checks the input before the simulation} -body {
    set commands [exec make -n -C $root sim VIN=0.537 CORNER=ss_1p08V_m40C]
    set check [string first "convert_post.tcl check '0.537' 'ss_1p08V_m40C'" $commands]
    set run [string first "signoff sim bench/sim.toml convert --corner ss_1p08V_m40C --at vin=0.537" $commands]
    expr {$check >= 0 && $run > $check}
} -result 1

test make-without-input {make sim without VIN runs the adc bench at typical} -body {
    set commands [exec make -n -C $root sim]
    list [string match "*signoff sim signoff/sar_adc.toml adc --corner tt_1p20V_27C*" $commands] \
        [string match "*convert*" $commands]
} -result {1 0}

# CODE
test code-known {0.537 V at tt: ideal and measured code 107, bits read MSB first} -body {
    result convert_known.log
} -result {0.537 0.53697 107 107}

test code-above-range {1.05 V at ss clips to 255} -body {
    result convert_above_range.log
} -result {1.05 1.04997 255 255}

test code-garbled {} -body {
    result convert_garbled.log
} -returnCodes error -match glob -result {garbled conversion line*}

test code-two-conversions {} -body {
    result convert_two.log
} -returnCodes error -match glob -result {expected 1 conversions, read 2}

test code-stopped-run {a run that stopped before its measures} -body {
    result convert_stopped.log
} -returnCodes error -match glob -result {no references line*}

test code-no-log {} -body {
    result convert_not_there.log
} -returnCodes error -match glob -result {no log at*}

test post-prints-code {} -setup {
    file delete -force $work
    file mkdir $work
    file copy [file join $cases convert_known.log] [file join $work run.log]
} -body {
    lassign [run_script {} $work] status output
    list $status [lrange [split $output \n] end-1 end]
} -cleanup {
    file delete -force $work
} -result {ok {{code = 107} {ideal_code = 107}}}

test post-stopped-run {} -setup {
    file delete -force $work
    file mkdir $work
    file copy [file join $cases convert_stopped.log] [file join $work run.log]
} -body {
    run_script {} $work
} -cleanup {
    file delete -force $work
} -match glob -result {failed {convert: no references line*}}

test post-no-folder {} -body {
    run_script {}
} -match glob -result {failed {SIGNOFF_DIR is not set*}}

# TEN BITS
test result-ten-bits {0.537 V is code 431 of 10 bits, read from a 10-bit line} -body {
    convert::result [file join $cases convert10_known.log] 10
} -result {0.537 0.53697 431 429}

test result-ten-bits-read-as-eight {a 10-bit line read as 8 bits fails} -body {
    convert::result [file join $cases convert10_known.log]
} -returnCodes error -match glob -result {garbled conversion line*}

test check-ten-bit-limits {the 10-bit converter's corners check the same way} -body {
    list [convert::check 1.3 ff_1p32V_105C [file join $root signoff sar_adc10.limits.toml]] \
        [catch {convert::check 1.1 ss_1p08V_m40C [file join $root signoff sar_adc10.limits.toml]}]
} -result {1.32 1}

test script-bits-garbled {a number of bits that is no whole number stops the post} -body {
    file mkdir $work
    file copy -force [file join $cases convert10_known.log] [file join $work run.log]
    lassign [run_script {ten} $work] status output
    list $status [lindex [split $output \n] 0]
} -result {failed {convert: the number of bits is not a positive whole number: ten}}

cleanupTests
