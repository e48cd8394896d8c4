namespace eval test {
    variable passed 0
    variable failed 0
    variable unlisted {}
    variable misses [dict create]
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc test::load_misses {path} {
    variable misses
    if {![file exists $path]} return
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s+(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $handle
}

proc test::record {name ok detail} {
    variable passed
    variable failed
    variable unlisted
    variable misses
    if {$ok} {
        incr passed
        if {[dict exists $misses $name]} {
            puts "FIXED $name: listed as a miss but passes, so take it off tests/misses"
            lappend unlisted $name
        }
        return
    }
    incr failed
    if {[dict exists $misses $name]} {
        puts "MISS  $name: $detail (listed: [dict get $misses $name])"
    } else {
        puts "FAIL  $name: $detail"
        lappend unlisted $name
    }
}

# value within a relative or absolute tolerance
proc test::near {name actual expected tolerance {relative 1}} {
    if {![string is double -strict $actual]} {
        record $name 0 "got '$actual', not a number"
        return
    }
    set limit [expr {$relative ? abs($expected) * $tolerance : $tolerance}]
    record $name [expr {abs($actual - $expected) <= $limit}] "got $actual, expected $expected within $tolerance"
}

proc test::equal {name actual expected} {
    record $name [expr {$actual eq $expected}] "got '$actual', expected '$expected'"
}

# script must stop with an error whose code matches the pattern
proc test::fails {name script pattern} {
    set status [catch {uplevel 1 $script} message options]
    if {$status != 1} {
        record $name 0 "no error, returned '$message'"
        return
    }
    set code [dict get $options -errorcode]
    record $name [string match $pattern $code] "error code '$code' ($message), expected $pattern"
}

proc test::summary {} {
    variable passed
    variable failed
    variable unlisted
    puts "$passed passed, $failed failed"
    return [expr {[llength $unlisted] > 0}]
}
