source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable osdi [file join $root build model geltrimlna.osdi]
    variable names {a1 a3 rin xin f0 nf rs}

    # two tones 20 MHz apart about band centre, each at -40 dBm available
    variable two_tone {low 2.43e9 high 2.45e9 grid 10e6 dbm -40 settle 10n step 2p}
}

proc model::fail {cause message args} {
    return -code error -level 2 -errorcode [list MODEL $cause {*}$args] $message
}

proc model::library {} {
    variable osdi
    if {![file isfile $osdi] || [file size $osdi] == 0} {
        fail NOMODEL "the compiled model $osdi is missing (make model)" $osdi
    }
    return $osdi
}

# the mixer load as the harness has it
proc model::load {} {
    variable root
    set path [file join $root benches harness.spice]
    if {[catch {open $path} handle]} {
        fail NOFILE "can't read $path" $path
    }
    set lines [split [read $handle] \n]
    close $handle
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\s*[cr]mixer\s+rfout\s+0\s+\S+\s*$} $line]} {
            lappend found [string trim $line]
        }
    }
    if {[llength $found] != 2} {
        fail NOLOAD "expected cmixer and rmixer from rfout to 0 in $path, found '[join $found {; }]'" $path
    }
    return $found
}

proc model::instance {parameters} {
    variable names
    set line "nlna rfin rfout 0 geltrimlna_model"
    foreach name $names {
        if {![dict exists $parameters $name] || ![fit::finite [dict get $parameters $name]]} {
            fail PARAMETER "model parameter $name is missing or not a number" $name
        }
        append line " $name=[format %.10g [dict get $parameters $name]]"
    }
    return $line
}

# the model with the mixer load: small-signal figures at f0, then a two-tone run
proc model::deck {parameters temp} {
    variable two_tone
    set instance [instance $parameters]
    set emf [format %.10g [fit::emf [dict get $two_tone dbm] [dict get $parameters rs]]]
    set lines [list "* geltrimlna Verilog-A model at $temp C" ".temp $temp" \
        ".model geltrimlna_model geltrimlna" $instance {*}[load] \
        "vsrc src tone dc 0 ac 1 sin(0 $emf [dict get $two_tone low])" \
        "vtone tone 0 dc 0 sin(0 $emf [dict get $two_tone high])" \
        "rsrc src rfin [dict get $parameters rs] noisy=0" ".options sparse" \
        .control "pre_osdi [library]" "set numdgt=10"]
    lappend lines {*}[fit::small_signal [dict get $parameters f0] [dict get $parameters rs]]
    lappend lines {*}[fit::two_tone_commands [dict get $two_tone low] [dict get $two_tone high] \
        [dict get $two_tone grid] [dict get $two_tone settle] [dict get $two_tone step]]
    lappend lines .endc .end
    return $lines
}

# IIP3 in dBm from the two-tone section of the model's log
proc model::iip3 {sections} {
    variable two_tone
    dict with two_tone {}
    lassign [fit::tones $sections two_tone v(rfout) $low $high] fundamentals products
    return [fit::intercept $dbm $fundamentals $products]
}
