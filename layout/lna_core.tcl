# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl
# from the project root; writes build/layout/lna_core.gds

# shared drawing steps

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

# lna_bias

# port label, numbered in the schematic's order
proc lna_bias_label {name layer x1 y1 x2 y2} {
    box values [lna_um $x1] [lna_um $y1] [lna_um $x2] [lna_um $y2]
    label $name c $layer
    port make [expr {[lsearch {VDD VSS IREF PD B3 B2 B1 B0 IB1 IBC IBF} $name] + 1}]
}

# met1 pad (w by h) under a met2 pad
proc lna_bias_via1 {x y {w 0.26} {h 0.34}} {
    lna_paint metal1 [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    lna_paint metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    lna_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc lna_bias_via2 {x y} {
    lna_paint metal2 [expr {$x - 0.185}] [expr {$y - 0.15}] [expr {$x + 0.185}] [expr {$y + 0.15}]
    lna_paint metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lna_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc lna_bias_via3 {x y} {
    lna_paint metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    lna_paint metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    lna_paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# the generator checks the values on one probe instance, which is then
# removed; every device is placed as a copy of the probe's cell
proc lna_bias_device {kind parameters} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 lna_bias_probe {*}$parameters
    set cell [instance list celldef lna_bias_probe]
    select cell lna_bias_probe
    delete
    select clear
    return $cell
}

proc lna_bias_place {cell name x y} {
    box values [lna_um $x] [lna_um $y] [lna_um $x] [lna_um $y]
    getcell $cell child 0 0 parent [lna_um $x] [lna_um $y]
    identify $name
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
            lna_bias_place $unit_cell $unit_name $x [expr {$y + 0.18}]
            lna_bias_place $switch_cell $switch_name $sx [expr {$y - 0.18}]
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
    lna_bias_label VDD metal3 [expr {$tap_left - 0.3}] $bus_bottom [expr {$tap_right + 0.3}] $height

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
        lna_bias_place [dict get $logic_cells $kind] $name $x [expr {$diff_bottom - $origin}]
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
        lna_bias_label $net metal3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
    }
    set y [dict get $left_port IREF]
    lna_paint metal3 0 [expr {$y - 0.5}] [expr {[dict get $left_spine IREF] + 0.25}] [expr {$y + 0.5}]
    lna_bias_label IREF metal3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]

    # PD comes down on met4 from the top edge
    set pd_x 0.8
    lna_bias_via2 $pd_x [dict get $gate_track PD]
    lna_bias_via3 $pd_x [dict get $gate_track PD]
    dict lappend gate_x PD $pd_x
    lna_paint metal3 [expr {$pd_x - 0.5}] [expr {$height - 1.5}] [expr {$pd_x + 0.5}] $height
    lna_bias_via3 $pd_x [expr {$height - 0.75}]
    lna_paint metal4 [expr {$pd_x - 0.3}] [expr {[dict get $gate_track PD] - 0.25}] [expr {$pd_x + 0.3}] [expr {$height - 0.5}]
    lna_bias_label PD metal3 [expr {$pd_x - 0.5}] [expr {$height - 1.0}] [expr {$pd_x + 0.5}] $height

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
        lna_bias_label $net metal3 [expr {$width - 1.0}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    }
    set x [dict get $right_spine IBF]
    lna_paint metal3 [expr {$x - 0.5}] [expr {$bottom_row - 1.6 - 0.2}] [expr {$x + 0.5}] $height
    lna_bias_label IBF metal3 [expr {$x - 0.5}] [expr {$height - 1.0}] [expr {$x + 0.5}] $height

    # VSS rail over the nfets' tap
    set tap_start [expr {$logic_x + 11 * $logic_pitch - 0.9}]
    lna_paint metal2 0 0 $width 1.2
    lna_paint psubdiff $tap_start 0.25 [expr {$logic_end + 0.4}] 0.95
    lna_paint locali [expr {$tap_start + 0.04}] 0.515 [expr {$logic_end + 0.36}] 0.685
    lna_paint psc [expr {$tap_start + 0.12}] 0.515 [expr {$logic_end + 0.28}] 0.685
    lna_paint metal1 $tap_start 0.43 [expr {$logic_end + 0.4}] 0.77
    lna_paint mcon [expr {$tap_start + 0.12}] 0.515 [expr {$logic_end + 0.28}] 0.685
    lna_paint via1 [expr {$tap_start + 0.1}] 0.47 [expr {$logic_end + 0.3}] 0.73
    lna_bias_label VSS metal2 0 0 $width 1.2

    lna_bias_centroids $plan $pitch_x $pitch_y
    select clear
    box values 0um 0um 0um 0um
}

# lna_stage

proc lna_stage_port {name index layer x1 y1 x2 y2} {
    lna_paint $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make $index
}

# via tile with both metals grown around it
proc lna_stage_via {via x1 y1 x2 y2} {
    set metals [dict get {viali {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $via]
    foreach metal $metals {
        set grow [expr {$metal eq "locali" ? 0.0 : 0.06}]
        lna_paint $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    lna_paint $via $x1 $y1 $x2 $y2
}

# vias from metal (from) up to metal (to) on one footprint
proc lna_stage_stack {from to x1 y1 x2 y2} {
    for {set metal $from} {$metal < $to} {incr metal} {
        lna_stage_via via$metal $x1 $y1 $x2 $y2
    }
}

# generated device with its own origin at (x, y)
proc lna_stage_place {instance device x y orient args} {
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    load lna_stage
    box 0um 0um 0um 0um
    set where [list child 0 0 parent [lna_um $x] [lna_um $y]]
    if {$orient eq "0"} {
        getcell $cell {*}$where
    } else {
        getcell $cell $orient {*}$where
    }
    identify $instance
}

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

# gate bars at both ends of the inner fingers, met1 out to x_left and x_right
# below l = 0.26 um the generator contacts each finger at one end only,
# alternating; a contact is added at the other end of every inner finger
# and the poly heads are merged into one bar, while the dummies at either
# end keep their own heads 0.21 um clear of it
proc lna_stage_gate_bars {x y w length nf x_left x_right reach} {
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
    lna_stage_band metal1 [expr {min($first - $clear, $first + $shift - 0.145)}] [expr {$last + 0.165}] $y $w -1 0.16 $reach
    lna_stage_band metal1 $x_left $x_right $y $w -1 0.53 $reach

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
    lna_stage_band metal1 [expr {$first - 0.165}] [expr {max($last + $clear, $last - $shift + 0.145)}] $y $w 1 0.16 $reach
    lna_stage_band metal1 $x_left $x_right $y $w 1 0.53 $reach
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
    lna_paint metal1 [expr {min($x_leg, $leg)}] 1.19 [expr {max($x_leg, $leg)}] [expr {$y + 0.3}]
    lna_stage_via via1 [expr {min($x_leg, $leg) + 0.02}] 1.25 [expr {max($x_leg, $leg) - 0.02}] 1.9
}

proc draw_lna_stage {} {
    cellname create lna_stage
    load lna_stage
    box 0um 0um 0um 0um
    set width 131.8
    set height 44.4
    set pair 109.3
    set m1_y 5.6
    set m2_y 12.7

    # input pair, 80 and 40 fingers with a dummy at each end
    # M1 gate resistance from the drawn fingers (2 um wide, contacted at
    # both ends): 48.2 * 2 / 0.15 = 643 ohm end to end, 643 / 12 = 54 ohm,
    # plus two 145 ohm contacts in parallel (73 ohm) gives 126 ohm a finger
    # and 126 / 80 = 1.6 ohm; the met1 bars and the met4 strap to the far
    # link add 0.3 ohm, about 1.9 ohm in all
    set finger [expr {48.2 * 2 / 0.15 / 12 + 145 / 2.0}]
    puts [format "gate resistance M1 %.1f ohm over 80 fingers, %.1f ohm with bars and strap" \
        [expr {$finger / 80}] [expr {$finger / 80 + 0.3}]]
    lna_stage_place M1 sky130_fd_pr__nfet_01v8 $pair $m1_y 0 w 2 l 0.15 nf 82
    lna_stage_place M2 sky130_fd_pr__nfet_01v8 $pair $m2_y 0 w 4 l 0.25 nf 42
    lna_stage_gate_bars $pair $m1_y 2 0.15 82 [expr {$pair - 21.7}] [expr {$pair + 21.7}] 1.4
    lna_stage_dummy_ties $pair $m1_y 2 0.15 82
    lna_stage_gate_bars $pair $m2_y 4 0.25 42 [expr {$pair - 13.7}] [expr {$pair + 13.7}] 1.2
    lna_stage_dummy_ties $pair $m2_y 4 0.25 42

    # source and drain straps, dummies with the sources
    for {set j 0} {$j <= 82} {incr j} {
        set x [lna_stage_stripe $pair 82 0.48 $j]
        if {$j % 2 == 1 || $j == 0 || $j == 82} {
            lna_stage_strap $x $m1_y 2 1.0
        } else {
            lna_stage_strap $x $m1_y 2 9.3
        }
    }
    for {set j 0} {$j <= 42} {incr j} {
        set x [lna_stage_stripe $pair 42 0.54 $j]
        if {$j % 2 == 1 || $j == 0 || $j == 42} {
            lna_stage_strap $x $m2_y 4 8.3
        } else {
            lna_stage_strap $x $m2_y 4 17.2
        }
    }

    # S, CASN and TANK buses
    lna_paint metal2 [expr {$pair - 19.95}] 1.0 [expr {$pair + 19.95}] 3.0
    lna_stage_via via2 [expr {$pair - 19.85}] 1.1 [expr {$pair + 19.85}] 2.9
    lna_stage_port S 4 metal3 [expr {$pair - 2.5}] 0 [expr {$pair + 2.5}] 1.1
    lna_paint metal2 [expr {$pair - 19.4}] 8.3 [expr {$pair + 19.4}] 9.3
    lna_paint metal2 [expr {$pair - 11.5}] 16.2 [expr {$pair + 11.5}] 17.2
    lna_stage_via via2 [expr {$pair - 11.4}] 16.3 [expr {$pair + 11.4}] 17.1
    lna_paint metal3 [expr {$pair - 11.5}] 16.2 130.2 18.2
    lna_paint metal3 127.3 16.2 130.2 32.0
    lna_stage_port TANK 5 metal3 130.2 28.0 $width 32.0

    # gate links, met2 for GATE and met3 for IBC
    foreach link [list [expr {$pair - 21.7}] [expr {$pair + 20.9}]] {
        lna_paint metal2 $link 3.2 [expr {$link + 0.8}] 8.0
        lna_stage_via via1 [expr {$link + 0.1}] 3.26 [expr {$link + 0.7}] 4.01
        lna_stage_via via1 [expr {$link + 0.1}] 7.19 [expr {$link + 0.7}] 7.94
        lna_stage_stack 2 4 [expr {$link + 0.1}] 4.4 [expr {$link + 0.7}] 6.8
    }
    lna_paint metal4 [expr {$pair - 21.7}] 4.34 [expr {$pair + 21.7}] 6.86
    foreach link [list [expr {$pair - 13.7}] [expr {$pair + 12.9}]] {
        lna_paint metal3 $link 9.5 [expr {$link + 0.8}] 15.9
        lna_stage_stack 1 3 [expr {$link + 0.1}] 9.56 [expr {$link + 0.7}] 10.11
        lna_stage_stack 1 3 [expr {$link + 0.1}] 15.29 [expr {$link + 0.7}] 15.84
    }

    # ring ties to the VSS track
    lna_paint metal1 77.6 4.6 84.285 6.6
    lna_paint metal1 87.115 4.6 89.165 6.6
    foreach ring {84.085 87.145 88.965} {
        lna_paint viali $ring 4.8 [expr {$ring + 0.17}] 6.4
    }
    lna_paint metal1 77.6 11.7 84.705 13.7
    lna_paint metal1 86.695 11.7 87.705 13.7
    lna_paint metal1 89.695 11.7 97.505 13.7
    foreach ring {84.505 86.725 87.505 89.725 97.305} {
        lna_paint viali $ring 11.8 [expr {$ring + 0.17}] 13.6
    }
    lna_stage_via via1 77.7 4.8 78.5 6.4
    lna_stage_via via1 77.7 11.8 78.5 13.6

    # replicas beside the pair
    lna_stage_place MR1 sky130_fd_pr__nfet_01v8 85.7 $m1_y 0 w 2 l 0.15 nf 4
    lna_stage_place MR2 sky130_fd_pr__nfet_01v8 85.7 $m2_y 0 w 4 l 0.25 nf 2
    lna_stage_place MC sky130_fd_pr__nfet_01v8 88.7 $m2_y 0 w 4 l 0.25 nf 2

    # MR1 gate to the IB1 track
    lna_paint metal1 79.0 3.2 86.085 4.44
    lna_paint metal1 79.0 6.76 86.565 8.0
    lna_stage_via via1 79.1 3.3 79.7 4.34
    lna_stage_via via1 79.1 6.86 79.7 7.9
    foreach j {0 1 2 3 4} {
        set x [expr {85.7 + ($j - 2) * 0.48}]
        if {$j % 2 == 0} {
            lna_stage_strap $x $m1_y 2 2.3
        } else {
            lna_stage_strap $x $m1_y 2 9.1
        }
    }
    lna_paint metal2 80.2 1.2 86.79 3.0
    lna_paint metal2 80.2 1.2 83.5 9.7
    lna_paint metal2 85.03 8.4 86.37 9.1

    # MR2 and MC gate bars, MC drain onto the top one
    lna_paint metal1 85.285 9.5 92.0 10.54
    lna_paint metal1 85.825 14.86 92.0 15.9
    lna_paint metal1 88.585 14.5 88.815 14.86
    lna_paint metal2 91.2 9.5 92.0 15.9
    lna_stage_via via1 91.3 9.6 91.9 10.44
    lna_stage_via via1 91.3 14.96 91.9 15.8
    lna_stage_strap 85.16 $m2_y 4 8.4
    lna_stage_strap 86.24 $m2_y 4 8.4
    lna_stage_strap 85.7 $m2_y 4 16.7
    lna_stage_via via1 85.57 16.1 85.83 16.7
    lna_paint metal1 79.0 16.1 85.9 16.7
    lna_stage_via via1 79.1 16.1 79.7 16.7
    lna_stage_strap 88.16 $m2_y 4 16.2
    lna_stage_strap 89.24 $m2_y 4 16.2
    lna_paint metal2 88.03 16.0 89.37 35.3

    # VSS and IB1 tracks
    lna_paint metal2 77.6 0.0 78.6 21.5
    lna_paint metal2 79.0 0.35 79.8 38.6
    lna_stage_via via1 79.1 0.4 79.7 1.0

    # IBC down to the cascode gates
    lna_paint metal4 91.2 10.6 92.7 44.0
    lna_stage_via via3 91.3 10.7 92.6 11.7
    lna_paint metal3 91.2 10.6 96.4 11.8
    lna_stage_via via2 91.3 10.7 91.9 11.7

    # RCAS
    lna_stage_place RCAS sky130_fd_pr__res_high_po_1p41 83.7 27.375 0 l 11.73
    lna_paint metal1 83.2 18.75 84.2 19.6
    lna_paint viali 83.3 18.78 84.1 18.95
    lna_stage_stack 1 3 83.3 20.5 84.1 21.3
    lna_paint metal1 83.2 34.4 89.37 35.2
    lna_stage_via via1 88.1 34.5 89.3 35.1

    # CVB1, plates fed on met3 from the lane
    lna_stage_place CVB1 sky130_fd_pr__cap_mim_m3_1 115.9 30.5 0 w 20 l 20
    lna_stage_via via2 77.7 20.4 78.5 21.4
    lna_paint metal3 77.6 20.3 105.1 21.5
    lna_stage_via via2 79.1 37.7 79.7 38.5
    lna_paint metal3 79.0 37.6 103.3 38.6
    lna_stage_via via3 102.5 37.7 103.3 38.5
    lna_paint metal4 102.4 37.6 105.8 38.6

    # CBLK units, bottom-plate contacts turned to the middle
    set cblk_left 45.195
    set cblk_right [expr {$cblk_left + 20.79}]
    set cblk_bottom 12.065
    set cblk_top [expr {$cblk_bottom + 20.9}]
    lna_stage_place CBLK1 sky130_fd_pr__cap_mim_m3_1 $cblk_left $cblk_bottom 0 w 18.93 l 18.93
    lna_stage_place CBLK2 sky130_fd_pr__cap_mim_m3_1 $cblk_right $cblk_bottom h w 18.93 l 18.93
    lna_stage_place CBLK3 sky130_fd_pr__cap_mim_m3_1 $cblk_left $cblk_top 0 w 18.93 l 18.93
    lna_stage_place CBLK4 sky130_fd_pr__cap_mim_m3_1 $cblk_right $cblk_top h w 18.93 l 18.93
    foreach y [list $cblk_bottom $cblk_top] {
        lna_paint metal4 [expr {$cblk_left + 10.3}] [expr {$y - 9.605}] [expr {$cblk_right - 10.3}] [expr {$y + 9.605}]
    }
    lna_paint metal3 [expr {$cblk_left - 10.395}] [expr {$cblk_bottom + 9.6}] [expr {$cblk_right + 10.395}] [expr {$cblk_top - 9.6}]
    lna_paint metal4 [expr {$cblk_left - 10.0}] [expr {$cblk_bottom + 9.2}] [expr {$cblk_left + 8.54}] [expr {$cblk_top - 9.2}]
    lna_paint metal4 [expr {$cblk_right - 8.54}] [expr {$cblk_bottom + 9.2}] [expr {$cblk_right + 10.0}] [expr {$cblk_top - 9.2}]
    lna_paint metal4 [expr {$cblk_left + 8.3}] [expr {$cblk_bottom + 9.935}] [expr {$cblk_right - 8.3}] [expr {$cblk_top - 9.935}]
    set middle [expr {($cblk_left + $cblk_right) / 2.0}]
    lna_stage_port G 3 metal3 [expr {$middle - 2.0}] 0 [expr {$middle + 2.0}] [expr {$cblk_bottom - 9.6}]
    lna_paint metal4 [expr {$cblk_right + 9.5}] 3.4 [expr {$pair - 20.9}] 7.8

    # RDEG in four pieces of 25.2 um under CBLK, REPS in at the top
    # the plain met1 heads, joins and vias add about 2 ohm that the
    # extraction does not see, and the pieces sit next to MR1 and end on
    # the VSS rail to keep it at that
    foreach piece {1 2 3 4} {
        lna_stage_place RDEG$piece sky130_fd_pr__res_generic_m1 62.885 [expr {1.2 + 2.0 * $piece}] 90 w 0.8 l 25.2
    }
    lna_paint metal1 48.0 2.7 50.2 5.7
    lna_paint metal1 75.5 4.7 77.3 7.7
    lna_paint metal1 48.0 6.7 50.2 9.7
    lna_paint metal1 75.5 1.19 77.3 3.7
    lna_paint metal1 72.0 1.19 77.3 2.5
    lna_stage_via via1 72.1 1.25 77.2 1.9
    lna_paint metal1 75.5 8.2 83.4 9.7
    lna_stage_via via1 80.3 8.3 83.3 9.6

    # CVCAS and the IBC stub
    # the stub drops to met2 at once and met4 is reached below the
    # capacitor, because met3 must keep 1.34 um from the MIM (capm.11)
    lna_stage_place CVCAS sky130_fd_pr__cap_mim_m3_1 17.67 26.9 0 w 30 l 30
    lna_stage_port IBC 7 metal3 0 15.5 0.6 16.5
    lna_stage_via via2 0.16 15.6 0.44 16.4
    lna_paint metal2 0.1 15.54 1.7 16.46
    lna_paint metal2 1.2 4.1 1.7 16.46
    lna_stage_via via1 1.25 4.15 1.65 4.65
    lna_stage_stack 2 4 1.25 7.6 1.65 8.2
    lna_paint metal4 1.19 7.54 2.5 12.6
    lna_paint metal4 20.0 41.5 24.0 44.0
    lna_paint metal4 20.0 42.95 92.7 44.0
    lna_paint metal3 16.5 1.2 18.5 11.8
    lna_stage_via via2 16.6 1.3 18.4 1.9

    # RB, IB1 end left, GATE end up to CBLK1
    lna_stage_port IB1 6 metal3 0 9.5 7.3 10.5
    lna_stage_stack 1 3 6.6 9.6 7.2 10.4
    lna_paint metal1 6.5 0.35 7.3 10.46
    lna_paint metal1 6.5 0.35 79.8 1.05
    lna_stage_place RB sky130_fd_pr__res_high_po_0p35 16.5 8.0 90 l 23
    lna_paint metal1 4.9 7.8 6.6 8.2
    lna_paint metal1 28.0 7.8 31.7 8.2
    lna_stage_stack 1 4 31.0 7.7 31.6 8.3
    lna_paint metal4 30.9 7.5 35.5 8.5
    lna_paint viali 15.1 7.175 15.5 7.345
    lna_paint metal1 15.0 1.19 15.6 7.4
    lna_stage_via via1 15.06 1.25 15.54 1.9

    # power-down switches
    lna_stage_place MPD3 sky130_fd_pr__nfet_01v8 3.0 4.4 0 w 1 l 0.15 nf 1
    lna_stage_place MPD2 sky130_fd_pr__nfet_01v8 9.5 4.4 0 w 1 l 0.15 nf 1
    lna_stage_place MPD1 sky130_fd_pr__nfet_01v8 29.0 4.4 0 w 1 l 0.15 nf 1
    lna_stage_switch 3.0 4.4 -1 1.2 4.7
    lna_stage_switch 9.5 4.4 -1 7.0 11.2
    lna_stage_switch 29.0 4.4 1 30.1 27.3
    lna_paint metal1 29.6 4.1 30.1 8.2
    lna_paint metal2 2.7 4.95 33.65 5.55
    lna_paint metal2 33.15 4.95 33.65 44.06
    lna_stage_port PD 8 metal3 32.9 43.4 33.9 $height
    lna_stage_via via2 33.2 43.5 33.6 44.0

    # rails
    lna_stage_port VSS 2 metal2 0.2 0 78.6 2.0
    lna_stage_port VDD 1 metal3 111.2 43.4 115.2 $height
}

# lna_bank

# paint a rectangle given relative to a device origin
proc lna_bank_paint_at {layer origin_x origin_y x1 y1 x2 y2} {
    lna_paint $layer [expr {$origin_x + $x1}] [expr {$origin_y + $y1}] \
        [expr {$origin_x + $x2}] [expr {$origin_y + $y2}]
}

# via1 with both metals carried 0.03 um past the cut area along y, which
# the directional enclosure rule wants even where a strip is narrower
proc lna_bank_via1 {x1 y1 x2 y2} {
    lna_paint metal1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    lna_paint metal2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    lna_paint via1 $x1 $y1 $x2 $y2
}

proc lna_bank_via1_at {origin_x origin_y x1 y1 x2 y2} {
    lna_bank_via1 [expr {$origin_x + $x1}] [expr {$origin_y + $y1}] \
        [expr {$origin_x + $x2}] [expr {$origin_y + $y2}]
}

# place a generated cell with its origin at x, y
proc lna_bank_place {cell name x y {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [lna_um $x] [lna_um $y]
    } else {
        getcell $cell $orient child 0 0 parent [lna_um $x] [lna_um $y]
    }
    identify $name
    select clear
}

proc lna_bank_port {name index layer x1 y1 x2 y2} {
    lna_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc draw_lna_bank {} {
    set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 4 l 0.15 nf 20 viagb 100]
    # a unit's origin moves with half its side, so its placement below keeps
    # the capacitor's lower edge 5.355 um above the switch's origin, where the
    # drain strap reaches its bottom plate, whatever the side
    set unitside 8.6
    set unitcap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $unitside l $unitside]
    set fixside 22.2
    set fixcap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $fixside l $fixside]
    set pullup [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        l 23]
    set damping [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
        l 5.78]
    set nmos [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 0.5 l 0.15 nf 1 topc 1 botc 0]
    set pmos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 1 l 0.15 nf 1 topc 0 botc 1]

    cellname create lna_bank
    load lna_bank

    set width 154.0
    set height 37.0
    set pitch 14.4
    set first 38.4
    set switch_y 3.4
    set bits {0 1 1 2 2 2 2}
    set bus_y [dict create T0B 31.4 T1B 32.15 T2B 32.9 T0 33.65 T1 34.4 T2 35.15]

    # fixed capacitor
    # every mim is turned so that its bottom-plate strip on met4 faces down,
    # away from the tank bus that crosses the top plates
    # placed by its lower-left corner, which stays where the rail and the left port reach it
    set shift [expr {(28.9 - $fixside) / 2.0}]
    set fix_x [expr {17.2 - $shift}]
    set fix_y [expr {17.5 - $shift}]
    lna_bank_place $fixcap CFIX $fix_x $fix_y 90
    lna_paint metal3 2.55 0.45 31.85 2.2
    lna_paint via2 3.0 0.5 31.4 1.2

    # vss rail
    lna_paint metal2 1.0 0.0 134.6 1.5

    # switched units
    # offsets are taken from the generated switch: 21 diffusion strips on a
    # 0.48 um pitch from -4.8 um, sources on the even ones, gate pad rows
    # 2.16 to 2.39 um off centre and the guard ring's met1 at -2.9 um
    for {set unit 0} {$unit < 7} {incr unit} {
        set x [expr {$first + $pitch * $unit}]
        set y $switch_y
        set bit [lindex $bits $unit]
        lna_bank_place $switch MS$unit $x $y
        lna_bank_place $unitcap CU$unit $x [expr {$y + 4.625 + $unitside / 2.0}] 90
        lna_bank_place $pullup RP$unit [expr {$x + 7.4}] [expr {$y + 13.1}]

        # source and guard to vss
        lna_bank_paint_at metal2 $x $y -4.95 -3.4 4.95 -0.15
        lna_bank_via1_at $x $y -5.2 -2.915 5.2 -2.655
        for {set strip 0} {$strip <= 20} {incr strip 2} {
            set offset [expr {-4.8 + 0.48 * $strip}]
            lna_bank_via1_at $x $y [expr {$offset - 0.13}] -1.85 [expr {$offset + 0.13}] -0.25
        }

        # drain to the bottom plate
        lna_bank_paint_at metal2 $x $y -4.95 0.15 4.95 3.6
        for {set strip 1} {$strip <= 19} {incr strip 2} {
            set offset [expr {-4.8 + 0.48 * $strip}]
            lna_bank_via1_at $x $y [expr {$offset - 0.13}] 0.25 [expr {$offset + 0.13}] 1.85
        }
        lna_bank_paint_at metal3 $x $y -5.175 2.1 5.175 3.8
        lna_bank_paint_at via2 $x $y -4.8 2.3 4.8 3.4

        # pull-up to the drain
        lna_bank_paint_at metal2 $x $y 4.9 0.15 7.65 1.2
        lna_bank_via1_at $x $y 7.27 0.3 7.53 1.1

        # pull-up guard ring tied to the switch guard ring
        lna_bank_paint_at locali $x $y 5.3 -1.0 6.7 -0.6

        # gate
        set gate_bus [dict get $bus_y T$bit]
        lna_bank_paint_at metal1 $x $y -4.705 -2.39 6.3 -2.16
        lna_bank_paint_at metal1 $x $y -4.225 2.16 6.3 2.39
        lna_paint metal1 [expr {$x + 5.9}] [expr {$y - 2.39}] \
            [expr {$x + 6.3}] [expr {$gate_bus + 0.2}]
        lna_bank_via1 [expr {$x + 5.97}] [expr {$gate_bus - 0.13}] \
            [expr {$x + 6.23}] [expr {$gate_bus + 0.13}]

        # pull-up to the inverted bit
        set pullup_bus [dict get $bus_y T${bit}B]
        lna_paint metal1 [expr {$x + 7.25}] [expr {$y + 26.5}] \
            [expr {$x + 7.55}] [expr {$pullup_bus + 0.2}]
        lna_bank_via1 [expr {$x + 7.27}] [expr {$pullup_bus - 0.13}] \
            [expr {$x + 7.53}] [expr {$pullup_bus + 0.13}]
    }

    # control buses
    dict for {net y} $bus_y {
        lna_paint metal2 44.1 [expr {$y - 0.2}] 144.4 [expr {$y + 0.2}]
    }

    # inverter supplies
    lna_paint metal1 134.0 0.5 134.5 21.0
    lna_bank_via1 134.12 0.6 134.38 1.2
    lna_paint metal1 134.0 20.6 144.6 21.0
    lna_paint metal2 136.0 29.3 145.5 29.7

    # bit inverters, nfet at the origin and pfet 4.5 um above it
    for {set bit 0} {$bit < 3} {incr bit} {
        set x [expr {136.5 + 3.6 * $bit}]
        set y 23.0
        set input [expr {$x - 1.6}]
        lna_bank_place $nmos MIN$bit $x $y
        lna_bank_place $pmos MIP$bit $x [expr {$y + 4.5}]

        # guard rings tied to the sources in li
        lna_bank_paint_at locali $x $y -0.8 -0.3 -0.2 -0.05
        lna_bank_paint_at locali $x $y -0.8 4.6 -0.2 4.85

        # sources
        lna_bank_paint_at metal1 $x $y -0.335 -2.4 -0.105 -0.4
        lna_bank_paint_at metal1 $x $y -0.335 5.1 -0.105 6.7
        lna_bank_via1_at $x $y -0.35 6.37 -0.09 6.63

        # gate
        set gate_bus [dict get $bus_y T$bit]
        lna_bank_paint_at metal1 $x $y -0.145 0.255 0.145 3.975
        lna_bank_paint_at metal1 $x $y -1.75 1.8 0.145 2.2
        lna_paint metal1 [expr {$input - 0.15}] [expr {$y + 1.8}] \
            [expr {$input + 0.15}] 36.0
        lna_bank_via1 [expr {$input - 0.13}] [expr {$gate_bus - 0.13}] \
            [expr {$input + 0.13}] [expr {$gate_bus + 0.13}]

        # output
        set output_bus [dict get $bus_y T${bit}B]
        lna_bank_via1_at $x $y 0.09 -0.285 0.35 -0.025
        lna_bank_paint_at metal2 $x $y 0.07 -0.32 0.37 4.9
        lna_bank_via1_at $x $y 0.09 4.55 0.35 4.81
        lna_paint metal1 [expr {$x + 0.09}] [expr {$y + 5.1}] \
            [expr {$x + 0.35}] [expr {$output_bus + 0.2}]
        lna_bank_via1 [expr {$x + 0.09}] [expr {$output_bus - 0.13}] \
            [expr {$x + 0.35}] [expr {$output_bus + 0.13}]

        # port
        lna_paint metal2 [expr {$input - 0.3}] 35.5 [expr {$input + 0.3}] 36.6
        lna_bank_via1 [expr {$input - 0.13}] 35.6 [expr {$input + 0.13}] 35.86
        lna_paint via2 [expr {$input - 0.14}] 36.2 [expr {$input + 0.14}] 36.48
        lna_bank_port T$bit [expr {6 - $bit}] metal3 [expr {$input - 0.5}] 35.6 \
            [expr {$input + 0.5}] $height
    }

    # damping resistor, tank end stacked up to the tank bus
    lna_bank_place $damping RQ 149.0 17.0
    lna_paint locali 144.4 22.15 145.6 22.45
    lna_paint metal2 146.155 12.09 151.845 14.135
    lna_paint metal3 146.155 12.09 151.845 14.135
    lna_bank_via1 146.3 12.2 148.0 14.0
    lna_paint via2 148.4 12.2 150.0 14.0
    lna_paint via3 150.4 12.2 151.7 14.0

    # vdd
    lna_paint metal2 144.7 19.865 147.7 36.6
    lna_bank_via1 146.3 20.0 147.5 21.7
    lna_paint via2 144.9 35.9 147.5 36.4
    lna_bank_port VDD 1 metal3 144.7 35.6 147.7 $height

    # tank bus, riser and ports
    # met4 stays 0.45 um inside the cell edges, so only the met3 port
    # shapes meet a neighbour; the bus and the left port reach over CFIX's
    # top plate to its centre, whatever its size
    lna_paint metal4 $fix_x 10.0 153.55 17.5
    lna_paint metal4 149.6 10.0 153.55 36.6
    lna_paint metal4 0.45 $fix_y 3.5 32.0
    lna_paint via3 0.6 28.2 1.0 31.8
    lna_bank_port TANK 3 metal3 0.0 28.0 1.2 32.0
    lna_paint via3 152.95 28.2 153.4 31.8
    lna_bank_port TANK 3 metal3 152.8 28.0 $width 32.0
    lna_paint via3 149.9 35.8 153.35 36.4
    lna_bank_port TANK 3 metal3 149.7 35.6 153.7 $height

    lna_bank_port VSS 2 metal2 2.0 0.0 134.0 1.5
}

# lna_follower

# kit device with its lower-left corner at x, y; returns its bounding box
proc lna_follower_place {device name x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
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

    # VSS rail and the small sources
    lna_paint met2 0 0 $width 2
    foreach device [list $msd $mps $mpf] {
        lassign [dict get $device source] sx sy
        lna_paint met2 [expr {$sx - 0.3}] 0 [expr {$sx + 0.3}] $sy
    }

    # sink sources and guard, follower guard, RFG guard
    set drop [lindex [dict get $ms strips] 1]
    lna_paint met2 [expr {$drop - 0.3}] 0 [expr {$drop + 0.3}] [expr {$msbottom + 1.6}]
    lassign [dict get $ms bbox] sx1 sy1 sx2 sy2
    set drop [expr {$sx2 - 0.47}]
    lna_paint met2 [expr {$drop - 0.3}] 0 [expr {$drop + 0.3}] [expr {$msbottom + 1.6}]
    lna_paint met2 $msvss_x2 [expr {$msbottom + 0.2}] [expr {$drop + 0.3}] [expr {$msbottom + 1.6}]
    lna_paint mcon [expr {$drop - 0.085}] [expr {$sy1 + 0.18}] [expr {$drop + 0.085}] [expr {$sy1 + 0.35}]
    lna_via1 $drop [expr {$sy1 + 0.265}]
    lassign [dict get $mf bbox] fx1 fy1 fx2 fy2
    lna_paint mcon 38.215 [expr {$sy2 - 0.35}] 38.385 [expr {$sy2 - 0.18}]
    lna_paint mcon 38.215 [expr {$fy1 + 0.18}] 38.385 [expr {$fy1 + 0.35}]
    lna_paint met1 38.0 [expr {$sy2 - 0.45}] 38.6 [expr {$fy1 + 0.45}]
    lna_paint mcon [expr {$rx2 - 0.35}] [expr {$sy2 - 0.35}] [expr {$rx2 - 0.18}] [expr {$sy2 - 0.18}]
    lna_paint met1 [expr {$rx2 - 0.45}] [expr {$sy2 - 0.45}] 38.6 [expr {$sy2 - 0.08}]

    # OUT: both buses, the strap and the COUT bottom plates
    lna_paint met2 $out_x2 [expr {$bottom + 0.2}] 61.2 [expr {$bottom + 1.6}]
    lna_paint met2 $msout_x2 [expr {$mstop - 1.6}] 61.2 [expr {$mstop - 0.2}]
    lna_paint met2 60.2 [expr {$mstop - 1.6}] 61.2 [expr {$bottom + 1.6}]
    foreach x {43 51} {
        lna_paint met2 $x [expr {$mstop - 1.6}] [expr {$x + 1}] [expr {$bottom + 1.6}]
    }
    lna_paint met3 60.2 6 62.3 50
    lna_via2 60.7 [expr {$mstop - 0.9}]
    lna_via2 60.7 [expr {$bottom + 0.9}]

    # VDDF up to the top edge
    lna_paint met3 56.4 [expr {$top - 1.6}] 59.4 $height
    foreach x {56.9 57.8 58.7} {
        lna_via2 $x [expr {$top - 0.9}]
    }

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

}
# lna_core

proc lna_core_label {name layer x1 y1 x2 y2} {
    lna_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch {VDD VDDF VSS G S TANK RFOUT IREF PD B3 B2 B1 B0 T2 T1 T0} $name] + 1}]
}

proc draw_lna_core {} {
    units microns
    cellname create lna_core
    load lna_core

    # one row, bottoms aligned, 3 um apart
    set base 4.0
    set gap 3.0
    set x 3.0
    foreach cell {lna_bias lna_stage lna_bank lna_follower} name {xbias xstage xbank xfollower} {
        load $cell
        select top cell
        lassign [box values] lx1 ly1 lx2 ly2
        if {abs($lx1) > 0.001 || abs($ly1) > 0.001} {
            error "$cell does not start at 0, 0"
        }
        load lna_core
        box values [format %.3fum $x] [format %.3fum $base] [format %.3fum $x] [format %.3fum $base]
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $base]
        identify $name
        select clear
        dict set origin $cell $x
        dict set size $cell [list $lx2 $ly2]
        set x [expr {$x + $lx2 + $gap}]
    }
    set width $x
    set tallest 0
    foreach cell [dict keys $size] {
        set tallest [expr {max($tallest, [lindex [dict get $size $cell] 1])}]
    }
    set ibf_y [expr {$base + $tallest + 2.5}]
    set pd_y [expr {$ibf_y + 2.5}]
    set vdd_y1 [expr {$pd_y + 2.5}]
    set height [expr {$vdd_y1 + 4.0}]

    # leaf pins as drawn at each leaf's edge, in the leaf's own um
    set drawn {
        lna_bias {
            VDD {14.1 108.5 87.31 111.5} PD {0.3 110.5 1.3 111.5} IBF {90.2 110.5 91.2 111.5}
            IREF {0 27.5 1 28.5} B3 {0 25.5 1 26.5} B2 {0 23.5 1 24.5} B1 {0 21.5 1 22.5}
            B0 {0 19.5 1 20.5} IB1 {90.7 9.5 91.7 10.5} IBC {90.7 15.5 91.7 16.5} VSS {0 0 91.7 1.2}
        }
        lna_stage {
            VDD {111.2 43.4 115.2 44.4} PD {32.9 43.4 33.9 44.4} G {53.59 0 57.59 1} S {106.8 0 111.8 1}
            IB1 {0 9.5 0.6 10.5} IBC {0 15.5 0.6 16.5} VSS {0.2 0 78.6 1}
        }
        lna_bank {
            VDD {144.7 35.6 147.7 37} TANK {149.7 35.6 153.7 37} T2 {141.6 35.6 142.6 37}
            T1 {138 35.6 139 37} T0 {134.4 35.6 135.4 37} VSS {1 0 134.6 1}
        }
        lna_follower {
            VDD {7 66.5 10 68} PD {4 66.5 5 68} IBF {1 66.5 2 68} VDDF {56.4 67 59.4 68}
            RFOUT {87 26.9 88 27.9} VSS {0 0 88 1}
        }
    }
    foreach cell [dict keys $drawn] {
        set ox [dict get $origin $cell]
        dict for {name pin} [dict get $drawn $cell] {
            lassign $pin px1 py1 px2 py2
            dict set pins $cell $name [list [expr {$ox + $px1}] [expr {$base + $py1}] [expr {$ox + $px2}] [expr {$base + $py2}]]
        }
    }

    # rails: VSS below the row, VDD above the channel
    lna_paint metal2 0 0 $width [expr {$base - 1.0}]
    lna_paint metal2 0 $vdd_y1 $width $height
    foreach cell [dict keys $pins] {
        lassign [dict get $pins $cell VSS] px1 py1 px2 py2
        lna_paint metal2 $px1 0 $px2 $base
        lassign [dict get $pins $cell VDD] px1 py1 px2 py2
        lna_paint metal3 $px1 $py1 $px2 $height
        for {set vx [expr {$px1 + 0.5}]} {$vx < $px2 - 0.4} {set vx [expr {$vx + 1.0}]} {
            lna_via2 $vx [expr {$vdd_y1 + 1.0}]
            lna_via2 $vx [expr {$vdd_y1 + 3.0}]
        }
    }

    # channel: IBF from the bias to the follower, PD to every leaf that takes it
    set first [lindex [dict get $pins lna_bias IBF] 0]
    set last [lindex [dict get $pins lna_follower IBF] 2]
    lna_paint metal2 $first [expr {$ibf_y - 0.5}] $last [expr {$ibf_y + 0.5}]
    foreach cell {lna_bias lna_follower} {
        lassign [dict get $pins $cell IBF] px1 py1 px2 py2
        lna_paint metal3 $px1 $py1 $px2 [expr {$ibf_y + 0.5}]
        lna_via2 [expr {($px1 + $px2) / 2}] $ibf_y
    }
    set first [lindex [dict get $pins lna_bias PD] 0]
    set last [lindex [dict get $pins lna_follower PD] 2]
    lna_paint metal2 $first [expr {$pd_y - 0.5}] $last [expr {$pd_y + 0.5}]
    foreach cell {lna_bias lna_stage lna_follower} {
        lassign [dict get $pins $cell PD] px1 py1 px2 py2
        lna_paint metal3 $px1 $py1 $px2 [expr {$pd_y + 0.5}]
        lna_via2 [expr {($px1 + $px2) / 2}] $pd_y
    }

    # the bias outputs run straight into the stage
    set right [expr {[dict get $origin lna_bias] + [lindex [dict get $size lna_bias] 0]}]
    set left [dict get $origin lna_stage]
    foreach name {IB1 IBC} {
        lassign [dict get $pins lna_bias $name] px1 py1 px2 py2
        lassign [dict get $pins lna_stage $name] qx1 qy1 qx2 qy2
        if {abs($py1 - $qy1) > 0.001 || abs($py2 - $qy2) > 0.001} {
            error "$name sits at different heights on lna_bias and lna_stage"
        }
        lna_paint metal3 $right $py1 $left $py2
    }

    # tank: stage to bank to follower, 4 um of met3 at 30 um in each leaf
    foreach {from to} {lna_stage lna_bank lna_bank lna_follower} {
        set x1 [expr {[dict get $origin $from] + [lindex [dict get $size $from] 0]}]
        set x2 [dict get $origin $to]
        lna_paint metal3 $x1 [expr {$base + 28}] $x2 [expr {$base + 32}]
    }

    # core ports
    set ox [dict get $origin lna_bank]
    set bank_top [expr {$base + [lindex [dict get $size lna_bank] 1]}]
    lna_paint metal3 [expr {$ox + 149.7}] [expr {$bank_top - 1.0}] [expr {$ox + 153.7}] $height
    lna_core_label TANK metal3 [expr {$ox + 149.7}] [expr {$height - 1.0}] [expr {$ox + 153.7}] $height
    foreach {cell name} {lna_bank T2 lna_bank T1 lna_bank T0 lna_follower VDDF} {
        lassign [dict get $pins $cell $name] px1 py1 px2 py2
        lna_paint metal3 $px1 $py1 $px2 $height
        lna_core_label $name metal3 $px1 [expr {$height - 1.0}] $px2 $height
    }
    lassign [dict get $pins lna_bias PD] px1 py1 px2 py2
    lna_paint metal3 $px1 $py1 $px2 $height
    lna_core_label PD metal3 $px1 [expr {$height - 1.0}] $px2 $height
    foreach name {IREF B3 B2 B1 B0} {
        lassign [dict get $pins lna_bias $name] px1 py1 px2 py2
        lna_paint metal3 0 $py1 $px2 $py2
        lna_core_label $name metal3 0 $py1 1.0 $py2
    }
    foreach name {G S} {
        lassign [dict get $pins lna_stage $name] px1 py1 px2 py2
        lna_paint metal3 $px1 0 $px2 $py2
        lna_core_label $name metal3 $px1 0 $px2 1.0
    }
    lassign [dict get $pins lna_follower RFOUT] px1 py1 px2 py2
    lna_paint metal3 $px1 $py1 $width $py2
    lna_core_label RFOUT metal3 [expr {$width - 1.0}] $py1 $width $py2
    box values 1um 0um 3um [format %.3fum [expr {$base - 1.0}]]
    label VSS c metal2
    port make 3
    box values 1um [format %.3fum [expr {$height - 1.0}]] 3um [format %.3fum $height]
    label VDD c metal2
    port make 1

    puts [format "lna_core %.1f um by %.1f um" $width $height]
}

draw_lna_bias
draw_lna_stage
draw_lna_bank
draw_lna_follower
draw_lna_core
load lna_core
file mkdir build/layout
gds write build/layout/lna_core.gds
quit -noprompt
