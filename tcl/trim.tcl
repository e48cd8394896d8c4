namespace eval trim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tolerance 0.05
    variable mid_bias 8
    variable mid_tank 4
    variable decimal {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$}
}

# A tester is a command prefix with these subcommands:
#   window current|amplitude    lowest and highest valid reading (A or V)
#   set bias|tank CODE          apply one code (bias 0 to 15, tank 0 to 7)
#   current                     supply current in A
#   amplitudes                  |v(rfout)| in V at 2.40, 2.44 and 2.48 GHz
#   write FRAME                 write the 8-bit register frame, pd first

proc trim::fail {cause message args} {
    return -code error -level 2 -errorcode [list TRIM $cause {*}$args] $message
}

# trim_target from the datasheet constants
proc trim::target {{path {}}} {
    variable root
    if {$path eq ""} {
        set path [file join $root spice datasheet.spice]
    }
    if {[catch {open $path} handle]} {
        fail NOFILE "can't read the datasheet constants: $handle" $path
    }
    set text [read $handle]
    close $handle

    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s} $line]} continue
        foreach {-> value} [regexp -all -inline -nocase {\mtrim_target\s*=\s*(\S*)} $line] {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        fail NOTARGET "no .param trim_target in $path" $path
    }
    if {[llength $found] > 1} {
        fail TWOTARGETS "trim_target is set [llength $found] times in $path" $path
    }

    set value [spice_number [lindex $found 0]]
    if {$value eq "" || $value <= 0} {
        fail BADTARGET "trim_target '[lindex $found 0]' in $path is not a positive number" $path
    }
    return $value
}

# number with an optional SPICE scale suffix, or "" if it is not one
proc trim::spice_number {word} {
    set exponents {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:e([+-]?[0-9]+))?(meg|[tgkmunpf])?$} $word -> digits exponent suffix]} {
        return ""
    }

    # the suffix joins the exponent, so 4.90m reads exactly as 4.90e-3 would
    set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    if {$suffix ne ""} {
        incr exponent [dict get $exponents [string tolower $suffix]]
    }
    set value [expr {double("${digits}e$exponent")}]
    if {$value != $value || abs($value) > 1e300} {
        return ""
    }
    return $value
}

proc trim::frame {bias tank {pd 0}} {
    return [format %d%04b%03b $pd $bias $tank]
}

# ask the tester, turning its own failures into a trim error
proc trim::ask {tester args} {
    if {[catch {{*}$tester {*}$args} result options]} {
        fail TESTER "tester failed on '$args': $result" [dict get $options -errorcode]
    }
    return $result
}

proc trim::window {tester kind} {
    set window [ask $tester window $kind]
    if {[catch {llength $window} count] || $count != 2} {
        fail WINDOW "the $kind window '$window' is not two numbers" $kind
    }
    lassign $window low high
    foreach bound $window {
        if {![plain $bound]} {
            fail WINDOW "the $kind window '$window' is not two numbers" $kind
        }
    }
    if {!($low < $high)} {
        fail WINDOW "the $kind window '$window' is empty" $kind
    }
    return [list [expr {double($low)}] [expr {double($high)}]]
}

# plain finite decimal, never hexadecimal, Inf or NaN
proc trim::plain {word} {
    variable decimal
    if {![regexp $decimal $word]} {
        return 0
    }
    set value [expr {double($word)}]
    return [expr {$value == $value && abs($value) <= 1e300}]
}

proc trim::check {kind reading window where} {
    variable decimal
    if {[string trim $reading] eq ""} {
        fail MISSING "no $kind reading at $where" $kind $where
    }
    if {![regexp $decimal $reading]} {
        fail GARBLED "$kind reading '$reading' at $where is not a plain number" $kind $where
    }
    if {![plain $reading]} {
        fail INFINITE "$kind reading '$reading' at $where is not finite" $kind $where
    }
    lassign $window low high
    set value [expr {double($reading)}]
    if {$value < $low || $value > $high} {
        fail RANGE "$kind reading $reading at $where is outside $low to $high" $kind $where
    }
    return $value
}

proc trim::run {tester {target {}}} {
    variable tolerance
    variable mid_tank
    if {$target eq ""} {
        set target [target]
    }
    if {![plain $target] || $target <= 0} {
        fail BADTARGET "target '$target' is not a positive number" $target
    }
    set current_window [window $tester current]
    set amplitude_window [window $tester amplitude]
    if {[lindex $amplitude_window 1] <= 0} {
        fail WINDOW "the amplitude window '$amplitude_window' holds no positive reading" amplitude
    }

    # bias: supply current nearest the target
    ask $tester set tank $mid_tank
    set best_bias -1
    for {set bias 0} {$bias < 16} {incr bias} {
        ask $tester set bias $bias
        set current [check current [ask $tester current] $current_window "bias $bias"]
        set distance [expr {abs($current - $target)}]
        # nearness within 1e-9 of the target counts as a tie, and the lower code keeps it
        if {$best_bias < 0 || $distance < $best_distance - 1e-9 * $target} {
            set best_bias $bias
            set best_distance $distance
            set best_current $current
        }
    }
    if {$best_distance > $tolerance * $target} {
        fail UNREACHED [format "no bias code comes within %g%% of the target %g A (nearest is code %d at %g A)" \
            [expr {100 * $tolerance}] $target $best_bias $best_current] $best_bias $best_current
    }

    # tank: flattest of the three amplitudes at that bias
    ask $tester set bias $best_bias
    set best_tank -1
    for {set tank 0} {$tank < 8} {incr tank} {
        ask $tester set tank $tank
        set readings [ask $tester amplitudes]
        set where "bias $best_bias tank $tank"
        if {[catch {llength $readings} count]} {
            fail COUNT "amplitudes at $where are not a list: '$readings'" amplitude $where
        }
        if {$count == 0} {
            fail MISSING "no amplitude reading at $where" amplitude $where
        }
        if {$count != 3} {
            fail COUNT "expected three amplitudes at $where, got '$readings'" amplitude $where
        }
        set amplitudes {}
        foreach reading $readings {
            set amplitude [check amplitude $reading $amplitude_window $where]
            if {$amplitude <= 0} {
                fail RANGE "amplitude reading $reading at $where is not positive" amplitude $where
            }
            lappend amplitudes $amplitude
        }
        set spread [expr {20 * log10([tcl::mathfunc::max {*}$amplitudes] / [tcl::mathfunc::min {*}$amplitudes])}]
        # spreads within 1e-9 dB count as a tie, so rounding never passes over the lower code
        if {$best_tank < 0 || $spread < $best_spread - 1e-9} {
            set best_tank $tank
            set best_spread $spread
        }
    }

    set frame [frame $best_bias $best_tank]
    ask $tester write $frame
    return [dict create bias $best_bias tank $best_tank frame $frame target $target \
        current $best_current spread_db $best_spread]
}
