# resistance, inductance and current density of the named current paths that
# the layout scripts draw; plain Tcl, so that tclsh can test it apart from
# Magic, which counts the cuts

namespace eval paths {
    variable kit {}
    variable paths {}
    variable order {}

    # Magic's layer names for the kit's LEF layers
    variable names {
        locali li1 li1 li1 metal1 met1 met1 met1 metal2 met2 met2 met2 metal3 met3 met3 met3
        metal4 met4 met4 met4 metal5 met5 met5 met5
        viali mcon mcon mcon via1 via via via via2 via2 via3 via3 via4 via4
    }

    # metal thickness in um, for the inductance of a straight strip
    variable thickness {li1 0.1 met1 0.36 met2 0.36 met3 0.845 met4 0.845 met5 1.26}
}

proc paths::fail {code message} {
    return -code error -level 2 -errorcode [list PATHS $code] "paths: $message"
}

proc paths::layer {name} {
    variable names
    if {![dict exists $names $name]} {
        fail LAYER "unknown layer $name"
    }
    return [dict get $names $name]
}

# sheet resistance, cut resistance and average current limits from the kit's
# technology LEF
proc paths::read_kit {path} {
    variable kit
    if {[catch {open $path} handle]} {
        fail NOFILE "cannot read $path"
    }
    set text [read $handle]
    close $handle
    set kit {}
    set layer ""
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {[regexp {^LAYER\s+(\S+)} $line -> name]} {
            set layer $name
            continue
        }
        if {$layer eq "" || [dict exists $kit $layer done]} continue
        if {[regexp {^END\s+(\S+)} $line -> name] && $name eq $layer} {
            if {[dict exists $kit $layer]} {
                dict set kit $layer done 1
            }
            set layer ""
            continue
        }
        if {[regexp {^TYPE\s+(\S+)\s*;} $line -> type]} {
            dict set kit $layer type $type
        } elseif {[regexp {^RESISTANCE\s+RPERSQ\s+(\S+)\s*;} $line -> value]} {
            dict set kit $layer sheet [paths::number $value "$layer RPERSQ"]
        } elseif {[regexp {^RESISTANCE\s+(\S+)\s*;} $line -> value]} {
            dict set kit $layer cut [paths::number $value "$layer RESISTANCE"]
        } elseif {[regexp {^DCCURRENTDENSITY\s+AVERAGE\s+(\S+)\s*;} $line -> value]} {
            dict set kit $layer limit [paths::number $value "$layer DCCURRENTDENSITY"]
        }
    }
    foreach layer {met1 met2 met3 met4} {
        foreach key {sheet limit} {
            if {![dict exists $kit $layer $key]} {
                fail KIT "$path gives no $key for $layer"
            }
        }
    }
    if {![dict exists $kit li1 sheet]} {
        fail KIT "$path gives no sheet for li1"
    }
    foreach layer {mcon via via2 via3} {
        foreach key {cut limit} {
            if {![dict exists $kit $layer $key]} {
                fail KIT "$path gives no $key for $layer"
            }
        }
    }
    return $kit
}

proc paths::number {text what} {
    if {![string is double -strict $text] || $text <= 0} {
        fail NUMBER "$what is not a positive number: $text"
    }
    return [expr {double($text)}]
}

proc paths::reset {} {
    variable paths
    variable order
    set paths {}
    set order {}
}

# a named path, its design current in mA and where its parasitic goes: a pair
# of nodes of geltrimlna, or "core" for a path inside one of lna_core's nets
proc paths::path {name current nodes} {
    variable paths
    variable order
    if {[dict exists $paths $name]} {
        fail TWICE "$name declared twice"
    }
    dict set paths $name [dict create current [paths::number $current "$name current"] \
        nodes $nodes parts {}]
    lappend order $name
}

proc paths::add {name part} {
    variable paths
    if {![dict exists $paths $name]} {
        fail UNDECLARED "$name is not declared"
    }
    dict with paths $name {
        lappend parts $part
    }
}

# a strip on one layer or on several stacked in parallel, the current running
# along its longer side unless the direction (x or y) is given
proc paths::wire {name layers x1 y1 x2 y2 {direction ""}} {
    strip $name $layers $x1 $y1 $x2 $y2 $direction 1.0
}

# a strip that feeds or collects its current evenly along its length, such as
# a drain bus, which counts a third of its end-to-end resistance; a strip that
# carries only a part of the path's current, such as one side of a bus tapped
# in its middle, counts that part squared as well
proc paths::spread {name layers x1 y1 x2 y2 {direction ""} {part 1.0}} {
    set part [number $part "$name part"]
    strip $name $layers $x1 $y1 $x2 $y2 $direction [expr {$part * $part / 3}]
}

proc paths::strip {name layers x1 y1 x2 y2 direction share} {
    set dx [expr {abs(double($x2) - $x1)}]
    set dy [expr {abs(double($y2) - $y1)}]
    if {$direction eq ""} {
        set direction [expr {$dx >= $dy ? "x" : "y"}]
    }
    if {$direction eq "x"} {
        set length $dx
        set width $dy
    } elseif {$direction eq "y"} {
        set length $dy
        set width $dx
    } else {
        fail DIRECTION "direction $direction is not x or y"
    }
    if {$width <= 0} {
        fail WIDTH "$name has a strip of no width"
    }
    set kit_layers {}
    foreach layer $layers {
        lappend kit_layers [layer $layer]
    }
    add $name [list wire $kit_layers [expr {$length * $share}] $width]
}

# a via array of count cuts, as Magic writes them to GDS
proc paths::vias {name via count} {
    if {![string is integer -strict $count] || $count < 1} {
        fail NOCUT "$name has a $via array of '$count' cuts"
    }
    set via [layer $via]
    if {$via ni {mcon via via2 via3 via4}} {
        fail LAYER "$via is not a cut layer"
    }
    add $name [list vias $via $count]
}

# a part of a path whose resistance is known apart from a drawn strip
proc paths::fixed {name ohms what} {
    add $name [list fixed [number $ohms $what] $what]
}

# Grover's straight bar, in H, for length and width in um
proc paths::bar_inductance {length width thickness} {
    if {$length <= 0} {
        return 0.0
    }
    set l [expr {$length * 1e-6}]
    set wt [expr {($width + $thickness) * 1e-6}]
    return [expr {max(0.0, 2e-7 * $l * (log(2 * $l / $wt) + 0.5 + $wt / (3 * $l)))}]
}

# resistance, inductance and the worst loading of every part of a path
proc paths::figures {name} {
    variable paths
    variable kit
    variable thickness
    if {$kit eq ""} {
        fail NOKIT "no kit read"
    }
    set current [dict get $paths $name current]
    set ohms 0.0
    set henry 0.0
    set worst 0.0
    set lines {}
    foreach part [dict get $paths $name parts] {
        switch [lindex $part 0] {
            wire {
                lassign $part kind layers length width
                set conductance 0.0
                foreach layer $layers {
                    set conductance [expr {$conductance + 1.0 / [dict get $kit $layer sheet]}]
                }
                set part_ohms [expr {$length / $width / $conductance}]
                set ohms [expr {$ohms + $part_ohms}]
                set henry [expr {$henry + [bar_inductance $length $width [dict get $thickness [lindex $layers 0]]]}]
                foreach layer $layers {
                    set share [expr {$current / [dict get $kit $layer sheet] / $conductance}]
                    if {$layer eq "li1"} {
                        set load 0.0
                    } else {
                        set load [expr {$share / $width / [dict get $kit $layer limit]}]
                    }
                    set worst [expr {max($worst, $load)}]
                }
                lappend lines [format "  %-14s %6.1f um by %5.2f um  %7.4f ohm  %5.2f mA/um" \
                    [join $layers +] $length $width $part_ohms [expr {$current / $width}]]
            }
            vias {
                lassign $part kind via count
                set part_ohms [expr {[dict get $kit $via cut] / $count}]
                set ohms [expr {$ohms + $part_ohms}]
                set per_cut [expr {$current / $count}]
                set worst [expr {max($worst, $per_cut / [dict get $kit $via limit])}]
                lappend lines [format "  %-14s %4d cuts                %7.4f ohm  %5.3f mA a cut of %.2f" \
                    $via $count $part_ohms $per_cut [dict get $kit $via limit]]
            }
            fixed {
                lassign $part kind part_ohms what
                set ohms [expr {$ohms + $part_ohms}]
                lappend lines [format "  %-36s %7.4f ohm" $what $part_ohms]
            }
        }
    }
    return [dict create ohms $ohms henry $henry load $worst lines $lines]
}

# the printed table, one line a path with its parts below
proc paths::table {} {
    variable paths
    variable order
    set lines {}
    foreach name $order {
        set figures [figures $name]
        lappend lines [format "path %-16s %7.4f ohm %6.1f pH  at %.2f mA, %3.0f %% of the kit's limit at worst" \
            $name [dict get $figures ohms] [expr {[dict get $figures henry] * 1e12}] \
            [dict get $paths $name current] [expr {100 * [dict get $figures load]}]]
        lappend lines {*}[dict get $figures lines]
    }
    return $lines
}

# the drawing's own limits: half the kit's current limits on every part, and
# 0.5 ohm on a path inside the core, which has no node in the rejoined netlist
proc paths::check {} {
    variable paths
    variable order
    set problems {}
    foreach name $order {
        set figures [figures $name]
        if {[dict get $figures load] > 0.5} {
            lappend problems [format "%s runs at %.0f %% of the kit's current limit" $name \
                [expr {100 * [dict get $figures load]}]]
        }
        if {[dict get $paths $name nodes] eq "core" && [dict get $figures ohms] > 0.5} {
            lappend problems [format "%s is %.3f ohm inside the core" $name [dict get $figures ohms]]
        }
        if {[llength [dict get $paths $name parts]] == 0} {
            lappend problems "$name has no drawn part"
        }
    }
    return $problems
}

# the paths as named parasitics for geltrimlna
proc paths::spice {generator} {
    variable paths
    variable order
    set ports {}
    set body {}
    set notes {}
    foreach name $order {
        set figures [figures $name]
        set ohms [format %.5g [dict get $figures ohms]]
        set henry [format %.4g [dict get $figures henry]]
        set nodes [dict get $paths $name nodes]
        if {$nodes eq "core"} {
            lappend notes "* $name $ohms ohm $henry H, inside lna_core"
            continue
        }
        lassign $nodes from to
        foreach node $nodes {
            if {$node ni $ports} {
                lappend ports $node
            }
        }
        if {[dict get $figures henry] > 0} {
            lappend body "r_$name $from ${name}_mid $ohms" "l_$name ${name}_mid $to $henry"
        } else {
            lappend body "r_$name $from $to $ohms"
        }
    }
    set lines [list "* written by $generator from the geometry it draws; not edited by hand" \
        "* paths inside lna_core, each under 0.5 ohm, held in its extraction as one node:"]
    lappend lines {*}$notes
    lappend lines ".subckt lna_core_paths [join $ports]" {*}$body ".ends lna_core_paths"
    return [join $lines \n]
}
