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

write adc_exact.log [concat $exact {"references 0.2 1.0" "power_uw = 5.0"}]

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
