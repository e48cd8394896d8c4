source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl tester.tcl]

proc stop {message} {
    puts "Error: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        stop "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set iref_scale [expr {[info exists env(SIGNOFF_IREF_SCALE)] ? $env(SIGNOFF_IREF_SCALE) : 1}]
set amplifier [file join $tester::root spice geltrimlna.spice]
# another amplifier netlist, for trials
if {[info exists env(GELTRIMLNA_AMPLIFIER)]} {
    set amplifier $env(GELTRIMLNA_AMPLIFIER)
}

# trim at 27 C and 1.8 V, as on the production tester
if {[catch {
    set tester [tester::start -amplifier $amplifier -vdd 1.8 -temp 27 -iref_scale $iref_scale -folder $folder]
    set result [trim::run $tester [trim::target]]
    set written [{*}$tester written]
    {*}$tester close
} message options]} {
    if {[info exists tester]} {
        catch {{*}$tester close}
    }
    stop "trim failed: $message ([dict get $options -errorcode])"
}
if {$written ne [dict get $result frame] || ![regexp {^0[01]{7}$} $written]} {
    stop "the tester holds frame '$written', the trim chose '[dict get $result frame]'"
}
scan $written %1d%4b%3b pd bias tank

# gains at the corner's own supply and temperature, trimmed and at mid codes
set points 9
set deck [list "* geltrimlna gain after trim"]
if {[catch {
    lappend deck {*}[tester::deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $amplifier $iref_scale]
} message]} {
    stop $message
}
lappend deck .control "set numdgt=10"
foreach {label codes} [list trimmed [list $bias $tank] untrimmed [list $trim::mid_bias $trim::mid_tank]] {
    lappend deck {*}[tester::alters $env(SIGNOFF_VDD) {*}$codes]
    lappend deck "ac lin $points 2.40g 2.48g" "let $label = db(v(rfout)/v(rfin))"
    for {set index 0} {$index < $points} {incr index} {
        lappend deck "print $label\[$index\]"
    }
    lappend deck "destroy all"
}
lappend deck .endc .end
set path [file join $folder gain.sp]
set handle [open $path w]
puts $handle [join $deck \n]
close $handle

set here [pwd]
cd $folder
set failed [catch {exec ngspice -b $path > [file join $folder gain.log] 2>@1} message]
cd $here
set handle [open [file join $folder gain.log]]
set lines [split [read $handle] \n]
close $handle
if {$failed} {
    stop "ngspice failed on the gain deck: $message"
}
set found [tester::faults $lines $env(SIGNOFF_TEMP)]
if {[llength $found]} {
    stop "gain run: [lindex $found 0]"
}
if {![regexp {Doing analysis at TEMP} [join $lines \n]]} {
    stop "gain run: no analysis in gain.log"
}

foreach label {trimmed untrimmed} {
    set $label {}
    for {set index 0} {$index < $points} {incr index} {
        set value [tester::value $lines $label\[$index\]]
        if {![trim::plain $value]} {
            stop "gain run: $label\[$index\] is '$value'"
        }
        lappend $label $value
    }
}

set target [dict get $result target]
puts [format "gain_min_db = %.4f" [tcl::mathfunc::min {*}$trimmed]]
puts [format "flatness_db = %.4f" [expr {abs([lindex $trimmed 0] - [lindex $trimmed end])}]]
puts [format "flatness_untrimmed_db = %.4f" [expr {abs([lindex $untrimmed 0] - [lindex $untrimmed end])}]]
puts [format "current_error_pct = %.4f" [expr {100 * abs([dict get $result current] - $target) / $target}]]
puts "bias_code = $bias"
puts "tank_code = $tank"
