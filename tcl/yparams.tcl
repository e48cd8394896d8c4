namespace eval yparams {
    variable header {frequency y_1_1 y_1_1 y_1_2 y_1_2 y_2_1 y_2_1 y_2_2 y_2_2}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable largest 1.7976931348623157e308
}

proc yparams::fail {code message} {
    return -level 2 -code error -errorcode [list YPARAMS $code] $message
}

proc yparams::value {text where} {
    variable number
    variable largest
    if {![regexp $number $text]} {
        fail VALUE "$where: '$text' is not a finite number"
    }
    set value [expr {double($text)}]
    if {abs($value) > $largest} {
        fail VALUE "$where: '$text' overflows"
    }
    return $value
}

# The file is what ngspice writes with wr_singlescale and wr_vecnames set:
# wrdata FILE y_1_1 y_1_2 y_2_1 y_2_2 gives one header line, then one line
# per frequency holding f and the real and imaginary parts of y11 y12 y21 y22.
proc yparams::load {path} {
    variable header
    if {![file isfile $path] || ![file readable $path]} {
        fail NOFILE "no readable Y-parameter file $path"
    }
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle

    set rows {}
    set count 0
    set seen_header 0
    foreach line $lines {
        incr count
        set where "$path line $count"
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {!$seen_header} {
            if {[string tolower $fields] ne $header} {
                fail FORMAT "$where: header is '[string trim $line]', expected '$header'"
            }
            set seen_header 1
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail FORMAT "$where: [llength $fields] fields, expected [llength $header]"
        }
        set row {}
        foreach field $fields {
            lappend row [value $field $where]
        }
        lappend rows $row
    }
    if {!$seen_header} {
        fail FORMAT "$path: empty"
    }
    if {[llength $rows] == 0} {
        fail FORMAT "$path: no data after the header"
    }
    return $rows
}

# L and R from -1/y21 (series branch), Q as -Im(y11)/Re(y11) with port 2 shorted
proc yparams::inductor {path frequency {tolerance 1e-9}} {
    set match {}
    foreach row [load $path] {
        set f [lindex $row 0]
        if {abs($f - $frequency) <= $tolerance * abs($frequency)} {
            set match $row
            break
        }
    }
    if {$match eq ""} {
        fail FREQUENCY "$path: no line at $frequency Hz"
    }
    lassign $match f g11 b11 g12 b12 g21 b21

    set magnitude [expr {$g21 * $g21 + $b21 * $b21}]
    if {$magnitude == 0.0} {
        fail SINGULAR "$path: y21 is zero at $f Hz"
    }
    if {$g11 == 0.0} {
        fail SINGULAR "$path: Re(y11) is zero at $f Hz"
    }
    set omega [expr {2.0 * acos(-1.0) * $f}]
    # -1/y21 = -(g - jb)/|y21|^2
    set resistance [expr {-$g21 / $magnitude}]
    set inductance [expr {$b21 / $magnitude / $omega}]
    set quality [expr {-$b11 / $g11}]
    return [dict create L $inductance R $resistance Q $quality]
}
