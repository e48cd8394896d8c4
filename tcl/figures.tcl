namespace eval figures {
    variable decimal {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$}
}

proc figures::fail {cause message args} {
    return -code error -level 2 -errorcode [list FIGURES $cause {*}$args] $message
}

# plain finite decimal, or ""
proc figures::number {word} {
    variable decimal
    if {![regexp $decimal $word]} {
        return ""
    }
    set value [expr {double($word)}]
    if {$value != $value || abs($value) > 1e300} {
        return ""
    }
    return $value
}

# "name = number" lines of a log, one each of the names asked for
proc figures::read {path names} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        fail NOFILE "no log $path" $path
    }
    set lines [split [::read $handle] \n]
    close $handle

    set found [dict create]
    set count 0
    foreach line $lines {
        incr count
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\M(.*)$} $line -> name rest]} continue
        if {$name ni $names} continue
        if {![regexp {^\s*=\s*(\S*)\s*$} $rest -> word] || [set value [number $word]] eq ""} {
            fail GARBLED "$path line $count: '[string trim $line]' is not '$name = number'" $path $name
        }
        if {[dict exists $found $name]} {
            fail TWICE "$path: $name is printed twice" $path $name
        }
        dict set found $name $value
    }

    foreach name $names {
        if {![dict exists $found $name]} {
            fail MISSING "$path: no line '$name = number'" $path $name
        }
    }
    return $found
}

# reST list-table with a column for each corner; rows is a list of a heading
# and its cells, one per corner
proc figures::corner_table {title corners rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" "   :stub-columns: 1" "" "   * - Figure"]
    foreach corner $corners {
        lappend lines "     - $corner"
    }
    foreach {heading cells} $rows {
        lappend lines "   * - $heading"
        foreach cell $cells {
            lappend lines "     - $cell"
        }
    }
    return $lines
}
