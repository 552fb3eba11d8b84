source [file join [file dirname [file normalize [info script]]] .. measure bench_copies.tcl]

namespace eval standin {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases]
    variable corner tt_1p20V_27C
}

# Replaces the one line that matches pattern, or stops the case
proc standin::replace_line {text pattern replacement source} {
    set replacement [string map {& \\& \\ \\\\} $replacement]
    if {[regsub -all -line $pattern $text $replacement text] != 1} {
        error "$source: no single line matches $pattern"
    }
    return $text
}

proc standin::include {path} {
    return ".include \$ROOT/[bench::relative $path]"
}

# The deck's copy. Its .control block is the measurement code under test, so it must read exactly
# as the product's.
proc standin::write_deck {path text product} {
    set pattern {(?w)^\.control$.*^\.endc$}
    if {![regexp $pattern $text copied] || ![regexp $pattern [bench::read_text $product] original]
            || $copied ne $original} {
        error "[bench::relative $path]: the .control block differs from [bench::relative $product]"
    }
    bench::write_text $path $text
}

proc standin::folder {work name} {
    set directory [file join $work $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

# A comparator line with any extra lines after it
proc standin::lines {comparator extra} {
    if {$extra eq ""} {
        return $comparator
    }
    return "$comparator\n$extra"
}

# A copied file that includes the stand-in comparator, injectors, array and hold first
proc standin::write_with_standins {path text} {
    variable cases
    bench::write_text $path "[include [file join $cases converter_standin.spice]]
[include [file join $cases array_standin.spice]]
$text"
}

# STAND-IN VALUES
# A capacitor or parameter value in femtofarads, read from a stand-in file
proc standin::femtofarads {file pattern} {
    variable cases
    set text [bench::read_text [file join $cases $file]]
    if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
        error "tests/cases/$file: no value matches $pattern"
    }
    return [expr {$value * 1e-15}]
}

# The stand-in array's 256 units, and the plate of the stand-in for sar_adc with its wiring. Both
# are to ac grounds, since the stand-in's bottom plates are driven from buffered references.
proc standin::array_capacitance {} {
    return [expr {256 * [femtofarads array_standin.spice {^\.subckt array_standin .* unit=([0-9.]+)f$}]}]
}

proc standin::plate_capacitance {} {
    return [expr {[array_capacitance] + [femtofarads sar_adc_standin.spice {^cw_top top vss ([0-9.]+)f$}]}]
}

# CONVERTER DECKS
# A case copies the deck and the stand-in for sar_adc into its own folder, with comparator (and any
# extra lines beside it) on the stand-in's comparator line. Decks that include bench/trials.inc get
# a copy of it, changed by edits (pattern and replacement pairs), in place of the original.
proc standin::converter_case {work name deck comparator {extra ""} {edits {}}} {
    variable root
    variable cases
    set directory [folder $work $name]

    set text [bench::read_text [file join $cases sar_adc_standin.spice]]
    set replacement [lines $comparator $extra]
    set text [replace_line $text {^xcmp top hold clk_cmp_a q qb vdd vss converter_standin delay=4n$} \
        $replacement tests/cases/sar_adc_standin.spice]
    set converter [file join $directory sar_adc.spice]
    write_with_standins $converter $text

    set product [file join $root bench $deck.sp]
    set text [bench::read_text $product]
    if {[regexp -line {^\.include \$ROOT/bench/trials\.inc[ \t]*$} $text]} {
        set trials [bench::read_text [file join $root bench trials.inc]]
        set trials [swap_converter $trials $converter bench/trials.inc]
        foreach {pattern replacement} $edits {
            set trials [replace_line $trials $pattern $replacement bench/trials.inc]
        }
        bench::write_text [file join $directory trials.inc] $trials
        set text [replace_line $text {^\.include \$ROOT/bench/trials\.inc[ \t]*$} \
            [include [file join $directory trials.inc]] bench/$deck.sp]
    } else {
        set text [swap_converter $text $converter bench/$deck.sp]
    }
    write_deck [file join $directory $deck.sp] $text $product
    return [list $name [file join $directory $deck.sp]]
}

# The stand-in in place of both the analog side and the core that it includes
proc standin::swap_converter {text converter source} {
    set text [replace_line $text {^\.include \$ROOT/spice/sar_adc\.spice[ \t]*$} [include $converter] $source]
    return [replace_line $text {^\.include \$ROOT/spice/sar_core\.spice[ \t]*$} "" $source]
}

# COMPARATOR DECKS
# A case copies the deck and bench/comparator_fixture.inc, with the stand-in array, hold and
# buffers in place of the product's and the kit's, and comparator (and any extra lines) on the
# deck's comparator line.
proc standin::fixture_case {work name deck comparator {extra ""}} {
    variable root
    variable cases
    set directory [folder $work $name]

    set text [bench::read_text [file join $root bench comparator_fixture.inc]]
    set text [replace_line $text {^xdac top b7 b6 b5 b4 b3 b2 b1 b0 bd cdac[ \t]*$} \
        {xdac top b7 b6 b5 b4 b3 b2 b1 b0 bd array_standin} bench/comparator_fixture.inc]
    set text [replace_line $text {^xhold hold 0 vcm_hold[ \t]*$} {xhold hold 0 hold_standin} \
        bench/comparator_fixture.inc]
    foreach output {q qb} {
        set text [replace_line $text "^xload_$output ${output}_buf $output dvdd 0 sg13g2_buf_1\[ \t\]*\$" \
            "xload_$output ${output}_buf $output dvdd 0 buffer_standin" bench/comparator_fixture.inc]
    }
    set fixture [file join $directory comparator_fixture.inc]
    write_with_standins $fixture $text

    set product [file join $root bench $deck.sp]
    set text [bench::read_text $product]
    set text [replace_line $text {^\.include \$ROOT/bench/comparator_fixture\.inc[ \t]*$} [include $fixture] \
        bench/$deck.sp]
    set text [replace_line $text {^xbuf_clk clk clk_in dvdd 0 sg13g2_buf_1[ \t]*$} \
        {xbuf_clk clk clk_in dvdd 0 buffer_standin} bench/$deck.sp]
    set replacement [lines $comparator $extra]
    set text [replace_line $text {^xcmp top hold clk q qb vdd 0 strongarm[ \t]*$} $replacement bench/$deck.sp]
    write_deck [file join $directory $deck.sp] $text $product
    return [list $name [file join $directory $deck.sp]]
}

# RUNS
# The cases in one signoff sim call at typical, one run at a time, into the folder out inside work.
# Cases is a list of what the case procs return.
proc standin::run {work cases {at ""} {out out}} {
    variable corner
    set benches [concat {*}$cases]
    set config [bench::cases_config [file join $work $out.toml] {} $benches]
    bench::simulate $config [dict keys $benches] [list $corner] [file join $work $out] "" 1 $at
}

# The run folder of one case, or a path that does not exist when it has none
proc standin::run_folder {work name} {
    set runs [glob -nocomplain -directory $work -type d [file join * spec $name *]]
    if {[llength $runs] != 1} {
        return [file join $work missing $name]
    }
    return [lindex $runs 0]
}

proc standin::log {work name} {
    return [file join [run_folder $work $name] run.log]
}
