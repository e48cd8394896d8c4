# shared by the leaf scripts and layout/lna_core.tcl

proc lna_um {value} {
    return [format %.3fum $value]
}

proc lna_paint {layer x1 y1 x2 y2} {
    box values [lna_um $x1] [lna_um $y1] [lna_um $x2] [lna_um $y2]
    paint $layer
}

# a kit device cell; the generator keeps the last call's parameters as its
# defaults, so every call starts again from the kit's own
proc lna_device {device args} {
    set parameters [sky130::${device}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    return [magic::gencell_makecell sky130::$device {*}$parameters]
}

# a kit device placed in the cell being drawn with its own origin at x, y
proc lna_place {cell instance device x y orient args} {
    set made [lna_device $device {*}$args]
    load $cell
    box 0um 0um 0um 0um
    set where [list child 0 0 parent [lna_um $x] [lna_um $y]]
    if {$orient eq "0"} {
        getcell $made {*}$where
    } else {
        getcell $made $orient {*}$where
    }
    identify $instance
    select clear
}

# a labelled pin on one layer, port number index
proc lna_port {name index layer x1 y1 x2 y2} {
    lna_paint $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make $index
}

# contacts with their metal pads, centred at x, y
proc lna_via1 {x y} {
    lna_paint met1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    lna_paint met2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    lna_paint via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc lna_via2 {x y} {
    lna_paint met2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    lna_paint met3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    lna_paint via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc lna_via3 {x y} {
    lna_paint met3 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    lna_paint met4 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    lna_paint via3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# a strip on one metal or several stacked, counted in a named current path
# (an empty name counts it nowhere)
proc lna_wire {path layers x1 y1 x2 y2 {direction ""}} {
    foreach layer $layers {
        lna_paint $layer $x1 $y1 $x2 $y2
    }
    if {$path ne ""} {
        paths::wire $path $layers $x1 $y1 $x2 $y2 $direction
    }
}

# cuts that Magic writes to GDS inside a box, on every layer of the edit cell
proc lna_cut_count {via x1 y1 x2 y2} {
    box values [lna_um $x1] [lna_um $y1] [lna_um $x2] [lna_um $y2]
    cif see [dict get {viali MCON mcon MCON via1 VIA1 via2 VIA2 via3 VIA3 via4 VIA4} $via]
    set count [feedback count]
    feedback clear
    return $count
}

# cuts of one layer in boxes side by side, counted together in a named path
proc lna_path_cuts {path via boxes} {
    set count 0
    foreach box $boxes {
        incr count [lna_cut_count $via {*}$box]
    }
    paths::vias $path $via $count
}

# a via array over a box, its metals grown 0.1 um around it, counted in a
# named current path
proc lna_cuts {path via x1 y1 x2 y2} {
    set metals [dict get {viali {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3}
        via3 {metal3 metal4} via4 {metal4 metal5}} $via]
    foreach metal $metals {
        lna_paint $metal [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    lna_paint $via $x1 $y1 $x2 $y2
    if {$path ne ""} {
        lna_path_cuts $path $via [list [list $x1 $y1 $x2 $y2]]
    }
}
