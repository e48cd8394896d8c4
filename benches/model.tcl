source [file join [file dirname [file normalize [info script]]] .. tcl tester.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl fit.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl model.tcl]

set centre 2.44e9
set rs 50

# levels as available power in dBm. The top one is 7.0 dB under the 1 dB
# compression point that the fit gives at ss_hot, the nearest of the five
# corners, and the fit stops the bench below 6 dB.
set levels {-40 -31 -27 -25 -23}
set periods 24
set step 5p

proc stop {message} {
    puts "Error: $message"
    exit 1
}

proc guarded {script} {
    if {[catch {uplevel 1 $script} result options]} {
        stop "$result ([dict get $options -errorcode])"
    }
    return $result
}

# writes a deck, runs it in the bench's folder and returns the lines of its log
proc simulate {name lines} {
    global env
    set folder $env(SIGNOFF_DIR)
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle

    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path > $log 2>@1} message]
    cd $here
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$failed} {
        stop "ngspice failed on the $name deck: $message"
    }
    set lines [split $text \n]
    set found [tester::faults $lines $env(SIGNOFF_TEMP)]
    if {[llength $found]} {
        stop "$name run: [lindex $found 0]"
    }
    if {![regexp {Doing analysis at TEMP} $text]} {
        stop "$name run: no analysis in $log"
    }
    return $lines
}

proc figures {name lines} {
    set result [dict create]
    foreach figure {gain_db zin_re zin_im s11_db nf_db} {
        set value [tester::value $lines $figure]
        if {![fit::finite $value]} {
            stop "$name run: $figure is '$value'"
        }
        dict set result $figure [expr {double($value)}]
    }
    return $result
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        stop "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set iref_scale [expr {[info exists env(SIGNOFF_IREF_SCALE)] ? $env(SIGNOFF_IREF_SCALE) : 1}]
guarded {model::library}

# start-up file for both decks, one thread
set init {}
if {[info exists env(SPICE_USERINIT_DIR)] && [file readable [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
    set handle [open [file join $env(SPICE_USERINIT_DIR) .spiceinit]]
    set init [split [string trimright [read $handle]] \n]
    close $handle
}
set handle [open [file join $folder .spiceinit] w]
puts $handle [join [list {*}$init "set num_threads=1"] \n]
close $handle

# transistors: small-signal figures, then the tone sweep in a second run
proc transistors {title options commands} {
    global env rs centre levels iref_scale
    set deck [list "* geltrimlna transistors, $title"]
    lappend deck {*}[guarded {tester::circuit $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        [file join $tester::root spice geltrimlna.spice] $iref_scale}]
    lappend deck "vsrc src 0 dc 0 ac 1 sin(0 [format %.10g [fit::emf [lindex $levels 0] $rs]] $centre)" \
        "rsrc src rfin $rs noisy=0" ".options $options" .control "set numdgt=10" {*}$commands .endc .end
    return $deck
}

# KLU breaks .noise, so the small-signal run takes the sparse solver, and the
# sweep asks for KLU, which runs it a third faster. Trapezoidal steps keep the
# tone's amplitude where gear damps it (0.4 dB at 10 ps), so 5 ps is enough, and
# reltol 1e-4 holds the sweep's gains to a few 1e-5 of the cubic.
set lines [simulate small_signal [transistors "small-signal figures" sparse [fit::small_signal $centre $rs]]]
set transistors [figures transistors $lines]
set lines [simulate tones [transistors "tone sweep" "klu method=trap reltol=1e-4" \
    [fit::sweep_commands $levels $centre $periods $step $rs]]]
set sections [guarded {fit::sections $lines}]
set pairs [guarded {fit::sweep $sections $levels $centre $rs}]
set cubic [guarded {fit::cubic $pairs}]
set parameters [guarded {fit::parameters $transistors $cubic $centre $rs}]

# the compiled model
set lines [simulate model [guarded {model::deck $parameters $env(SIGNOFF_TEMP)}]]
set model [figures model $lines]
set iip3 [guarded {model::iip3 [fit::sections $lines]}]

set top [tcl::mathfunc::max {*}$levels]
puts [format "gain_error_db = %.4f" [expr {abs([dict get $model gain_db] - [dict get $transistors gain_db])}]]
puts [format "gain_db = %.4f" [dict get $model gain_db]]
puts [format "transistor_gain_db = %.4f" [dict get $transistors gain_db]]
puts [format "iip3_dbm = %.3f" $iip3]
puts [format "iip3_closed_dbm = %.3f" [guarded {fit::closed_iip3 [dict get $cubic a1] [dict get $cubic a3] $rs}]]
puts [format "p1db_dbm = %.2f" [expr {$top + [dict get $cubic margin_db]}]]
puts [format "top_margin_db = %.2f" [dict get $cubic margin_db]]
puts [format "fit_residual_pct = %.3f" [dict get $cubic residual_pct]]
puts [format "s11_db = %.3f" [dict get $model s11_db]]
puts [format "transistor_s11_db = %.3f" [dict get $transistors s11_db]]
puts [format "nf_db = %.4f" [dict get $model nf_db]]
puts [format "transistor_nf_db = %.4f" [dict get $transistors nf_db]]
puts [format "a1 = %.5f" [dict get $parameters a1]]
puts [format "a3_per_v2 = %.2f" [dict get $parameters a3]]
puts [format "rin_ohm = %.3f" [dict get $parameters rin]]
puts [format "xin_ohm = %.3f" [dict get $parameters xin]]
