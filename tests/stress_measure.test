package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure stress_measure.tcl]
set cases [file join $here cases]
set ports {top v(top) ctl v(ctl) vdd v(vdd) vss 0}

proc case {name} {
    return [file join $::cases $name]
}

# DEVICES
test devices-kinds {kit devices with their own node counts, own subcircuits left out} -body {
    stress::devices [case stress_cell.spice] judged
} -result {xn {top gate mid vss} xp {gate ctl vdd vdd} xc {mid vss} xiso {mid vdd vss}}

test devices-pattern {a pattern picks devices by name} -body {
    dict keys [stress::devices [case stress_cell.spice] judged {x[np]}]
} -result {xn xp}

test devices-wrong-count {a MOS with three nodes fails} -body {
    stress::devices [case stress_cell.spice] broken
} -returnCodes error -match glob -result {*xn has 2 nodes, a sg13_lv_nmos has 4}

test devices-missing-subckt {an unknown subcircuit fails} -body {
    stress::devices [case stress_cell.spice] nosuch
} -returnCodes error -match glob -result {*no device of nosuch*}

test devices-missing-file {a missing netlist fails} -body {
    stress::devices [case nosuch.spice] judged
} -returnCodes error -match glob -result {no netlist at *}

# WORST PAIR
# xn sees gate 1.9 V against ground at 1 ns, and top 1.5 V against gate 0.1 V at 3 ns (1.4 V):
# the worst comes first in time. xp sees gate 0.1 V against ctl and vdd at 1.2 V at 3 ns (1.1 V) and gate
# 1.9 V against ctl 1.2 V at 1 ns (0.7 V): there the worst comes last.
set table [stress::read_table [case stress_ok.dat]]
set rows [stress::worst $table x1. $ports [stress::devices [case stress_cell.spice] judged] 0]

proc row {device} {
    foreach row $::rows {
        if {[lindex $row 0] eq "x1.$device"} {
            lassign $row name volts a b time
            return [list [format %.3f $volts] $a $b $time]
        }
    }
    return missing
}

test worst-first-in-time {xn: 1.9 V between ground and gate at 1 ns} -body {
    row xn
} -result {1.900 0 v(x1.gate) 1.000000e-09}

test worst-last-in-time {xp: 1.1 V between ctl and gate at 3 ns} -body {
    row xp
} -result {1.100 v(ctl) v(x1.gate) 3.000000e-09}

test worst-capacitor {xc: the inner node against ground} -body {
    row xc
} -result {0.600 0 v(x1.mid) 1.000000e-09}

test worst-start {points before start are left out} -body {
    set late [stress::worst $table x1. $ports {xn {top gate mid vss}} 2.5e-9]
    lassign [lindex $late 0] name volts a b time
    list [format %.3f $volts] $a $b
} -result {1.500 0 v(top)}

test worst-missing-column {a node without a waveform fails} -body {
    stress::worst $table x2. $ports {xn {top gate mid vss}} 0
} -returnCodes error -result {no waveform of v(x2.gate)}

# WAVEFORM TABLE
test table-garbled {a value that is not a number fails} -body {
    stress::read_table [case stress_garbled.dat]
} -returnCodes error -match glob -result {*not a number: 1.9x0000e+00}

test table-short-line {a line with a value missing fails} -body {
    stress::read_table [case stress_short_line.dat]
} -returnCodes error -match glob -result {*has 5 values, not 6*}

test table-missing {a missing table fails} -body {
    stress::read_table [case nosuch.dat]
} -returnCodes error -match glob -result {no waveform table at *}

test table-no-header {a table without its names fails} -body {
    stress::read_table [case adc_exact.log]
} -returnCodes error -match glob -result {*does not name time*}

cleanupTests
