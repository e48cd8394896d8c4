# via1 and via2 stacked on a met2 island cut out of the DAMP sheet, from a
# VSS met1 sheet to the met3 plane
proc lna_decap_stack {x y} {
    box values [lna_um [expr {$x - 0.9}]] [lna_um [expr {$y - 0.9}]] [lna_um [expr {$x + 0.9}]] [lna_um [expr {$y + 0.9}]]
    erase metal2
    lna_paint metal2 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    lna_paint via1 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    lna_paint via2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

proc draw_lna_decap {} {
    cellname create lna_decap
    load lna_decap
    box 0um 0um 0um 0um
    set width 132.5
    set height 55.0
    set w 23.0
    set rows {14.8 40.0}
    set mim_y 33.0
    set mims {17.35 49.95 82.55 115.15}

    # name, centre, row, length, fingers
    # M2 and M3 share the upper row with 3.8 um between their rings, and M3
    # sits under the right end of the VDD rail
    set devices {
        {M1 66.8 14.8 4 30}
        {M2 53.93 40.0 4 24}
        {M3 120.845 40.0 2 9}
    }

    # MOS rows, gates contacted at both ends
    # the rings carry met1 on their left and right sides only, because with
    # all four sides contacted the generator's ring corners fail mcon.1 and mcon.2
    foreach device $devices {
        lassign $device name x y length nf
        lna_place lna_decap $name sky130_fd_pr__nfet_01v8 $x $y 0 \
            w $w l $length nf $nf viagl 100 viagr 100
    }

    # MIM units over the rows, bottom plates on the VSS plane
    foreach x $mims name {CMIM1 CMIM2 CMIM3 CMIM4} {
        lna_place lna_decap $name sky130_fd_pr__cap_mim_m3_1 $x $mim_y 0 w 30 l 30
    }

    # damping resistor in the left column, DAMP at the bottom and VDD at the top
    lna_place lna_decap RDAMP sky130_fd_pr__res_generic_m1 0.8 29.9 0 w 0.73 l 44.8
    lna_paint metal1 0.3 5.0 1.3 7.3
    lna_paint via1 0.4 5.2 1.2 7.1
    lna_paint metal1 0.3 52.5 1.3 54.8
    lna_paint via1 0.4 52.6 1.2 54.6

    # finger extents and gate bars
    foreach device $devices {
        lassign $device name x y length nf
        set span [expr {$nf / 2.0 * ($length + 0.29)}]
        set left($name) [expr {$x - $span - 0.465}]
        set right($name) [expr {$x + $span + 0.465}]
        set bar_left($name) [expr {$x - $span + 0.165}]
        set bar_right($name) [expr {$x + $span - 0.165}]
        foreach side {-1 1} {
            set inner [expr {$y + $side * ($w / 2 + 0.16)}]
            set outer [expr {$y + $side * ($w / 2 + 0.48)}]
            lna_paint metal1 $bar_left($name) [expr {min($inner, $outer)}] \
                $bar_right($name) [expr {max($inner, $outer)}]
            set inner [expr {$y + $side * ($w / 2 + 0.19)}]
            set outer [expr {$y + $side * ($w / 2 + 0.45)}]
            lna_paint via1 [expr {$bar_left($name) + 0.1}] [expr {min($inner, $outer)}] \
                [expr {$bar_right($name) - 0.1}] [expr {max($inner, $outer)}]
        }
    }

    # source, drain and ring to one met1 sheet a row
    set bottom [lindex $rows 0]
    set top [lindex $rows 1]
    lna_paint metal1 $left(M1) [expr {$bottom - $w / 2 + 0.12}] \
        $right(M1) [expr {$bottom + $w / 2 - 0.12}]
    lna_paint metal1 $left(M2) [expr {$top - $w / 2 + 0.12}] \
        $right(M3) [expr {$top + $w / 2 - 0.12}]

    # DAMP on met2 over the lower row and M2, VDD on met2 over M3 up to the rail
    lna_paint metal2 0.3 [expr {$bottom - $w / 2 - 0.48}] \
        $bar_right(M1) [expr {$bottom + $w / 2 + 0.48}]
    lna_paint metal2 0.3 [expr {$bottom - $w / 2 - 0.48}] \
        $bar_right(M2) [expr {$top + $w / 2 + 0.48}]
    lna_paint metal2 $bar_left(M3) [expr {$top - $w / 2 - 0.48}] $bar_right(M3) 52.3

    # VSS stacks through the DAMP sheet
    # via2 must keep 0.1 um off the MIM, so the stacks sit below and above
    # the units and in the gaps between them
    for {set k 0} {$k < 15} {incr k} {
        set x [expr {6.0 + 8.5 * $k}]
        foreach y {6.0 11.0 16.0 49.8} {
            lna_decap_stack $x $y
        }
    }
    foreach x [lrange $mims 0 end-1] {
        foreach y {21.0 24.5 31.0 36.5 42.0} {
            lna_decap_stack [expr {$x + 15.57}] $y
        }
    }

    # VSS plane on met3, down to the rail
    lna_paint metal3 0 0 $width 51.9

    # MIM top plates up to the VDD rail on met4
    foreach x $mims {
        lna_paint metal4 [expr {$x - 15.535}] [expr {$mim_y + 14.0}] [expr {$x + 14.075}] $height
        lna_paint via3 [expr {$x - 15.3}] 52.6 [expr {$x + 13.8}] 54.7
    }

    # rails
    lna_paint metal1 0 0 $width 2.2
    lna_paint via1 0.3 0.3 [expr {$width - 0.3}] 1.9
    lna_paint via2 0.3 0.3 [expr {$width - 0.3}] 1.9
    lna_port VSS 2 metal2 0 0 $width 2.2 0.5
    lna_paint metal2 0 52.3 $width $height
    lna_paint via2 0.3 52.5 [expr {$width - 0.3}] 54.8
    lna_port VDD 1 metal3 0 52.3 $width $height 0.5
}
