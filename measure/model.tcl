namespace eval model {
    variable levels 256
    variable references {vrefl 0.2 vrefh 1.0}   ;# the simulator's own defaults
}

# IDEAL CONVERTER
# The converter benches' own ideal converter, as a dict. The top plate is the residue with the
# whole code applied.
source [file join [file dirname [info script]] adc_measure.tcl]

proc model::ideal {bits vrefl vrefh vcm vin} {
    model::check_references $vrefl $vrefh
    lassign [adc::ideal $vin $vrefl $vrefh $vcm $bits] code top
    return [dict create code $code top $top]
}

# Swapped references would give a full-scale code with no message, so every caller stops on them.
proc model::check_references {vrefl vrefh} {
    if {![string is double -strict $vrefl] || ![string is double -strict $vrefh]} {
        error "references not numbers: vrefl $vrefl, vrefh $vrefh"
    }
    if {$vrefh <= $vrefl} {
        error "references out of order: vrefl $vrefl V is not below vrefh $vrefh V"
    }
}

# PARAMETER FILE
# Keys and groups are checked by the model itself, which stops on anything it does not know.
# A reference left out takes the simulator's default.
proc model::write_params {path params units} {
    variable references
    set lines {}
    dict for {key value} $params {
        if {$key eq "seed"} {
            if {![string is entier -strict $value] || $value < 0 || $value > 999999999} {
                error "bad seed $value"
            }
            lappend lines "seed $value"
        } else {
            if {![string is double -strict $value]} {
                error "bad value for $key: $value"
            }
            lappend lines [format "%s %.17g" $key $value]
        }
    }
    foreach unit $units {
        if {[llength $unit] != 2} {
            error "bad unit: $unit"
        }
        lassign $unit group capacitance
        if {![string is entier -strict $group] || ![string is double -strict $capacitance]} {
            error "bad unit: $unit"
        }
        lappend lines [format "unit %d %.17g" $group $capacitance]
    }
    model::check_references {*}[dict values [dict merge $references [dict filter $params key vrefl vrefh]]]

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# RUNNING THE MODEL
proc model::read_codes {path count} {
    set text [files::text $path codes]

    set results {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        lassign $words code top
        if {[llength $words] != 2 || ![string is entier -strict $code] || $code < 0 || $code > 255
                || ![string is double -strict $top]} {
            error "garbled codes line $number: $line"
        }
        lappend results [list $code $top]
    }
    if {[llength $results] != $count} {
        error "[llength $results] codes for $count inputs in $path"
    }
    return $results
}

# Runs the converter over the inputs and returns one {code top} pair an input. With no parameters
# and no units the model runs with its ideal default.
proc model::run {binary folder params units inputs} {
    return [finish [start $binary $folder $params $units $inputs]]
}

# start writes a run's files into its own folder and starts the simulator in the background;
# finish waits for it and reads its codes, so runs in different folders can go side by side.
proc model::start {binary folder params units inputs} {
    if {![file executable $binary]} {
        error "no model simulator at $binary"
    }
    file mkdir $folder
    set params_path [file join $folder params.txt]
    set inputs_path [file join $folder inputs.txt]
    set codes_path [file join $folder codes.txt]
    set log_path [file join $folder model.log]
    file delete -force $params_path $codes_path $log_path

    set lines {}
    foreach vin $inputs {
        if {![string is double -strict $vin]} {
            error "bad input level: $vin"
        }
        lappend lines [format %.17g $vin]
    }
    set channel [open $inputs_path w]
    puts $channel [join $lines \n]
    close $channel

    set arguments [list +inputs=$inputs_path +codes=$codes_path]
    if {[dict size $params] > 0 || [llength $units] > 0} {
        model::write_params $params_path $params $units
        lappend arguments +model_params=$params_path
    }
    set channel [open |[list $binary {*}$arguments > $log_path 2>@1] w]
    return [list $channel $codes_path $log_path [llength $inputs]]
}

proc model::finish {job} {
    lassign $job channel codes_path log_path count
    if {[catch {close $channel}]} {
        set channel [open $log_path r]
        set log [string trim [read $channel]]
        close $channel
        error "model simulator failed: $log"
    }
    return [model::read_codes $codes_path $count]
}

# MISMATCH DRAWS
# splitmix64 and Box-Muller, the model's own noise generator, with its state local to the caller.
proc model::next_random {state_name} {
    upvar 1 $state_name state
    set mask 0xFFFFFFFFFFFFFFFF
    set state [expr {($state + 0x9E3779B97F4A7C15) & $mask}]
    set z [expr {(($state ^ ($state >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask}]
    return [expr {$z ^ ($z >> 31)}]
}

proc model::normals {count seed} {
    if {![string is entier -strict $seed] || $seed < 0} {
        error "bad seed $seed"
    }
    set state $seed
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set first [expr {(([model::next_random state] >> 11) + 0.5) / 9007199254740992.0}]
        set second [expr {(([model::next_random state] >> 11) + 0.5) / 9007199254740992.0}]
        lappend values [expr {sqrt(-2.0 * log($first)) * cos(6.283185307179586 * $second)}]
    }
    return $values
}

# One relative sigma a unit. The draws start from the seed plus 2^32, so that the units and the
# model's comparator noise never share their normals when they are given the same seed.
proc model::draw_units {units sigmas seed} {
    if {[llength $sigmas] != [llength $units]} {
        error "[llength $sigmas] sigmas for [llength $units] units"
    }
    if {![string is entier -strict $seed] || $seed < 0} {
        error "bad seed $seed"
    }
    set drawn {}
    foreach unit $units sigma $sigmas x [model::normals [llength $units] [expr {$seed + (1 << 32)}]] {
        lassign $unit group capacitance
        if {[llength $unit] != 2 || ![string is double -strict $capacitance] || ![string is double -strict $sigma]} {
            error "bad unit or sigma: $unit $sigma"
        }
        lappend drawn [list $group [expr {$capacitance * (1.0 + $sigma * $x)}]]
    }
    return $drawn
}

# CODE DENSITY
# The ramp runs from two codes below the range to two codes above it, so that an offset of a code
# or two still leaves codes 1 to 254 whole. Every input sits half a step from the next.
proc model::ramp {vrefl vrefh per_code} {
    variable levels
    if {![string is entier -strict $per_code] || $per_code < 1} {
        error "bad count a code: $per_code"
    }
    model::check_references $vrefl $vrefh
    set lsb [expr {($vrefh - $vrefl) / double($levels)}]
    set step [expr {$lsb / $per_code}]
    set first [expr {$vrefl - 2 * $lsb}]
    set inputs {}
    for {set i 0} {$i < ($levels + 4) * $per_code} {incr i} {
        lappend inputs [expr {$first + ($i + 0.5) * $step}]
    }
    return $inputs
}

# DNL and INL of codes 1 to 254 from a ramp's codes, in LSB of the mean width of those codes. The
# INL of a code is the error of its lower edge, so the INL of code 1 is zero. The hits on codes 1
# to 254 must be within 10 % of per_code times 254, which stops a ramp that does not match.
proc model::linearity {codes per_code} {
    variable levels
    set last [expr {$levels - 2}]
    for {set code 0} {$code < $levels} {incr code} {
        set hits($code) 0
    }
    foreach code $codes {
        if {![string is entier -strict $code] || $code < 0 || $code >= $levels} {
            error "bad code: $code"
        }
        incr hits($code)
    }

    set inner 0
    for {set code 1} {$code <= $last} {incr code} {
        incr inner $hits($code)
    }
    set expected [expr {$last * $per_code}]
    if {$inner < 0.9 * $expected || $inner > 1.1 * $expected} {
        error "$inner hits on codes 1 to $last, $expected expected from the ramp"
    }
    set mean [expr {double($inner) / $last}]

    set dnl [dict create]
    set inl [dict create]
    set missing {}
    set sum 0.0
    set worst_dnl 0.0
    set worst_dnl_code 1
    set worst_inl 0.0
    set worst_inl_code 1
    for {set code 1} {$code <= $last} {incr code} {
        set step [expr {$hits($code) / $mean - 1.0}]
        dict set dnl $code $step
        dict set inl $code $sum
        if {$hits($code) == 0} {
            lappend missing $code
        }
        if {abs($step) > $worst_dnl} {
            set worst_dnl [expr {abs($step)}]
            set worst_dnl_code $code
        }
        if {abs($sum) > $worst_inl} {
            set worst_inl [expr {abs($sum)}]
            set worst_inl_code $code
        }
        set sum [expr {$sum + $step}]
    }
    return [dict create dnl $dnl inl $inl missing $missing worst_dnl $worst_dnl worst_dnl_code $worst_dnl_code \
        worst_inl $worst_inl worst_inl_code $worst_inl_code]
}

# SPECTRUM
# Half an LSB inside full scale, so the peaks stay in the end codes. The phase keeps the first
# sample off the mid-scale code edge.
proc model::sine {vrefl vrefh count cycles} {
    variable levels
    if {![string is entier -strict $count] || ![string is entier -strict $cycles] || $cycles < 1
            || 2 * $cycles >= $count || $cycles % 2 == 0 || [model::gcd $cycles $count] != 1} {
        error "cycles $cycles must be odd, prime to the count $count and under half of it"
    }
    model::check_references $vrefl $vrefh
    set centre [expr {($vrefl + $vrefh) / 2.0}]
    set amplitude [expr {($vrefh - $vrefl) * ($levels - 1) / (2.0 * $levels)}]
    set inputs {}
    for {set i 0} {$i < $count} {incr i} {
        set phase [expr {6.283185307179586 * (($i * $cycles) % $count) / $count + 0.3}]
        lappend inputs [expr {$centre + $amplitude * sin($phase)}]
    }
    return $inputs
}

proc model::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# Noise and distortion are every bin but DC and the signal's. By Parseval that is the power left
# once the mean and the signal bin are taken out, so only the signal bin of the DFT is computed.
proc model::sndr {codes cycles} {
    set count [llength $codes]
    if {![string is entier -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        error "signal bin $cycles out of range for $count codes"
    }
    set sum 0.0
    foreach code $codes {
        if {![string is double -strict $code]} {
            error "bad code: $code"
        }
        set sum [expr {$sum + $code}]
    }
    set mean [expr {$sum / $count}]

    set total 0.0
    set real 0.0
    set imaginary 0.0
    set i 0
    foreach code $codes {
        set x [expr {$code - $mean}]
        set phase [expr {6.283185307179586 * (($i * $cycles) % $count) / $count}]
        set total [expr {$total + $x * $x}]
        set real [expr {$real + $x * cos($phase)}]
        set imaginary [expr {$imaginary + $x * sin($phase)}]
        incr i
    }
    set signal [expr {2.0 * ($real * $real + $imaginary * $imaginary) / $count}]
    set noise [expr {$total - $signal}]
    if {$signal <= 0.0 || $noise <= 0.0} {
        error "no signal or no noise in $count codes"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}
