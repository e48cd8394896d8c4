# kit device moved to put its lower-left corner at x, y, rather than its
# origin as lna_instance does; returns its bounding box
proc lna_follower_place {device name x y args} {
    lna_generate $device $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# multi-finger fet: diffusion, strip centres and gate bars from the generator's
# fixed insets (0.69 um beside the guard ring, 1.05 um above and below)
proc lna_follower_fet {name x y w l nf {kind nfet_01v8}} {
    lassign [lna_follower_place $kind $name $x $y w $w l $l nf $nf guard 1 topc 1 botc 1 full_metal 1] x1 y1 x2 y2
    set left [expr {$x1 + 0.69}]
    set right [expr {$x2 - 0.69}]
    set bottom [expr {$y1 + 1.05}]
    set top [expr {$y2 - 1.05}]
    if {abs(($top - $bottom) - $w) > 0.001} {
        error "$name: diffusion is [expr {$top - $bottom}] um tall, not $w"
    }
    set pitch [expr {($right - $left - 0.29) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$left + 0.145 + $k * $pitch}]
    }

    # both gate bars, joined at the left end outside the guard ring
    set gx1 [expr {$x1 - 0.8}]
    set gx2 [expr {[lindex $strips end] - 0.2}]
    lna_paint met1 $gx1 [expr {$bottom - 0.39}] $gx2 [expr {$bottom - 0.16}]
    lna_paint met1 $gx1 [expr {$top + 0.16}] $gx2 [expr {$top + 0.39}]
    lna_paint met1 $gx1 [expr {$bottom - 0.39}] [expr {$x1 - 0.2}] [expr {$top + 0.39}]
    return [dict create bbox [list $x1 $y1 $x2 $y2] bottom $bottom top $top strips $strips gate [list $gx1 [expr {$x1 - 0.2}]]]
}

# via1 on every other strip, starting at strip first, under a met2 bus from y1 to y2
proc lna_follower_bus {fet first y1 y2} {
    set strips [dict get $fet strips]
    set xs {}
    for {set k $first} {$k < [llength $strips]} {incr k 2} {
        set x [lindex $strips $k]
        lna_paint met1 [expr {$x - 0.16}] [expr {$y1 - 0.06}] [expr {$x + 0.16}] [expr {$y2 + 0.06}]
        lna_paint via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        lappend xs $x
    }
    lna_paint met2 [expr {[lindex $xs 0] - 0.3}] $y1 [expr {[lindex $xs end] + 0.3}] $y2
    return [list [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
}

# one-finger fet with its gate contact on top: source strip and guard ring
# joined below it, drain strip led down, gate led up; returns the via points
proc lna_follower_small {kind name x y w l} {
    lassign [lna_follower_place $kind $name $x $y w $w l $l nf 1 guard 1 topc 1 botc 0 full_metal 1] x1 y1 x2 y2
    set top [expr {$y2 - 1.05 + 0.31}]
    set right [expr {$x2 - 0.72}]

    # guard contact on the ring's left side, joined to the source strip
    lna_paint mcon [expr {$x1 + 0.18}] [expr {$y1 + 0.5}] [expr {$x1 + 0.35}] [expr {$y1 + 0.67}]
    lna_paint met1 [expr {$x1 + 0.1}] [expr {$y1 - 1.2}] [expr {$x1 + 0.45}] [expr {$y1 + 0.8}]
    lna_paint met1 [expr {$x1 + 0.1}] [expr {$y1 - 1.2}] [expr {$x1 + 0.95}] [expr {$y1 - 0.6}]
    lna_paint met1 [expr {$x1 + 0.72}] [expr {$y1 - 1.2}] [expr {$x1 + 0.95}] [expr {$y1 + 1.2}]
    lna_via1 [expr {$x1 + 0.6}] [expr {$y1 - 0.9}]

    # drain strip
    set dx [expr {$right - 0.115}]
    lna_paint met1 [expr {$dx - 0.115}] [expr {$y1 - 0.55}] [expr {$dx + 0.115}] [expr {$y1 + 1.2}]
    lna_paint met1 [expr {$dx - 0.115}] [expr {$y1 - 0.55}] [expr {$dx + 0.5}] [expr {$y1 - 0.05}]
    lna_via1 [expr {$dx + 0.2}] [expr {$y1 - 0.3}]

    # gate contact led above the guard ring
    set gx [expr {($x1 + $x2) / 2.0}]
    lna_paint met1 [expr {$gx - 0.145}] [expr {$y2 - 0.89}] [expr {$gx + 0.145}] [expr {$y2 + 0.9}]
    lna_via1 $gx [expr {$y2 + 0.6}]
    return [dict create source [list [expr {$x1 + 0.6}] [expr {$y1 - 0.9}]] \
        drain [list [expr {$dx + 0.2}] [expr {$y1 - 0.3}]] gate [list $gx [expr {$y2 + 0.6}]] bbox [list $x1 $y1 $x2 $y2]]
}

# contact boxes of every other strip of a fet, starting at strip first
proc lna_follower_strip_boxes {fet first} {
    set strips [dict get $fet strips]
    set boxes {}
    for {set k $first} {$k < [llength $strips]} {incr k 2} {
        set x [lindex $strips $k]
        lappend boxes [list [expr {$x - 0.1}] [dict get $fet bottom] [expr {$x + 0.1}] [dict get $fet top]]
    }
    return $boxes
}

proc draw_lna_follower {} {
    load lna_follower
    units microns
    drc off

    # follower, 4 um fingers: even strips on VDDF, odd on OUT
    set mf [lna_follower_fet xmf 34 30 4 0.15 50]
    set top [dict get $mf top]
    set bottom [dict get $mf bottom]
    lassign [lna_follower_bus $mf 0 [expr {$top - 1.6}] [expr {$top - 0.2}]] vddf_x1 vddf_x2
    lassign [lna_follower_bus $mf 1 [expr {$bottom + 0.2}] [expr {$bottom + 1.6}]] out_x1 out_x2

    # sink, 25 fingers of 0.5 um: even strips on OUT, odd on VSS
    set ms [lna_follower_fet xms 36 14 4 0.5 25]
    set mstop [dict get $ms top]
    set msbottom [dict get $ms bottom]
    lassign [lna_follower_bus $ms 0 [expr {$mstop - 1.6}] [expr {$mstop - 0.2}]] msout_x1 msout_x2
    lassign [lna_follower_bus $ms 1 [expr {$msbottom + 0.2}] [expr {$msbottom + 1.6}]] msvss_x1 msvss_x2

    # small devices along the bottom
    set msd [lna_follower_small nfet_01v8 xmsd 9 4 4 0.5]
    set mps [lna_follower_small nfet_01v8 xmps 13 4 1 0.15]
    set mpf [lna_follower_small nfet_01v8 xmpf 17 4 1 0.15]
    set mpg [lna_follower_small pfet_01v8 xmpg 21 4 1 0.15]
    lassign [lna_follower_place res_high_po_0p35 xrfg 29.3 5 l 23] rx1 ry1 rx2 ry2

    # capacitors: CC over the tank pin, COUT in the right column, CVBS top left
    lassign [lna_follower_place cap_mim_m3_1 xcc 4.5 19.8 w 22 l 22] cx1 cy1 cx2 cy2
    lassign [lna_follower_place cap_mim_m3_1 xcout1 62 4 w 21.88 l 21.88] o1x1 o1y1 o1x2 o1y2
    lassign [lna_follower_place cap_mim_m3_1 xcout2 62 28.5 w 21.88 l 21.88] o2x1 o2y1 o2x2 o2y2
    lassign [lna_follower_place cap_mim_m3_1 xcvbs 4.5 44.5 w 20 l 20] vx1 vy1 vx2 vy2
    set width 88
    set height 68

    # tank: CC's bottom plate to the left edge
    lna_paint met3 0 28 [expr {$cx1 + 0.5}] 32

    # FG: CC's top plate, the follower gate, RFG's top head and MPF's drain
    lna_paint met4 10 [expr {$cy2 - 1}] 14 44
    lna_paint met4 10 42.5 33.9 44
    lna_paint met1 33.2 35 33.8 44
    lna_via1 33.5 43.25
    lna_via2 33.5 43.25
    lna_via3 33.5 43.25
    set head_x [expr {$rx1 + 1.005}]
    lna_paint met1 [expr {$head_x - 0.125}] [expr {$ry2 - 2.97}] [expr {$head_x + 0.125}] [expr {$ry2 - 0.86}]
    lna_paint met1 [expr {$head_x - 0.125}] 32 33.8 32.5
    lna_paint met2 32.15 13.9 32.75 32.55
    lna_via1 32.45 32.25
    lna_via1 32.45 14.2

    # bands of the small devices: VDD, PD, IBF, FG
    lna_paint met1 7.2 11.0 20.7 11.4
    lna_paint met1 4.2 12.0 22.4 12.4
    lna_paint met1 1.2 13.0 35.8 13.4
    lna_paint met1 19.3 14.0 32.75 14.4
    lna_paint met1 35.2 13.0 35.8 [expr {$msbottom - 0.3}]

    # lanes from the top pins
    foreach {name x y} {IBF 1.5 13.2 PD 4.5 12.2 VDD 7.5 11.2} {
        lna_paint met2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] 67.2
        lna_via1 $x $y
        lna_via2 $x 67.2
    }

    # IBF: MSD's gate and drain, MPS's drain, CVBS's top plate
    lassign [dict get $msd gate] gx gy
    lna_paint met1 [expr {$gx - 0.23}] [expr {$gy - 1.49}] [expr {$gx + 0.51}] [expr {$gy - 1.1}]
    lna_paint met1 [expr {$gx + 0.28}] [expr {$gy - 2.0}] [expr {$gx + 0.51}] [expr {$gy - 1.1}]
    lna_paint met2 [expr {$gx - 0.3}] $gy [expr {$gx + 0.3}] 13.2
    lna_via1 $gx 13.2
    lassign [dict get $mps drain] dx dy
    lna_paint met2 [expr {$dx - 0.3}] [expr {$dy - 0.3}] [expr {$dx + 1.425}] [expr {$dy + 0.3}]
    lna_paint met2 [expr {$dx + 0.825}] [expr {$dy - 0.3}] [expr {$dx + 1.425}] 13.2
    lna_via1 [expr {$dx + 1.125}] 13.2
    lna_via2 1.5 55
    lna_via3 1.5 55
    lna_paint met4 1.05 54.5 [expr {$vx1 + 0.8}] 55.5

    # PD: the three small gates
    foreach device [list $mps $mpf $mpg] {
        lassign [dict get $device gate] gx gy
        lna_paint met2 [expr {$gx - 0.3}] $gy [expr {$gx + 0.3}] 12.2
        lna_via1 $gx 12.2
    }

    # FG from MPF's drain
    lassign [dict get $mpf drain] dx dy
    lna_paint met2 [expr {$dx - 0.3}] [expr {$dy - 0.3}] [expr {$dx + 1.425}] [expr {$dy + 0.3}]
    lna_paint met2 [expr {$dx + 0.825}] [expr {$dy - 0.3}] [expr {$dx + 1.425}] 14.2
    lna_via1 [expr {$dx + 1.125}] 14.2

    # VDD: MPG's source and n-well ring
    lassign [dict get $mpg source] sx sy
    lna_paint met2 [expr {$sx - 1.5}] [expr {$sy - 0.3}] [expr {$sx + 0.3}] [expr {$sy + 0.3}]
    lna_paint met2 [expr {$sx - 1.5}] [expr {$sy - 0.3}] [expr {$sx - 0.9}] 11.2
    lna_via1 [expr {$sx - 1.2}] 11.2

    # FGB: MPG's drain to RFG's bottom head
    lassign [dict get $mpg drain] dx dy
    lna_paint met2 [expr {$dx - 0.3}] [expr {$dy - 0.3}] [expr {$dx + 1.325}] [expr {$dy + 0.3}]
    lna_paint met2 [expr {$dx + 0.725}] [expr {$dy - 0.3}] [expr {$dx + 1.325}] 8.0
    lna_via1 [expr {$dx + 1.025}] 8.0
    lna_paint met1 [expr {$dx + 0.725}] 7.7 [expr {$head_x + 0.125}] 8.3

    # vss plane along the bottom edge, where the core's plane overlaps it, and the small sources
    lna_plane 0 0 $width 2 metal3
    foreach device [list $msd $mps $mpf] {
        lassign [dict get $device source] sx sy
        lna_paint met2 [expr {$sx - 0.3}] 0 [expr {$sx + 0.3}] $sy
    }

    # sink sources straight down to the bottom edge on their own sheet; the
    # stacked part keeps 0.3 um from the gate bar and the guard's via, which
    # wide met1 needs
    lassign [dict get $ms bbox] sx1 sy1 sx2 sy2
    set drop [expr {$sx2 - 0.47}]
    set sink_x1 [expr {$sx1 + 0.15}]
    set sink_x2 [expr {$drop + 0.3}]
    set ::lna_follower_sink [list $sink_x1 $sink_x2]
    set sink_y [expr {$msbottom - 0.7}]
    lna_plane $sink_x1 2 [expr {$drop - 0.65}] $sink_y metal3
    lna_paint met2 $sink_x1 0 $sink_x2 [expr {$msbottom + 1.6}]
    lna_paint mcon [expr {$drop - 0.085}] [expr {$sy1 + 0.18}] [expr {$drop + 0.085}] [expr {$sy1 + 0.35}]
    lna_via1 $drop [expr {$sy1 + 0.265}]
    lassign [dict get $mf bbox] fx1 fy1 fx2 fy2
    lna_paint mcon 38.215 [expr {$sy2 - 0.35}] 38.385 [expr {$sy2 - 0.18}]
    lna_paint mcon 38.215 [expr {$fy1 + 0.18}] 38.385 [expr {$fy1 + 0.35}]
    lna_paint met1 38.0 [expr {$sy2 - 0.45}] 38.6 [expr {$fy1 + 0.45}]
    lna_paint mcon [expr {$rx2 - 0.35}] [expr {$sy2 - 0.35}] [expr {$rx2 - 0.18}] [expr {$sy2 - 0.18}]
    lna_paint met1 [expr {$rx2 - 0.45}] [expr {$sy2 - 0.45}] 38.6 [expr {$sy2 - 0.08}]

    # OUT: one sheet from the sink's bus to the follower's, and the COUT bottom plates
    lna_paint met2 $msout_x1 [expr {$mstop - 1.6}] 61.2 [expr {$bottom + 1.6}]
    lna_paint met3 60.2 6 62.3 50
    lna_via2 60.7 [expr {$mstop - 0.9}]
    lna_via2 60.7 [expr {$bottom + 0.9}]

    # VDDF: via2 along the whole drain bus into a met3 sheet over MF, and up to the top edge
    lna_paint met3 $vddf_x1 [expr {$top - 1.6}] 59.4 [expr {$top + 2.0}]
    lna_paint via2 [expr {$vddf_x1 + 0.1}] [expr {$top - 1.5}] [expr {$vddf_x2 - 0.1}] [expr {$top - 0.3}]
    lna_paint met3 53.4 [expr {$top - 1.6}] 59.4 $height

    # RFOUT: both top plates out to the right edge
    lna_paint met4 67 25.5 77 29.3
    lna_paint met4 77 26.7 87.45 28.1
    lna_via3 87.0 27.4
    lna_paint met3 86.55 26.9 $width 27.9

    # CVBS's bottom plate to VSS
    lna_paint met3 [expr {$vx2 - 0.2}] 46 28.6 48
    lna_via2 28.0 47
    lna_paint met2 27.7 0 28.3 47

    # pins
    foreach {name layer x1 y1 x2 y2} [list \
            VSS met2 0 0 $width 2 \
            TANK met3 0 28 1 32 \
            RFOUT met3 [expr {$width - 1}] 26.9 $width 27.9 \
            IBF met3 1 66.5 2 $height \
            PD met3 4 66.5 5 $height \
            VDD met3 7 66.5 10 $height \
            VDDF met3 56.4 [expr {$height - 1}] 59.4 $height] {
        lna_paint $layer $x1 $y1 $x2 $y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
    }

    # supply paths in the core's table; each bus lies under a sheet that
    # carries its current along, so only the cuts and the sheets count
    lna_path_cuts follower_drain mcon [lna_follower_strip_boxes $mf 0]
    lna_path_cuts follower_drain via1 [list [list $vddf_x1 [expr {$top - 1.6}] $vddf_x2 [expr {$top - 0.2}]]]
    lna_path_cuts follower_drain via2 [list [list $vddf_x1 [expr {$top - 1.6}] $vddf_x2 [expr {$top - 0.2}]]]
    paths::spread follower_drain metal3 $vddf_x1 [expr {$top - 1.6}] 59.4 [expr {$top + 2.0}] x
    paths::wire follower_drain metal3 53.4 [expr {$top + 2.0}] 59.4 $height y

    lna_path_cuts follower_output mcon [lna_follower_strip_boxes $mf 1]
    lna_path_cuts follower_output via1 [list [list $out_x1 [expr {$bottom + 0.2}] $out_x2 [expr {$bottom + 1.6}]]]
    paths::wire follower_output metal2 $msout_x1 [expr {$mstop - 1.6}] 61.2 [expr {$bottom + 1.6}] y
    lna_path_cuts follower_output via1 [list [list $msout_x1 [expr {$mstop - 1.6}] $msout_x2 [expr {$mstop - 0.2}]]]
    lna_path_cuts follower_output mcon [lna_follower_strip_boxes $ms 0]

    lna_path_cuts follower_sink mcon [lna_follower_strip_boxes $ms 1]
    lna_path_cuts follower_sink via1 [list [list $msvss_x1 [expr {$msbottom + 0.2}] $msvss_x2 [expr {$msbottom + 1.6}]]]
    paths::wire follower_sink metal2 $sink_x1 $sink_y $sink_x2 [expr {$msbottom + 1.6}] y
    paths::wire follower_sink {metal1 metal2 metal3} $sink_x1 2 [expr {$drop - 0.65}] $sink_y y
    puts [format "lna_follower %.1f um by %.1f um" $width $height]
}
