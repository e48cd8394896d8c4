package require json

namespace eval reports {
    variable integer {^[0-9]+$}
    variable decimal {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$}

    # flow figures: name, metrics file, key
    variable metrics {
        drc         route  detailedroute__route__drc_errors
        antenna     route  detailedroute__antenna__violating__nets
        setup       finish finish__timing__drv__setup_violation_count
        hold        finish finish__timing__drv__hold_violation_count
        slew        finish finish__timing__drv__max_slew
        capacitance finish finish__timing__drv__max_cap
        fanout      finish finish__timing__drv__max_fanout
    }
}

proc reports::fail {cause message args} {
    return -code error -level 2 -errorcode [list REPORT $cause {*}$args] $message
}

proc reports::read_text {path} {
    if {[catch {open $path} handle]} {
        fail NOFILE "can't read $path" $path
    }
    set text [read $handle]
    close $handle
    return $text
}

# value of a "name = value" line, which must occur exactly once
proc reports::figure {lines name} {
    variable decimal
    set found {}
    foreach line $lines {
        if {[regexp {^\s*(\S+)\s*=\s*(.*?)\s*$} $line -> key value] && $key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        fail NOFIGURE "no line '$name = ...'" $name
    }
    if {[llength $found] > 1} {
        fail TWICE "'$name' is printed [llength $found] times" $name
    }
    set value [lindex $found 0]
    if {![regexp $decimal $value]} {
        fail GARBLED "'$name' is '$value', not a number" $name
    }
    return $value
}

proc reports::count {lines name} {
    variable integer
    set value [figure $lines $name]
    if {![regexp $integer $value]} {
        fail GARBLED "'$name' is '$value', not a count" $name
    }
    return [scan $value %d]
}

proc reports::metrics {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} values] || [catch {dict size $values}]} {
        fail GARBLED "$path is not a JSON object" $path
    }
    return $values
}

proc reports::metric {values key path {pattern integer}} {
    variable $pattern
    if {![dict exists $values $key]} {
        fail NOSECTION "$path has no $key" $path $key
    }
    set value [dict get $values $key]
    if {![regexp [set $pattern] $value]} {
        fail GARBLED "$key in $path is '$value'" $path $key
    }
    return $value
}

# entries of the detailed router's DRC report; an empty report has none
proc reports::drc_entries {path} {
    set text [read_text $path]
    set entries 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type:} $line]} {
            incr entries
        } elseif {![regexp {^\s} $line]} {
            fail GARBLED "unexpected line in $path: $line" $path
        }
    }
    return $entries
}

# cell count of Yosys's statistics after synthesis
proc reports::synth_cells {path} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*([0-9]+)\s+\S+\s+cells\s*$} $line -> cells]} {
            lappend found $cells
        }
    }
    if {[llength $found] != 1} {
        fail NOSECTION "$path gives [llength $found] cell counts" $path
    }
    return [scan [lindex $found 0] %d]
}

# the reports of one ORFS work folder that the flow figures come from
proc reports::flow_files {logs reports} {
    return [dict create \
        route [file join $logs 5_2_route.json] \
        finish [file join $logs 6_report.json] \
        drc [file join $reports 5_route_drc.rpt] \
        synthesis [file join $reports synth_stat.txt]]
}

proc reports::flow {files} {
    variable metrics
    set values [dict create]
    foreach name {route finish} {
        dict set values $name [metrics [dict get $files $name]]
    }

    set result [dict create]
    set total 0
    foreach {name file key} $metrics {
        set path [dict get $files $file]
        set value [metric [dict get $values $file] $key $path]
        dict set result $name [scan $value %d]
        incr total [dict get $result $name]
    }
    dict set result violations $total

    set drc_report [dict get $files drc]
    set entries [drc_entries $drc_report]
    if {$entries != [dict get $result drc]} {
        fail DISAGREE "$drc_report holds $entries violations, the route metrics [dict get $result drc]" $drc_report
    }

    set finish [dict get $files finish]
    foreach {name key} {setup_slack_ns finish__timing__setup__ws hold_slack_ns finish__timing__hold__ws} {
        dict set result $name [metric [dict get $values finish] $key $finish decimal]
    }
    dict set result cells [synth_cells [dict get $files synthesis]]
    return $result
}
