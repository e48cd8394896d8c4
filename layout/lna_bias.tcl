# vias whose pads fit the 0.46 um track pitch of the array rows and the
# logic channels, smaller than lna_via1 to lna_via3
proc lna_bias_via1 {x y {w 0.26} {h 0.34}} {
    lna_via via1 $x $y 0.13 [list [expr {$w / 2}] [expr {$h / 2}]] {0.16 0.15}
}

proc lna_bias_via2 {x y} {
    lna_via via2 $x $y 0.14 {0.185 0.15} {0.2 0.2}
}

proc lna_bias_via3 {x y} {
    lna_via via3 $x $y 0.16 {0.25 0.25} {0.25 0.25}
}

# the generator checks the values on one probe instance, which is then
# removed; every device is placed as a copy of the probe's cell
proc lna_bias_device {kind parameters} {
    lna_generate ${kind}_01v8 lna_bias_probe {*}$parameters
    set cell [instance list celldef lna_bias_probe]
    select cell lna_bias_probe
    delete
    select clear
    return $cell
}

proc lna_bias_pair {planvar i j group bit} {
    upvar $planvar plan
    dict set plan $i,$j [list $group $bit]
    dict set plan [expr {-$i}],[expr {-$j}] [list $group $bit]
}

# unit places of the array, centre at 0,0: a dict "i,j" -> {group bit}
proc lna_bias_plan {half_columns half_rows pitch_x pitch_y} {
    set plan [dict create]

    # spare corners are dummies
    foreach {i j} [list $half_columns $half_rows [expr {$half_columns - 1}] $half_rows \
                       -$half_columns $half_rows [expr {1 - $half_columns}] $half_rows] {
        lna_bias_pair plan $i $j dummy {}
    }

    # only one bit 0 can take the centre; the other two sit one column off,
    # and two fixed units of the same output carry the opposite offset, so
    # the output as a whole stays centred
    dict set plan 0,0 {ib1 b0}
    dict set plan 1,0 {ibc b0}
    dict set plan -1,0 {ibf b0}
    dict set plan -1,1 {ibc fixed}
    dict set plan 0,-1 {ibc fixed}
    dict set plan 1,-1 {ibf fixed}
    dict set plan 0,1 {ibf fixed}

    # pairs still to place
    set groups {
        diode {} 17
        ib1 fixed 13  ibc fixed 12  ibf fixed 12
        ib1 b3 4  ibc b3 4  ibf b3 4
        ib1 b2 2  ibc b2 2  ibf b2 2
        ib1 b1 1  ibc b1 1  ibf b1 1
    }
    set total 0
    foreach {group bit count} $groups {
        incr total $count
    }

    # free places of one half plane, nearest the centre first
    set free {}
    for {set j 0} {$j <= $half_rows} {incr j} {
        for {set i -$half_columns} {$i <= $half_columns} {incr i} {
            if {($j == 0 && $i <= 0) || [dict exists $plan $i,$j]} continue
            lappend free [list $i $j [expr {hypot($i * $pitch_x, $j * $pitch_y)}] [expr {atan2($j, $i)}]]
        }
    }
    set free [lsort -real -index 2 [lsort -real -index 3 $free]]
    if {[llength $free] != $total} {
        error "lna_bias_plan: [llength $free] places for $total pairs"
    }

    # deal the places so that every group takes its share of each radius
    set given [dict create]
    set step 0
    foreach place $free {
        incr step
        set best {}
        set most -1e9
        foreach {group bit count} $groups {
            set key [list $group $bit]
            set have [expr {[dict exists $given $key] ? [dict get $given $key] : 0}]
            if {$have >= $count} continue
            set lag [expr {double($count) * $step / $total - $have}]
            if {$lag > $most + 1e-9} {
                set most $lag
                set best $key
            }
        }
        dict incr given $best
        lna_bias_pair plan [lindex $place 0] [lindex $place 1] {*}$best
    }
    return $plan
}

proc lna_bias_centroids {plan pitch_x pitch_y} {
    set sums [dict create]
    dict for {place entry} $plan {
        lassign [split $place ,] i j
        lassign $entry group bit
        if {$group eq "dummy"} continue
        set keys [list $group]
        if {$bit ne ""} {
            lappend keys ${group}_$bit
        }
        foreach key $keys {
            if {![dict exists $sums $key]} {
                dict set sums $key {0 0 0}
            }
            lassign [dict get $sums $key] n x y
            dict set sums $key [list [incr n] [expr {$x + $i}] [expr {$y + $j}]]
        }
    }
    foreach key {diode ib1 ibc ibf} {
        lappend order $key
        if {$key ne "diode"} {
            foreach bit {fixed b0 b1 b2 b3} {
                lappend order ${key}_$bit
            }
        }
    }
    foreach key $order {
        lassign [dict get $sums $key] n x y
        set dx [expr {$pitch_x * $x / $n}]
        set dy [expr {$pitch_y * $y / $n}]
        # no negative zero in the printout
        puts [format "centroid %s dx %.3f dy %.3f" $key [expr {$dx + 0.0 == 0 ? 0.0 : $dx}] [expr {$dy + 0.0 == 0 ? 0.0 : $dy}]]
    }
}

proc lna_bias_track {y x1 x2} {
    lna_paint metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc draw_lna_bias {} {
    cellname create lna_bias
    load lna_bias
    set ports {VDD VSS IREF PD B3 B2 B1 B0 IB1 IBC IBF}

    # devices
    set unit_cell [lna_bias_device pfet {w 4 l 2 nf 1 guard 0 topc 1 botc 0}]
    set switch_cell [lna_bias_device pfet {w 4 l 0.3 nf 1 guard 0 topc 0 botc 1}]
    set logic_cells [dict create \
        p2 [lna_bias_device pfet {w 2 l 0.5 nf 1 guard 0 topc 0 botc 1}] \
        p1 [lna_bias_device pfet {w 1 l 0.5 nf 1 guard 0 topc 0 botc 1}] \
        n2 [lna_bias_device nfet {w 2 l 0.5 nf 1 guard 0 topc 0 botc 1}] \
        n1 [lna_bias_device nfet {w 1 l 0.5 nf 1 guard 0 topc 0 botc 1}] \
        shunt [lna_bias_device nfet {w 4 l 0.15 nf 1 guard 0 topc 0 botc 1}]]

    # floorplan
    set width 91.7
    set height 111.5
    set pitch_x 4.2
    # the row pitch leaves room for the five switch-gate tracks under a row
    set pitch_y 7.3
    set columns 17
    set rows 13
    set x0 16.5
    set y0 16.0
    set switch_dx 2.05

    # row tracks, relative to a row's diffusion centre
    set row_track [dict create VDD 1.6 IREF 0.8 IB1 0.0 IBC -0.8 IBF -1.6 gate 2.355 \
                       pd_buf -2.6 b0_off -3.06 b1_off -3.52 b2_off -3.98 b3_off -4.44]
    set tap_y -3.645
    set left_spine [dict create IREF 7.0 gate 8.0 pd_buf 9.0 b0_off 10.0 b1_off 11.0 b2_off 12.0 b3_off 13.0]
    set right_spine [dict create IB1 88.3 IBC 89.5 IBF 90.7]
    set output_net [dict create diode IREF ib1 IB1 ibc IBC ibf IBF]
    set track_left [expr {[tcl::mathfunc::min {*}[dict values $left_spine]] - 0.25}]
    set track_right [expr {[tcl::mathfunc::max {*}[dict values $right_spine]] + 0.3}]
    set left_port [dict create IREF 28.0 B3 26.0 B2 24.0 B1 22.0 B0 20.0]
    set right_port [dict create IB1 10.0 IBC 16.0]

    # array plan
    set half_columns [expr {($columns - 3) / 2}]
    set half_rows [expr {($rows - 3) / 2}]
    set plan [lna_bias_plan $half_columns $half_rows $pitch_x $pitch_y]
    set count [dict create]
    set dummies 0

    # array tiles: unit, its switch beside it, and their joint
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$y0 + $r * $pitch_y}]
        set first ""
        set last ""
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$x0 + $c * $pitch_x}]
            set i [expr {$c - $half_columns - 1}]
            set j [expr {$r - $half_rows - 1}]
            set entry {dummy {}}
            if {[dict exists $plan $i,$j]} {
                set entry [dict get $plan $i,$j]
            }
            lassign $entry group bit
            set sx [expr {$x + $switch_dx}]
            if {$group eq "dummy"} {
                set unit_name Mdummy_unit_$dummies
                set switch_name Mdummy_switch_$dummies
                incr dummies
            } else {
                set prefix [expr {$group eq "diode" ? "ref" : $group}]
                set key [list $group $bit]
                if {![dict exists $count $key]} {
                    dict set count $key 0
                }
                set n [dict get $count $key]
                dict incr count $key
                set base [dict get {{} 0 fixed 0 b0 26 b1 27 b2 29 b3 33} $bit]
                set unit_name M${prefix}_unit_[expr {$base + $n}]
                set switch_name M${prefix}_switch_[expr {$base + $n}]
            }
            lna_instance $unit_cell $unit_name $x [expr {$y + 0.18}]
            lna_instance $switch_cell $switch_name $sx [expr {$y - 0.18}]
            lna_paint metal1 [expr {$x + 1.03}] [expr {$y - 2.0}] [expr {$sx - 0.18}] [expr {$y + 2.0}]
            lna_bias_via1 [expr {$x - 1.145}] [expr {$y + 1.6}]
            if {$group eq "dummy"} {
                # dummies tie gate, drain and source to VDD
                lna_paint metal1 [expr {$x - 1.26}] [expr {$y + 1.6}] [expr {$sx + 0.41}] [expr {$y + 2.435}]
                lna_paint metal1 [expr {$x + 1.03}] [expr {$y - 2.435}] [expr {$sx + 0.41}] [expr {$y - 1.9}]
                continue
            }
            if {$first eq ""} {
                set first $x
            }
            set last $x
            set control [expr {$bit eq "fixed" || $bit eq "" ? "pd_buf" : "${bit}_off"}]
            set control_y [expr {$y + [dict get $row_track $control]}]
            lna_bias_via1 [expr {$sx + 0.295}] [expr {$y + [dict get $row_track [dict get $output_net $group]]}]
            lna_paint metal1 [expr {$sx - 0.13}] [expr {$control_y}] [expr {$sx + 0.13}] [expr {$y - 2.3}]
            lna_bias_via1 $sx $control_y
            lna_bias_via1 $x [expr {$y + 2.355}] 0.26 0.3
        }

        # row wiring
        lna_bias_track [expr {$y + 1.6}] [expr {$x0 - 2.2}] [expr {$x0 + ($columns - 1) * $pitch_x + 3.4}]
        if {$first ne ""} {
            lna_paint metal1 [expr {$first - 0.98}] [expr {$y + 2.205}] [expr {$last + 0.98}] [expr {$y + 2.505}]
            dict for {net offset} $row_track {
                if {$net eq "VDD"} continue
                lna_bias_track [expr {$y + $offset}] $track_left $track_right
            }
            dict for {net x} $left_spine {
                lna_bias_via2 $x [expr {$y + [dict get $row_track $net]}]
            }
            dict for {net x} $right_spine {
                lna_bias_via2 $x [expr {$y + [dict get $row_track $net]}]
            }
        }
    }

    # n-well with a tap below every row, above the top row and at both ends
    set tap_left [expr {$x0 - 2.1}]
    set tap_right [expr {$x0 + ($columns - 1) * $pitch_x + 3.31}]
    set tap_bottom [expr {$y0 + $tap_y - 0.205}]
    set tap_top [expr {$y0 + $rows * $pitch_y + $tap_y + 0.205}]
    lna_paint nwell [expr {$tap_left - 0.3}] [expr {$tap_bottom - 0.3}] [expr {$tap_right + 0.3}] [expr {$tap_top + 0.3}]
    for {set r 0} {$r <= $rows} {incr r} {
        set y [expr {$y0 + $r * $pitch_y + $tap_y}]
        lna_paint nsubdiff $tap_left [expr {$y - 0.205}] $tap_right [expr {$y + 0.205}]
        lna_paint locali [expr {$tap_left + 0.04}] [expr {$y - 0.085}] [expr {$tap_right - 0.04}] [expr {$y + 0.085}]
        lna_paint nsc [expr {$tap_left + 0.12}] [expr {$y - 0.085}] [expr {$tap_right - 0.12}] [expr {$y + 0.085}]
    }
    foreach x [list $tap_left [expr {$tap_right - 0.41}]] {
        lna_paint nsubdiff $x $tap_bottom [expr {$x + 0.41}] $tap_top
        lna_paint locali [expr {$x + 0.12}] [expr {$tap_bottom + 0.04}] [expr {$x + 0.29}] [expr {$tap_top - 0.04}]
        lna_paint nsc [expr {$x + 0.12}] [expr {$tap_bottom + 0.12}] [expr {$x + 0.29}] [expr {$tap_top - 0.12}]
        lna_paint metal1 [expr {$x + 0.04}] [expr {$tap_bottom + 0.1}] [expr {$x + 0.37}] [expr {$tap_top - 0.1}]
        lna_paint mcon [expr {$x + 0.12}] [expr {$tap_bottom + 0.2}] [expr {$x + 0.29}] [expr {$tap_top - 0.2}]
        for {set r 0} {$r < $rows} {incr r} {
            lna_bias_via1 [expr {$x + 0.205}] [expr {$y0 + $r * $pitch_y + 1.6}] 0.33 0.34
        }
    }

    # VDD straps over every column, joined by the top bus. A strap per column
    # keeps the drop along each met2 row to microvolts, which would otherwise
    # tilt the units like a threshold gradient. The first strap also feeds
    # the logic.
    set logic_vdd 5.8
    set bus_bottom [expr {$height - 3.0}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$x0 + $c * $pitch_x}]
        set bottom [expr {$c == 0 ? $logic_vdd - 0.3 : $y0 + 1.3}]
        lna_paint metal3 [expr {$x - 0.6}] $bottom [expr {$x + 0.6}] $bus_bottom
        for {set r 0} {$r < $rows} {incr r} {
            lna_bias_via2 $x [expr {$y0 + $r * $pitch_y + 1.6}]
        }
    }
    lna_paint metal3 [expr {$tap_left - 0.3}] $bus_bottom [expr {$tap_right + 0.3}] $height
    lna_port VDD $ports metal3 [expr {$tap_left - 0.3}] $bus_bottom [expr {$tap_right + 0.3}] $height

    # logic row: pfets left, nfets right, gates down into their channel,
    # sources and drains up into theirs
    set logic_x 15.5
    set logic_pitch 1.8
    set diff_bottom 5.5
    set drain_track [dict create VDD $logic_vdd VSS $logic_vdd pd_n 6.26 IREF 6.72 gate 7.18 pd_buf 7.64 \
                         b0_off 8.10 b1_off 8.56 b2_off 9.02 b3_off 9.48]
    set gate_track [dict create pd_n 1.8 pd_buf 2.26 PD 2.72 B0 3.18 B1 3.64 B2 4.10 B3 4.56]
    set slots {
        p1 Mgate_pullup VDD pd_n gate
        p2 Mpd_inv_p VDD PD pd_n
        p2 Mpd_buf_p VDD pd_n pd_buf
    }
    foreach k {0 1 2 3} {
        lappend slots p2 Mb${k}_nand_pa VDD B$k b${k}_off p2 Mb${k}_nand_pb VDD pd_n b${k}_off
    }
    lappend slots n1 Mpd_inv_n VSS PD pd_n n1 Mpd_buf_n VSS pd_n pd_buf
    foreach k {0 1 2 3} {
        lappend slots n2 Mb${k}_nand_nb VSS pd_n b${k}_mid n2 Mb${k}_nand_na b${k}_mid B$k b${k}_off
    }
    lappend slots shunt Mref_shunt VSS pd_buf IREF n1 Mgate_pass IREF pd_n gate

    # per kind: diffusion bottom from the origin, width, gate bar bottom
    # below the diffusion, strip offset from the gate centre
    set kinds [dict create \
        p2 {-0.82 2 -0.435 0.395} p1 {-0.32 1 -0.435 0.395} \
        n2 {-0.845 2 -0.39 0.395} n1 {-0.345 1 -0.39 0.395} \
        shunt {-1.845 4 -0.39 0.22}]
    set drain_x [dict create]
    set gate_x [dict create]
    set slot 0
    foreach {kind name left gate right} $slots {
        set x [expr {$logic_x + $slot * $logic_pitch}]
        lassign [dict get $kinds $kind] origin w bar strip
        lna_instance [dict get $logic_cells $kind] $name $x [expr {$diff_bottom - $origin}]
        set top [expr {$diff_bottom + $w}]
        foreach net [list $left $right] side {-1 1} {
            set sx [expr {$x + $side * $strip}]
            if {[string match *_mid $net]} {
                if {$side == 1} {
                    lna_paint metal1 [expr {$sx - 0.115}] $diff_bottom [expr {$sx + $logic_pitch - 2 * $strip + 0.115}] $top
                }
                continue
            }
            set ty [dict get $drain_track $net]
            if {$ty + 0.17 > $top} {
                lna_paint metal1 [expr {$sx - 0.115}] [expr {$top - 0.1}] [expr {$sx + 0.115}] [expr {$ty + 0.17}]
            }
            lna_bias_via1 $sx $ty
            dict lappend drain_x $net $sx
        }
        set gy [dict get $gate_track $gate]
        lna_paint metal1 [expr {$x - 0.13}] [expr {$gy - 0.17}] [expr {$x + 0.13}] [expr {$diff_bottom + $bar + 0.1}]
        lna_bias_via1 $x $gy
        dict lappend gate_x $gate $x
        incr slot
    }
    set logic_end [expr {$logic_x + $slot * $logic_pitch}]
    set nwell_end [expr {$logic_x + 10 * $logic_pitch + 0.72}]
    lna_paint nwell [expr {$logic_x - 0.72}] [expr {$diff_bottom - 0.5}] $nwell_end [expr {$tap_bottom}]

    # logic VDD comes down the first strap, VSS drops to the rail
    dict lappend drain_x VDD $x0
    lna_bias_via2 $x0 $logic_vdd
    dict lappend drain_x VSS $logic_end
    lna_paint metal1 [expr {$logic_end - 0.2}] 0.43 [expr {$logic_end + 0.2}] [expr {$logic_vdd + 0.17}]
    lna_bias_via1 $logic_end $logic_vdd 0.4 0.34

    # channel tracks, stretched to the spines and jumpers
    dict for {net x} $left_spine {
        dict lappend drain_x $net $x
        lna_bias_via2 $x [dict get $drain_track $net]
    }
    set jumper 14.0
    dict lappend drain_x pd_n $jumper
    dict lappend gate_x pd_n $jumper
    lna_bias_via2 $jumper [dict get $drain_track pd_n]
    lna_bias_via2 $jumper [dict get $gate_track pd_n]
    lna_paint metal3 [expr {$jumper - 0.25}] [expr {[dict get $gate_track pd_n] - 0.2}] [expr {$jumper + 0.25}] [expr {[dict get $drain_track pd_n] + 0.2}]
    dict lappend gate_x pd_buf [dict get $left_spine pd_buf]
    lna_bias_via2 [dict get $left_spine pd_buf] [dict get $gate_track pd_buf]
    foreach {net points} [dict get $drain_x] {
        lna_bias_track [dict get $drain_track $net] [expr {[tcl::mathfunc::min {*}$points] - 0.2}] [expr {[tcl::mathfunc::max {*}$points] + 0.2}]
    }

    # left ports: bits run down to the gate channel, IREF joins its spine
    set bit_x [dict create B0 2.0 B1 3.2 B2 4.4 B3 5.6]
    dict for {net x} $bit_x {
        set y [dict get $left_port $net]
        set gy [dict get $gate_track $net]
        lna_bias_via2 $x $gy
        dict lappend gate_x $net $x
        lna_paint metal3 [expr {$x - 0.25}] [expr {$gy - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.5}]
        lna_paint metal3 0 [expr {$y - 0.5}] [expr {$x + 0.25}] [expr {$y + 0.5}]
        lna_port $net $ports metal3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
    }
    set y [dict get $left_port IREF]
    lna_paint metal3 0 [expr {$y - 0.5}] [expr {[dict get $left_spine IREF] + 0.25}] [expr {$y + 0.5}]
    lna_port IREF $ports metal3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]

    # PD comes down on met4 from the top edge
    set pd_x 0.8
    lna_bias_via2 $pd_x [dict get $gate_track PD]
    lna_bias_via3 $pd_x [dict get $gate_track PD]
    dict lappend gate_x PD $pd_x
    lna_paint metal3 [expr {$pd_x - 0.5}] [expr {$height - 1.5}] [expr {$pd_x + 0.5}] $height
    lna_bias_via3 $pd_x [expr {$height - 0.75}]
    lna_paint metal4 [expr {$pd_x - 0.3}] [expr {[dict get $gate_track PD] - 0.25}] [expr {$pd_x + 0.3}] [expr {$height - 0.5}]
    lna_port PD $ports metal3 [expr {$pd_x - 0.5}] [expr {$height - 1.0}] [expr {$pd_x + 0.5}] $height

    foreach {net points} [dict get $gate_x] {
        lna_bias_track [dict get $gate_track $net] [expr {[tcl::mathfunc::min {*}$points] - 0.2}] [expr {[tcl::mathfunc::max {*}$points] + 0.2}]
    }

    # spines
    set top_row [expr {$y0 + ($rows - 2) * $pitch_y}]
    set bottom_row [expr {$y0 + $pitch_y}]
    dict for {net x} $left_spine {
        set low [dict get $drain_track $net]
        if {$net eq "pd_buf"} {
            set low [dict get $gate_track pd_buf]
        }
        lna_paint metal3 [expr {$x - 0.25}] [expr {$low - 0.2}] [expr {$x + 0.25}] [expr {$top_row + [dict get $row_track $net] + 0.2}]
    }
    dict for {net y} $right_port {
        set x [dict get $right_spine $net]
        set high [expr {$top_row + [dict get $row_track $net] + 0.2}]
        lna_paint metal3 [expr {$x - 0.25}] [expr {$y - 0.5}] [expr {$x + 0.25}] $high
        lna_paint metal3 $x [expr {$y - 0.5}] $width [expr {$y + 0.5}]
        lna_port $net $ports metal3 [expr {$width - 1.0}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    }
    set x [dict get $right_spine IBF]
    lna_paint metal3 [expr {$x - 0.5}] [expr {$bottom_row - 1.6 - 0.2}] [expr {$x + 0.5}] $height
    lna_port IBF $ports metal3 [expr {$x - 0.5}] [expr {$height - 1.0}] [expr {$x + 0.5}] $height

    # VSS rail over the nfets' tap
    set tap_start [expr {$logic_x + 11 * $logic_pitch - 0.9}]
    lna_paint metal2 0 0 $width 1.2
    lna_paint psubdiff $tap_start 0.25 [expr {$logic_end + 0.4}] 0.95
    lna_paint locali [expr {$tap_start + 0.04}] 0.515 [expr {$logic_end + 0.36}] 0.685
    lna_paint psc [expr {$tap_start + 0.12}] 0.515 [expr {$logic_end + 0.28}] 0.685
    lna_paint metal1 $tap_start 0.43 [expr {$logic_end + 0.4}] 0.77
    lna_paint mcon [expr {$tap_start + 0.12}] 0.515 [expr {$logic_end + 0.28}] 0.685
    lna_paint via1 [expr {$tap_start + 0.1}] 0.47 [expr {$logic_end + 0.3}] 0.73
    lna_port VSS $ports metal2 0 0 $width 1.2

    lna_bias_centroids $plan $pitch_x $pitch_y
    select clear
    box values 0um 0um 0um 0um
}
