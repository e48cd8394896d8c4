# usage: tclsh doc/plots/compression.tcl (from the project's root, after signoff extract)
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl figures.tcl]

namespace eval compression {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable frequency 2.44e9
    variable powers {-40 -37 -34 -31 -28 -25 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10}
    variable jobs 2
}

proc compression::fail {cause message args} {
    return -code error -level 2 -errorcode [list COMPRESSION $cause {*}$args] $message
}

# EMF amplitude of a 50-ohm source with this available power
proc compression::emf {dbm} {
    return [expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# fundamental of v(rfin) and v(rfout) by integration over one window, so
# that harmonics do not count as gain
proc compression::measurement {start stop} {
    variable frequency
    set width [expr {$stop - $start}]
    return [list \
        "let phase = 2*pi*$frequency*time" \
        "foreach node rfin rfout" \
        "  let cosine = v(\$node)*cos(phase)" \
        "  let sine = v(\$node)*sin(phase)" \
        "  meas tran c_\$node integ cosine from=$start to=$stop" \
        "  meas tran s_\$node integ sine from=$start to=$stop" \
        "end" \
        "let in_amp = 2*sqrt(c_rfin^2 + s_rfin^2)/$width" \
        "let out_amp = 2*sqrt(c_rfout^2 + s_rfout^2)/$width" \
        "let gain_db = 20*log10(out_amp/in_amp)" \
        "print in_amp out_amp gain_db"]
}

# tran.sp's tone, steps and window (periods 40 to 48 from the operating point)
proc compression::deck {dbm} {
    variable root
    variable frequency
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set start [expr {40 / $frequency}]
    set stop [expr {48 / $frequency}]
    return [join [list \
        "compression: gain of geltrimlna at 2.44 GHz and $dbm dBm available, mid codes, extracted core at tt" \
        ".lib $kit/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".param vdd=1.8" \
        ".include $root/build/extracted/lna_core.spice" \
        ".include $root/spice/geltrimlna.spice" \
        ".include $root/benches/harness.spice" \
        ".include $root/benches/codes.spice" \
        ".temp 27" \
        ".options method=gear" \
        "vsource source 0 dc 0 sin(0 [format %.6e [emf $dbm]] $frequency)" \
        "rsource source rfin 50" \
        ".control" \
        "save v(rfin) v(rfout)" \
        "tran 2p [format %.6e [expr {$stop + 10e-12}]]" \
        {*}[measurement $start $stop] \
        ".endc" \
        ".end"] \n]
}

# amplitudes and gain from one run's log
proc compression::point {path} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        fail NOLOG "no log $path" $path
    }
    set text [read $handle]
    close $handle
    if {[regexp -line {^\s*Error.*$} $text line]} {
        fail NGSPICE "$path: [string trim $line]" $path
    }
    set values [figures::read $path {in_amp out_amp gain_db}]
    if {[dict get $values in_amp] <= 0 || [dict get $values out_amp] <= 0} {
        fail NOSIGNAL "$path: no tone at the port or the output" $path
    }
    return $values
}

# every power in its own folder, at most jobs runs at a time
proc compression::simulate {folder powers jobs} {
    variable running
    variable status
    array unset running
    array unset status
    set waiting $powers
    set here [pwd]
    while {[llength $waiting] || [array size running]} {
        while {[llength $waiting] && [array size running] < $jobs} {
            set waiting [lassign $waiting dbm]
            set directory [file join $folder p$dbm]
            file mkdir $directory
            set handle [open [file join $directory .spiceinit] w]
            puts $handle "set num_threads=1\nset ngbehavior=hsa"
            close $handle
            set handle [open [file join $directory run.sp] w]
            puts $handle [deck $dbm]
            close $handle

            # ngspice reads .spiceinit from the folder it starts in
            cd $directory
            set pipe [open |[list ngspice -b run.sp 2>@1] r]
            cd $here
            fconfigure $pipe -blocking 0
            set running($pipe) [list $dbm [open [file join $directory run.log] w]]
            fileevent $pipe readable [list compression::finished $pipe]
        }
        vwait compression::status
    }

    set curve {}
    foreach dbm $powers {
        if {$status($dbm) ne ""} {
            fail NGSPICE "ngspice failed at $dbm dBm: $status($dbm)" $dbm
        }
        set values [point [file join $folder p$dbm run.log]]
        lappend curve [list $dbm [dict get $values gain_db] [dict get $values in_amp] [dict get $values out_amp]]
    }
    return $curve
}

proc compression::finished {pipe} {
    variable running
    variable status
    lassign $running($pipe) dbm log
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} return
    close $log
    fconfigure $pipe -blocking 1
    unset running($pipe)
    set status($dbm) [expr {[catch {close $pipe} message] ? $message : ""}]
}

# available input power where the gain is 1 dB under its value at the
# lowest power, interpolated between the two points around it
proc compression::p1db {curve} {
    set curve [lsort -real -index 0 $curve]
    if {[llength $curve] < 2} {
        fail SHORT "the curve has [llength $curve] points" [llength $curve]
    }
    set powers [lmap point $curve {lindex $point 0}]
    if {[llength [lsort -unique -real $powers]] != [llength $powers]} {
        fail TWICE "a power appears twice in the curve" $powers
    }

    set reference [lindex $curve 0 1]
    set level [expr {$reference - 1.0}]
    lassign [lindex $curve 0] previous_power previous_gain
    foreach point [lrange $curve 1 end] {
        lassign $point power gain
        if {$gain <= $level} {
            set share [expr {($previous_gain - $level) / ($previous_gain - $gain)}]
            return [list [expr {$previous_power + $share * ($power - $previous_power)}] $reference]
        }
        set previous_power $power
        set previous_gain $gain
    }
    fail NOTREACHED "the gain never falls 1 dB under $reference dB up to $previous_power dBm" $previous_power
}

proc compression::main {} {
    variable root
    variable powers
    variable jobs
    set folder [file join $root build plots compression]
    if {![file isfile [file join $root build extracted lna_core.spice]]} {
        puts stderr "compression.tcl: no extraction, run signoff extract signoff/lna_core.toml lna_core first"
        exit 1
    }
    if {[catch {
        set curve [simulate $folder $powers $jobs]
        lassign [p1db $curve] point reference
    } message options]} {
        puts stderr "compression.tcl: [dict get $options -errorcode]: $message"
        exit 1
    }

    set handle [open [file join $root build plots compression.dat] w]
    puts $handle "# power_dbm gain_db in_amp_v out_amp_v"
    foreach entry $curve {
        puts $handle [join $entry " "]
    }
    close $handle
    set handle [open [file join $root build plots compression_point.gp] w]
    puts $handle "p1db = $point\nreference = $reference"
    close $handle
    puts [format "1 dB compression of V(RFOUT)/V(RFIN) at %.2f dBm available, gain %.3f dB at %d dBm (extracted core at tt, mid codes)" \
        $point $reference [lindex $powers 0]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    compression::main
}
