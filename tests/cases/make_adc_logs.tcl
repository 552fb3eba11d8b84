#!/usr/bin/env tclsh
# Types out the adc_*.log cases of the code-table tests: the bench's log lines for the eight
# mid-code inputs, exact, with known errors, and broken in the ways the reader must refuse.

set lsb [expr {0.8 / 256}]
set codes {5 250 42 213 85 171 127 128}
set folder [file dirname [info script]]

proc centre {code} {
    return [expr {0.2 + ($code + 0.5) * $::lsb}]
}

proc line {index code {source ""} {levels ""}} {
    if {$source eq ""} {
        set source [centre $code]
    }
    if {$levels eq ""} {
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            lappend levels [expr {($code >> $bit) & 1 ? "1.0" : "0.0"}]
        }
    }
    return [format "conversion %d source %.7f sampled %.7f bits %s" $index $source [expr {$source - 1.2e-6}] $levels]
}

# Supplies give 1.2 uW + 2.0 uW + 0.4 uW + 0.06 uW = 3.66 uW, with vrefl's current sunk.
set supplies {
    "supply vdd -1E-06" "supply vrefh_src -2E-06" "supply vrefl_src 2E-06" "supply vcm_src 1E-07"
    "levels 1.2 1 0.2 0.6" "threshold 0.6"
}

# Gate records: time, pg7..pg0, ng7..ng0, dummy ng, sampling enable.
set track "gates 3.125E-08 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 0 0 0 0 0 0 0 0 0 1.2"
set trial "gates 4.6875E-07 0 1.2 1.2 1.2 1.2 1.2 1.2 1.2 0 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 0"
set between "gates 5E-07 0.7 1.2 1.2 1.2 1.2 1.2 1.2 1.2 0.5 0 0 0 0 0 0 0 0 0"
set both_on "gates 5.3125E-07 0 1.2 1.2 1.2 0 1.2 1.2 1.2 0 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 0"
set while_sampling "gates 5.625E-07 0 1.2 1.2 1.2 1.2 1.2 1.2 1.2 0 0 0 0 0 0 0 0 0 1.2"

proc write {name lines} {
    set channel [open [file join $::folder $name] w]
    puts $channel [join [concat {"Circuit: aubit whole converter" "noise line 1"} $lines] \n]
    close $channel
}

set exact {}
set index 0
foreach code $codes {
    lappend exact [line [incr index] $code]
}

write adc_exact.log [concat $exact {"references 0.2 1.0"} $supplies [list $track $trial $between]]

write adc_overlaps.log [concat $exact {"references 0.2 1.0"} $supplies \
    [list $track $both_on $trial $while_sampling $between]]

write adc_no_supply.log [concat $exact {"references 0.2 1.0"} [lreplace $supplies 3 3] [list $track]]

write adc_garbled_gates.log [concat $exact {"references 0.2 1.0"} $supplies \
    [list $track [lrange $trial 0 end-1]]]

set errors $exact
lset errors 2 [line 3 43 [centre 42]]
lset errors 5 [line 6 169 [centre 171]]
write adc_errors_1_then_2.log [concat $errors {"references 0.2 1.0"}]

set errors $exact
lset errors 2 [line 3 40 [centre 42]]
lset errors 5 [line 6 172 [centre 171]]
write adc_errors_2_then_1.log [concat $errors {"references 0.2 1.0"}]

write adc_missing_conversion.log [concat [lreplace $exact 4 4] {"references 0.2 1.0"}]

set broken $exact
lset broken 0 [line 1 5 "" {0.0 0.0 0.0 0.0 0.0 1.0 0.5 1.0}]
write adc_undecided_bit.log [concat $broken {"references 0.2 1.0"}]

set broken $exact
lset broken 1 "conversion 2 source 0.98 sampled nan bits 1.0 1.0"
write adc_garbled_line.log [concat $broken {"references 0.2 1.0"}]

write adc_no_references.log $exact

# TEN BITS
# The calibrated converter's cases: codes 21, 1002, 170, 853, 341, 682, 511, 512 and a calibration
# line whose trim lines read 1011110 (active low), so the trim code is 127 - 94 = 33.
set lsb10 [expr {0.8 / 1024}]

proc line10 {index code {source ""}} {
    if {$source eq ""} {
        set source [expr {0.2 + ($code + 0.5) * $::lsb10}]
    }
    set levels {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($code >> $bit) & 1 ? "1.0" : "0.0"}]
    }
    return [format "conversion %d source %.7f sampled %.7f bits %s" $index $source [expr {$source - 1.2e-6}] $levels]
}

set exact10 {}
set index 0
foreach code {21 1002 170 853 341 682 511 512} {
    lappend exact10 [line10 [incr index] $code]
}
set calibration10 "calibration ready 2.0405E-06 trim 1.0 0.0 1.0 1.0 1.0 1.0 0.0 limit 0.0"

# Gate records: time, pg9..pg0, ng9..ng0, dummy ng, sampling enable. The first has the b9 group's
# two gates on together, the second the b0 group's PMOS on while the sampling gates are on.
set track10 "gates 3.125E-08 [lrepeat 10 1.2] [lrepeat 10 0] 0 1.2"
set both_on10 "gates 2.5E-07 0 [lrepeat 9 1.2] 1.2 [lrepeat 9 0] 0 0"
set sampling10 "gates 2.8125E-07 [lrepeat 9 1.2] 0 [lrepeat 10 0] 0 1.2"

write adc10_exact.log [concat $exact10 [list $calibration10 "references 0.2 1.0"] $supplies [list $track10]]

write adc10_overlaps.log [concat $exact10 [list $calibration10 "references 0.2 1.0"] $supplies \
    [list $track10 $both_on10 $sampling10]]

set errors $exact10
lset errors 6 [line10 7 509 [expr {0.2 + 511.5 * $lsb10}]]
write adc10_error_2.log [concat $errors [list $calibration10 "references 0.2 1.0"]]

write adc10_garbled_calibration.log [concat $exact10 \
    [list "calibration ready 2.0405E-06 trim 1.0 0.0 1.0 1.0 1.0 1.0 limit 0.0" "references 0.2 1.0"]]
