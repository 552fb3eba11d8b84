package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure bench_copies.tcl]

# Sample standard deviation (n - 1), as the offset rows take it: 1 2 3 4 has 1.2910, where the
# population deviation would be 1.1180.
test statistics-known {mean and sample sigma of 1 2 3 4} -body {
    lassign [bench::statistics {1 2 3 4}] mean sigma
    format "%.4f %.4f" $mean $sigma
} -result {2.5000 1.2910}

test statistics-order {the order of the values does not matter} -body {
    lassign [bench::statistics {4 -1 3 2}] mean sigma
    format "%.4f %.4f" $mean $sigma
} -result {2.0000 2.1602}

test statistics-one {a single value has no sigma} -body {
    bench::statistics {5}
} -result {{} {}}

test statistics-garbled {a value that is not a number fails} -body {
    bench::statistics {1 2 x}
} -returnCodes error -match glob -result *

cleanupTests
