package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set work [file join [file dirname $here] build standin_cases_test]
source [file join $here standin_cases.tcl]
file delete -force $work
file mkdir $work

set deck "Title\nxcmp top hold clk q qb vdd 0 strongarm\n.control\ntran 1n 10n\necho \"done = 1\"\n.endc\n.end\n"
set product [file join $work product.sp]
bench::write_text $product $deck

# COPIES
test standin-replace-line {the one matching line is replaced, & and backslash kept as written} -body {
    standin::replace_line $deck {^xcmp .*$} {xcmp a&b c\d} deck
} -result "Title\nxcmp a&b c\\d\n.control\ntran 1n 10n\necho \"done = 1\"\n.endc\n.end\n"

test standin-replace-missing {a line that is not there stops the case} -body {
    standin::replace_line $deck {^xdac .*$} x deck
} -returnCodes error -result {deck: no single line matches ^xdac .*$}

test standin-replace-twice {a pattern that matches two lines stops the case} -body {
    standin::replace_line "$deck$deck" {^xcmp .*$} x deck
} -returnCodes error -result {deck: no single line matches ^xcmp .*$}

test standin-control-kept {a copy with the product's .control block is written} -body {
    standin::write_deck [file join $work kept.sp] [string map {strongarm latch_standin} $deck] $product
    file exists [file join $work kept.sp]
} -result 1

test standin-control-changed {a copy whose .control block differs is refused} -body {
    standin::write_deck [file join $work changed.sp] [string map {10n 5n} $deck] $product
} -returnCodes error -match glob -result {*the .control block differs from*}

test standin-control-missing {a copy without a .control block is refused} -body {
    standin::write_deck [file join $work missing.sp] "Title\n.end\n" $product
} -returnCodes error -match glob -result {*the .control block differs from*}

# VALUES
test standin-plate {the stand-in's top plate is 256 units of 46.3 fF and 100 fF of wiring} -body {
    format %.4g [expr {[standin::plate_capacitance] * 1e12}]
} -result 11.95

test standin-value-garbled {a value that is not a number fails} -body {
    standin::femtofarads standin_garbled.spice {^cw_top top vss (\S+)f$}
} -returnCodes error -result {tests/cases/standin_garbled.spice: no value matches ^cw_top top vss (\S+)f$}

test standin-value-missing {a file without the value fails} -body {
    standin::femtofarads standin_garbled.spice {^cw_hold hold vss ([0-9.]+)f$}
} -returnCodes error -result {tests/cases/standin_garbled.spice: no value matches ^cw_hold hold vss ([0-9.]+)f$}

cleanupTests
