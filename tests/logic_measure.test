package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure logic_measure.tcl]
set cases [file join $here cases logic]

proc case {name} {
    return [logic::read_file [file join $::cases $name]]
}

# TESTBENCH SUMMARY
test summary-counts {counts read by key} -body {
    set counts [logic::summary [case tb_summary.log] reset_tb {checks unknown wrong}]
    list [dict get $counts checks] [dict get $counts unknown] [dict get $counts wrong]
} -result {10 3 2}

test summary-other-tag {another testbench's lines are not read} -body {
    logic::summary [case tb_summary.log] logic_tb {failures}
} -returnCodes error -result {logic_tb printed 0 summaries}

test summary-unfinished {} -body {
    logic::summary [case tb_summary_unfinished.log] reset_tb {checks}
} -returnCodes error -result {reset_tb did not finish}

test summary-twice {} -body {
    logic::summary [case tb_summary_twice.log] reset_tb {checks}
} -returnCodes error -result {reset_tb printed 2 summaries}

test summary-garbled {} -body {
    logic::summary [case tb_summary_garbled.log] reset_tb {checks}
} -returnCodes error -match glob -result {not a count in line:*}

test summary-key-missing {} -body {
    logic::summary [case tb_summary_short.log] reset_tb {checks unknown wrong}
} -returnCodes error -result {reset_tb summary has no wrong}

test summary-done-first {} -body {
    logic::summary [case tb_summary_done_first.log] reset_tb {checks}
} -returnCodes error -result {reset_tb finished before its summary}

test summary-no-file {} -body {
    logic::read_file [file join $cases not_there.log]
} -returnCodes error -match glob -result {no file at*}

# DESIGN OPTION
test design-default {no option, the folder stays} -body {
    logic::design_option {build/reset} sar_ctrl
} -result {sar_ctrl build/reset}

test design-named {} -body {
    logic::design_option {-design sar_ctrl10 build/reset10} sar_ctrl
} -result {sar_ctrl10 build/reset10}

test design-no-folder {} -body {
    logic::design_option {-design sar_ctrl10} sar_ctrl
} -result {sar_ctrl10 {}}

test design-missing {} -body {
    logic::design_option {-design} sar_ctrl
} -returnCodes error -result {-design takes a module name, not ""}

test design-path {a path in place of a module} -body {
    logic::design_option {-design ../rtl/sar_ctrl10.sv} sar_ctrl
} -returnCodes error -match glob -result {-design takes a module name*}

# STATIC TIMING
test slack-corner {setup and hold read apart} -body {
    set slack [logic::sta_slack [case sta_corner.log]]
    list [dict get $slack setup] [dict get $slack hold]
} -result {14.8275 0.0774}

test slack-negative {a failing hold keeps its sign} -body {
    dict get [logic::sta_slack [case sta_negative_hold.log]] hold
} -result -0.1234

test slack-infinite {no constrained path} -body {
    logic::sta_slack [case sta_no_paths.log]
} -returnCodes error -match glob -result {no finite slack*}

test slack-no-hold {} -body {
    logic::sta_slack [case sta_no_hold.log]
} -returnCodes error -result {no hold slack}

test slack-unannotated {a logic driver without parasitics} -body {
    logic::sta_slack [case sta_unannotated.log]
} -returnCodes error -result {driver without parasitics: _128_/Y}

test slack-no-parasitics {no annotation report} -body {
    logic::sta_slack [case sta_no_parasitics.log]
} -returnCodes error -result {no parasitic annotation report}

test worst-low-first {} -body {
    logic::worst {-0.2 0.5}
} -result -0.2

test worst-low-second {} -body {
    logic::worst {0.5 -0.2}
} -result -0.2

test worst-none {} -body {
    logic::worst {}
} -returnCodes error -result {no values}

# ROUTING CHECKS
test drc-three {three markers} -body {
    logic::drc_markers [case route_drc_three.rpt]
} -result 3

test drc-clean {an empty report} -body {
    logic::drc_markers [case route_drc_clean.rpt]
} -result 0

test drc-garbled {a summary table in place of markers} -body {
    logic::drc_markers [case route_drc_garbled.rpt]
} -returnCodes error -match glob -result {unread line in DRC report*}

test antenna-nets {nets, not pins} -body {
    logic::antenna_nets [case route_check_two_antennas.log]
} -result 2

test antenna-none {no antenna check in the log} -body {
    logic::antenna_nets [case route_check_no_antenna.log]
} -returnCodes error -result {no single antenna net count}

# ICARUS RUN
set work [makeDirectory logic_runs]

test icarus-compile-error {} -body {
    logic::icarus $work compile_error [list [file join $cases compile_error.sv]]
} -returnCodes error -match glob -result {compile failed*syntax error*}

test icarus-fatal {a run that stops with an error after its summary} -body {
    logic::icarus $work fatal [list [file join $cases fatal.sv]]
} -returnCodes error -match glob -result {simulation failed*stopped*}

test icarus-missing-source {} -body {
    logic::icarus $work missing [list [file join $cases not_there.sv]]
} -returnCodes error -match glob -result {compile failed*}

removeDirectory logic_runs
cleanupTests
