package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure model.tcl]
set cases [file join $here cases]
set binary [file normalize [file join $here .. build model model_sim]]
set scratch [file normalize [file join $here .. build model tests]]
set lsb 0.003125

proc converter {name params units inputs} {
    return [model::run $::binary [file join $::scratch $name] $params $units $inputs]
}

proc codes_of {pairs} {
    return [lmap pair $pairs {lindex $pair 0}]
}

proc ideal_codes {inputs} {
    return [lmap vin $inputs {dict get [model::ideal 8 0.2 1.0 0.6 $vin] code}]
}

proc mid_code {code} {
    return [expr {0.2 + ($code + 0.5) * $::lsb}]
}

# Runs the simulator on its own, for the inputs that model::run never writes.
proc simulate {args} {
    file mkdir $::scratch
    exec $::binary {*}$args +codes=[file join $::scratch direct_codes.txt] 2>@1
}

# Every code per_code times, except the codes given with their own hit count.
proc density {per_code changes} {
    set codes {}
    for {set code 0} {$code < 256} {incr code} {
        set hits $per_code
        if {[dict exists $changes $code]} {
            set hits [dict get $changes $code]
        }
        for {set i 0} {$i < $hits} {incr i} {
            lappend codes $code
        }
    }
    return $codes
}

# SAR decisions on any group capacitances: a trial is kept unless the DAC is above the input.
proc reference_sar {units vrefl vrefh vin} {
    set groups [lrepeat 9 0.0]
    foreach unit $units {
        lassign $unit group capacitance
        lset groups $group [expr {[lindex $groups $group] + $capacitance}]
    }
    set total [tcl::mathop::+ {*}$groups]
    set code 0
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set charge 0.0
        foreach capacitance $groups group {0 1 2 3 4 5 6 7 8} {
            set level [expr {$group < 8 && ($trial >> $group) & 1 ? $vrefh : $vrefl}]
            set charge [expr {$charge + $capacitance * $level}]
        }
        if {$charge / $total <= $vin} {
            set code $trial
        }
    }
    return $code
}

proc array_units {unit} {
    set units {}
    for {set group 0} {$group < 8} {incr group} {
        for {set i 0} {$i < (1 << $group)} {incr i} {
            lappend units [list $group $unit]
        }
    }
    lappend units [list 8 $unit]
    return $units
}

# BUILD
test model-built {make model has built the simulator} -body {
    file executable $binary
} -result 1

# WORKED CASE
test ideal-worked-case {6 bits, 0.4 V and 1.4 V references, 0.9 V common mode, 1.0 V in} -body {
    set result [model::ideal 6 0.4 1.4 0.9 1.0]
    list [dict get $result code] [format %.6f [dict get $result top]]
} -result {38 0.893750}

test ideal-swapped {references in swapped order stop the ideal converter} -body {
    model::ideal 6 1.4 0.4 0.9 1.0
} -returnCodes error -result {references out of order: vrefl 1.4 V is not below vrefh 0.4 V}

test ideal-equal {equal references stop the ideal converter} -body {
    model::ideal 8 0.6 0.6 0.6 0.6
} -returnCodes error -result {references out of order: vrefl 0.6 V is not below vrefh 0.6 V}

test ideal-edges {just below and just above the mid-scale edge} -body {
    list [dict get [model::ideal 8 0.2 1.0 0.6 [expr {0.6 - 1e-9}]] code] [dict get [model::ideal 8 0.2 1.0 0.6 [expr {0.6 + 1e-9}]] code]
} -result {127 128}

test model-worked-case {the 8-bit control on a 6-bit array: 32 to 1 units on b7 to b2, none on b1 and b0} -body {
    set units {{8 46.3e-15}}
    foreach group {7 6 5 4 3 2} count {32 16 8 4 2 1} {
        lappend units {*}[lrepeat $count [list $group 46.3e-15]]
    }
    lassign [lindex [converter worked {vrefh 1.4 vrefl 0.4 vcm 0.9} $units {1.0}] 0] code top
    list [expr {$code >> 2}] $code [expr {abs($top - 0.89375) < 1e-6}]
} -result {38 155 1}

test model-swapped {the simulator stops on swapped references} -body {
    simulate +model_params=[file join $cases model_params_swapped.txt] +inputs=[file join $cases model_inputs.txt]
} -returnCodes error -match glob -result {*model_params_swapped.txt: vrefl 1 V is not below vrefh 0.2 V*}

test model-equal {the simulator stops on equal references} -body {
    simulate +model_params=[file join $cases model_params_equal.txt] +inputs=[file join $cases model_inputs.txt]
} -returnCodes error -match glob -result {*model_params_equal.txt: vrefl 0.6 V is not below vrefh 0.6 V*}

test model-order {each code line belongs to the input on the same line} -body {
    set inputs [lmap code {5 250 42 213 85 171 127 128} {mid_code $code}]
    codes_of [converter order {} {} $inputs]
} -result {5 250 42 213 85 171 127 128}

test model-final-top {the LSB trial stays on the array when the conversion ends} -body {
    lmap pair [converter final {} {} [list [mid_code 5] [mid_code 128]]] {format %.7f [lindex $pair 1]}
} -result {0.5984375 0.6015625}

# IDEAL CONVERTER
test ideal-density-tcl {ideal codes from Tcl have no DNL, INL or missing code} -body {
    set result [model::linearity [ideal_codes [model::ramp 0.2 1.0 16]] 16]
    list [expr {[dict get $result worst_dnl] < 1e-9}] [expr {[dict get $result worst_inl] < 1e-9}] [dict get $result missing]
} -result {1 1 {}}

test ideal-density-model {the model's ideal default has no DNL, INL or missing code} -body {
    set result [model::linearity [codes_of [converter ramp {} {} [model::ramp 0.2 1.0 16]]] 16]
    list [expr {[dict get $result worst_dnl] < 1e-9}] [expr {[dict get $result worst_inl] < 1e-9}] [dict get $result missing]
} -result {1 1 {}}

test ideal-model-matches-tcl {the model's ideal default gives Tcl's code on every ramp input} -body {
    set inputs [model::ramp 0.2 1.0 16]
    expr {[codes_of [converter ramp {} {} $inputs]] eq [ideal_codes $inputs]}
} -result 1

test ideal-sndr-tcl {ideal 8-bit quantizer, within 0.1 dB of 6.02 N + 1.76} -body {
    set sndr [model::sndr [ideal_codes [model::sine 0.2 1.0 4096 1021]] 1021]
    expr {abs($sndr - 49.92) < 0.1}
} -result 1

test ideal-sndr-model {the model's ideal default, within 0.1 dB of 6.02 N + 1.76} -body {
    set sndr [model::sndr [codes_of [converter sine {} {} [model::sine 0.2 1.0 4096 1021]]] 1021]
    expr {abs($sndr - 49.92) < 0.1}
} -result 1

# DEFECTS AT KNOWN CODES
test dnl-wide-code {code 100 half an LSB wide} -body {
    set result [model::linearity [density 100 {100 150}] 100]
    list [format %.2f [dict get $result dnl 100]] [dict get $result worst_dnl_code] [dict get $result missing]
} -result {0.50 100 {}}

test dnl-wide-code-inl {a wider code 100 moves every edge above it} -body {
    set result [model::linearity [density 100 {100 150 101 50}] 100]
    list [format %.2f [dict get $result inl 100]] [format %.2f [dict get $result inl 101]] \
        [format %.2f [dict get $result inl 102]] [dict get $result worst_inl_code]
} -result {0.00 0.50 0.00 101}

test dnl-missing-code {code 77 missing} -body {
    set result [model::linearity [density 100 {77 0}] 100]
    list [format %.2f [dict get $result dnl 77]] [dict get $result worst_dnl_code] [dict get $result missing]
} -result {-1.00 77 77}

test dnl-missing-codes-listed {every missing code is listed in order} -body {
    dict get [model::linearity [density 100 {30 0 200 0}] 100] missing
} -result {30 200}

test dnl-end-codes-excluded {hits on codes 0 and 255 do not count} -body {
    dict get [model::linearity [density 100 {0 3 255 900}] 100] worst_dnl
} -result 0.0

# WORST IN BOTH ORDERS
test dnl-worst-second {+0.3 on code 50, then -0.6 on code 150} -body {
    set result [model::linearity [density 100 {50 130 150 40}] 100]
    list [format %.2f [dict get $result worst_dnl]] [dict get $result worst_dnl_code] [format %.2f [dict get $result dnl 150]]
} -result {0.60 150 -0.60}

test dnl-worst-first {-0.6 on code 50, then +0.3 on code 150} -body {
    set result [model::linearity [density 100 {50 40 150 130}] 100]
    list [format %.2f [dict get $result worst_dnl]] [dict get $result worst_dnl_code] [format %.2f [dict get $result dnl 50]]
} -result {0.60 50 -0.60}

test inl-worst-second {edge of code 51 late by 0.3, then edge of code 151 early by 0.6} -body {
    set result [model::linearity [density 100 {50 130 51 70 150 40 151 160}] 100]
    list [format %.2f [dict get $result worst_inl]] [dict get $result worst_inl_code] [format %.2f [dict get $result inl 151]]
} -result {0.60 151 -0.60}

test inl-worst-first {edge of code 51 early by 0.6, then edge of code 151 late by 0.3} -body {
    set result [model::linearity [density 100 {50 40 51 160 150 130 151 70}] 100]
    list [format %.2f [dict get $result worst_inl]] [dict get $result worst_inl_code] [format %.2f [dict get $result inl 51]]
} -result {0.60 51 -0.60}

# SPECTRUM
test sndr-tone-and-harmonic {a third harmonic 40 dB down} -body {
    set codes {}
    for {set i 0} {$i < 1024} {incr i} {
        lappend codes [expr {100.0 * sin(6.283185307179586 * 61 * $i / 1024) + sin(6.283185307179586 * 183 * $i / 1024 + 0.4)}]
    }
    format %.4f [model::sndr $codes 61]
} -result 40.0000

test sndr-dc-removed {an offset on every code leaves the figure} -body {
    set codes [ideal_codes [model::sine 0.2 1.0 1024 127]]
    expr {abs([model::sndr [lmap code $codes {expr {$code + 1000}}] 127] - [model::sndr $codes 127]) < 1e-9}
} -result 1

test sndr-seven-bits {dropping the LSB costs about 6 dB} -body {
    set codes [ideal_codes [model::sine 0.2 1.0 4096 1021]]
    set drop [expr {[model::sndr $codes 1021] - [model::sndr [lmap code $codes {expr {$code >> 1}}] 1021]}]
    expr {abs($drop - 6.02) < 0.3}
} -result 1

test sine-range {peaks within half an LSB inside the references} -body {
    set inputs [model::sine 0.2 1.0 4096 1021]
    set high [tcl::mathfunc::max {*}$inputs]
    set low [tcl::mathfunc::min {*}$inputs]
    list [expr {$high <= 0.9984375 + 1e-12 && $high > 0.99843}] [expr {$low >= 0.2015625 - 1e-12 && $low < 0.20157}] \
        [llength $inputs]
} -result {1 1 4096}

test ramp-span {two codes beyond each end, per_code inputs a code} -body {
    set inputs [model::ramp 0.2 1.0 4]
    list [llength $inputs] [format %.7f [lindex $inputs 0]] [format %.7f [lindex $inputs end]]
} -result {1040 0.1941406 1.0058594}

# TRIP POINTS AND NOISE
proc trips {level} {
    return [list trip_after_low $level trip_after_high $level]
}

test trip-sign {a trip point below zero reads the top plate high and lowers the code} -body {
    set trip [expr {-0.75 * $lsb}]
    list [codes_of [converter trip [trips $trip] {} [list [mid_code 128]]]] \
        [codes_of [converter trip [trips [expr {-$trip}]] {} [list [mid_code 127]]]] \
        [codes_of [converter trip [trips [expr {-0.25 * $lsb}]] {} [list [mid_code 128]]]]
} -result {127 128 128}

# Code 10 ends on a high decision (its LSB trial is dropped) and code 11 on a low one, so each sets
# the decision held at the first trial of the conversion after it. A quarter LSB above mid-scale
# leaves top 0.78 mV below hold at the MSB trial, and every other trial at 1.56 mV or more.
test trip-held-decision {each trip point acts only after its own decision} -body {
    set trip [expr {-0.4 * $lsb}]
    set above [expr {0.6 + 0.25 * $lsb}]
    set inputs [list [mid_code 10] $above [mid_code 11] $above]
    list [codes_of [converter trip [list trip_after_high $trip] {} $inputs]] \
        [codes_of [converter trip [list trip_after_low $trip] {} $inputs]]
} -result {{10 127 11 128} {10 128 11 127}}

# Mid-scale plus 0.2 mV leaves top 0.2 mV below hold at the MSB trial, between trip points of
# +0.5 mV after a low decision and -0.5 mV after a high one.
test hysteresis-previous {an input between the trip points takes its code from the decision before} -body {
    set inputs [list [mid_code 10] 0.6002 [mid_code 11] 0.6002]
    list [codes_of [converter hysteresis {trip_after_low 0.5e-3 trip_after_high -0.5e-3} {} $inputs]] \
        [codes_of [converter hysteresis {trip_after_low -0.5e-3 trip_after_high 0.5e-3} {} $inputs]] \
        [codes_of [converter hysteresis {} {} $inputs]]
} -result {{10 127 11 128} {10 128 11 127} {10 128 11 128}}

# The conversion before the first reported one converts the same input.
test hysteresis-across-conversions {the first trial after start-up follows a low decision, each conversion's first trial the last of the one before} -body {
    set inputs {0.6002 0.6002 0.6002}
    list [codes_of [converter hysteresis {trip_after_low 0.5e-3 trip_after_high -0.5e-3} {} $inputs]] \
        [codes_of [converter hysteresis {trip_after_low -0.5e-3 trip_after_high 0.5e-3} {} $inputs]]
} -result {{127 128 127} {127 127 127}}

# One sigma above the mid-scale edge, code 128 comes out in 84.1 % of conversions. Half or twice
# the noise would give 97.7 % or 69.1 %.
test noise-scale {fraction of code 128 one sigma above its edge} -body {
    set sigma 0.5e-3
    set codes [codes_of [converter noise [list noise $sigma seed 7] {} [lrepeat 3000 [expr {0.6 + $sigma}]]]]
    set fraction [expr {[llength [lsearch -all $codes 128]] / 3000.0}]
    list [expr {abs($fraction - 0.841) < 0.03}] [lsort -unique $codes]
} -result {1 {127 128}}

test noise-seeded {a seed repeats its draws, another seed does not} -body {
    set inputs [lrepeat 200 0.6]
    set first [codes_of [converter noise {noise 1e-3 seed 7} {} $inputs]]
    set again [codes_of [converter noise {noise 1e-3 seed 7} {} $inputs]]
    set other [codes_of [converter noise {noise 1e-3 seed 8} {} $inputs]]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

# PARASITIC AND MISMATCH
test parasitic-codes {a 10 % parasitic changes no code at the eight mid-code inputs} -body {
    set units [array_units 46.3e-15]
    set parasitic [expr {0.1 * 256 * 46.3e-15}]
    set inputs [lmap code {5 250 42 213 85 171 127 128} {mid_code $code}]
    set pairs [converter parasitic [list parasitic $parasitic] $units $inputs]
    list [expr {[codes_of $pairs] eq [ideal_codes $inputs]}] [format %.7f [lindex $pairs 0 1]]
} -result {1 0.5985795}

test mismatch-codes {drawn units with a 10 % parasitic give the reference decisions} -body {
    set units [model::draw_units [array_units 46.3e-15] [lrepeat 256 0.03] 11]
    set parasitic [expr {0.1 * 256 * 46.3e-15}]
    set inputs [lmap x [model::normals 256 12] {expr {0.6 + 0.15 * $x}}]
    set codes [codes_of [converter mismatch [list parasitic $parasitic] $units $inputs]]
    set expected [lmap vin $inputs {reference_sar $units 0.2 1.0 $vin}]
    set moved 0
    foreach code $codes ideal [ideal_codes $inputs] {
        incr moved [expr {$code != $ideal}]
    }
    list [expr {$codes eq $expected}] [expr {$moved > 0}]
} -result {1 1}

test mismatch-groups {with the b0 unit moved to b1, b1 weighs 3 LSB and b0 nothing} -body {
    set units [lreplace [array_units 46.3e-15] 0 0 {1 46.3e-15}]
    set inputs [list [mid_code 1] [mid_code 2] [mid_code 3]]
    list [codes_of [converter groups {} $units $inputs]] [lmap vin $inputs {reference_sar $units 0.2 1.0 $vin}] \
        [ideal_codes $inputs]
} -result {{1 1 3} {1 1 3} {1 2 3}}

# GENERATOR
test splitmix-first {the first splitmix64 output from state 0} -body {
    set state 0
    format %llX [model::next_random state]
} -result E220A8397B1DCDAF

test normals-moments {mean 0 and sigma 1 over 20000 draws} -body {
    set values [model::normals 20000 5]
    set mean [expr {[tcl::mathop::+ {*}$values] / 20000.0}]
    set square 0.0
    foreach x $values {
        set square [expr {$square + ($x - $mean) ** 2}]
    }
    list [expr {abs($mean) < 0.03}] [expr {abs(sqrt($square / 19999) - 1.0) < 0.03}]
} -result {1 1}

test draw-units-sigma {units drawn with a 2 % sigma} -body {
    set drawn [model::draw_units [lrepeat 4000 {3 1.0}] [lrepeat 4000 0.02] 1]
    set values [lmap unit $drawn {lindex $unit 1}]
    set mean [expr {[tcl::mathop::+ {*}$values] / 4000.0}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    list [lsort -unique [lmap unit $drawn {lindex $unit 0}]] [expr {abs($mean - 1.0) < 0.002}] \
        [expr {abs(sqrt($square / 3999) / 0.02 - 1.0) < 0.05}]
} -result {3 1 1}

test draw-units-seeded {a seed repeats its draw, another seed does not} -body {
    set units [lrepeat 16 {0 1.0}]
    set sigmas [lrepeat 16 0.01]
    list [expr {[model::draw_units $units $sigmas 4] eq [model::draw_units $units $sigmas 4]}] \
        [expr {[model::draw_units $units $sigmas 4] eq [model::draw_units $units $sigmas 5]}]
} -result {1 0}

# BROKEN INPUTS
test params-missing {} -body {
    simulate +model_params=[file join $cases model_params_not_there.txt] +inputs=[file join $cases model_inputs.txt]
} -returnCodes error -match glob -result {*cannot read*model_params_not_there.txt*}

test params-garbled-unit {} -body {
    simulate +model_params=[file join $cases model_params_garbled_unit.txt] +inputs=[file join $cases model_inputs.txt]
} -returnCodes error -match glob -result {*line 4: garbled unit line*}

test params-garbled-number {} -body {
    simulate +model_params=[file join $cases model_params_garbled_trip.txt] +inputs=[file join $cases model_inputs.txt]
} -returnCodes error -match glob -result {*line 2: garbled number: 1.0e-4x*}

test params-unknown-key {} -body {
    simulate +model_params=[file join $cases model_params_unknown_key.txt] +inputs=[file join $cases model_inputs.txt]
} -returnCodes error -match glob -result {*line 2: unknown key gain*}

test params-commented {comments and blank lines are read past} -body {
    file mkdir $scratch
    set inputs [file join $scratch commented_inputs.txt]
    set channel [open $inputs w]
    puts $channel "[mid_code 128]\n\n[mid_code 3]"
    close $channel
    simulate +model_params=[file join $cases model_params_all_keys.txt] +inputs=$inputs
    model::read_codes [file join $scratch direct_codes.txt] 2
} -result {{128 0.601562500} {3 0.598437500}}

test run-unknown-key {the model stops on a key it does not know} -body {
    converter broken {gain 1.01} {} {0.5}
} -returnCodes error -match glob -result {model simulator failed:*unknown key gain*}

test run-bad-group {} -body {
    converter broken {} {{9 1e-15}} {0.5}
} -returnCodes error -match glob -result {model simulator failed:*no group 9*}

test run-no-inputs {} -body {
    converter broken {} {} {}
} -returnCodes error -match glob -result {model simulator failed:*no inputs*}

test run-bad-input {} -body {
    converter broken {} {} {0.5 abc}
} -returnCodes error -result {bad input level: abc}

test run-bad-value {} -body {
    converter broken {offset 1e-3V} {} {0.5}
} -returnCodes error -result {bad value for offset: 1e-3V}

test params-order {references in order are written as given} -body {
    file mkdir $scratch
    set path [file join $scratch order_params.txt]
    model::write_params $path {vrefl 0.4 vrefh 1.4} {}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -result "vrefl 0.40000000000000002\nvrefh 1.3999999999999999\n"

test params-swapped {} -body {
    model::write_params [file join $scratch swapped_params.txt] {vrefl 1.0 vrefh 0.2} {}
} -returnCodes error -result {references out of order: vrefl 1.0 V is not below vrefh 0.2 V}

test params-equal {} -body {
    model::write_params [file join $scratch equal_params.txt] {vrefh 0.6 vrefl 0.6} {}
} -returnCodes error -result {references out of order: vrefl 0.6 V is not below vrefh 0.6 V}

test params-above-default {vrefl alone above the simulator's default vrefh} -body {
    model::write_params [file join $scratch default_params.txt] {vrefl 1.2} {}
} -returnCodes error -result {references out of order: vrefl 1.2 V is not below vrefh 1.0 V}

test run-swapped {} -body {
    converter broken {vrefl 1.0 vrefh 0.2} {} {0.5}
} -returnCodes error -result {references out of order: vrefl 1.0 V is not below vrefh 0.2 V}

test ramp-swapped {} -body {
    model::ramp 1.0 0.2 4
} -returnCodes error -result {references out of order: vrefl 1.0 V is not below vrefh 0.2 V}

test sine-equal {} -body {
    model::sine 0.6 0.6 4096 1021
} -returnCodes error -result {references out of order: vrefl 0.6 V is not below vrefh 0.6 V}

test run-no-binary {} -body {
    model::run [file join $scratch not_there] [file join $scratch broken] {} {} {0.5}
} -returnCodes error -match glob -result {no model simulator at*}

test inputs-garbled {} -body {
    simulate +inputs=[file join $cases model_inputs_garbled.txt]
} -returnCodes error -match glob -result {*line 3: garbled input*}

test inputs-missing {} -body {
    simulate +inputs=[file join $cases model_inputs_not_there.txt]
} -returnCodes error -match glob -result {*cannot read*}

test codes-garbled {} -body {
    model::read_codes [file join $cases model_codes_garbled.txt] 3
} -returnCodes error -result {garbled codes line 2: 12 0.59x}

test codes-wrong-count {} -body {
    model::read_codes [file join $cases model_codes_three.txt] 4
} -returnCodes error -match glob -result {3 codes for 4 inputs*}

test codes-missing {} -body {
    model::read_codes [file join $cases model_codes_not_there.txt] 4
} -returnCodes error -match glob -result {no codes at*}

test linearity-bad-code {} -body {
    model::linearity [concat [density 10 {}] 256] 10
} -returnCodes error -result {bad code: 256}

test linearity-garbled-code {} -body {
    model::linearity [concat [density 10 {}] 12x] 10
} -returnCodes error -result {bad code: 12x}

test linearity-wrong-ramp {twice the hits that per_code promises} -body {
    model::linearity [density 20 {}] 10
} -returnCodes error -match glob -result {5080 hits on codes 1 to 254, 2540 expected*}

test sine-even-cycles {} -body {
    model::sine 0.2 1.0 4096 1020
} -returnCodes error -match glob -result {cycles 1020 must be odd*}

test sine-common-factor {} -body {
    model::sine 0.2 1.0 1020 15
} -returnCodes error -match glob -result {cycles 15 must be odd, prime to the count*}

test sndr-bin-range {} -body {
    model::sndr [lrepeat 64 1] 32
} -returnCodes error -match glob -result {signal bin 32 out of range*}

test sndr-garbled-code {} -body {
    model::sndr [concat [lrepeat 63 1] x] 5
} -returnCodes error -result {bad code: x}

test draw-units-own-stream {units and comparator noise with one seed draw different normals} -body {
    set drawn [model::draw_units [lrepeat 8 {0 1.0}] [lrepeat 8 1.0] 7]
    set unit_normals [lmap unit $drawn {expr {[lindex $unit 1] - 1.0}}]
    set noise_normals [model::normals 8 7]
    set shared 0
    foreach unit $unit_normals noise $noise_normals {
        incr shared [expr {abs($unit - $noise) < 1e-12}]
    }
    set shared
} -result 0

test draw-units-count {} -body {
    model::draw_units [lrepeat 4 {0 1.0}] [lrepeat 3 0.01] 1
} -returnCodes error -result {3 sigmas for 4 units}

cleanupTests
