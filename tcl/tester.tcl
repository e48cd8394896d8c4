namespace eval tester {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable handles {}
    variable count 0
    variable windows {current {0 0.05} amplitude {1e-6 1}}

    # lines of an ngspice log that make its results worthless
    variable errors {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open|[Cc]an't open|no such vector|^Too (few|many) parameters|singular matrix|[Nn]o convergence|[Gg]min stepping failed|[Ss]ource stepping failed}
}

proc tester::fail {cause message args} {
    return -code error -level 2 -errorcode [list TESTER $cause {*}$args] $message
}

# netlist lines shared by the tester and the gain bench
proc tester::deck {header netlist amplifier iref_scale {vdd {}} {temp {}}} {
    set lines [circuit $header $netlist $amplifier $iref_scale $vdd $temp]

    # -40 dBm available from 50 ohm
    lappend lines "vsrc src 0 dc 0 ac [format %.10g [expr {sqrt(8 * 50 * 1e-7)}]]" "rsrc src rfin 50"
    return $lines
}

# the amplifier in its harness with static codes, and no source at rfin
proc tester::circuit {header netlist amplifier iref_scale {vdd {}} {temp {}}} {
    variable root
    foreach path [list $header $netlist $amplifier] {
        if {![file readable $path]} {
            fail NOFILE "can't read $path" $path
        }
    }
    set lines [list ".include \"$header\""]
    if {$temp ne ""} {
        lappend lines ".temp $temp"
    }
    if {$vdd ne ""} {
        lappend lines ".param vdd=$vdd"
    }
    lappend lines ".include \"$netlist\"" ".include \"$amplifier\"" \
        ".include \"[file join $root benches harness.spice]\"" \
        ".include \"[file join $root benches codes.spice]\""

    # the harness sets iref_scale to 1, so the corner's value is set again after it
    lappend lines ".param iref_scale=$iref_scale"
    return $lines
}

# alter commands that apply bias, tank and pd at a supply voltage
proc tester::alters {vdd bias tank {pd 0}} {
    set lines {}
    foreach {source value} [list vpd $pd vb3 [expr {$bias >> 3 & 1}] vb2 [expr {$bias >> 2 & 1}] \
            vb1 [expr {$bias >> 1 & 1}] vb0 [expr {$bias & 1}] \
            vt2 [expr {$tank >> 2 & 1}] vt1 [expr {$tank >> 1 & 1}] vt0 [expr {$tank & 1}]] {
        lappend lines "alter $source dc=[expr {$value ? $vdd : 0}]"
    }
    return $lines
}

# log lines that show a failed simulation or an analysis at the wrong temperature
proc tester::faults {lines temp} {
    variable errors
    set found {}
    foreach line $lines {
        if {[regexp $errors $line]} {
            lappend found [string trim $line]
        }
        if {[regexp {Doing analysis at TEMP = (\S+)} $line -> actual]
                && (![string is double -strict $actual] || abs($actual - $temp) > 1e-6)} {
            lappend found "analysis at $actual C instead of $temp C"
        }
    }
    return $found
}

proc tester::start {args} {
    variable root
    variable handles
    variable count
    global env
    set options [dict create -amplifier [file join $root spice geltrimlna.spice] -vdd 1.8 -temp 27 \
        -iref_scale [expr {[info exists env(SIGNOFF_IREF_SCALE)] ? $env(SIGNOFF_IREF_SCALE) : 1}]]
    foreach {name variable} {-header SIGNOFF_HEADER -netlist SIGNOFF_NETLIST -folder SIGNOFF_DIR} {
        if {[info exists env($variable)]} {
            dict set options $name $env($variable)
        }
    }
    foreach {name value} $args {
        if {![dict exists $options $name] && $name ni {-header -netlist -folder}} {
            fail USAGE "unknown option $name" $name
        }
        dict set options $name $value
    }
    foreach name {-header -netlist -folder} {
        if {![dict exists $options $name]} {
            fail USAGE "no $name given and its SIGNOFF variable is not set" $name
        }
    }
    dict with options {}

    set handle tester[incr count]
    set deck [file join ${-folder} $handle.sp]
    set lines [deck ${-header} ${-netlist} ${-amplifier} ${-iref_scale} ${-vdd} ${-temp}]
    set deck_file [open $deck w]
    puts $deck_file "* geltrimlna trim tester at ${-temp} C and ${-vdd} V"
    puts $deck_file [join $lines \n]
    puts $deck_file ".end"
    close $deck_file

    # ngspice starts in the tester's folder, where its start-up file and output belong
    set here [pwd]
    cd ${-folder}
    set failed [catch {open [list | stdbuf -oL ngspice -p $deck 2>@1] r+} channel]
    cd $here
    if {$failed} {
        fail START "can't start ngspice: $channel"
    }
    fconfigure $channel -buffering line
    set log [open [file join ${-folder} $handle.log] w]
    dict set handles $handle [dict create channel $channel log $log vdd ${-vdd} temp ${-temp} \
        bias 8 tank 4 pd 0 written {} sequence 0]

    # the supply must be what was asked for, at the tester's own pin ahead
    # of the bond wire
    if {[catch {exchange $handle {{set numdgt=10} op {print v(vdd_board)}}} lines options]} {
        catch {dispatch $handle close}
        return -options $options $lines
    }
    set supply [value $lines v(vdd_board)]
    if {![string is double -strict $supply] || abs($supply - ${-vdd}) > 1e-6} {
        catch {dispatch $handle close}
        fail SUPPLY "the tester's supply is '$supply' V, not ${-vdd} V" $supply
    }
    return [list ::tester::dispatch $handle]
}

proc tester::exchange {handle commands} {
    variable handles
    set state [dict get $handles $handle]
    set channel [dict get $state channel]
    set log [dict get $state log]
    set sequence [expr {[dict get $state sequence] + 1}]
    dict set handles $handle sequence $sequence
    set marker "@@$handle.$sequence"

    foreach command $commands {
        puts $log "> $command"
        puts $channel $command
    }
    puts $channel "echo $marker"
    flush $channel

    # read a character at a time, because a question from ngspice ends without a newline and
    # would otherwise hold the tester forever
    set lines {}
    set line {}
    while 1 {
        set character [read $channel 1]
        if {$character eq ""} {
            puts $log $line
            flush $log
            fail DIED "ngspice ended during '[join $commands {; }]'" $handle
        }
        if {$character ne "\n"} {
            append line $character
            if {[regexp {y/n\s*\?\s*$} $line]} {
                puts $log $line
                catch {dispatch $handle close}
                fail SIMULATION "ngspice asked '[string trim $line]' during '[join $commands {; }]'" $handle
            }
            continue
        }
        puts $log $line
        if {$line eq $marker} break
        lappend lines $line
        set line {}
    }
    flush $log

    set found [faults $lines [dict get $state temp]]
    if {[llength $found]} {
        fail SIMULATION "ngspice failed during '[join $commands {; }]': [lindex $found 0]" $handle
    }
    return $lines
}

# printed value of one vector, or "" when it was not printed
proc tester::value {lines name} {
    set result {}
    foreach line $lines {
        if {[regexp {^\s*(\S+)\s+=\s+(\S*)\s*$} $line -> printed number] && $printed eq $name} {
            set result $number
        }
    }
    return $result
}

proc tester::dispatch {handle command args} {
    variable handles
    variable windows
    if {![dict exists $handles $handle]} {
        fail CLOSED "tester $handle is not running" $handle
    }
    set state [dict get $handles $handle]
    switch -- $command {
        window {
            if {[llength $args] != 1 || ![dict exists $windows [lindex $args 0]]} {
                fail USAGE "window current or window amplitude"
            }
            return [dict get $windows [lindex $args 0]]
        }
        set {
            lassign $args kind code
            if {[llength $args] != 2 || $kind ni {bias tank}} {
                fail USAGE "set bias CODE or set tank CODE"
            }
            set top [dict get {bias 15 tank 7} $kind]
            if {![string is digit -strict $code] || [scan $code %d] > $top} {
                fail CODE "$kind code '$code' is not 0 to $top" $kind $code
            }
            dict set state $kind [scan $code %d]
            dict set handles $handle $state
            exchange $handle [alters [dict get $state vdd] [dict get $state bias] [dict get $state tank] [dict get $state pd]]
        }
        current {
            set lines [exchange $handle {op {let idd = -i(vdd) - i(vddf)} {print idd} {destroy all}}]
            return [value $lines idd]
        }
        amplitudes {
            set lines [exchange $handle {{ac lin 3 2.40g 2.48g} {let amplitude = mag(v(rfout))}
                {print amplitude[0]} {print amplitude[1]} {print amplitude[2]} {destroy all}}]
            return [list [value $lines amplitude\[0\]] [value $lines amplitude\[1\]] [value $lines amplitude\[2\]]]
        }
        write {
            set frame [lindex $args 0]
            if {[llength $args] != 1 || ![regexp {^[01]{8}$} $frame]} {
                fail FRAME "frame '$args' is not 8 binary digits" $args
            }
            scan $frame %1d%4b%3b pd bias tank
            dict set state pd $pd
            dict set state bias $bias
            dict set state tank $tank
            dict set state written $frame
            dict set handles $handle $state
            exchange $handle [alters [dict get $state vdd] $bias $tank $pd]
        }
        written {
            return [dict get $state written]
        }
        close {
            set channel [dict get $state channel]
            set log [dict get $state log]
            dict unset handles $handle
            # closing the input answers any question ngspice still has open
            catch {
                puts $channel quit
                chan close $channel write
                while {[gets $channel line] >= 0} {
                    puts $log $line
                }
            }
            set failed [catch {close $channel} message]
            close $log
            if {$failed} {
                fail DIED "ngspice ended badly: $message" $handle
            }
        }
        default {
            fail USAGE "unknown tester command '$command'" $command
        }
    }
    return
}
