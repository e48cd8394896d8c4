# finger pitch of the kit's nfet generator
proc lna_stage_pitch {length} {
    return [expr {$length < 0.2 ? 0.48 : 0.54}]
}

proc lna_stage_finger {x nf pitch k} {
    return [expr {$x + ($k - ($nf + 1) / 2.0) * $pitch}]
}

proc lna_stage_stripe {x nf pitch j} {
    return [expr {$x + ($j - $nf / 2.0) * $pitch}]
}

# straps of every stripe: odd stripes and the end dummies to short_end, the
# rest to long_end
proc lna_stage_straps {x y w nf pitch short_end long_end} {
    for {set j 0} {$j <= $nf} {incr j} {
        set stripe [lna_stage_stripe $x $nf $pitch $j]
        if {$j % 2 == 1 || $j == 0 || $j == $nf} {
            lna_stage_strap $stripe $y $w $short_end
        } else {
            lna_stage_strap $stripe $y $w $long_end
        }
    }
}

# rectangle between offsets from a device's edge, below it (side -1) or above it (side 1)
proc lna_stage_band {layer x1 x2 y w side from to} {
    set a [expr {$y + $side * ($w / 2.0 + $from)}]
    set b [expr {$y + $side * ($w / 2.0 + $to)}]
    lna_paint $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

# source or drain strap to y_end
# only the half of the stripe toward y_end gets vias, which keeps source
# and drain straps from running side by side (a third less S to CASN)
proc lna_stage_strap {x y w y_end} {
    set side [expr {$y_end < $y ? -1 : 1}]
    set far [expr {$y + $side * ($w / 2.0 - 0.03)}]
    set near [expr {$y + $side * 0.1}]
    lna_paint metal1 [expr {$x - 0.13}] [expr {min($near, $far) - 0.03}] [expr {$x + 0.13}] [expr {max($near, $far) + 0.03}]
    lna_paint via1 [expr {$x - 0.13}] [expr {min($near, $far)}] [expr {$x + 0.13}] [expr {max($near, $far)}]
    lna_paint metal2 [expr {$x - 0.13}] [expr {min($y_end, $near - 0.03)}] [expr {$x + 0.13}] [expr {max($y_end, $near + 0.03)}]
}

# gate bars at both ends of the inner fingers, inside the guard ring
# below l = 0.26 um the generator contacts each finger at one end only,
# alternating; a contact is added at the other end of every inner finger
# and the poly heads are merged into one bar, while the dummies at either
# end keep their own heads 0.21 um clear of it
proc lna_stage_gate_bars {x y w length nf} {
    set pitch [lna_stage_pitch $length]
    set first [lna_stage_finger $x $nf $pitch 2]
    set last [lna_stage_finger $x $nf $pitch [expr {$nf - 1}]]
    set clear [expr {$pitch - 0.375}]
    set shift [expr {max(0.0, 0.135 - $clear)}]

    # bottom bar
    lna_stage_band poly [expr {$first - $clear}] [expr {$last + 0.165}] $y $w -1 0.11 0.44
    for {set k 2} {$k < $nf - 1} {incr k 2} {
        set xc [lna_stage_finger $x $nf $pitch $k]
        if {$k == 2} {set xc [expr {$xc + $shift}]}
        foreach layer {pc viali} {
            lna_stage_band $layer [expr {$xc - 0.085}] [expr {$xc + 0.085}] $y $w -1 0.19 0.36
        }
    }
    lna_stage_band locali [expr {$first + $shift - 0.165}] [expr {$last + 0.165}] $y $w -1 0.19 0.36
    lna_stage_band metal1 [expr {min($first - $clear, $first + $shift - 0.145)}] [expr {$last + 0.165}] $y $w -1 0.16 0.53

    # top bar
    lna_stage_band poly [expr {$first - 0.165}] [expr {$last + $clear}] $y $w 1 0.11 0.44
    for {set k 3} {$k <= $nf - 1} {incr k 2} {
        set xc [lna_stage_finger $x $nf $pitch $k]
        if {$k == $nf - 1} {set xc [expr {$xc - $shift}]}
        foreach layer {pc viali} {
            lna_stage_band $layer [expr {$xc - 0.085}] [expr {$xc + 0.085}] $y $w 1 0.19 0.36
        }
    }
    lna_stage_band locali [expr {$first - 0.165}] [expr {$last - $shift + 0.165}] $y $w 1 0.19 0.36
    lna_stage_band metal1 [expr {$first - 0.165}] [expr {max($last + $clear, $last - $shift + 0.145)}] $y $w 1 0.16 0.53
}

# gate bars up to a strap on met3 or met4 over the device, every fourth
# stripe, in the gaps that the straps leave: under the bottom bar at drain
# stripes, over the top bar at source stripes
proc lna_stage_gate_taps {x y w length nf top} {
    set pitch [lna_stage_pitch $length]
    foreach side {-1 1} first {2 3} {
        set bar [expr {$y + $side * ($w / 2.0 + 0.345)}]
        set via [expr {$y + $side * 0.6}]
        for {set j $first} {$j < $nf - 1} {incr j 4} {
            set xs [lna_stage_stripe $x $nf $pitch $j]
            lna_paint via1 [expr {$xs - 0.13}] [expr {$bar - 0.13}] [expr {$xs + 0.13}] [expr {$bar + 0.13}]
            lna_paint metal2 [expr {$xs - 0.14}] [expr {min($bar, $via) - 0.185}] [expr {$xs + 0.14}] [expr {max($bar, $via) + 0.185}]
            lna_paint via2 [expr {$xs - 0.14}] [expr {$via - 0.14}] [expr {$xs + 0.14}] [expr {$via + 0.14}]
            lna_paint metal3 [expr {$xs - 0.22}] [expr {$via - 0.28}] [expr {$xs + 0.22}] [expr {$via + 0.28}]
            if {$top == 4} {
                lna_paint via3 [expr {$xs - 0.16}] [expr {$via - 0.16}] [expr {$xs + 0.16}] [expr {$via + 0.16}]
            }
        }
    }
}

# mcon and met1 on the whole of a generated guard ring, given the outer edge
# of its li
proc lna_stage_ring_metal {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.17}] $x1 [expr {$y2 - 0.17}] $x2 $y2] {
        lna_paint viali $a $b $c $d
        lna_paint metal1 [expr {$a - 0.06}] [expr {$b - 0.03}] [expr {$c + 0.06}] [expr {$d + 0.03}]
    }
    foreach {a b c d} [list $x1 $y1 [expr {$x1 + 0.17}] $y2 [expr {$x2 - 0.17}] $y1 $x2 $y2] {
        lna_paint viali $a $b $c $d
        lna_paint metal1 [expr {$a - 0.03}] [expr {$b - 0.06}] [expr {$c + 0.03}] [expr {$d + 0.06}]
    }
}

# dummy heads to their outer stripes
proc lna_stage_dummy_ties {x y w length nf} {
    set pitch [lna_stage_pitch $length]
    set head [lna_stage_finger $x $nf $pitch 1]
    set stripe [lna_stage_stripe $x $nf $pitch 0]
    lna_stage_band metal1 [expr {$stripe - 0.115}] [expr {$stripe + 0.115}] $y $w -1 0 0.39
    lna_stage_band metal1 [expr {$stripe - 0.115}] [expr {$head + 0.145}] $y $w -1 0.16 0.39
    set head [lna_stage_finger $x $nf $pitch $nf]
    set stripe [lna_stage_stripe $x $nf $pitch $nf]
    lna_stage_band metal1 [expr {$stripe - 0.115}] [expr {$stripe + 0.115}] $y $w 1 0 0.39
    lna_stage_band metal1 [expr {$head - 0.145}] [expr {$stripe + 0.115}] $y $w 1 0.16 0.39
}

# single-finger switch: gate pads grown (a via1 on the top one for PD),
# drain out on met1 to x_drain, source over the ring tie to a leg at x_leg
# that drops to the VSS rail
proc lna_stage_switch {x y drain_side x_drain x_leg} {
    lna_paint metal1 [expr {$x - 0.145}] [expr {$y + 0.66}] [expr {$x + 0.145}] [expr {$y + 1.02}]
    lna_paint via1 [expr {$x - 0.13}] [expr {$y + 0.72}] [expr {$x + 0.13}] [expr {$y + 0.98}]
    lna_paint metal1 [expr {$x - 0.145}] [expr {$y - 1.02}] [expr {$x + 0.145}] [expr {$y - 0.66}]
    set drain [expr {$x + $drain_side * 0.22}]
    set source [expr {$x - $drain_side * 0.22}]
    lna_paint metal1 [expr {min($x_drain, $drain)}] [expr {$y - 0.3}] [expr {max($x_drain, $drain)}] [expr {$y + 0.3}]
    lna_paint metal1 [expr {min($x_leg, $source)}] [expr {$y - 0.3}] [expr {max($x_leg, $source)}] [expr {$y + 0.3}]
    set ring [expr {$x - $drain_side * 0.79}]
    lna_paint viali [expr {$ring - 0.085}] [expr {$y - 0.085}] [expr {$ring + 0.085}] [expr {$y + 0.085}]
    set leg [expr {$x_leg + ($x_leg > $x ? -0.5 : 0.5)}]
    lna_paint metal1 [expr {min($x_leg, $leg)}] 9.19 [expr {max($x_leg, $leg)}] [expr {$y + 0.3}]
    lna_via_array via1 [expr {min($x_leg, $leg) + 0.02}] 9.25 [expr {max($x_leg, $leg) - 0.02}] 9.9 0.06
}

proc draw_lna_stage {} {
    cellname create lna_stage
    load lna_stage
    box 0um 0um 0um 0um
    set width 131.8
    set height 52.4
    set pair 109.3
    set m1_y 13.6
    set m2_y 20.7

    # input pair, 80 and 40 fingers with a dummy at each end
    lna_place lna_stage M1 sky130_fd_pr__nfet_01v8 $pair $m1_y 0 w 2 l 0.15 nf 82
    lna_place lna_stage M2 sky130_fd_pr__nfet_01v8 $pair $m2_y 0 w 4 l 0.25 nf 42
    lna_stage_gate_bars $pair $m1_y 2 0.15 82
    lna_stage_gate_taps $pair $m1_y 2 0.15 82 4
    lna_stage_dummy_ties $pair $m1_y 2 0.15 82
    lna_stage_gate_bars $pair $m2_y 4 0.25 42
    lna_stage_gate_taps $pair $m2_y 4 0.25 42 3
    lna_stage_dummy_ties $pair $m2_y 4 0.25 42

    # source and drain straps, dummies with the sources
    lna_stage_straps $pair $m1_y 2 82 0.48 9 17.3
    lna_stage_straps $pair $m2_y 4 42 0.54 16.3 25.2

    # S bus, met2 and met3 over the whole via2 array, tapped in the middle
    # by the drop to S; each side carries the part of M1's current that its
    # stripes collect
    set s_left [expr {$pair - 19.95}]
    set s_right [expr {$pair + 19.95}]
    set drop_left [expr {$pair - 2.5}]
    set drop_right [expr {$pair + 2.5}]
    lna_paint metal2 $s_left 9 $s_right 11
    set s_via2 [list [expr {$s_left + 0.1}] 9.1 [expr {$s_right - 0.1}] 10.9]
    lna_via_array via2 {*}$s_via2 0.06
    set side [expr {($drop_left - $s_left) / ($s_right - $s_left)}]
    paths::spread stage_source {metal2 metal3} [expr {$s_left + 0.04}] 9.04 $drop_left 10.96 x $side
    paths::spread stage_source {metal2 metal3} $drop_right 9.04 [expr {$s_right - 0.04}] 10.96 x $side
    lna_wire stage_source metal3 $drop_left 1.0 $drop_right 9.04 y
    lna_port S 3 metal3 $drop_left 0 $drop_right 1.0 0.5

    # CASN bus
    lna_paint metal2 [expr {$pair - 19.4}] 16.3 [expr {$pair + 19.4}] 17.3

    # TANK bus, fed from its right end, and its run to the pin
    # met3 stays 1.34 um below CVB1 (capm.11)
    set tank_left [expr {$pair - 11.5}]
    set tank_right [expr {$pair + 11.5}]
    lna_paint metal2 $tank_left 24.2 $tank_right 26.2
    set tank_via2 [list [expr {$tank_left + 0.1}] 24.3 [expr {$tank_right - 0.1}] 26.1]
    lna_via_array via2 {*}$tank_via2 0.06
    paths::spread stage_tank {metal2 metal3} [expr {$tank_left + 0.04}] 24.24 [expr {$tank_right - 0.04}] 26.16 x
    lna_paint metal3 $tank_left 24.2 [expr {$tank_right - 0.04}] 27.1
    lna_wire stage_tank metal3 [expr {$tank_right - 0.04}] 24.2 127.3 27.1 x
    lna_wire stage_tank metal3 127.3 24.2 $width 32.0 y
    lna_port TANK 4 metal3 130.2 28.0 $width 32.0 0.5

    # gate straps, met4 for GATE and met3 for IBC
    lna_paint metal4 [expr {$pair - 21.7}] 12.34 [expr {$pair + 20.4}] 14.86
    lna_paint metal3 95.6 19.2 [expr {$pair + 11.4}] 21.6

    # guard rings in metal, tied to the strip below, to the right edge and
    # across to the VSS track on the left
    # the ties are combs of 2 um teeth, because met1 over 3 um wide would
    # need 0.28 um to the gate bars inside the rings
    lna_stage_ring_metal 88.965 11.73 129.635 15.47
    lna_stage_ring_metal 97.305 17.83 121.295 23.57
    for {set tooth 104.0} {$tooth < 127.0} {set tooth [expr {$tooth + 3.0}]} {
        lna_paint metal1 $tooth 2.0 [expr {$tooth + 2.0}] 11.93
    }
    lna_paint metal1 97.075 15.27 121.525 18.03
    lna_paint metal1 129.405 2.0 $width 23.6
    lna_paint metal1 121.095 16.0 $width 18.0
    lna_paint metal1 121.095 20.0 $width 22.0

    # ring ties to the VSS track
    lna_paint metal1 77.6 12.6 89.165 14.6
    lna_paint viali 88.965 12.8 89.135 14.4
    lna_paint metal1 77.6 19.7 84.705 21.7
    lna_paint metal1 86.695 19.7 87.705 21.7
    lna_paint metal1 89.695 19.7 97.505 21.7
    foreach ring {84.505 86.725 87.505 89.725 97.305} {
        lna_paint viali $ring 19.8 [expr {$ring + 0.17}] 21.6
    }
    lna_via_array via1 77.7 12.8 78.5 14.4 0.06
    lna_via_array via1 77.7 19.8 78.5 21.6 0.06

    # MR1 under M1, drawn as M1 is: gate bars at both ends, a dummy at
    # each end tied to the sources
    set mr1_x 102.0
    set mr1_y 6.4
    lna_place lna_stage MR1 sky130_fd_pr__nfet_01v8 $mr1_x $mr1_y 0 w 2 l 0.15 nf 6
    puts [format "centroid MR1 to M1 %.1f um" [expr {hypot($pair - $mr1_x, $m1_y - $mr1_y)}]]
    lna_stage_gate_bars $mr1_x $mr1_y 2 0.15 6
    lna_stage_dummy_ties $mr1_x $mr1_y 2 0.15 6
    lna_stage_straps $mr1_x $mr1_y 2 6 0.48 3.3 8.7

    # MR1 ring to the rail
    set ring_left [expr {$mr1_x - 2.095}]
    set ring_bottom [expr {$mr1_y - 1.87}]
    lna_paint viali $ring_left $ring_bottom 103.8 [expr {$ring_bottom + 0.17}]
    lna_paint metal1 [expr {$ring_left - 0.06}] [expr {$ring_bottom - 0.03}] 103.86 [expr {$ring_bottom + 0.2}]
    lna_paint metal1 100.0 2.0 101.5 [expr {$ring_bottom + 0.1}]
    lna_paint metal1 102.5 2.0 103.5 [expr {$ring_bottom + 0.1}]

    # MR1 gate, from the top bar to the IB1 line
    set gate_x [expr {$mr1_x - 2.75}]
    lna_paint metal1 $gate_x [expr {$mr1_y + 1.16}] [expr {$mr1_x - 0.885}] [expr {$mr1_y + 1.53}]
    lna_paint metal1 $gate_x [expr {$mr1_y + 1.16}] [expr {$gate_x + 0.5}] 9.05
    lna_paint metal1 79.8 8.35 [expr {$gate_x + 0.5}] 9.05

    # REPS from MR1's sources to RDEG, REPN up to MR2
    lna_paint metal2 80.2 2.3 [expr {$mr1_x + 1.57}] 3.3
    lna_paint metal2 80.2 2.3 100.1 7.6
    lna_paint metal2 80.2 2.3 83.5 17.7
    lna_paint metal2 85.03 7.9 [expr {$mr1_x + 0.61}] 8.7
    lna_paint metal2 85.03 7.9 86.37 17.1

    # replica cascode and cascode gate generator
    lna_place lna_stage MR2 sky130_fd_pr__nfet_01v8 85.7 $m2_y 0 w 4 l 0.25 nf 2
    lna_place lna_stage MC sky130_fd_pr__nfet_01v8 88.7 $m2_y 0 w 4 l 0.25 nf 2

    # MR2 and MC gate bars, MC drain onto the top one
    lna_paint metal1 85.285 17.5 92.0 18.54
    lna_paint metal1 85.825 22.86 92.0 23.9
    lna_paint metal1 88.585 22.5 88.815 22.86
    lna_paint metal2 91.2 17.5 92.0 23.9
    lna_via_array via1 91.3 17.6 91.9 18.44 0.06
    lna_via_array via1 91.3 22.96 91.9 23.8 0.06
    lna_stage_strap 85.16 $m2_y 4 16.4
    lna_stage_strap 86.24 $m2_y 4 16.4
    lna_stage_strap 85.7 $m2_y 4 24.7
    lna_via_array via1 85.57 24.1 85.83 24.7 0.06
    lna_paint metal1 79.0 24.1 85.9 24.7
    lna_via_array via1 79.1 24.1 79.7 24.7 0.06
    lna_stage_strap 88.16 $m2_y 4 24.2
    lna_stage_strap 89.24 $m2_y 4 24.2
    lna_paint metal2 88.03 24 89.37 43.3

    # VSS and IB1 tracks
    lna_paint metal2 77.6 0 78.6 29.5
    lna_paint metal2 79.0 8.35 79.8 46.6
    lna_via_array via1 79.1 8.4 79.7 9 0.06

    # IBC down to the cascode gates
    lna_paint metal4 91.2 18.6 92.7 52
    lna_via_array via3 91.3 18.7 92.6 19.7 0.06
    lna_paint metal3 91.2 18.6 96.4 19.8
    lna_via_array via2 91.3 18.7 91.9 19.7 0.06

    # RCAS
    lna_place lna_stage RCAS sky130_fd_pr__res_high_po_1p41 83.7 35.375 0 l 11.73
    lna_paint metal1 83.2 26.75 84.2 27.6
    lna_paint viali 83.3 26.78 84.1 26.95
    lna_stack 1 3 83.3 28.5 84.1 29.3 0.06
    lna_paint metal1 83.2 42.4 89.37 43.2
    lna_via_array via1 88.1 42.5 89.3 43.1 0.06

    # CVB1, plates fed on met3 from the lane
    lna_place lna_stage CVB1 sky130_fd_pr__cap_mim_m3_1 115.9 38.5 0 w 20 l 20
    lna_via_array via2 77.7 28.4 78.5 29.4 0.06
    lna_paint metal3 77.6 28.3 105.1 29.5
    lna_via_array via2 79.1 45.7 79.7 46.5 0.06
    lna_paint metal3 79.0 45.6 103.3 46.6
    lna_via_array via3 102.5 45.7 103.3 46.5 0.06
    lna_paint metal4 102.4 45.6 105.8 46.6

    # CBLK units, bottom-plate contacts turned to the middle
    set cblk_left 45.195
    set cblk_right [expr {$cblk_left + 20.79}]
    set cblk_bottom 20.065
    set cblk_top [expr {$cblk_bottom + 20.9}]
    lna_place lna_stage CBLK1 sky130_fd_pr__cap_mim_m3_1 $cblk_left $cblk_bottom 0 w 18.93 l 18.93
    lna_place lna_stage CBLK2 sky130_fd_pr__cap_mim_m3_1 $cblk_right $cblk_bottom h w 18.93 l 18.93
    lna_place lna_stage CBLK3 sky130_fd_pr__cap_mim_m3_1 $cblk_left $cblk_top 0 w 18.93 l 18.93
    lna_place lna_stage CBLK4 sky130_fd_pr__cap_mim_m3_1 $cblk_right $cblk_top h w 18.93 l 18.93
    foreach y [list $cblk_bottom $cblk_top] {
        lna_paint metal4 [expr {$cblk_left + 10.3}] [expr {$y - 9.605}] [expr {$cblk_right - 10.3}] [expr {$y + 9.605}]
    }
    lna_paint metal3 [expr {$cblk_left - 10.395}] [expr {$cblk_bottom + 9.6}] [expr {$cblk_right + 10.395}] [expr {$cblk_top - 9.6}]
    lna_paint metal4 [expr {$cblk_left - 10.0}] [expr {$cblk_bottom + 9.2}] [expr {$cblk_left + 8.54}] [expr {$cblk_top - 9.2}]
    lna_paint metal4 [expr {$cblk_right - 8.54}] [expr {$cblk_bottom + 9.2}] [expr {$cblk_right + 10.0}] [expr {$cblk_top - 9.2}]
    lna_paint metal4 [expr {$cblk_left + 8.3}] [expr {$cblk_bottom + 9.935}] [expr {$cblk_right - 8.3}] [expr {$cblk_top - 9.935}]
    set middle [expr {($cblk_left + $cblk_right) / 2.0}]
    lna_paint metal3 [expr {$middle - 2.0}] 0 [expr {$middle + 2.0}] [expr {$cblk_bottom - 9.6}]
    lna_port G 2 metal3 [expr {$middle - 2.0}] 0 [expr {$middle + 2.0}] 1.0 0.5
    set link_start [expr {$cblk_right + 9.5}]
    lna_paint metal4 $link_start 11.4 [expr {$pair - 20.9}] 15.8

    # M1 gate resistance, from the drawn fingers (2 um of poly at 48.2 ohm a
    # square, contacted at both ends through 145 ohm each), the met1 bars
    # between taps 4 stripes apart, the 40 taps' via1, via2 and via3 in
    # parallel, the met4 strap fed from its left end and the link to CBLK
    set kit $paths::kit
    set finger [expr {48.2 * 2 / 0.15 / 12 + 145 / 2.0}]
    set fingers [expr {$finger / 80}]
    set bars [expr {0.125 * 4 * 0.48 / 0.37 / 12 / 20 / 2}]
    set taps [expr {([dict get $kit via cut] + [dict get $kit via2 cut] + [dict get $kit via3 cut]) / 40}]
    set strap_start [expr {$pair - 20.9}]
    set first_tap [lna_stage_stripe $pair 82 0.48 2]
    set last_tap [lna_stage_stripe $pair 82 0.48 79]
    set strap [expr {[dict get $kit met4 sheet] / 2.52 * ($first_tap - $strap_start + ($last_tap - $first_tap) / 3)}]
    set link [expr {[dict get $kit met4 sheet] * ($strap_start - $link_start) / 4.4}]
    puts [format "gate resistance M1 %.2f ohm over 80 fingers, %.2f ohm with bars, taps, strap and link" \
        $fingers [expr {$fingers + $bars + $taps + $strap + $link}]]
    paths::fixed m1_gate $fingers "M1's 80 fingers"
    paths::fixed m1_gate [expr {$bars + $taps + $strap + $link}] "bars, taps, strap and link"

    # RDEG in four pieces under CBLK, REPS in at the top
    # RDEG and the printed rdeg_ground path come to 15.75 ohm at 0.125 ohm
    # a square plus 20 times the printed stage_source path, so that MR1 sees
    # what M1 sees in the benches; the plain met1 heads, joins and vias and
    # the REPS wire to MR1 add about 2.5 ohm that the extraction does not see
    set piece_length 32.86
    set shorter [expr {25.2 - $piece_length}]
    foreach piece {1 2 3 4} {
        lna_place lna_stage RDEG$piece sky130_fd_pr__res_generic_m1 [expr {75.485 - $piece_length / 2.0}] [expr {9.2 + 2.0 * $piece}] 90 w 0.8 l $piece_length
    }
    lna_paint metal1 [expr {48.0 + $shorter}] 10.7 [expr {50.2 + $shorter}] 13.7
    lna_paint metal1 75.5 12.7 77.3 15.7
    lna_paint metal1 [expr {48.0 + $shorter}] 14.7 [expr {50.2 + $shorter}] 17.7
    lna_paint metal1 75.5 9.19 77.3 11.7
    lna_paint metal1 75.5 16.2 83.4 17.7
    lna_via_array via1 80.3 16.3 83.3 17.6 0.06

    # Kelvin wire from RDEG's ground end to VSSK beside S, carrying nothing else
    # met2 drops clear of CBLK, since met3 must keep 1.34 um from the MIM
    set kelvin_via1 {75.6 9.3 77.2 11.6}
    set kelvin_via2 {74.1 2.5 77.2 4.3}
    lna_via_array via1 {*}$kelvin_via1 0.06
    lna_paint metal2 74.0 2.4 77.3 11.66
    lna_via_array via2 {*}$kelvin_via2 0.06
    lna_paint metal3 74.0 2.4 105.8 8.4
    lna_paint metal3 103.8 0 105.8 2.4
    lna_port VSSK 8 metal3 103.8 0 105.8 1.0 0.5
    lna_path_cuts rdeg_ground via1 [list $kelvin_via1]
    paths::wire rdeg_ground metal2 74.0 3.4 77.3 10.45 y
    lna_path_cuts rdeg_ground via2 [list $kelvin_via2]
    paths::wire rdeg_ground metal3 75.65 2.4 104.8 8.4 x
    paths::wire rdeg_ground metal3 103.8 0.5 105.8 5.4 y
    puts [format "RDEG %.2f um in four pieces" [expr {4 * $piece_length}]]

    # CVCAS and the IBC stub
    # the stub drops to met2 at once and met4 is reached below the
    # capacitor, because met3 must keep 1.34 um from the MIM (capm.11)
    lna_place lna_stage CVCAS sky130_fd_pr__cap_mim_m3_1 17.67 34.9 0 w 30 l 30
    lna_port IBC 6 metal3 0 15.5 0.6 16.5 0.5
    lna_via_array via2 0.16 15.6 0.44 16.4 0.06
    lna_paint metal2 0.1 15.54 1.7 16.46
    lna_paint metal2 1.2 12.1 1.7 16.46
    lna_via_array via1 1.25 12.15 1.65 12.65 0.06
    lna_stack 2 4 1.25 15.6 1.65 16.2 0.06
    lna_paint metal4 1.19 15.54 2.5 20.6
    lna_paint metal4 20.0 49.5 24.0 52
    lna_paint metal4 20.0 50.95 92.7 52
    lna_paint metal3 16.5 9.2 18.5 19.8
    lna_via_array via2 16.6 9.3 18.4 9.9 0.06

    # RB, IB1 end left, GATE end up to CBLK1
    lna_port IB1 5 metal3 0 9.5 7.3 10.5 0.5
    lna_paint metal3 6.5 9.5 7.3 11.5
    lna_stack 1 3 6.6 10.7 7.2 11.4 0.06
    lna_paint metal1 6.5 8.35 7.3 18.46
    lna_paint metal1 6.5 8.35 79.8 9.05
    lna_place lna_stage RB sky130_fd_pr__res_high_po_0p35 16.5 16 90 l 23
    lna_paint metal1 4.9 15.8 6.6 16.2
    lna_paint metal1 28.0 15.8 31.7 16.2
    lna_stack 1 4 31.0 15.7 31.6 16.3 0.06
    lna_paint metal4 30.9 15.5 35.5 16.5
    lna_paint viali 15.1 15.175 15.5 15.345
    lna_paint metal1 15.0 9.19 15.6 15.4
    lna_via_array via1 15.06 9.25 15.54 9.9 0.06

    # power-down switches
    lna_place lna_stage MPD3 sky130_fd_pr__nfet_01v8 3.0 12.4 0 w 1 l 0.15 nf 1
    lna_place lna_stage MPD2 sky130_fd_pr__nfet_01v8 9.5 12.4 0 w 1 l 0.15 nf 1
    lna_place lna_stage MPD1 sky130_fd_pr__nfet_01v8 29.0 12.4 0 w 1 l 0.15 nf 1
    lna_stage_switch 3.0 12.4 -1 1.2 4.7
    lna_stage_switch 9.5 12.4 -1 7.0 11.2
    lna_stage_switch 29.0 12.4 1 30.1 27.3
    lna_paint metal1 29.6 12.1 30.1 16.2
    lna_paint metal2 2.7 12.95 33.65 13.55
    lna_paint metal2 33.15 12.95 33.65 52.06
    lna_port PD 7 metal3 32.9 51.4 33.9 $height 0.5
    lna_via_array via2 33.2 51.5 33.6 52 0.06

    # cuts on the supply paths at 2.8 mA, the highest bias code and trim
    # reference; half the kit's limits at 90 C are 0.18, 0.145 and 0.24 mA
    set source_mcon {}
    set source_via1 {}
    for {set j 1} {$j < 82} {incr j 2} {
        set x [lna_stage_stripe $pair 82 0.48 $j]
        lappend source_mcon [list [expr {$x - 0.1}] [expr {$m1_y - 1.0}] [expr {$x + 0.1}] [expr {$m1_y + 1.0}]]
        lappend source_via1 [list [expr {$x - 0.13}] [expr {$m1_y - 0.97}] [expr {$x + 0.13}] [expr {$m1_y - 0.1}]]
    }
    set drain_mcon {}
    set drain_via1 {}
    for {set j 2} {$j < 42} {incr j 2} {
        set x [lna_stage_stripe $pair 42 0.54 $j]
        lappend drain_mcon [list [expr {$x - 0.1}] [expr {$m2_y - 2.0}] [expr {$x + 0.1}] [expr {$m2_y + 2.0}]]
        lappend drain_via1 [list [expr {$x - 0.13}] [expr {$m2_y + 0.1}] [expr {$x + 0.13}] [expr {$m2_y + 1.97}]]
    }
    lna_path_cuts stage_source mcon $source_mcon
    lna_path_cuts stage_source via1 $source_via1
    lna_path_cuts stage_source via2 [list $s_via2]
    lna_path_cuts stage_tank mcon $drain_mcon
    lna_path_cuts stage_tank via1 $drain_via1
    lna_path_cuts stage_tank via2 [list $tank_via2]

    # rails; the replicas' and switches' returns drop to the plane on the met2 track
    lna_wire stage_vss metal2 0.2 0 73.7 10 y
    lna_paint metal1 0 0 $width 2.0
    lna_port VSS 1 metal2 0 0 $width 2.0 0.5
    lna_paint via1 0.06 0.06 [expr {$width - 0.06}] 1.94
}
