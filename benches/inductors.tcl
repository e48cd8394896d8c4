set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl yparams.tcl]

set library [file join $root spice inductors.spice]
set models {gate ind_gate source ind_source load ind_load supply supply}

proc stop {message} {
    puts stderr "inductors: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        stop "$name is not set"
    }
    return $::env($name)
}

# stated values of every subcircuit, keyed by subcircuit name
proc stated_values {path} {
    if {[catch {open $path} handle]} {
        stop "cannot read $path"
    }
    set lines [split [read $handle] \n]
    close $handle

    set values [dict create]
    set current ""
    set count 0
    foreach line $lines {
        incr count
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name ports]} {
            set current [string tolower $name]
            set ports [lsearch -all -inline -not [regexp -all -inline {\S+} $ports] *=*]
            dict set values $current ports [llength $ports]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set current ""
            continue
        }
        if {![regexp {^\*\s*stated\s+(.*)$} $line -> pairs]} continue
        if {$current eq ""} {
            stop "$path line $count: stated values outside a subcircuit"
        }
        set pairs [regexp -all -inline {\S+} $pairs]
        if {[llength $pairs] % 2} {
            stop "$path line $count: stated values are not key-value pairs"
        }
        set entry [dict get $values $current]
        foreach {key text} $pairs {
            dict set entry $key [yparams::value $text "$path line $count"]
        }
        dict set values $current $entry
    }
    return $values
}

proc run_deck {directory label cell frequency ports} {
    global library
    set deck [file join $directory $label.sp]
    set log [file join $directory $label.log]
    set data [file join $directory ${label}_y.txt]
    file delete $data

    set handle [open $deck w]
    puts $handle "* inductors bench, $cell"
    puts $handle ".include \"$::env(SIGNOFF_HEADER)\""
    puts $handle ".include \"$::env(SIGNOFF_NETLIST)\""
    puts $handle ".include \"$library\""
    # a two-terminal model has no ground of its own
    puts $handle [expr {$ports == 2 ? "xdut p1 p2 $cell" : "xdut p1 p2 0 $cell"}]
    puts $handle "vport1 p1 0 dc 0 ac 1 portnum 1 z0 50"
    puts $handle "vport2 p2 0 dc 0 ac 1 portnum 2 z0 50"
    puts $handle ".control"
    puts $handle "sp lin 1 $frequency $frequency"
    puts $handle "set wr_singlescale"
    puts $handle "set wr_vecnames"
    puts $handle "option numdgt=15"
    puts $handle "wrdata $data y_1_1 y_1_2 y_2_1 y_2_2"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$status} {
        stop "ngspice failed on $cell ($message), see $log"
    }
    return $data
}

proc error_pct {measured stated} {
    if {$stated == 0.0} {
        stop "stated value is zero"
    }
    return [expr {100.0 * abs($measured - $stated) / abs($stated)}]
}

# bench
set directory [file normalize [environment SIGNOFF_DIR]]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable [environment $name]]} {
        stop "$name file $::env($name) cannot be read"
    }
}
file mkdir $directory
set handle [open [file join $directory .spiceinit] w]
puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $handle

if {[catch {stated_values $library} stated]} {
    stop $stated
}

set worst 0.0
foreach {label cell} $models {
    if {![dict exists $stated $cell]} {
        stop "$cell has no stated values in $library"
    }
    set values [dict get $stated $cell]
    foreach key {f l r q} {
        if {![dict exists $values $key]} {
            stop "$cell states no $key"
        }
    }
    set frequency [dict get $values f]

    set data [run_deck $directory $label $cell $frequency [dict get $values ports]]
    if {[catch {yparams::inductor $data $frequency} measured]} {
        stop $measured
    }

    puts [format "%s_l_nh = %.6g" $label [expr {[dict get $measured L] * 1e9}]]
    puts [format "%s_r_ohm = %.6g" $label [dict get $measured R]]
    puts [format "%s_q = %.6g" $label [dict get $measured Q]]
    foreach {key figure} {l L r R q Q} {
        set error [error_pct [dict get $measured $figure] [dict get $values $key]]
        puts [format "%s_%s_error_pct = %.4g" $label $key $error]
        set worst [expr {max($worst, $error)}]
    }
}
puts [format "error_max_pct = %.4g" $worst]
