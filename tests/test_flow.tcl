source [file join $test::root tcl reports.tcl]

namespace eval test::flow {
    variable cases [file join $test::root tests cases flow]
}

proc test::flow::files {args} {
    variable cases
    set files [dict create route route.json finish finish.json drc drc.rpt synthesis synth_stat.txt]
    foreach {key name} $args {
        dict set files $key $name
    }
    return [dict map {key name} $files {file join $cases $name}]
}

# known counts, a negative setup slack and a DRC report that agrees
set result [reports::flow [test::flow::files]]
foreach {name expected} {drc 2 antenna 1 setup 3 hold 0 slew 4 capacitance 0 fanout 5 violations 15 cells 93} {
    test::equal flow_known_$name [dict get $result $name] $expected
}
test::near flow_known_setup_slack [dict get $result setup_slack_ns] -0.25 1e-9 0
test::near flow_known_hold_slack [dict get $result hold_slack_ns] 0.031 1e-9 0

# a clean run, as the flow writes it
set result [reports::flow [test::flow::files route route_clean.json finish finish_clean.json drc drc_empty.rpt]]
test::equal flow_clean_violations [dict get $result violations] 0
test::near flow_clean_setup_slack [dict get $result setup_slack_ns] 3.08327 1e-9 0
test::near flow_clean_hold_slack [dict get $result hold_slack_ns] 0.203426 1e-9 0

# missing, garbled and disagreeing reports
test::fails flow_missing_route {reports::flow [test::flow::files route nothing.json]} {REPORT NOFILE *}
test::fails flow_missing_drc {reports::flow [test::flow::files drc nothing.rpt]} {REPORT NOFILE *}
test::fails flow_missing_hold {reports::flow [test::flow::files finish finish_no_hold.json]} {REPORT NOSECTION *}
test::fails flow_word_count {reports::flow [test::flow::files finish finish_word.json]} {REPORT GARBLED *}
test::fails flow_truncated_json {reports::flow [test::flow::files finish finish_truncated.json]} {REPORT GARBLED *}
test::fails flow_garbled_drc {reports::flow [test::flow::files drc drc_garbled.rpt]} {REPORT GARBLED *}
test::fails flow_drc_disagrees {reports::flow [test::flow::files drc drc_empty.rpt]} {REPORT DISAGREE *}
test::fails flow_no_cell_count {reports::flow [test::flow::files synthesis synth_stat_none.txt]} {REPORT NOSECTION *}

# figure lines of a bench
set lines {{logic bench: 12 checks} {failures = 3} {reset_failures = 7}}
test::equal figure_known [reports::count $lines failures] 3
test::fails figure_missing {reports::count {{failures: 3}} failures} {REPORT NOFIGURE *}
test::fails figure_twice {reports::count {{failures = 3} {failures = 0}} failures} {REPORT TWICE *}
test::fails figure_word {reports::count {{failures = none}} failures} {REPORT GARBLED *}
test::fails figure_fraction {reports::count {{failures = 2.5}} failures} {REPORT GARBLED *}
test::fails figure_negative {reports::count {{failures = -1}} failures} {REPORT GARBLED *}
