# shared by the leaf scripts and layout/lna_core.tcl

proc lna_um {value} {
    return [format %.3fum $value]
}

proc lna_paint {layer x1 y1 x2 y2} {
    box values [lna_um $x1] [lna_um $y1] [lna_um $x2] [lna_um $y2]
    paint $layer
}

# a kit device cell, every parameter given: the kit's defaults with the
# call's own over them
proc lna_device {device args} {
    set parameters [sky130::${device}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    return [magic::gencell_makecell sky130::$device {*}$parameters]
}

# a made cell placed in the edit cell with its own origin at x, y
proc lna_instance {made instance x y {orient 0}} {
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

# a kit device made and placed in one step
proc lna_place {cell instance device x y orient args} {
    set made [lna_device $device {*}$args]
    load $cell
    lna_instance $made $instance $x $y $orient
}

# a kit device drawn by magic::gencell as an instance at the edit cell's
# origin; its cell is not the one gencell_makecell makes for the same
# parameters, so a script must not switch from one to the other
proc lna_generate {device instance args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$device $instance {*}$args
}

# a labelled pin, numbered by its index or by its place in a list of names;
# a size sets the label in FreeSans
proc lna_port {name order layer x1 y1 x2 y2 {size ""}} {
    if {[string is integer -strict $order]} {
        set index $order
    } else {
        set index [expr {[lsearch -exact $order $name] + 1}]
        if {$index == 0} {
            error "$name is not among the ports $order"
        }
    }
    lna_paint $layer $x1 $y1 $x2 $y2
    if {$size eq ""} {
        label $name c $layer
    } else {
        label $name FreeSans ${size}um 0 0 0 c $layer
    }
    port make $index
}

# a cut centred at x, y, its metal pads below and above given as half
# widths and half heights
proc lna_via {via x y cut below above} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $via]
    foreach metal $metals pad [list $below $above] {
        lassign $pad dx dy
        lna_paint $metal [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    lna_paint $via [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

proc lna_via1 {x y} {
    lna_via via1 $x $y 0.2 {0.3 0.3} {0.3 0.3}
}

proc lna_via2 {x y} {
    lna_via via2 $x $y 0.2 {0.35 0.35} {0.35 0.35}
}

proc lna_via3 {x y} {
    lna_via via3 $x $y 0.25 {0.45 0.45} {0.45 0.45}
}

# a via array over a box, both metals grown around it by one margin or by an
# x and y pair; li is painted on the box alone, since mcon needs none around it
proc lna_via_array {via x1 y1 x2 y2 {margin 0.1}} {
    lassign [concat $margin $margin] grow_x grow_y
    set metals [dict get {viali {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3}
        via3 {metal3 metal4} via4 {metal4 metal5}} $via]
    foreach metal $metals {
        if {$metal eq "locali"} {
            lna_paint $metal $x1 $y1 $x2 $y2
        } else {
            lna_paint $metal [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]
        }
    }
    lna_paint $via $x1 $y1 $x2 $y2
}

# via arrays from metal level from up to level to on one footprint
proc lna_stack {from to x1 y1 x2 y2 {margin 0.1}} {
    for {set level $from} {$level < $to} {incr level} {
        lna_via_array via$level $x1 $y1 $x2 $y2 $margin
    }
}

# met1 and met2 over a whole box joined by via1, and met3 by via2 where asked
proc lna_plane {x1 y1 x2 y2 {top metal2}} {
    set to [dict get {metal2 2 metal3 3} $top]
    lna_stack 1 $to [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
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
