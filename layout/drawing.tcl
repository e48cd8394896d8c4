# shared by the leaf scripts and layout/lna_core.tcl

proc lna_um {value} {
    return [format %.3fum $value]
}

proc lna_paint {layer x1 y1 x2 y2} {
    box values [lna_um $x1] [lna_um $y1] [lna_um $x2] [lna_um $y2]
    paint $layer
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
