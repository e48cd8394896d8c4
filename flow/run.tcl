set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl reports.tcl]

proc stop {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[llength $argv] == 1} {
    set folder [file normalize [lindex $argv 0]]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize [file join $env(SIGNOFF_DIR) flow]]
} else {
    stop "usage: tclsh flow/run.tcl FOLDER"
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        stop "$name is not set or is not a folder"
    }
}
set flow_home [file normalize $env(FLOW_HOME)]
if {$folder eq $flow_home || [string first $flow_home/ $folder/] == 0} {
    stop "the work folder must lie outside $flow_home"
}
if {[string first $root/ $folder/] == 0 && [string first [file join $root build]/ $folder/] != 0} {
    stop "the work folder must lie under build/ or outside the project"
}

# every run starts from synthesis
file mkdir $folder
foreach part {logs objects reports results} {
    file delete -force [file join $folder $part]
}

set log [file join $folder flow.log]
set command [list make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$folder FLOW_HOME=$flow_home NUM_CORES=2 finish]
set start [clock milliseconds]
set here [pwd]
cd $folder
set failed [catch {exec {*}$command >& $log} message]
cd $here
if {$failed} {
    if {![catch {open $log} handle]} {
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-20 end] \n]
    }
    stop "the flow failed: $message (log in $log)"
}

set design sky130hd/geltrimlna_trim/base
if {[catch {
    reports::flow [reports::flow_files [file join $folder logs $design] [file join $folder reports $design]]
} figures]} {
    stop $figures
}

foreach name {drc antenna setup hold slew capacitance fanout} {
    puts "${name}_violations = [dict get $figures $name]"
}
puts "violations = [dict get $figures violations]"
puts "setup_slack_ns = [dict get $figures setup_slack_ns]"
puts "hold_slack_ns = [dict get $figures hold_slack_ns]"
puts "synthesised_cells = [dict get $figures cells]"
puts [format "flow took %.1f s, work folder %s" [expr {([clock milliseconds] - $start) / 1000.0}] $folder]
